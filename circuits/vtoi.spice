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
xns    snb    en     vss    vss sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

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
xcw    scb    en     vss    vss sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xcz    dcm    enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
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
xpts   spt    enb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* cascode bias of the band mirror
* xga runs at a higher current density than xp1c, so sn1 sits about the
* difference of their overdrives, 0.3 V, below VDD. vcp would put sn1 lower
* at ff_hot, where the native device needs it most. Eight units carry 5 uA,
* so vgc recovers in tens of ns from the charge that the band cascodes draw
* when a band is entered; one unit took about 300 ns.
xga    vgc    vgc    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4           ad=0.12   as=0.12   pd=1.42   ps=1.42  mult=8 m=8
xgs    vgc    nref   sgs    vss sky130_fd_pr__nfet_01v8     w=0.5   l=0.5         ad=0.145  as=0.145  pd=1.58   ps=1.58  mult=8 m=8
xgw    sgs    en     vss    vss sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* cascode bias of the gain stage
* A copy of the floor's vcn branch at a quarter of its current, with xv2's
* length set so that vcg sits within 11 mV of vcn at the three corners. On
* vcn itself, the gain stage's cascodes, which run in code 0 as well, slowed
* the floor's settling from enable at ss_cold past the 100 ns of bias_start.
xv1    vcg    pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58
xv2    vcg    vcg    vss    vss sky130_fd_pr__nfet_01v8     w=0.5   l=6           ad=0.145  as=0.145  pd=1.58   ps=1.58

* input mirror
* xp1 carries I0 plus the native current, about 5 uA at mid control. Like
* every mirror of the band, it is built of one unit device (band ratios).
xp1    sn1    pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58  mult=9 m=9
xp1c   pg1    vgc    sn1    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  mult=9 m=9

* temperature gain
* xw1 and xw2 run in weak inversion. Three times the current of xcx flows
* from nd through three parallel xrx into xny, so the gate of xw2 sits about
* 13 mV below that of xw1 at tt and xw2 carries exp(-dV/(n Ut)) of the
* input, a gain that does not depend on the current and rises with
* temperature. It lifts the mid-control tail current about 17 % from -40 to
* 100 C, which cancels most of the ring's own fall at a fixed current and
* leaves the band's shape alone. Both are L 2 um and xw2c holds the drain of
* xw2 within about 0.15 V of that of xw1, because barrier lowering in weak
* inversion would otherwise set the gain.
* xw1 is a plain diode and the offset sits on the output side, because
* with xw1's gate behind the resistor the diode had a second pole and rang
* for about 100 ns after any step. xpz returns four shares, so xw1 still
* carries the input plus one. xnx and xny are cascoded alike, since xny's
* drain on ga, 0.1 V below the diode's, read the offset 2 % low; xrx at
* 26.2 um then gives the former offset within 0.2 %.
xp2    sp2    pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58  mult=9 m=9
xp2c   nd     vgc    sp2    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  mult=9 m=9
xpx    pcx    pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xpy    nx     pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  mult=3 m=3
xpz    nd     pcx    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  mult=4 m=4
xnxc   nx     vcg    snx    vss sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xnx    snx    nx     vss    vss sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=3 m=3
xny    sny    nx     vss    vss sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=3 m=3
xnyc   ga     vcg    sny    vss sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xrx1   nd     ga     vss        sky130_fd_pr__res_high_po   w=0.35  l=26.2
xrx2   nd     ga     vss        sky130_fd_pr__res_high_po   w=0.35  l=26.2
xrx3   nd     ga     vss        sky130_fd_pr__res_high_po   w=0.35  l=26.2
xw1    nd     nd     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=19 m=19
xw2    dw2    ga     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=19 m=19
xw2c   pg3    vcg    dw2    vss sky130_fd_pr__nfet_01v8     w=0.842 l=1    ad=0.244  as=0.244  pd=2.26  ps=2.26  mult=19 m=19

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
xw3    dw3    ga     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=4 m=4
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
* no switch carries current. vcg and vgc sit near 1.0 V and 0.8 V at
* ss_cold, where both an NMOS and a standard-threshold PMOS pass are nearly
* off, so the cascode gates' switches are lvt PMOS. With standard ones, g0
* crept onto vgc for over 100 ns after band0 rose at ss_cold.
xtn3   pgd    b3b    pg3    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtp3   pgd    band3  pg3    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtu3   pgd    b3b    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtn2   pgo    band2  pg3    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtp2   pgo    b2b    pg3    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xtu2   pgo    band2  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsp1   g1     b1b    vcg    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsd1   g1     b1b    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xsp0   g0     b0b    vgc    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.12   as=0.12   pd=1.42  ps=1.42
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
* The narrow path up to the gain stage runs whenever the block is enabled,
* in code 0 too, so that a change from code 0 into a band moves only pg3
* and vbn. Only its output is held off in code 0: pg3 at VDD, the band
* mirror's sources and dw3 at ground. xw2's current then flows from xo10.
* Disabled, gcm, snt, dcm and nd go to ground and vgc, pcx and pg1 to VDD,
* since left to leakage they cost the whole circuit its operating point at
* ss_cold.
xo12   gcm    enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo13   snt    enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
* Left to leakage in code 0, one mismatch sample of the swing bench at
* ss_cold lost its operating point at 1.4 V. Pulled to VDD, the groups'
* sources drove the idle cascodes' leakage into vbn at ff_hot.
xkz0   sk0    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz1   sk1    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz2   sn3    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xkz3   sn4    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo14   vgc    en     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo15   pcx    en     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo17   sp2e   wideb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xo18   dw3    wide   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xnb    narb   nar    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42
xpb    narb   nar    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.24   as=0.24   pd=2.26   ps=2.26
xo9    pg1    en     vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo10   pg3    nar    vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
xo11   nd     enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.12   as=0.12   pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Band entry and start
* ------------------------------------------------------------------------------

