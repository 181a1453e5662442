* vtoi_off - supply current and output levels with enable low

vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   ctrlsrc  0  {vctrl_max}
rctrl    ctrlsrc  vctrl  10k

venable  drive    0  0
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

xdut     vdd 0 vctrl en enb 0 0 0 0 vbn vfloor  vtoi

vtail    tail     0  1.0
xtail1   tail vbn    0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
xotaf    tail vfloor 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision for the post
set numdgt=15

* Levels come from a transient, because a failed operating point would
* silently turn into one.
tran 100p 200n
wrdata vtoi_off.txt i(vvco) v(vbn) v(vfloor)
.endc
.end
