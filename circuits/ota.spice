* ==============================================================================
* ota.spice - symmetrical OTA of the replica bias loop
* ==============================================================================

.subckt ota vdd vss inp inn out vbn vfloor en

* input pair
* Moderate inversion (gm/ID about 15 at tt) on purpose: slew current per unit
* of crossover is ID/gm, so the pair carries the current that start-up needs
* without pushing the crossover past the replica pole at the 0.4 V end.
xm1   d1   inp    tail vss sky130_fd_pr__nfet_01v8     w=8  l=1   nf=4 ad=1.16 as=1.16 pd=9.16  ps=9.16
xm2   d2   inn    tail vss sky130_fd_pr__nfet_01v8     w=8  l=1   nf=4 ad=1.16 as=1.16 pd=9.16  ps=9.16

* pmos mirrors, B = 1
* The output halves run at the diodes' current density, a VSDsat of 0.21 V at
* ff, 100 C, high R, so vbp reaches about VDD - 0.2 V. L = 1.5 on the output
* halves sets the gain; the diodes stay at L = 1 to keep the mirror pole high.
xm3   d1   d1     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm5   out  d1     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xm4   d2   d2     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm6   d6   d2     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74

* nmos mirror
* W/L of 8 holds VDSsat near 0.1 V at ss_cold, so xm8 stays saturated with
* vbp down to 0.2 V, and sets the balanced output (d6) at 0.6 to 0.7 V, the
* middle of the vbp range. L = 4 for the output resistance.
xm7   d6   d6     vss  vss sky130_fd_pr__nfet_01v8     w=32 l=4   nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm8   out  d6     vss  vss sky130_fd_pr__nfet_01v8     w=32 l=4   nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* tail
* One finger of the delay-cell tail unit (W3 L1) gives an eighth of a ring
* tail; four floor units keep the slew rate at the low control end. A second
* tracking finger costs phase margin at the 1.4 V end at ss_cold, where the
* high-R nulling resistor already holds the loop gain up past the zero. The
* floor device has eight 3 um fingers, so it shares a row with xm9a.
xm9a  tail vbn    vss  vss sky130_fd_pr__nfet_01v8     w=3  l=1        ad=0.87 as=0.87 pd=6.58  ps=6.58
xm9b  tail vfloor vss  vss sky130_fd_pr__nfet_01v8     w=24 l=1   nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32

* disable pull-up
xm10  out  en     vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5      ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends ota
