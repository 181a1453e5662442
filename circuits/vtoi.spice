* ==============================================================================
* vtoi.spice - control voltage to tail current with PTAT floor
* ==============================================================================

.subckt vtoi vdd vss vctrl en enb vbn vfloor

* enable inverter
xinvp  enb    en     vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xinvn  enb    en     vss    vss sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Floor reference
* ------------------------------------------------------------------------------

* weak-inversion core, area ratio 8
* Short NMOS channels keep nref fast. The cascodes on xr2 and xr3 hold the
* supply shift of the floor under 1 %.
xr1    nref   nref   vss    vss sky130_fd_pr__nfet_01v8     w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xr2    d2     nref   rs     vss sky130_fd_pr__nfet_01v8     w=16    l=0.5   nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9
xc2    pref   vcn    d2     vss sky130_fd_pr__nfet_01v8     w=5     l=1           ad=1.45   as=1.45   pd=10.58  ps=10.58
xr3    d3     pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=2           ad=1.16   as=1.16   pd=8.58   ps=8.58
xc3    nref   vcp    d3     vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xr4    pref   pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=2           ad=1.16   as=1.16   pd=8.58   ps=8.58
* 29 kOhm, 2.7 uA core current at tt
xrr    rs     vss    vss        sky130_fd_pr__res_high_po   w=1     l=90

* start-up
* kick is high while the core carries no current, so xs2 draws current from
* pref into nref. Once nref is up, xs3 pulls kick low and xs2 turns off.
xs1    kick   enb    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8           ad=0.122  as=0.122  pd=1.42   ps=1.42
xs2    pref   kick   nref   vss sky130_fd_pr__nfet_01v8     w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xs3    kick   nref   vss    vss sky130_fd_pr__nfet_01v8     w=8     l=0.5   nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74

* cascode bias
xb1    vcp    vcp    sb1    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=4           ad=1.16   as=1.16   pd=8.58   ps=8.58
xb2    sb1    enb    vdd    vdd sky130_fd_pr__pfet_01v8     w=2     l=0.35        ad=0.58   as=0.58   pd=4.58   ps=4.58
xb3    vcp    nref   vss    vss sky130_fd_pr__nfet_01v8     w=8     l=0.5   nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
xb4    rtop   enb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xrb2   rtop   vcn    vss        sky130_fd_pr__res_high_po   w=0.35  l=87
xb5    vcn    vcn    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=2           ad=0.29   as=0.29   pd=2.58   ps=2.58

* floor copies, twice the core current
xf1    sum    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xf2    dfl    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xcf    vfloor vcp    dfl    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* ------------------------------------------------------------------------------
* Transconductor and output
* ------------------------------------------------------------------------------

* degenerated NMOS
* Headroom at ss_cold and 1.4 V: VDD_min - VSG_p - VDSsat_n = 1.71 - 0.88
* - 0.19 = 0.64 V against 1.4 V - VGS_n = 1.4 - 0.94 = 0.46 V.
xg1    pgm    vctrl  sgm    vss sky130_fd_pr__nfet_01v8     w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
* 13 kOhm sets 35 uA at 1.4 V, tt
xrg    sgm    sw     vss        sky130_fd_pr__res_high_po   w=1     l=38
xg2    sw     en     vss    vss sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* summing mirror
* W/L of 20 keeps VSG_p at 0.88 V for 30 uA at ss_cold. The floor joins
* at sum, and one cascode holds both outputs against the supply.
xm1    pgm    pgm    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=40    l=2     nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
xm2    sum    pgm    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=40    l=2     nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
xco    vbn    vcp    sum    vdd sky130_fd_pr__pfet_01v8_lvt w=20    l=0.5   nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74

* output diodes, one delay-cell tail finger each
xd1    vbn    vbn    vss    vss sky130_fd_pr__nfet_01v8     w=6     l=1           ad=1.74   as=1.74   pd=12.58  ps=12.58
xd2    vfloor vfloor vss    vss sky130_fd_pr__nfet_01v8     w=6     l=1           ad=1.74   as=1.74   pd=12.58  ps=12.58

* disable
* Standard-threshold pull-ups keep their off leakage out of the floor at
* ff_hot, where lvt switches cost about 4 % of it.
xo1    pref   en     vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo2    pgm    en     vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo3    nref   enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo4    kick   enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo5    vcp    enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo6    vbn    enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo7    vfloor enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* estimated wire load
cw1    vbn    vss    20f
cw2    vfloor vss    10f
cw3    pgm    vss    5f
cw4    pref   vss    5f

.ends vtoi
