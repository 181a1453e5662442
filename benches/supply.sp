* supply - frequency at the lowest and highest supply, fixed control
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
* Points 0 to 2 hold vctrl_min, mid control and vctrl_max at vdd_min, points
* 3 to 5 the same at vdd_max.
.param point  = 0
.param top    = {floor(point / 3)}
.param supply = {vdd_min + top * (vdd_max - vdd_min)}
.param place  = {point - 3 * top}
.param level  = {vctrl_min + place * (vctrl_max - vctrl_min) / 2}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {supply}
vaux     aux      0  {supply}

vdrive   drive    0  {level}
rctrl    drive    vctrl  10k

vrefsrc  refsrc   0  {supply - vswing}
rref     refsrc   vref   5k

venable  enable   0  {supply}
xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl vref en 0 0 0 0 out  mamvco

xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.ic v(xdut.outp)=1.6 v(xdut.outn)=1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each point starts from its own operating point with the ring's outputs
* held apart, as in tune, and is judged over its last 30 ns.
foreach point 0 1 2 3 4 5
  alterparam point = $point
  reset
  save v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
  tran 20p 60n
  wrdata supply_{$point}.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
  destroy all
end
.endc
.end
