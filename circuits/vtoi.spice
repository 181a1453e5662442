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
xfc    pgm    vcw    df1    vss sky130_fd_pr__nfet_01v8     w=14    l=0.5   nf=7  ad=2.32   as=2.32   pd=16.32  ps=16.32
* half the core current into the vfloor diode
* Three quarters of it are turned off in the narrow bands. Band 1 at 0.4 V
* runs the ring at 21 uA at ff_hot, below the wide mode's lowest current
* there, and the full share put the loop's crossover at 18 MHz with a phase
* margin of 51 degrees.
xf2    dfl    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58
xcf    vfloor vcp    dfl    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xf3    dfm    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=3     l=1           ad=0.87   as=0.87   pd=6.58   ps=6.58
xcg    vfloor cgf    dfm    vdd sky130_fd_pr__pfet_01v8_lvt w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58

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
xg2    sw     wide   vss    vss sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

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
xo2    pgm    wide   vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo3    nref   enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo4    kick   enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo5    vcp    enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo6    vbn    enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo7    vfloor enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo8    vcn    enb    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Band decoder
* ------------------------------------------------------------------------------

* low bits compared with 1 to 7
xu1    band2  band1  band0  vss vss vdd vdd u1     sky130_fd_sc_hd__or3_1
xu2    band2  band1         vss vss vdd vdd u2     sky130_fd_sc_hd__or2_1
xu3    band1  band0  band2  vss vss vdd vdd u3     sky130_fd_sc_hd__a21o_1
xu5    band1  band0  band2  vss vss vdd vdd u5     sky130_fd_sc_hd__o21a_1
xu6    band2  band1         vss vss vdd vdd u6     sky130_fd_sc_hd__and2_1
xu7    band2  band1  band0  vss vss vdd vdd u7     sky130_fd_sc_hd__and3_1

* mode
xany   band3  u1            vss vss vdd vdd any    sky130_fd_sc_hd__or2_1
xnar   en     any           vss vss vdd vdd nar    sky130_fd_sc_hd__and2_1
xwide  any    en            vss vss vdd vdd wide   sky130_fd_sc_hd__and2b_1

* thermometer, t(j) high for codes above j
xt1    band3  u2            vss vss vdd vdd t1     sky130_fd_sc_hd__or2_1
xt2    band3  u3            vss vss vdd vdd t2     sky130_fd_sc_hd__or2_1
xt3    band3  band2         vss vss vdd vdd t3     sky130_fd_sc_hd__or2_1
xt4    band3  u5            vss vss vdd vdd t4     sky130_fd_sc_hd__or2_1
xt5    band3  u6            vss vss vdd vdd t5     sky130_fd_sc_hd__or2_1
xt6    band3  u7            vss vss vdd vdd t6     sky130_fd_sc_hd__or2_1
xt7    band3                vss vss vdd vdd t7     sky130_fd_sc_hd__buf_1
xt8    band3  u1            vss vss vdd vdd t8     sky130_fd_sc_hd__and2_1
xt9    band3  u2            vss vss vdd vdd t9     sky130_fd_sc_hd__and2_1
xt10   band3  u3            vss vss vdd vdd t10    sky130_fd_sc_hd__and2_1
xt11   band3  band2         vss vss vdd vdd t11    sky130_fd_sc_hd__and2_1
xt12   band3  u5            vss vss vdd vdd t12    sky130_fd_sc_hd__and2_1
xt13   band3  u6            vss vss vdd vdd t13    sky130_fd_sc_hd__and2_1
xt14   band3  u7            vss vss vdd vdd t14    sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Narrow bands
* ------------------------------------------------------------------------------

