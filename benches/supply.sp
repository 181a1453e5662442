* supply - frequency at the lowest and highest supply, fixed control
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* top = 0 runs at vdd_min, top = 1 at vdd_max
.param top    = 0
.param supply = {vdd_min + top * (vdd_max - vdd_min)}
.param vmid   = {(vctrl_min + vctrl_max) / 2}
.param tfirst = 300n
.param tstep  = 200n
.param tedge  = 1n

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {supply}
vaux     aux      0  {supply}

vdrive   drive    0  pwl(0 {vctrl_min} {tfirst} {vctrl_min} {tfirst+tedge} {vmid}
+  {tfirst+tstep} {vmid} {tfirst+tstep+tedge} {vctrl_max})
rctrl    drive    vctrl  10k

vrefsrc  refsrc   0  {supply - vswing}
rref     refsrc   vref   5k

venable  enable   0  pwl(0 0 2n 0 {2n+tedge} {supply})
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl vref en 0 0 0 0 out  mamvco

xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* stop at tfirst + 2 tstep
* A 20 ps step reads the shift within 0.011 % of a 10 ps one, since both
* supplies see the same step.
tran 20p 700n
wrdata supply_min.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
alterparam top = 1
reset
tran 20p 700n
wrdata supply_max.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
.endc
.end
