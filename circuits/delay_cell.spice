* ==============================================================================
* delay_cell.spice - differential delay cell with symmetric loads
* ==============================================================================

.subckt delay_cell vdd vss inp inn outp outn vbp vbn

* input pair
xm1   outn inp  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2   outp inn  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* symmetric loads
* The diode half is kept weak (5.5 uA at 0.6 V, tt; 16 uA at ff_hot) so that
* the floor tail current still leaves the biased half on at every corner.
xm3   outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xm4   outn vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm5   outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xm6   outp vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* tail
* Four 6 um fingers, the geometry of the vbn diode in vtoi, so the tail
* copies the V-to-I output one to one. L of 1 um holds the supply shift.
xm7   tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=24 l=1    nf=4 ad=3.48 as=4.35 pd=26.32 ps=31.16

* estimated wire load
cwp   outp vss 8f
cwn   outn vss 8f

.ends delay_cell