* native transconductor
* The native device follows vctrl with VGS of 0.0 to 0.4 V, so its source
* stays above ground at 0.4 V and the current is linear over the whole
* control range. Its drain sits on the cascode node sn1, near VDD, for
* headroom at 1.4 V.
xnt    sn1    vctrl  snt    vss sky130_fd_pr__nfet_03v3_nvt w=3     l=0.9         ad=0.87   as=0.87   pd=6.58   ps=6.58
* 227 kOhm at tt. L of 0.9 um, the longest the native models take, keeps the
* slope from falling at ff_hot.
xrn    snt    snb    vss        sky130_fd_pr__res_high_po   w=0.35  l=249
xns    snb    nar    vss    vss sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* offset current I0, CTAT part
* xcb feeds xcm an eighth of the core current, so xcm sits in weak inversion
* and its VGS falls steeply from ss_cold to ff_hot. xct and xcx force that
* VGS across xrc, 173 kOhm at tt, and xcx takes a fifth of the current for
* the offset of the temperature gain stage.
xcb    dcm    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58
xcm    dcm    gcm    vss    vss sky130_fd_pr__nfet_01v8     w=16    l=1     nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
xct    pg1    dcm    gcm    vss sky130_fd_pr__nfet_01v8     w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xcx    pcx    dcm    gcm    vss sky130_fd_pr__nfet_01v8     w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xrc    gcm    scb    vss        sky130_fd_pr__res_high_po   w=0.35  l=190
xcw    scb    nar    vss    vss sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xcz    dcm    narb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
* The xcm and xct loop has a gain of about 200 with poles at dcm and gcm, and
* a control step set it ringing for over 300 ns. 0.5 pF on dcm makes that
* pole dominant, which by hand puts the crossover near 15 MHz, well below
* the pole at gcm.
xcq    dcm    vss              sky130_fd_pr__cap_mim_m3_1  w=16    l=16

* offset current I0, PTAT part
* The PTAT copy is taken off I0 rather than added, which steepens its fall
* from ss_cold to ff_hot. The native device's source sits closer to vctrl at
* ff_hot, so I0 must fall there to keep the band centred on 0.9 V.
xpt    pg1    pref   spt    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=4           ad=0.29   as=0.29   pd=2.58   ps=2.58
xpts   spt    narb   vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* cascode bias of the band mirror
* xga runs at a higher current density than xp1c, so sn1 sits about the
* difference of their overdrives, 0.3 V, below VDD. vcp would put sn1 lower
* at ff_hot, where the native device needs it most.
xga    vgc    vgc    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4           ad=0.12   as=0.12   pd=1.42   ps=1.42
xgs    vgc    nref   sgs    vss sky130_fd_pr__nfet_01v8     w=0.5   l=0.5         ad=0.145  as=0.145  pd=1.58   ps=1.58
xgw    sgs    nar    vss    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* input mirror
* xp1 carries I0 plus the native current, about 6 uA at mid control.
xp1    sn1    pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=11.6  l=1     nf=2  ad=1.68   as=3.36   pd=13.18  ps=26.36
xp1c   pg1    vgc    sn1    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58

* temperature gain
* xw1 and xw2 run in weak inversion. xpy drives the current of xcx through
* xrx, so the gate of xw1 sits about 10 mV above that of xw2 at tt and xw2
* carries exp(-dV/(n Ut)) of the input, a gain that does not depend on the
* current and rises with temperature. It lifts the mid-control tail current
* about 15 % from -40 to 100 C, which cancels most of the ring's own fall at
* a fixed current and leaves the band's shape alone. Both are L 2 um and
* xw2c holds the drain of xw2 within about 0.15 V of that of xw1, because
* barrier lowering in weak inversion would otherwise set the gain.
xp2    sp2    pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=11.6  l=1     nf=2  ad=1.68   as=3.36   pd=13.18  ps=26.36
xp2c   nd     vgc    sp2    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xpx    pcx    pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xpy    ga     pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xrx    ga     nd     vss        sky130_fd_pr__res_high_po   w=0.35  l=21
xw1    nd     ga     vss    vss sky130_fd_pr__nfet_01v8     w=80    l=2     nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xw2    dw2    nd     vss    vss sky130_fd_pr__nfet_01v8     w=80    l=2     nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xw2c   pg3    vcn    dw2    vss sky130_fd_pr__nfet_01v8     w=16    l=1     nf=2  ad=2.32   as=4.64   pd=18.58  ps=37.16

