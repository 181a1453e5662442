* ==============================================================================
* replica.spice - delay-cell half with its input held high
* ==============================================================================

.subckt replica vdd vss vbp vbn vlow

* input device, gate at vdd
xm1   vlow vdd  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* load
xm3   vlow vlow vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xm4   vlow vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* tail
xm7   tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=24 l=1    nf=4 ad=3.48 as=4.35 pd=26.32 ps=31.16

* estimated wire load
cw    vlow vss 8f

.ends replica
