* tune - frequency, duty and power against control, whole circuit
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
.param tfirst = 300n
.param tstep  = 150n
.param tedge  = 1n
.param dctrl  = {(vctrl_max - vctrl_min) / 10}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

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

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  enable   0  pwl(0 0 2n 0 {2n+tedge} {vdd})
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl vref en 0 0 0 0 out  mamvco

* divide-by-two flip-flop plus wiring
xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

* Copy of one delay-cell tail on vbn, drain held at a typical tail voltage,
* so the bench can report the tail current without probing a device.
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.control
set num_threads=1
* stop at tfirst + 10 tstep
* A 20 ps step reads 0.7936 GHz at 0.9 V and 1.4653 GHz at 1.4 V at tt,
* against 0.7942 and 1.4689 GHz with a 10 ps one, and the duty within
* 0.04 %.
tran 20p 1.8u
set wr_singlescale
set wr_vecnames
wrdata tune.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
.endc
.end