* band mirror
* The 40 um base group gives band 1 a tail of about 22 uA at tt.
xp3    sn3    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=7.6   l=1     nf=2  ad=1.1    as=2.2    pd=9.18   ps=18.36
xp3c   pg3    vcp    sn3    vdd sky130_fd_pr__pfet_01v8_lvt w=7.6   l=0.5   nf=2  ad=1.1    as=2.2    pd=9.18   ps=18.36

* band fingers
* Each group's cascode gate goes to vcp when it is on and to VDD when it is
* off, so no switch carries the tail current. The groups grow by 10 % of
* the total each, which steps the frequency by about 8 %.
xk0    sk0    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=40.0  l=1     nf=10 ad=5.8    as=5.8    pd=45.8   ps=45.8
xkc0   vbn    ck0    sk0    vdd sky130_fd_pr__pfet_01v8_lvt w=80.0  l=1     nf=20 ad=11.6   as=11.6   pd=91.6   ps=91.6
xkn0   ck0    nar    vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp0   ck0    nar    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk1    sk1    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4.0   l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xkc1   vbn    ck1    sk1    vdd sky130_fd_pr__pfet_01v8_lvt w=8.0   l=1     nf=2  ad=1.16   as=1.16   pd=9.16   ps=9.16
xkn1   ck1    t1     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp1   ck1    t1     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk2    sk2    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4.4   l=1     nf=2  ad=0.638  as=0.638  pd=5.56   ps=5.56
xkc2   vbn    ck2    sk2    vdd sky130_fd_pr__pfet_01v8_lvt w=8.8   l=1     nf=4  ad=1.276  as=1.276  pd=11.12  ps=11.12
xkn2   ck2    t2     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp2   ck2    t2     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk3    sk3    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4.84  l=1     nf=2  ad=0.702  as=0.702  pd=6.0    ps=6.0
xkc3   vbn    ck3    sk3    vdd sky130_fd_pr__pfet_01v8_lvt w=9.68  l=1     nf=4  ad=1.404  as=1.404  pd=12.0   ps=12.0
xkn3   ck3    t3     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp3   ck3    t3     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk4    sk4    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=5.32  l=1     nf=2  ad=0.771  as=0.771  pd=6.48   ps=6.48
xkc4   vbn    ck4    sk4    vdd sky130_fd_pr__pfet_01v8_lvt w=10.64 l=1     nf=4  ad=1.543  as=1.543  pd=12.96  ps=12.96
xkn4   ck4    t4     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp4   ck4    t4     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk5    sk5    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=5.86  l=1     nf=2  ad=0.85   as=0.85   pd=7.02   ps=7.02
xkc5   vbn    ck5    sk5    vdd sky130_fd_pr__pfet_01v8_lvt w=11.72 l=1     nf=4  ad=1.699  as=1.699  pd=14.04  ps=14.04
xkn5   ck5    t5     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp5   ck5    t5     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk6    sk6    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.44  l=1     nf=2  ad=0.934  as=0.934  pd=7.6    ps=7.6
xkc6   vbn    ck6    sk6    vdd sky130_fd_pr__pfet_01v8_lvt w=12.88 l=1     nf=4  ad=1.868  as=1.868  pd=15.2   ps=15.2
xkn6   ck6    t6     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp6   ck6    t6     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk7    sk7    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=7.09  l=1     nf=2  ad=1.028  as=1.028  pd=8.25   ps=8.25
xkc7   vbn    ck7    sk7    vdd sky130_fd_pr__pfet_01v8_lvt w=14.18 l=1     nf=4  ad=2.056  as=2.056  pd=16.5   ps=16.5
xkn7   ck7    t7     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp7   ck7    t7     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk8    sk8    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=7.79  l=1     nf=2  ad=1.13   as=1.13   pd=8.95   ps=8.95
xkc8   vbn    ck8    sk8    vdd sky130_fd_pr__pfet_01v8_lvt w=15.58 l=1     nf=4  ad=2.259  as=2.259  pd=17.9   ps=17.9
xkn8   ck8    t8     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp8   ck8    t8     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk9    sk9    pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8.57  l=1     nf=3  ad=1.243  as=1.243  pd=10.31  ps=10.31
xkc9   vbn    ck9    sk9    vdd sky130_fd_pr__pfet_01v8_lvt w=17.14 l=1     nf=6  ad=2.485  as=2.485  pd=20.62  ps=20.62
xkn9   ck9    t9     vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp9   ck9    t9     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk10   sk10   pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=9.43  l=1     nf=3  ad=1.367  as=1.367  pd=11.17  ps=11.17
xkc10  vbn    ck10   sk10   vdd sky130_fd_pr__pfet_01v8_lvt w=18.86 l=1     nf=6  ad=2.735  as=2.735  pd=22.34  ps=22.34
xkn10  ck10   t10    vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp10  ck10   t10    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk11   sk11   pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=10.37 l=1     nf=3  ad=1.504  as=1.504  pd=12.11  ps=12.11
xkc11  vbn    ck11   sk11   vdd sky130_fd_pr__pfet_01v8_lvt w=20.74 l=1     nf=6  ad=3.007  as=3.007  pd=24.22  ps=24.22
xkn11  ck11   t11    vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp11  ck11   t11    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk12   sk12   pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=11.41 l=1     nf=3  ad=1.654  as=1.654  pd=13.15  ps=13.15
xkc12  vbn    ck12   sk12   vdd sky130_fd_pr__pfet_01v8_lvt w=22.82 l=1     nf=6  ad=3.309  as=3.309  pd=26.3   ps=26.3
xkn12  ck12   t12    vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp12  ck12   t12    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk13   sk13   pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=12.55 l=1     nf=4  ad=1.82   as=1.82   pd=14.87  ps=14.87
xkc13  vbn    ck13   sk13   vdd sky130_fd_pr__pfet_01v8_lvt w=25.1  l=1     nf=8  ad=3.639  as=3.639  pd=29.74  ps=29.74
xkn13  ck13   t13    vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp13  ck13   t13    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xk14   sk14   pg3    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=13.81 l=1     nf=4  ad=2.002  as=2.002  pd=16.13  ps=16.13
xkc14  vbn    ck14   sk14   vdd sky130_fd_pr__pfet_01v8_lvt w=27.62 l=1     nf=8  ad=4.005  as=4.005  pd=32.26  ps=32.26
xkn14  ck14   t14    vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkp14  ck14   t14    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

