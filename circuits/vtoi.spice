* ==============================================================================
* vtoi.spice - control voltage to tail current with PTAT floor
* ==============================================================================

.subckt vtoi vdd vss vctrl en enb band3 band2 band1 band0 vbn vfloor

* enable inverter
xinvp  enb    en     vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xinvn  enb    en     vss    vss sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Floor reference
* ------------------------------------------------------------------------------

* weak-inversion core, area ratio 8
* The core runs at 10 uA with short lvt mirrors, so pref and nref settle
* within 50 ns. Both mirror halves are cascoded on vcp, which gives xr3 and
* xr4 the same drain voltage at every corner and keeps the floor spread and
* its supply shift low.
xr1    nref   nref   vss    vss sky130_fd_pr__nfet_01v8     w=8     l=0.5   nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
xr2    d2     nref   rs     vss sky130_fd_pr__nfet_01v8     w=64    l=0.5   nf=32 ad=9.28   as=9.86   pd=73.28  ps=77.86
xc2    pref   vcn    d2     vss sky130_fd_pr__nfet_01v8     w=20    l=1     nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74
xr3    d3     pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xc3    nref   vcp    d3     vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xr4    d4     pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xc4    pref   vcp    d4     vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5   nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
* 7.6 kOhm, 10 uA core current at tt
xrr    rs     vss    vss        sky130_fd_pr__res_high_po   w=2     l=47.5

* start-up
* kick is high while the core carries no current. xs2 then draws current
* from pref into nref, xs4 lifts vcn, xs5 holds the cascode gate vcp low and
* xs6 pulls pgm down to charge the vbn gates early. Once nref is up, xs3
* pulls kick low and all four turn off.
xs1    kick   enb    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xs2    pref   kick   nref   vss sky130_fd_pr__nfet_01v8     w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xs3    kick   nref   vss    vss sky130_fd_pr__nfet_01v8     w=16    l=0.5   nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
xs4    vdd    kick   vcn    vss sky130_fd_pr__nfet_01v8     w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xs5    vcp    kick   vss    vss sky130_fd_pr__nfet_01v8     w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
* about 60 uA from pgm while kick is high
xs6    pgm    kick   vss    vss sky130_fd_pr__nfet_01v8     w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58

* cascode bias
* vcn comes from a cascoded copy of the core current, so it does not move
* with the supply. The core cannot run before vcn is up, which is why the
* start-up lifts vcn as well.
xb1    vcp    vcp    sb1    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=4           ad=1.16   as=1.16   pd=8.58   ps=8.58
xb2    sb1    enb    vdd    vdd sky130_fd_pr__pfet_01v8     w=2     l=0.35        ad=0.58   as=0.58   pd=4.58   ps=4.58
xb3    vcp    nref   vss    vss sky130_fd_pr__nfet_01v8     w=8     l=0.5   nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
xb4    db4    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=1           ad=1.16   as=1.16   pd=8.58   ps=8.58
xb6    vcn    vcp    db4    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xb5    vcn    vcn    vss    vss sky130_fd_pr__nfet_01v8     w=0.5   l=2           ad=0.145  as=0.145  pd=1.58   ps=1.58

* floor copies
* xf1 sinks 1.75 times the core current from pgm. The floor then passes through
* the summing mirror, and its standing current keeps pgm fast at the low end.
xf1    df1    nref   vss    vss sky130_fd_pr__nfet_01v8     w=14    l=0.5   nf=7  ad=2.32   as=2.32   pd=16.32  ps=16.32
xfc    pgm    vcn    df1    vss sky130_fd_pr__nfet_01v8     w=14    l=0.5   nf=7  ad=2.32   as=2.32   pd=16.32  ps=16.32
* half the core current into the vfloor diode
xf2    dfl    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=1           ad=1.16   as=1.16   pd=8.58   ps=8.58
xcf    vfloor vcp    dfl    vdd sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5   nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* ------------------------------------------------------------------------------
* Transconductor and output
* ------------------------------------------------------------------------------

* degenerated NMOS
* At ss_cold, VDD 1.71 V, -40 C and 1.4 V, xm1 has VSG 0.85 V, pgm sits at
* 0.86 V and sgm at 0.50 V. xg1 then has VDS 0.35 V against a VDSsat of
* 0.15 V, which leaves 0.20 V of headroom.
xg1    pgm    vctrl  sgm    vss sky130_fd_pr__nfet_01v8     w=32    l=2     nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9
* 5.75 kOhm sets a tail of 114 uA at 1.4 V, tt. Above 1.4 V xg1 runs out of
* drain headroom under the lvt diode, which holds the tail at VDD to 1.3 to
* 1.6 times that at 1.4 V.
xrg    sgm    sw     vss        sky130_fd_pr__res_high_po   w=4     l=67.5
xg2    sw     en     vss    vss sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* low-end path
* The follower shifts vctrl up by one lvt VSG, with its body on its source
* so that the shift does not follow the supply. xl3 then conducts from
* vctrl = 0.4 V at every corner, where xg1 is still off at tt and ss_cold.
* xl4 caps the added current at 7 uA (tt), which is below the level where
* the follower clips against VDD_min.
xl1    vsh    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58
xl2    vss    vctrl  vsh    vsh sky130_fd_pr__pfet_01v8_lvt w=16    l=1     nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
xl3    pgm    vsh    sl3    vss sky130_fd_pr__nfet_01v8     w=0.5   l=2           ad=0.145  as=0.145  pd=1.58   ps=1.58
* 41 kOhm, 0.7 uA per 0.1 V step
xrl    sl3    sl4    vss        sky130_fd_pr__res_high_po   w=0.35  l=45
xl4    sl4    nref   vss    vss sky130_fd_pr__nfet_01v8     w=5     l=0.5         ad=1.45   as=1.45   pd=10.58  ps=10.58

* summing mirror
* W/L of 80 keeps VSG at 0.87 V for 117 uA at ss_cold. The diode side is
* cascoded like the output, so both halves see the same drain voltage at
* the high control end.
xm1    s1     pgm    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=1     nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22
xcd    pgm    vcp    s1     vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=0.5   nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22
xm2    sum    pgm    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=1     nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22
xco    vbn    vcp    sum    vdd sky130_fd_pr__pfet_01v8_lvt w=80    l=0.5   nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22

* output diodes
* xd1 has the geometry of one delay-cell tail, so each tail copies the
* output current one to one, and eight fingers drive the 1.3 pF of tail
* gates. The OTA's one finger on vbn takes an eighth of a tail.
xd1    vbn    vbn    vss    vss sky130_fd_pr__nfet_01v8     w=24    l=1     nf=8  ad=3.48   as=4.35   pd=28.64  ps=28.16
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
xo8    vcn    enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* estimated wire load
cw1    vbn    vss    20f
cw2    vfloor vss    10f
cw3    pgm    vss    10f
cw4    pref   vss    5f

.ends vtoi
