* ==============================================================================
* delay_cell.spice - differential delay cell with symmetric loads
* ==============================================================================

.subckt delay_cell vdd vss inp inn outp outn vbp vbn

* input pair
xm1   outn inp  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2   outp inn  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* symmetric loads
* W/L of 6 puts vbp near 0.74 V at 0.5 GHz and 0.5 V at 1.0 GHz at ss_cold,
* so the biased half sits near or in triode at the low level across the band
* and still regulates with vbp down to about 0.2 V. The diode half conducts
* only at the fast corners.
xm3   outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xm4   outn vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=0.5  ad=0.87 as=0.87 pd=6.58  ps=6.58
xm5   outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xm6   outp vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=0.5  ad=0.87 as=0.87 pd=6.58  ps=6.58

* tail
* Eight 3 um fingers, the geometry of the vbn diode in vtoi, so the tail
* copies the V-to-I output one to one. L of 1 um holds the supply shift.
xm7   tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=24 l=1    nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16

* estimated wire load
cwp   outp vss 8f
cwn   outn vss 8f

.ends delay_cell
