* startup - frequency settling from enable at both control ends
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
* high = 0 runs the low control end, high = 1 the high end
.param high  = 0
.param tedge = 1n

vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {vctrl_min + high * (vctrl_max - vctrl_min)}
rctrl    ctrlsrc  vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  drive    0  pwl(0 0 5n 0 {5n+tedge} {vdd})
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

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
* A 20 ps step leaves about 0.02 % of numerical spread on the settle error,
* against the 1 % judged.
tran 20p 510n
wrdata startup_low.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
alterparam high = 1
reset
tran 20p 510n
wrdata startup_high.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
.endc
.end