* band diode floor
* pg3 leaves VDD when a band is entered and would fall with xw2's current
* alone, 2.7 uA for band 1 at ss_cold into about 1 pF. Until eight units of
* the diode carry the current of xqp5, 0.15 to 0.29 uA over the corners, kp
* stays low and xqp3 pulls pg3 down, which leaves the diode at about a
* quarter of band 1's current. With two units xqp3 stayed on at 0.4 V in
* codes 4 and 5 at ff_hot, and a longer xqp5 slowed nref and bias_start. A
* sink behind an inverter in xqp3's place oscillated with the vbn floor
* while the gain stage was still off.
xqp2   kp     pg3    vdd    vdd sky130_fd_pr__pfet_01v8     w=0.5   l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58  mult=8 m=8
xqp5   kp     nref   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=4    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqp3   fp     kp     pg3    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.12   as=0.12   pd=1.42  ps=1.42
xqp4   fp     nar    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42

* tail diode floor
* Likewise lifts vbn until a one-finger copy of xd1 carries the current of
* xqv5, which leaves xd1 at about an eighth of band 1's tail. xqv3 and
* xqn3 hang from VDD, and their comparators are held low when idle. With a
* switch at xqv3's drain that node floated in code 0, and two mismatch
* samples of the swing bench at ff_cold lost their operating point.
xqv2   kv     vbn    vss    vss sky130_fd_pr__nfet_01v8     w=3     l=1    ad=0.87   as=0.87   pd=6.58  ps=6.58
xqv5   kv     pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqv3   vdd    kv     vbn    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42
xqv4   kv     narb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42

* start pulses
* The floor's kick, buffered so that its own rise is not slowed, pulls vgc,
* pcx and pg1 down and lifts dcm and vcg while the core starts. Each diode
* then settles from its conducting side, where from the rail it slewed on
* microamperes for hundreds of ns. Long devices keep their leakage out of
* bias_off at ff_hot.
xkb1   kickb  kick   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42
xkb2   kickb  kick   vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42
xkb3   start  kickb  vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42
xkb4   start  kickb  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42
xqk1   vgc    start  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqk2   pcx    start  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqk3   pg1    start  vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqk4   vdd    start  dcm    vss sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqk5   vdd    start  vcg    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42

* I0 loop start
* xcb alone took dcm up in 500 ns through xcq. kd is high while xcm carries
* under about 0.4 of xcb's current, and xqd5 charges dcm meanwhile. The copy
* on gcm is a quarter of xcm, and the loop's step response kept its shape.
xqd1   kd     pref   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4    ad=0.12   as=0.12   pd=1.42  ps=1.42
xqd2   kd     gcm    vss    vss sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
xqd3   kdb    kd     vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xqd4   kdb    kd     vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42
xqd5   dcm    kdb    vdd    vdd sky130_fd_pr__pfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqd6   kd     enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42

* gain stage start
* nd rose on xp2's few microamperes over 1.6 pF of xw1 gate. xqn3 lifts it
* while five units of xw1 carry less than one unit of xp2, about 40 % of the
* final current. The copy's drain is cascoded so that kn's swing does not
* reach nd, where 1 mV is about 3 % of the tail.
xqn1   kn     pg1    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58
xqn2   cn     nd     vss    vss sky130_fd_pr__nfet_01v8     w=4.21  l=2    ad=1.221  as=1.221  pd=9.0   ps=9.0   mult=5 m=5
xqn6   kn     vcg    cn     vss sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xqn3   vdd    kn     nd     vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42  ps=1.42
xqn5   kn     enb    vss    vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42  ps=1.42

* estimated wire load
cw1    vbn    vss    20f
cw2    vfloor vss    10f
cw3    pgm    vss    10f
cw4    pref   vss    5f

.ends vtoi
