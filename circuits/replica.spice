* ==============================================================================
* replica.spice - delay-cell half with its input held high
* ==============================================================================

.subckt replica vdd vss vbp vbn vlow

* input device, gate at vdd
xm1   vlow vdd  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* load
xm3   vlow vlow vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xm4   vlow vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=0.5  ad=0.87 as=0.87 pd=6.58  ps=6.58

* tail, 7 of the ring's 8 fingers
* The ring's outputs settle only partly within a half period, because the
* load is close to saturation at the low level. With 7/8 of the tail the
* replica asks for a load that carries 14 % less than a ring tail at the
* reference drop, so a ring output runs on past the replica's level and
* crosses it within the half period.
xm7   tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=21 l=1    nf=7 ad=3.48 as=3.48 pd=25.64 ps=25.64

.ends replica
