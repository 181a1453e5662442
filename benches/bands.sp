* bands - one narrow band at mid control and both control ends, and its upper neighbour
.include circuits/ring.spice
.include circuits/mamvco.spice

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
* Point 0 holds the code at mid control, point 1 its upper neighbour there,
* points 2 and 3 the code at either control end. Code 15 has no neighbour
* and holds itself in point 1.
.param code   = 1
.param point  = 0
.param level  = {point == 2 ? vctrl_min : point == 3 ? vctrl_max : (vctrl_min + vctrl_max) / 2}
.param held   = {code + (point == 1 ? min(1, 15 - code) : 0)}

* bits of the code held
.param bit0   = {held - 2 * floor(held / 2)}
.param bit1   = {floor(held / 2) - 2 * floor(held / 4)}
.param bit2   = {floor(held / 4) - 2 * floor(held / 8)}
.param bit3   = {floor(held / 8) - 2 * floor(held / 16)}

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

* band pins from kit buffers
vbit3    bin3     0  {vdd * bit3}
vbit2    bin2     0  {vdd * bit2}
vbit1    bin1     0  {vdd * bit1}
vbit0    bin0     0  {vdd * bit0}
xband3   bin3     0 0 aux aux band3  sky130_fd_sc_hd__buf_2
xband2   bin2     0 0 aux aux band2  sky130_fd_sc_hd__buf_2
xband1   bin1     0 0 aux aux band1  sky130_fd_sc_hd__buf_2
xband0   bin0     0 0 aux aux band0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vctrl vref en band3 band2 band1 band0 out  mamvco

* divide-by-two flip-flop plus wiring
xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1
cload    out 0  10f

* copy of one delay-cell tail, as in tune
vsense   sense    0  0.6
xsense   sense xdut.vbn 0 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

.ic v(xdut.outp)=1.6 v(xdut.outn)=1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each point starts from its own operating point with the ring's outputs
* held apart, so the bias and the replica loop start settled and the ring
* starts at once. A point is judged over its last 25 ns. A 20 ps step
* reads the ratios within 0.1 % of a 10 ps one (design notes 9.16).
foreach point 0 1 2 3
  alterparam point = $point
  reset
  save v(drive) v(vdd) i(vvco) v(out) i(vsense) v(band3) v(band2) v(band1) v(band0)
  tran 20p 40n
  wrdata bands_{$point}.txt v(drive) v(vdd) i(vvco) v(out) i(vsense) v(band3) v(band2) v(band1) v(band0)
  destroy all
end
.endc
.end
