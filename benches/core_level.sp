* core_level - replica low level against the swing reference, core alone
.include circuits/delay_cell.spice
.include circuits/ring.spice

* ------------------------------------------------------------------------------
* Bias currents
* ------------------------------------------------------------------------------
* One pair of tail currents serves every corner: 14 uA, the lowest that the
* whole circuit gives at the 0.4 V control end (ss_cold), and 141 uA, the
* highest at the 1.4 V end (ff_hot). Each corner thus meets both extremes of
* the product's range, which is harsher than the product at the high end at
* ss_cold: vbp falls to about 0.21 V there, against 0.41 V in the whole
* circuit. The floor takes 3.8 uA, the least of the three corners (ss_cold),
* which leaves the OTA its smallest standing current.
.param tail_low   = 14u
.param tail_high  = 141u
.param floor_bias = 3.8u

* high = 0 runs the low control end, high = 1 the high end
.param high = 0

* ------------------------------------------------------------------------------
* Supplies and drives
* ------------------------------------------------------------------------------
vcore    vdd      0  {vdd}
vaux     aux      0  {vdd}

vrefsrc  refsrc   0  {vdd - vswing}
rref     refsrc   vref   5k

venable  drive    0  {vdd}
xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2

* tail diode, one delay-cell tail, as vtoi's xd1
* vsense reads the diode's current for the dead-bias guard of the post.
itail    vdd      vbn    {tail_low + high * (tail_high - tail_low)}
xtail    vbn      vbn    sense 0  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16
vsense   sense    0      0

* floor diode, as vtoi's xd2
ifloor   vdd      vfloor {floor_bias}
xfloor   vfloor   vfloor 0 0      sky130_fd_pr__nfet_01v8 w=6  l=1      ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut     vdd 0 vref vlow vbn vfloor en vbp vlow  core

* ring load
* At op the ring's gates draw no current, so it loads vbp and vbn as in the
* product without moving the levels.
xring    vdd 0 vbp vbn outp outn  ring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* full precision for the post
set numdgt=15

* low control end
op
wrdata core_level_low.txt v(vlow) v(vref) v(vbp) i(vsense)

* high control end
alterparam high = 1
reset
op
wrdata core_level_high.txt v(vlow) v(vref) v(vbp) i(vsense)
.endc
.end