* wide path off
* The floor copy and the low-end path are turned off at gates, not by
* switches in series, so that code 0 keeps its currents exactly.
* vcn sits near 1 V, where an NMOS pass alone is nearly off at ss_cold and
* left vcw to leakage, so the floor copy's cascode gate takes a full
* transmission gate.
xwi    wide                 vss vss vdd vdd wideb  sky130_fd_sc_hd__inv_1
xfw    vcw    wide   vcn    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xfv    vcw    wideb  vcn    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35        ad=0.24   as=0.24   pd=2.26   ps=2.26
xfz    vcw    nar    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xlz    vsh    nar    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

* OTA share switch
xfn    cgf    wide   vcp    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xfp    cgf    wide   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

* narrow off
* gcm and snt have no DC path of their own in code 0, and without these
* pull-downs the whole circuit's operating point fell back to a transient
* one at ss_cold.
xo12   gcm    narb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo13   snt    narb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
* In code 0 the band groups' sources are pulled to ground and vgc, pcx and sp2
* to VDD. Left to leakage, one mismatch sample of the swing bench at ss_cold
* lost its operating point at 1.4 V. Pulled to VDD, the groups' sources drove
* the idle cascodes' leakage into vbn at ff_hot.
xkz0   sk0    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz1   sk1    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz2   sk2    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz3   sk3    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz4   sk4    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz5   sk5    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz6   sk6    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz7   sk7    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz8   sk8    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz9   sk9    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz10  sk10   wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz11  sk11   wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz12  sk12   wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz13  sk13   wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz14  sk14   wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo14   vgc    wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo15   pcx    wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo16   sp2    wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xnb    narb   nar    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xpb    narb   nar    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xo9    pg1    nar    vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo10   pg3    nar    vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo11   nd     narb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

* estimated wire load
cw1    vbn    vss    20f
cw2    vfloor vss    10f
cw3    pgm    vss    10f
cw4    pref   vss    5f

.ends vtoi
