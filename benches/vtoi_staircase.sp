* vtoi_staircase - tail current per control step at three supplies

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* pick = 0 runs the corner supply, 1 vdd_min, 2 vdd_max
.param pick    = 0
.param nominal = {vdd}
.param supply  = {pick == 0 ? nominal : (pick == 1 ? vdd_min : vdd_max)}
.param tfirst  = 150n
.param tstep   = 60n
.param tedge   = 1n
.param dctrl   = {(vctrl_max - vctrl_min) / 10}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {supply}
vaux     aux      0  {supply}

vdrive   drive    0  pwl(0 {vctrl_min}
+  {tfirst}          {vctrl_min}             {tfirst+tedge}          {vctrl_min+1*dctrl}
+  {tfirst+1*tstep}  {vctrl_min+1*dctrl}     {tfirst+1*tstep+tedge}  {vctrl_min+2*dctrl}
+  {tfirst+2*tstep}  {vctrl_min+2*dctrl}     {tfirst+2*tstep+tedge}  {vctrl_min+3*dctrl}
+  {tfirst+3*tstep}  {vctrl_min+3*dctrl}     {tfirst+3*tstep+tedge}  {vctrl_min+4*dctrl}
+  {tfirst+4*tstep}  {vctrl_min+4*dctrl}     {tfirst+4*tstep+tedge}  {vctrl_min+5*dctrl}
+  {tfirst+5*tstep}  {vctrl_min+5*dctrl}     {tfirst+5*tstep+tedge}  {vctrl_min+6*dctrl}
+  {tfirst+6*tstep}  {vctrl_min+6*dctrl}     {tfirst+6*tstep+tedge}  {vctrl_min+7*dctrl}
+  {tfirst+7*tstep}  {vctrl_min+7*dctrl}     {tfirst+7*tstep+tedge}  {vctrl_min+8*dctrl}
+  {tfirst+8*tstep}  {vctrl_min+8*dctrl}     {tfirst+8*tstep+tedge}  {vctrl_min+9*dctrl}
+  {tfirst+9*tstep}  {vctrl_min+9*dctrl}     {tfirst+9*tstep+tedge}  {vctrl_max})
rctrl    drive    vctrl  10k

venable  enable   0  pwl(0 0 5n 0 {5n+tedge} {supply})
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and gate loads
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl en enb 0 0 0 0 vbn vfloor  vtoi

vtail    tail     0  1.0
xtail1   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail2   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail3   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail4   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xtail5   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=21 l=1 nf=7 ad=3.48 as=3.48 pd=25.64 ps=25.64
xotat    tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=3  l=1      ad=0.87 as=0.87 pd=6.58 ps=6.58
xotaf    tail vfloor 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

vsense   sense    0  0.6
xsense   sense vbn   0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Full precision, because the post subtracts nearly equal levels.
set numdgt=15

* corner supply
* Each level is settled and read over its last 15 ns; a 100 ps step reads
* the levels as a 20 ps one did to five digits (design notes 9.16).
tran 100p 750n
wrdata vtoi_staircase_vdd.txt v(drive) i(vsense)
destroy all

* lowest supply
alterparam pick = 1
reset
tran 100p 750n
wrdata vtoi_staircase_vdd_min.txt v(drive) i(vsense)
destroy all

* highest supply
alterparam pick = 2
reset
tran 100p 750n
wrdata vtoi_staircase_vdd_max.txt v(drive) i(vsense)
.endc
.end
