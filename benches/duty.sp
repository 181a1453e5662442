* duty - buffered output duty cycle at mid control, for mismatch samples
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
.param vmid  = {(vctrl_min + vctrl_max) / 2}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   drive    0  {vmid}
rctrl    drive    vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  enable   0  {vdd}
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl vref en 0 0 0 0 out  mamvco

* divide-by-two flip-flop plus wiring
xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

* copy of one delay-cell tail, as in tune
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.ic v(xdut.outp)=1.6 v(xdut.outn)=1.3

.control
set num_threads=1
* The run starts from the operating point with the ring's outputs held
* apart, so the bias and the replica loop start settled and the ring starts
* at once. The duty cycle is judged over the last 50 ns. A 20 ps step
* reads it within 0.06 % of a 10 ps one.
tran 20p 100n
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(vdd) v(out) i(vsense)
.endc
.end
