* cells of a model run
.subckt buffer vdd vss inp inn en out
xm1a   d1a   inp   ta   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15
.ends buffer
.subckt delay_cell vdd vss inp inn outp outn vbp vbn
xm1   outn inp  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2
xm2   outp inn  tail vss sky130_fd_pr__nfet_01v8     w=12 l=0.15 nf=2
xm3   outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5
xm4   outn vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=0.5
xm5   outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5
xm6   outp vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3  l=0.5
xm7   tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=24 l=1    nf=8
cwp   outp vss 8f
cwn   outn vss 8f
.ends delay_cell
