* rail - edges at the buffer and divider with the control held at each rail
.include circuits/ring.spice
.include circuits/mamvco.spice

.param tedge = 1n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvco     vdd       0  {vdd}
vaux     aux       0  {vdd}
vrefsrc  refsrc    0  {vdd - vswing}
venable  enable    0  pwl(0 0 2n 0 {2n+tedge} {vdd})

* ------------------------------------------------------------------------------
* Control at VDD
* ------------------------------------------------------------------------------
vctrl_vdd   drive_vdd  0  {vdd}
rctrl_vdd   drive_vdd  ctrl_vdd  10k
rref_vdd    refsrc     ref_vdd   5k
xen_vdd     enable 0 0 aux aux en_vdd  sky130_fd_sc_hd__buf_2
xvdd        vdd 0 ctrl_vdd ref_vdd en_vdd 0 0 0 0 out_vdd  mamvco
xdiv_vdd    out_vdd qn_vdd 0 0 aux aux q_vdd qn_vdd  sky130_fd_sc_hd__dfxbp_1
cload_vdd   out_vdd 0  10f

* ------------------------------------------------------------------------------
* Control at vctrl_max
* ------------------------------------------------------------------------------
vctrl_max   drive_max  0  {vctrl_max}
rctrl_max   drive_max  ctrl_max  10k
rref_max    refsrc     ref_max   5k
xen_max     enable 0 0 aux aux en_max  sky130_fd_sc_hd__buf_2
xmax        vdd 0 ctrl_max ref_max en_max 0 0 0 0 out_max  mamvco
xdiv_max    out_max qn_max 0 0 aux aux q_max qn_max  sky130_fd_sc_hd__dfxbp_1
cload_max   out_max 0  10f

* ------------------------------------------------------------------------------
* Control at ground
* ------------------------------------------------------------------------------
vctrl_zero  drive_zero 0  0
rctrl_zero  drive_zero ctrl_zero 10k
rref_zero   refsrc     ref_zero  5k
xen_zero    enable 0 0 aux aux en_zero  sky130_fd_sc_hd__buf_2
xzero       vdd 0 ctrl_zero ref_zero en_zero 0 0 0 0 out_zero  mamvco
xdiv_zero   out_zero qn_zero 0 0 aux aux q_zero qn_zero  sky130_fd_sc_hd__dfxbp_1
cload_zero  out_zero 0  10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out_vdd) v(q_vdd) v(xvdd.outp) v(xvdd.outn)
+ v(out_max) v(q_max) v(xmax.outp) v(xmax.outn)
+ v(out_zero) v(q_zero) v(xzero.outp) v(xzero.outn)
* Edges are counted from 145 to 295 ns. By then the bias has started
* (bias_start), and from 150 ns the ring runs within 0.5 % of its final
* frequency at VDD and 1.4 V and within 7.8 % at 0 V at every corner and
* crossing (design notes 9.16). A 20 ps step reads the ring 0.2 to 0.4 %
* slower at 1.5 to 2 GHz than a 10 ps one, and counts the same edges.
tran 20p 300n
wrdata rail.txt v(vdd) v(out_vdd) v(q_vdd) v(xvdd.outp) v(xvdd.outn)
+ v(out_max) v(q_max) v(xmax.outp) v(xmax.outn)
+ v(out_zero) v(q_zero) v(xzero.outp) v(xzero.outn)
.endc
.end
