* ==============================================================================
* ota.spice - symmetrical OTA of the replica bias loop
* ==============================================================================

.subckt ota vdd vss inp inn out vbn vfloor en

* input pair
* Weak inversion (gm/ID about 21 at tt) for a low VDSsat under the lvt diodes.
xm1   d1   inp    tail vss sky130_fd_pr__nfet_01v8     w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm2   d2   inn    tail vss sky130_fd_pr__nfet_01v8     w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* pmos mirrors, B = 0.5
* Mirror ratio of one half keeps B gm1 (Rz - 1/gm) below one at the high
* control end, so the fixed nulling resistor cannot lift the crossover there.
* Area 45 um2 on the diodes sets the lvt offset, L = 1.5 the gain.
xm3   d1   d1     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=4.35 as=8.70 pd=30.58 ps=61.16
xm5   out  d1     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5      ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4   d2   d2     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=4.35 as=8.70 pd=30.58 ps=61.16
xm6   d6   d2     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5      ad=4.35 as=4.35 pd=30.58 ps=30.58

* nmos mirror
xm7   d6   d6     vss  vss sky130_fd_pr__nfet_01v8     w=4  l=4        ad=1.16 as=1.16 pd=8.58  ps=8.58
xm8   out  d6     vss  vss sky130_fd_pr__nfet_01v8     w=4  l=4        ad=1.16 as=1.16 pd=8.58  ps=8.58

* tail
* Two tail fingers track the delay-cell tail, four floor units keep the slew
* rate at the low control end.
xm9a  tail vbn    vss  vss sky130_fd_pr__nfet_01v8     w=6  l=1   nf=2 ad=0.87 as=1.74 pd=7.16  ps=12.58
xm9b  tail vfloor vss  vss sky130_fd_pr__nfet_01v8     w=24 l=1   nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* disable pull-up
xm10  out  en     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5      ad=0.29 as=0.29 pd=2.58  ps=2.58

* estimated wire load
cw1   d1   vss 5f
cw2   d2   vss 5f
cw6   d6   vss 5f
cwt   tail vss 5f
cwo   out  vss 10f

.ends ota
