* swing - replica low level against the swing reference at both control ends
.include circuits/ring.spice
.include circuits/mamvco.spice

* high = 0 runs the low control end, high = 1 the high end
.param high = 0

vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {vctrl_min + high * (vctrl_max - vctrl_min)}
rctrl    ctrlsrc  vctrl  10k

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  drive    0  {vdd}
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

xdut     vdd 0 vctrl vref en 0 0 0 0 out  mamvco

xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

* copy of one delay-cell tail, as in tune
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

* gmin ten times below ngspice's default. With the default, the whole
* circuit's operating point failed gmin and source stepping in sample 4 at
* the ff, -40 C, 1.89 V crossing and fell back to a transient one, which
* never settles on a running ring; with this gmin all 200 samples of the
* corners and crossings converge (design notes 9.17). It is set here and
* not for the crossings' every bench, where it slowed the V-to-I's start.
.option gmin=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Full precision, because the post subtracts nearly equal levels.
set numdgt=15

* low control end
op
wrdata swing_low.txt v(xdut.vlow) v(vref) v(xdut.vbp) i(vsense)

* high control end
alterparam high = 1
reset
op
wrdata swing_high.txt v(xdut.vlow) v(vref) v(xdut.vbp) i(vsense)
.endc
.end
