* vtoi_settle - tail current settling from enable, vtoi with its gate loads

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

venable  drive    0  pwl(0 0 5n 0 {5n+tedge} {vdd})
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and gate loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl en enb 0 0 0 0 vbn vfloor  vtoi

* tails of the four delay cells and the replica
* Drains sit at a fixed tail level, so each gate carries its saturated
* capacitance and no ring dynamics enter the figure.
vtail    tail     0  1.0
xtail1   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail2   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail3   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail4   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail5   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=21 l=1 nf=7 ad=3.48 as=3.48 pd=25.64 ps=25.64

* OTA tail, tracking and fixed shares
* The fixed share has a drain source of its own, which reports its current.
xotat    tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=3  l=1      ad=0.87 as=0.87 pd=6.58 ps=6.58
vfixed   fixed    0  1.0
xotaf    fixed vfloor 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32

* copy of one delay-cell tail, as in the whole-circuit benches
vsense   sense    0  0.6
xsense   sense vbn   0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision for the post
set numdgt=15

* low control end
* A 50 ps step reads the tail's settling time within 0.04 ns of a 20 ps
* one and the floor's within 0.9 ns (design notes 9.16).
tran 50p 400n
wrdata vtoi_settle_low.txt v(drive) i(vsense) i(vfixed)
destroy all

* high control end
alterparam high = 1
reset
tran 50p 400n
wrdata vtoi_settle_high.txt v(drive) i(vsense) i(vfixed)
.endc
.end
