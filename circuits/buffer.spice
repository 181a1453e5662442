* ==============================================================================
* buffer.spice - differential to CMOS clock buffer
* ==============================================================================

.subckt buffer vdd vss inp inn en out

* enable inverter
xmei   enb   en    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmep   enb   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias reference
* About 36 uA at tt, so that the pre-amplifiers follow the 2.2 GHz ring of
* ff_hot with the control at VDD. The poly resistor keeps the spread near that
* of VDD - VGS.
xmsw   rtop  enb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb    rtop  nb    vss      sky130_fd_pr__res_high_po   w=0.35 l=25
xmbd   nb    nb    vss  vss sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbo   nb    enb   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pre-amplifier a
* Small pair for 3.4 fF per input. Mirrors of ratio 2 give about 140 uA at oa,
* and the short NMOS mirror keeps the falling edge close behind the rising one.
xm1a   d1a   inp   ta   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm2a   d2a   inn   ta   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm9a   ta    nb    vss  vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3a   d1a   d1a   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm4a   d2a   d2a   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm5a   n7a   d1a   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6a   oa    d2a   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7a   n7a   n7a   vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8a   oa    n7a   vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-amplifier b
xm1b   d1b   inn   tb   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm2b   d2b   inp   tb   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm9b   tb    nb    vss  vss sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b   d1b   d1b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm4b   d2b   d2b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm5b   n7b   d1b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6b   ob    d2b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7b   n7b   n7b   vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8b   ob    n7b   vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first inverters
* The strong PMOS offsets the slow rise into the driver's gate. Together with the
* driver's ratio it sets the duty cycle, so change the two only together.
xmipa  xa    oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmina  xa    oa    vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmipb  xb    ob    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.35 ad=0.52 as=0.52 pd=4.18 ps=4.18
xminb  xb    ob    vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* disable clamps
* The two sides are clamped to opposite levels so that the cross-coupled pair
* agrees with them and draws no current.
xmcla  oa    enb   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmclb  ob    en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupling
* About a third of the first inverter, weak enough never to latch.
xmkpa  xb    xa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmkna  xb    xa    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkpb  xa    xb    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmknb  xa    xb    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
xmop   out   xa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.4  l=0.35 ad=0.70 as=0.70 pd=5.38 ps=5.38
xmon   out   xa    vss  vss sky130_fd_pr__nfet_01v8     w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* load twin
xmdp   twin  xb    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.4  l=0.35 ad=0.70 as=0.70 pd=5.38 ps=5.38
xmdn   twin  xb    vss  vss sky130_fd_pr__nfet_01v8     w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* estimated wire load
cwoa   oa    vss   2f
cwob   ob    vss   2f
cwxa   xa    vss   2f
cwxb   xb    vss   2f
cwout  out   vss   5f

.ends buffer
