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
* Band pins
* ------------------------------------------------------------------------------

* mode
* The four bits switch the band mirror's stages directly, so only the mode
* needs gates: wide in code 0, nar in codes 1 to 15, both low when disabled.
* Static CMOS at minimum size; the four-high PMOS stack of the NOR is 1 um
* wide, because only a change of mode waits on it.
xa1    anyb   band3  a1     vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xa2    a1     band2  a2     vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xa3    a2     band1  a3     vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xa4    a3     band0  vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xa5    anyb   band3  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xa6    anyb   band2  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xa7    anyb   band1  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xa8    anyb   band0  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xa9    any    anyb   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xa10   any    anyb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
* nar = en and any, wide = en and not any, each a NOR of the complements
xm3    m3     enb    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xm4    nar    anyb   m3     vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xm5    nar    enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xm6    nar    anyb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xm7    m7     enb    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xm8    wide   any    m7     vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xm9    wide   enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xm10   wide   any    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xwp    wideb  wide   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xwn    wideb  wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

* bit complements
xi0p   b0b    band0  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xi0n   b0b    band0  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xi1p   b1b    band1  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xi1n   b1b    band1  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xi3p   b3b    band3  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xi3n   b3b    band3  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xi2p   b2b    band2  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xi2n   b2b    band2  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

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
xrc    gcm    scb    vss        sky130_fd_pr__res_high_po   w=0.35  l=184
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
* xp1 carries I0 plus the native current, about 5 uA at mid control. Like
* every mirror of the band, it is built of one unit device (band ratios).
xp1    sn1    pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58  mult=9 m=9
xp1c   pg1    vgc    sn1    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  mult=9 m=9

* temperature gain
* xw1 and xw2 run in weak inversion. xpy drives the current of xcx through
* xrx, so the gate of xw1 sits about 11 mV above that of xw2 at tt and xw2
* carries exp(-dV/(n Ut)) of the input, a gain that does not depend on the
* current and rises with temperature. It lifts the mid-control tail current
* about 17 % from -40 to 100 C, which cancels most of the ring's own fall at
* a fixed current and leaves the band's shape alone. Both are L 2 um and
* xw2c holds the drain of xw2 within about 0.15 V of that of xw1, because
* barrier lowering in weak inversion would otherwise set the gain.
xp2    sp2    pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58  mult=9 m=9
xp2c   nd     vgc    sp2    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  mult=9 m=9
xpx    pcx    pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xpy    ga     pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xrx    ga     nd     vss        sky130_fd_pr__res_high_po   w=0.35  l=26
xw1    nd     ga     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=19 m=19
xw2    dw2    nd     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=19 m=19
xw2c   pg3    vcn    dw2    vss sky130_fd_pr__nfet_01v8     w=0.842 l=1    ad=0.244  as=0.244  pd=2.26  ps=2.26  mult=19 m=19

* band ratios
* The band is 1.1 to the power of the code, from four cascaded ratios that
* the band pins set directly: 1.1 at the gain stage's input (band0), 1.21 at
* its output (band1), 1.4641 at the output mirror (band2) and 2.1436 at its
* diode (band3). Each ratio is a count of unit devices, because the kit's
* models change bins with width and two widths copied up to 21 % off their
* ratio; the cascodes are counted in units too, so that both halves of
* every mirror see the same drain voltage. The three ratios after the gain
* stage are exact to 0.7 % at every corner. The gain stage gives 0.8 to
* 1.3 % less gain when its input rises by a tenth, so band0 adds one unit to
* xp2's nine, 1.111, and gives 1.095 to 1.102 at 0.9 V over the three
* corners.
* band0: one unit beside xp2's nine
xp2e   sp2e   pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58
xp2f   nd     g0     sp2e   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
* band1: 23 units against 19, 1.2105
xw3    dw3    nd     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=4 m=4
xw3c   pg3    g1     dw3    vss sky130_fd_pr__nfet_01v8     w=0.842 l=1    ad=0.244  as=0.244  pd=2.26  ps=2.26  mult=4 m=4

* band mirror
* Standard-threshold units, whose VSG of 0.7 to 1 V keeps the diode's
* cascode saturated with the mirror 0.3 V under VDD. With lvt units and vcp
* the diode's cascode went into triode at ff_hot (VSG 0.29 V against 0.75 V
* across the mirror) and the output copied 12 % too much. The cascodes sit
* on vgc, as the input mirror's do. The diode is 30 units with band3 low and
* 14 with it high, 2.1429; the output's 158 units over the diode's 30 copy
* 5.27 times pg3, which gives band 1 a tail of about 24 uA at tt.
xp3    sn3    pg3    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.5   l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  mult=14 m=14
xp3c   pg3    vgc    sn3    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=14 m=14
xp4    sn4    pgd    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.5   l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  mult=16 m=16
xp4c   pg3    vgc    sn4    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=16 m=16

* band outputs
* band2 adds 73 units to 158, 1.4620. The idle group's gate is at VDD, so a
* standard-threshold device, not an lvt cascode, blocks it, and its leakage
* stays out of vbn at ff_hot.
xk0    sk0    pg3    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.5   l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  mult=158 m=158
xkc0   vbn    vgc    sk0    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=158 m=158
xk1    sk1    pgo    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.5   l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  mult=73 m=73
xkc1   vbn    vgc    sk1    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=73 m=73

* stage switches
* Gates of switched units pass pg3 through a transmission gate, since pg3
* sits near 0.6 V at ss_cold and 1.0 V at ff_hot, and go to VDD when idle;
* no switch carries current. vcn and vgc sit near 1.0 V and 0.8 V at
* ss_cold, where an NMOS pass is nearly off, so the cascode gates' switches
* are PMOS.
xtn3   pgd    b3b    pg3    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtp3   pgd    band3  pg3    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtu3   pgd    b3b    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtn2   pgo    band2  pg3    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtp2   pgo    b2b    pg3    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtu2   pgo    band2  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsp1   g1     b1b    vcn    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsd1   g1     b1b    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsp0   g0     b0b    vgc    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsu0   g0     band0  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42

* wide path off
* The floor copy and the low-end path are turned off at gates, not by
* switches in series, so that code 0 keeps its currents exactly.
* vcn sits near 1 V, where an NMOS pass alone is nearly off at ss_cold and
* left vcw to leakage, so the floor copy's cascode gate takes a full
* transmission gate.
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
* In code 0 the band mirror's sources and dw3 are pulled to ground and vgc,
* pcx, sp2 and sp2e to VDD. Left to leakage, one mismatch sample of the swing
* bench at ss_cold lost its operating point at 1.4 V. Pulled to VDD, the
* groups' sources drove the idle cascodes' leakage into vbn at ff_hot.
xkz0   sk0    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz1   sk1    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz2   sn3    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz3   sn4    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo14   vgc    wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo15   pcx    wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo16   sp2    wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo17   sp2e   wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo18   dw3    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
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
