* tune - frequency, duty and power against control, whole circuit
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
* Eleven controls from vctrl_min to vctrl_max in tenths of the range, each a
* point of its own.
.param point  = 0
.param level  = {vctrl_min + point * (vctrl_max - vctrl_min) / 10}

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vvco     vdd      0  {vdd}
vaux     aux      0  {vdd}

vdrive   drive    0  {level}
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

* Copy of one delay-cell tail on vbn, drain held at a typical tail voltage,
* so the bench can report the tail current without probing a device.
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.ic v(xdut.outp)=1.6 v(xdut.outn)=1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each point starts from its own operating point with the ring's outputs
* held apart, as in bands, so the bias and the replica loop start settled
* and the ring starts at once; the start-up from enable is the startup
* bench's. A point is judged over its last 30 ns, and reads every step of
* the earlier stepped run to four digits (design notes 9.16). In that run a
* 20 ps step read 0.7936 GHz at 0.9 V and 1.4653 GHz at 1.4 V at tt,
* against 0.7942 and 1.4689 GHz with a 10 ps one (design notes 9.14).
foreach point 0 1 2 3 4 5 6 7 8 9 10
  alterparam point = $point
  reset
  save v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
  tran 20p 60n
  wrdata tune_{$point}.txt v(drive) v(vdd) i(vvco) v(out) v(xdut.outp) v(xdut.outn) v(xdut.vlow) i(vsense)
  destroy all
end
.endc
.end
