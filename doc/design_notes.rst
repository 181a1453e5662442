=====================
mamvco design notes
=====================

Each note below records a design failure met while the blocks were sized,
with its cause and the fix now in the circuit, the flow or the model.
Figures are from schematic simulations at the corner named, except in
sections 5 to 7, where the runs simulate the core extracted from its
layout.

1. Delay cell and ring
======================

1.1 Loop railed at the floor current
------------------------------------

With a strong diode half (W 8 um, L 0.35 um) the diode alone carried more
than the floor tail current at the 0.6 V drop, so the OTA drove ``vbp`` to
VDD and the replica stayed below the reference at the 0.4 V end. The diode
half was cut to W 2 um, L 0.5 um (5.5 uA at 0.6 V at tt, 16 uA at ff_hot),
which leaves the biased half conducting at every corner.

1.2 Ring swing short of the replica's at ss_cold
------------------------------------------------

At ss_cold the lvt diode half (threshold about 0.69 V at -40 C) did not
conduct at the 0.6 V drop, so the load of a falling output was a saturated
current source and the output only crept towards the replica's level. The
tune bench read the ring's low level 217 mV above the replica's at 0.4 V and
up to 287 mV above it at 1.2 V, a ring swing of about 0.38 V. The swing drop
is now 0.4 V and the biased load works in triode at the low level (1.4).

1.3 Supply shift near its limit at the 0.4 V end
------------------------------------------------

The supply bench read 3.79 % at 0.4 V at ss_cold with the loads of 1.2,
against the specification's 4 %, and the design target is 3 %. With the
triode load and the present OTA it reads 3.36 % at ss_cold and 3.21 % at the
ff, -40 C, 1.89 V crossing at 0.4 V (supply bench). The V-to-I output
moves only about 0.7 % there, so most of the shift comes from the ring's
tails at their smallest current (14 uA at ss_cold). Three changes were tried
and none is in the circuit:

* A longer single tail gains almost nothing in the kit's models. With the
  drain stepped from 0.45 to 0.63 V at 25 uA and ss_cold, the current rises
  2.1 % at L 1 um, 2.2 % at W 48 um L 2 um and 1.4 % at L 4 um.
* A self-cascoded tail (W 16 um under W 32 um, eight fingers each, with the
  replica tail, the ``vbn`` diode and the OTA's tracking tail in the same
  unit) cut the shift to 2.7 % at ss_cold and 2.3 % at the crossing, but
  the vbn settling took 111.7 ns at tt, against 100 ns in bias_start.
* The same self-cascode at today's gate area (W 8 um under W 16 um) gave
  2.1 % and 2.0 %, and bias_start held at 81.5 ns, but the cascode raises
  ``vbn`` by about 0.2 V at 100 uA. The V-to-I output cascode then runs out
  of headroom at the lowest supply, and bias_supply read 1.84 % at ff_hot
  and 1.4 V against 1 %. Wider lower devices brought it to 1.15 to 1.33 %,
  still above the limit.

A self-cascoded tail needs a V-to-I output stage with room for ``vbn`` near
1.0 V at 1.71 V, which is left for a later revision.

1.4 Ring swing set by the loads
-------------------------------

With the 0.4 V drop and the load of 1.2 (biased half W 2 um L 0.5 um,
``vbp`` 1.24 V at tt) the biased half was saturated at the replica's low
level and the diode half barely conducted, so a falling output approached
that level with almost no net current. The ring's single-ended swing at
0.9 V was about 57 % of the drop at tt, and f_mid read 1.01 GHz, above the
specification's band. The biased half is now W 3 um L 0.5 um. At the replica's
low level it needs a VSG of about twice its threshold for the 1.0 GHz
current, so it works in triode there, and its current still doubles across
the band. The ring's swing is now 76.7 to 82.4 % of the drop at the in-band
tune steps at tt, and 69 to 88 % over every corner and crossing (tune
bench, ring_swing row).

1.5 Replica at one full tail short at ss_cold
---------------------------------------------

With the triode load and a replica tail equal to a ring tail, the ring's
swing at ss_cold and 0.5 GHz was only 62 to 66 % of the drop. The ring's
outputs settle only part of the way within a half period, so a ring output
that swings from a load biased for exactly one tail current turns before it
reaches the replica's level. The replica tail now has 7 of the ring tail's 8
fingers, so the loop biases the load for 14 % less current than a ring tail
carries, and a ring output runs on past the replica's level within the half
period.

2. Replica loop
===============

2.1 Phase margin of 22 degrees
------------------------------

A 3.2 kOhm nulling resistor put the Miller zero in the right half-plane at
the 0.4 V end, where the replica load's gm is smallest, and the loop bench
read 22 degrees. The resistor was raised to about 1.15/gm of the replica load
at 0.4 V (6.7 kOhm at tt), which moves the zero into the left half-plane at
every corner.

2.2 Replica gain of 3
---------------------

At 0.4 V and tt the replica stage gave a gain of only 3 (9.5 dB), because
both load halves sit near triode at the small floor current. The OTA gain
was raised instead of the replica's, see 2.4.

2.3 Crossover pushed up at the high end
---------------------------------------

With B = 1 the large nulling resistor lifted the crossover at the 1.4 V end
to 200 to 300 MHz, past the replica pole. B was set to 0.5, which kept
B gm1 (Rz - 1/gm) below one there. With the triode load B = 0.5 no longer
settled in time (2.8), and B is back near 1 with the pair in moderate
inversion (2.7).

2.4 OTA gain of 34 dB
---------------------

The first mirrors left M5 with 0.41 V across it and the OTA gain at 34 dB.
Wider and longer lvt mirrors (M3 and M4 W 30 um L 1.5 um, M5 and M6 W 15 um
L 1.5 um) raised A0 to 41 dB at 0.4 V and 45 dB at 1.4 V at tt.

2.5 Weak loop at the 0.4 V end at ff_hot
----------------------------------------

At ff_hot and 0.4 V the saturated lvt loads of the 0.6 V drop needed little
gate drive for the floor current, so ``vbp`` sat 0.19 V below VDD, M5 left
saturation and A0 fell to 17.5 dB. The triode load of 1.4 now holds ``vbp``
near 1.34 V there (ff, 100 C, 1.89 V, high R and C), where M5 has 0.55 V
across it against a VDSsat of 0.21 V.

2.6 Miller zero in the right half-plane with the triode load
------------------------------------------------------------

With the triode load the loop bench read 36.6 degrees at tt and 26.6 degrees
at ff_hot at the 0.4 V end. There 1/gm of the replica load is about 11 kOhm,
above the 7 kOhm nulling resistor, so the zero had moved into the right
half-plane. The resistor is now about 19 kOhm (W 1 um L 56 um).

2.7 Crossover beside the replica pole with B = 1
------------------------------------------------

B = 1 with the weak-inversion pair (W 24 um L 0.5 um) put the crossover at
the 0.4 V end at 27 to 35 MHz, next to the replica pole, and the phase margin
at ff_hot was 32 degrees. The pair is now W 8 um L 1 um in moderate inversion
(gm/ID about 15 at tt), which gives more slew current for the same crossover.
A wider NMOS mirror (W 48 um L 4 um) cost another 17 degrees through its pole
at the ff_hot low end, and the mirror is W 32 um L 4 um.

2.8 Slow creep after the slew
-----------------------------

With Cc of 1.46 pF the startup bench read 5.66 % at 200 ns at ss_cold and
0.4 V, although ``vlow`` was within 2.4 mV by then. At that end the ring's
frequency moves about 1 % for each millivolt of ``vbp``, and after the slew
``vbp`` crept back with a time constant of about Cc (Rz + 1/gm). Cc is now
0.88 pF with the OTA current scaled to it, and the settling error is
0.26 % there.

2.9 OTA gain short of 50 dB
---------------------------

The output stage now reaches ``vbp`` of 0.26 V at ss_cold with the control
at VDD, with the NMOS mirror saturated, but A0 is 39 to 40 dB at most
corners and 32 dB at the 1.4 V end of the ff, 100 C, 1.71 V crossing. The
limit is the output conductance of M5, and a longer M5 lowers the mirror pole
on ``d1``. The systematic swing error is at most 6.8 mV. With mismatch the
swing_error_tight stretch row is missed (design review, finding 20).

3. Bias
=======

3.1 Start-up current never turned off
-------------------------------------

An always-on start-up device kept feeding the reference core after start and
moved the floor current. The pull-up on the start-up node ``kick`` is now a
weak lvt device (W 0.42 um), so ``xs3`` pulls ``kick`` low once the core
conducts and the start-up devices turn off. The pull-up still draws about
12 uA through ``xs3`` while the block runs.

3.2 Supply shift of 1.2 to 2 %
------------------------------

The uncascoded reference and mirror outputs moved 1.2 to 2 % of the output
current for VDD 1.71 to 1.89 V. Cascodes on the reference core and a shared
cascode on the summing mirror's output cut the shift to at most 0.93 %.

3.3 Disable switches leaked at 100 C
------------------------------------

lvt disable pull-ups leaked about 4 % of the floor current at ff_hot. They
are standard-threshold pfet_01v8 devices now, because they never carry
signal or bias current.

3.4 Floor copies 30 % low
-------------------------

The floor copies were drawn with other finger counts than the reference, and
the copies read 30 % low. The copies now have the same finger width as the
diode they copy.

3.5 Slow start from a large gate area
-------------------------------------

Long channels in the reference core took 300 ns to charge. Shorter channels
(L 0.5 um on the NMOS core) cut that time.

3.6 Cascode bias starved the reference
--------------------------------------

The cascode gate sat at a level that starved the reference while the block
was disabled and during start. The cascode gate is pulled to ground while
disabled, and its bias now starts with the reference.

3.7 Disabled current of 40 uA
-----------------------------

The transconductor's resistor conducted while ``en`` was low. A series NMOS
switch in the resistor's leg now opens it.

3.8 Cascode bias followed the supply
------------------------------------

A resistor-set bias on the PMOS cascode gate ``vcp`` moved with VDD and
added to the supply shift. ``vcp`` is now set by a copy of the reference
current into a long-channel lvt diode.

3.9 Slow start at the 0.4 V end
-------------------------------

The startup bench read a 5.4 % frequency error 200 ns after enable at the
0.4 V end at tt, and at ss_cold the floor carried no current until 160 ns
after enable, so the supply bench measured an unsettled ring (20.9 %). Three
causes added up. The 1.3 pF of tail gates on ``vbn`` hung on one small diode
fed by 5 uA, the reference core charged about 400 fF on ``pref`` at 2.7 uA
through a weak kick, and at ff_hot only 0.27 uA reached the 1 pF on ``pgm``.
The ``vbn`` diode now has the geometry of one delay-cell tail at four times
the current, the core runs at 10 uA with L 1 um mirrors, and the floor enters
``pgm`` as a standing current. The tail current is now within 0.5 % of its
final value 54 to 72 ns after enable at the 0.4 V end (vtoi_settle bench).

3.10 Circular waits at start-up
-------------------------------

The core needed the cascode bias ``vcn`` before it could conduct, ``vcn``
needed the core, and a high ``vcp`` starved the core's PMOS cascode. Start-up
stalled for about 250 ns at ss_cold. While ``kick`` is high the start-up now
lifts ``vcn``, holds ``vcp`` low and pulls ``pgm`` down, and all of these
turn off with ``kick``.

3.11 Mirror of ratio 1:4 at L 0.5 um
------------------------------------

A short-channel 1:4 summing mirror gave +28 % at the ff_hot low end and
-15 % at the ss_cold high end, from DIBL between a diode side at VSG and an
output side at another drain voltage. The mirror is now 1:1 at L 1 um with
both sides cascoded on ``vcp``.

3.12 Coupling at enable lifted pgm to 2.05 V
--------------------------------------------

``vcp`` rose at enable and coupled into ``pgm`` through the diode-side
cascode. The start-up holds ``vcp`` low while ``kick`` is high.

3.13 Cascode bias from a resistor
---------------------------------

A resistor-fed ``vcn`` moved 38 mV over the supply range and moved the
0.4 V output current by 2.4 to 2.7 %. ``vcn`` now comes from a cascoded copy
of the core current.

3.14 No tuning below 0.5 V
--------------------------

The gate-only transconductor does not conduct below about 0.5 V at tt and
0.65 V at ss_cold, so the 0.4 to 0.5 V step of the tune bench was flat
(tunes read 9 of 10 at tt). A low-end path was added. An lvt follower shifts
``vctrl`` up by one VSG, and an NMOS over 41 kOhm adds current into ``pgm``
from 0.4 V at every corner. A limiter on the reference gate caps the added
current at about 1.7 uA a tail finger. The smallest rise over a 0.1 V step is
now 5.0 % of the tail current at ss_cold (vtoi_staircase bench).

3.15 Limiter above the follower's clip level
--------------------------------------------

With a W 8 um limiter the follower clipped against VDD before the limiter
took over at 1.4 V, so the added current followed VDD and the block's supply
shift at 1.4 V was 1.1 to 1.2 %. The limiter was cut to W 5 um.

3.16 Low-end path at its limit at 0.4 V
---------------------------------------

The first low-end sizing reached its limit at 0.4 V at ss_cold, and that
step rose by only 3.8 %. A wider follower at lower current and a
strong-inversion NMOS over 41 kOhm moved the limit up.

3.17 Reference without its start-up
-----------------------------------

With the start-up devices (xs1 to xs6 and the kick pull-down) removed, the
vtoi_settle bench reads no tail current at the 0.4 V end and 38 uA instead
of 169 uA at the 1.4 V end at tt, because the core stays in its zero state
in the transient. The loop bench's operating point still found the running
state in that copy at all three corners, so an operating point alone would
not have shown the fault.

3.18 Ring past the buffer's reach at 1.71 V
-------------------------------------------

After the changes of 3.9 the tail at 1.4 V rose to 169 uA at tt, and the
ring ran at about 1.9 GHz with a swing of 0.34 V. At a 1.71 V supply the
buffer output then reached only 0.63 V, and the supply bench found no edges
at 1.4 V. The transconductor's resistor was raised from 3.25 to 4.6 kOhm,
which sets 135 uA at 1.4 V and f_high to 1.60 GHz at tt and 1.53 GHz at
ss_cold, still well above the specification's 1.0 GHz.

3.19 Range wider than the band with the triode load
---------------------------------------------------

With the triode load the ring reaches 1.0 GHz at about 70 to 76 uA of tail
current at every corner, but the 4.6 kOhm resistor of 3.18 set 135 uA at
1.4 V at tt, and more at ff_hot and with the control at VDD. Far above the
1.0 GHz current the replica asks for ``vbp`` near 0 V, past what the OTA
reaches, and the frequency can fall as the control rises (design review,
finding 16). The resistor is now about 5.75 kOhm (W 4 um L 67.5 um) and the floor copies
sink 1.75 times the core current, which gives 95 to 141 uA at 1.4 V and
128 to 209 uA with the control at VDD over the corners and crossings (vtoi
benches at each corner).

3.20 Replica out of regulation with the control at VDD
------------------------------------------------------

The current with the control at VDD is bounded only by the transconductor's
own headroom, 1.3 to 1.6 times the 1.4 V current. That bound does not follow
the load. With the control at VDD the replica's low level sits 38 to 59 mV
below the reference at ff_hot, the ff, 100 C, 1.71 V crossing, sf and ss,
100 C, with ``vbp`` at 0.11 to 0.15 V (operating points of the whole circuit).
The ring's swing then grows, but its frequency still rises, by 18 to 46 %
from 1.4 V to VDD (rail bench), so the loop of a PLL cannot lock up there.
A bound taken from a copy of the ring load is not in the circuit, and the
design review lists it as open.

4. Output buffer
================

4.1 Active-load pre-amplifier missed mid-rail
---------------------------------------------

The first pre-amplifier with an active load could not bring its output to
mid-rail over the corners. Two symmetrical pre-amplifiers of opposite
polarity with lvt diode loads and ratio-2 mirrors replaced it.

4.2 NAND enable stage skewed the edges
--------------------------------------

A NAND gate in the signal path for enable skewed the edges by 25 to 45 ps.
Enable now clamps the pre-amplifier outputs, ``oa`` low and ``ob`` high, and
the signal path holds inverters only.

4.3 Slow mirror and weak pull-ups
---------------------------------

A slow NMOS mirror and weak pull-ups gave 33 ps of skew. The NMOS mirror uses
the minimum length and the first inverters have strong PMOS devices.

4.4 Clamps fought the cross-coupling
------------------------------------

Both sides clamped to the same level drew current through the cross-coupled
pair while disabled. The clamps now hold the two sides at opposite levels.

4.5 Output stuck low above 1.9 GHz
----------------------------------

With the control held at VDD the ring ran at 2.21 GHz at ff_hot and
1.94 GHz at the ff, 100 C, 1.71 V crossing, and ``out`` stayed below 0.09 V.
The pre-amplifier output ``oa`` was slew-limited and swung only between 0.60
and 1.33 V, below the first inverter's threshold, so the weak cross-coupled
inverters held their state. The bias resistor was halved (W 0.35 um
L 25 um), which doubles the bias to about 36 uA and gives about 140 uA at
``oa``. Three times the bias gained almost nothing, and smaller first
inverters, feedback resistors and weaker cross-coupling did no better. The
buffer alone, driven by a sine of 0.17 V on each side, follows about
2.5 GHz at ff_hot and 1.9 to 2.0 GHz at ss_cold, where the kit's
divide-by-two stops near 2.1 GHz. The ring at VDD runs at 1.95 GHz at the
ss, -40 C, low R and C crossing, so the margin there is a few per cent.

4.6 Duty cycle under mismatch
-----------------------------

The duty bench (whole circuit at 0.9 V, ten mismatch samples) read 43.3 to
56.3 % at tt (sigma 4.2 %) with the buffer before the bias change of 4.5,
and 43.9 to 56.7 % at the three corners and 42.4 to 59.2 % at the crossings
(sigma 3.3 to 5.3 %) after it, against the specification's 45 to 55 %. A run
with each gate shifted by 20 mV, one at a time and weighted by the kit's
mismatch spread, put about 5 % sigma at tt and found the sources.
Pre-amplifier a's NMOS mirror (W 1 um L 0.15 um) gave 2.6 and 2.4 %, pair a
1.3 % for each device, mirror b 1.3 and 1.1 %, the a-side PMOS devices 0.7
to 1.0 % each, the ring about 1 % in all and the first inverters about
0.5 %. Five changes were tried:

* Pairs, PMOS devices and NMOS mirrors of twice the width, the mirrors at
  L 0.3 um: 46.2 to 54.4 % at tt (sigma 2.6 %), too thin a margin for the
  other corners.
* NMOS mirrors at L 0.6 um and PMOS devices at L 0.5 um: 38.2 to 61.7 %
  (sigma 7.2 %), because the slower mirror node raises the sensitivity more
  than the larger area lowers the mismatch.
* The pre-amplifiers replaced by one stage of AC-coupled self-biased
  inverters (50 fF MIM, 93 kOhm feedback) on each side: sigma 2.0 % at tt,
  with one sample at 55.1 %. That stage swings only about 0.75 V, and the
  next inverter's own offset then skews the edge.
* Two such stages on each side: 48.1 to 52.1 % at tt, 47.5 to 52.1 % at
  ss_cold and 48.2 to 52.8 % at ff_hot (sigma 1.5 to 1.7 %), but at the
  ss, -40 C, low R and C crossing each stage gains only about 1.5 at
  1.6 GHz, because the lvt PMOS at L 0.35 um has about 0.1 V of overdrive
  at 1.71 V. The rail bench then missed 451 edges with the control at VDD
  and 367 at 1.4 V.
* Every pre-amplifier device four times wider at its old length, with the
  bias resistor four times wider (W 1.4 um L 25 um, about 0.1 mA of bias).
  The mismatch falls by half, and duty_mismatch read 46.0 to 53.8 % at
  every corner and crossing. But the pairs add about 14 fF to each output of
  the ring stage that feeds the buffer, that stage no longer completes its
  swing within the half period, and the ring's swing at ss_cold fell to
  60.8 % of the drop, below the 65 % of the ring_swing row. f at 0.9 V fell
  from 0.794 to 0.742 GHz and the power at 1.0 GHz rose from 1.98 to
  3.68 mW at tt. The change was taken back.

With the core extracted, the buffer was then run alone, driven by a
differential sine at 0.8 GHz of 0.3 V on each side, 0.2 V below VDD, from
3 kOhm, into the kit's divide-by-two, with 40 mismatch samples at tt. The
present buffer reads a sigma of 4.07 %. With every device of the
pre-amplifiers but the pairs four times wider and four times the tail
current, it reads 2.87 %, with the pairs twice as wide as well 1.85 %, and
with the pairs four times as wide 1.47 %. Once the mirrors are wide, the
input pairs set the duty spread, and their offset falls only as the square
root of the gate area that the ring's last stage must drive. A sixth change
took the middle case (pairs at W 3 um, the other pre-amplifier devices and
both tails four times wider), which adds about 3.4 fF to each ring output.
duty_mismatch then read 48.1 to 53.6 % at tt, 47.8 to 54.1 % at ss_cold and
47.7 to 53.4 % at ff_hot (ten samples each, whole circuit with the extracted
core), but the ring's swing fell from 76.7 to 72.0 % of the drop at
ss_cold and to 62.8 % at the ff, -40 C, 1.89 V crossing, below the 65 % of
ring_swing, and the power at 1.0 GHz rose from 1.98 to 3.98 mW at tt. The
change was taken back.

The duty_mismatch row stays on the pending list with its best figures from
the present buffer. Meeting it and ring_swing together needs more drive at
the ring's tapped outputs than a stage of the ring gives. A wider last stage
loads the stage before it by as much, so the whole ring would have to be
scaled up, which doubles the ring's current and the gate load on ``vbp``
and reopens the loop's phase margin, 59.6 degrees at its thinnest.

5. Drawn core
=============

5.1 Nulling resistor extracted as plain poly
--------------------------------------------

The first layout of Rz drew the poly, the resistor marker, the nitride cut
and the contact slots, but no RPM implant and no p+ implant over the body.
Magic then read the three segments as one ``res_generic_po`` and LVS refused
the core. One RPM and one PSDM rectangle over the three segments made them
``res_high_po`` devices.

5.2 First DRC of the core
-------------------------

Magic's full rules found 122 errors in the first drawing, and the kit's
KLayout deck 24. The local interconnect over the poly contacts ended flush
with the outer contacts (li.5), so the contact bars now run 0.1 um past the
outer gates. The first metal of the diode straps enclosed their contacts by
0.05 um (met1.5), and the straps now end 0.425 um from the diffusion. Poly
contacts in the PMOS rows sat 0.19 um from the p+ diffusion, which needs
0.235 um (licon.9 with psdm.5a), so the PMOS heads are 0.045 um longer. The
left end of the tail row was more than 15 um from a substrate tap (LU.2),
which two substrate strips beside and above that row now tie to ``vss``.

5.3 Rz on the generic resistor model
------------------------------------

The kit's fixed-width high-resistance poly models (0.35, 0.69, 1.41 um and
wider) set their value by an expression of the terminal voltage, which
ngspice treats as a noiseless behavioural resistor: a ``.noise`` run over
two such segments gave zero output noise, and the generic model gave the
thermal noise of 18 kOhm. Rz therefore stays on the generic model at a width
of 1 um, which Magic extracts as ``res_high_po`` with the length of the body
marker. Each segment adds its contact heads (about 0.30 kOhm), so the three
drawn segments are 17.87 um long, which keeps Rz at 18.2 kOhm at tt, the
value of the single 56 um resistor that the loop was designed with.

5.4 OTA fault hidden by the extraction
--------------------------------------

Once the core was drawn, the planted fault that swaps the OTA's inputs in
``ota.spice`` left loop_pm at 71.1 degrees at tt, because every bench now
simulates the netlist extracted from the GDS and the patched schematic never
reaches it. The fault now swaps ``vref`` and ``fb`` at the core's instance
in ``mamvco.spice``, which stays a schematic, and swing_error catches it:
-1233 to 189 mV at tt over the 20 samples. The same slip drawn in the
layout is LVS's to catch, as the planted drain fault of the input pair is.

5.5 Start-up slower with the extracted core
-------------------------------------------

The first whole run on the extracted core missed settle at ss_cold and
0.4 V: 1.08 % at 200 ns, against 0.36 % for the same circuits as schematics.
The ring's frequency settled along the same curve about 12 ns later. Runs
with parts of the extraction removed located the delay. The extraction
couples the top plate to the bottom plate outside the MIM device by 38 fF,
which adds to Cc, and without those capacitors the error fell to 0.41 %.
The wiring on the OTA's inner nets and the junctions of the tail's strips
and tied dummies gave the rest. Cc is now drawn at 20.5 um a side, so that
the MIM device and that coupling together equal the 0.88 pF of the design,
and settle reads 0.60 % there. The worst phase margin, at ff_hot and 0.4 V,
fell from 61.6 degrees on the schematic to 59.8 degrees.

5.6 Missed divider edge at 0 V control
--------------------------------------

With Cc at 20.5 um the rail bench counted one missed edge with the control
at 0 V at ss_cold and at the ss, -40 C, low R and C crossing. The ring and
the buffer agreed there (36.53 cycles in the window at ss_cold), and the
divide-by-two read 19 cycles against 18.27. At 0.24 GHz the divider's
period is 8.2 ns, longer than the 5 ns between the window's end and the end
of the run, so no divider edge followed the window and the count fell back
to whole edges. The count now takes the fraction at an end over the mean
period inside the window, as long as that end lies within one period of the
nearest edge, and the divider then reads 18.27 cycles. A wave that stops
still counts no cycle after its last edge.

5.7 CI beyond 30 minutes with the extracted core
------------------------------------------------

The first CI-like run with the extracted core took 2011 s on 8 cores. The
duty bench spent most of its 250 ns in the start-up from enable, which the
startup bench judges already. It now starts from the operating point with
the ring's outputs held 0.3 V apart and runs 100 ns. Its figures moved by at
most 0.025 points of duty and 0.16 % of frequency at tt, ss_cold and
ff_hot, on the nominal run and three mismatch samples, and each run takes
half the time. A larger maximum step was tried first and rejected: 20 ps
moved the frequency by 0.09 % and saved only a quarter of the time. The
rail rows now come first in both configurations, because benches start in
the order of their rows and the rail runs are the longest, and the
crossings run at a lower priority than the corners, whose planted faults
start only once their benches are done. ``make test`` then took 1291 s.

5.8 Nitride cut short of the outer poly contacts
------------------------------------------------

The nitride poly cut over each row of gate contacts was drawn 0.05 um beyond
the poly bar or the gates that it covered, and the contacts, centred in the
bar at their pitch, started 0.02 um further in. At both ends of the poly
bars of the OTA's two PMOS mirror rows the outer contacts therefore had
0.07 um of cut beyond them, against the 0.1 um of the kit's licon.15, which
neither DRC of ``signoff run`` judges on a GDS. Each row of contacts now
gives the span of its cuts, and the nitride cut reaches 0.1 um beyond it
along the row as it did across; ``make npc-check`` measures every poly
contact of the core.

6. gm/ID flow
=============

6.1 Crossover 12 to 19 % high
-----------------------------

The first prediction put the crossover 12 to 19 % above the loop bench's
and A0 1.2 dB high. The PMOS mirrors' output devices are L 1.5 um against
L 1 um diodes, so the mirror's gain is 0.87 to 0.92 where the sizes give
B = 1. The flow now takes B from the mirror's gain, gm5 / (gm3 + gds3), and
prints the ratio of the sizes, equation (4) of the OTA paper, beside it.

6.2 Margin 4 to 9 degrees high
------------------------------

The three-arctangent formula with the replica pole and the Miller zero
still read 4 to 9 degrees above the loop bench. The kit's charge model
passes current from gate to drain through the transcapacitance, which puts
a right half-plane zero at gm / Cdg in each mirror output device, near
90 MHz for the L 4 um NMOS mirror. The same term makes a diode's node
capacitance Cgg - Cdg. With both in the flow, A0 agrees within 0.1 dB.

6.3 Complex replica poles at the 0.4 V end
------------------------------------------

At the 0.4 V end the replica's pole and the pole of Rz with the capacitance
on the Miller branch form a complex pair, and an arctangent of each as a
real pole read 9 degrees off. The flow now solves the Miller stage with Rz
for all its roots and takes the phase of each beyond the dominant one. The
predicted margin then lies 0.6 degrees below to 3.5 degrees above the
measured one at every corner and crossing (flow and loop benches). The
remaining optimism at the 0.4 V end comes from about 4 degrees more lag in
the OTA at the crossover than the flow predicts, partly offset by about
3 degrees more lead in the replica stage.

6.4 Doublet at the crossover
----------------------------

The loop's budget places the PMOS mirror pole and the NMOS doublet at five
times the crossover or more. The flow finds beta1 of 2.5 to 6.6 and beta2 of
0.64 to 2.3, because the L 4 um NMOS mirror, sized for A0 and for the
output's low limit (design notes 2.4 and 2.9), puts about 1.3 pF on its
diode node. A doublet costs at most 19.5 degrees, at a crossover of 1.4
times its pole, and the loop's margin is at least 59.6 degrees at every
corner and crossing, so the mirror was kept. The flow prints both factors at
each control end.

7. Measurements
===============

7.1 Staircase window inside the next edge
-----------------------------------------

When the V-to-I staircase moved from ngspice measures into Python, each
step's end was taken at the first sample that moved the control by 1 mV.
ngspice takes steps of 2, 6 and 14 ps after a breakpoint, so the window ran
14 ps into the next control edge. A step now ends at the first sample that
moves the control by 1 uV, and a test holds the old threshold to a failure.
The bias rows moved in the fifth digit, because the ngspice measures had
kept each level to seven digits.

7.2 Last digit of the swing error
---------------------------------

With ngspice's default output precision, two of the swing bench's samples
moved in the last printed digit after the move to Python. The decks now
write with 15 digits.

8. Model
========

8.1 Tail copy 2.6 % low
-----------------------

The benches read the tail current from a copy of one delay-cell tail with
its drain held at 0.6 V. The ring's tails sit higher, and at 0.9 V control
at tt the copy read 53.45 uA against 54.86 uA in the ring, 2.6 % low, as
large as the whole error the model was aiming at. In the model the copy's
drain follows the ring's third tail. The benches keep the 0.6 V copy,
because they use its current only to refuse a dead bias below 10 uA.

8.2 Chain delay without the buffer
----------------------------------

A chain of plain delay cells predicted 1.7 % above the transistors at
0.9 V at tt. The buffer's input pairs add 6 to 7 % to the delay of the ring
stage that drives them. The model now runs a second chain with the buffer,
its divide-by-two and 10 fF on the measured stage, and takes the ring's
delay as three plain stages and one loaded stage.

8.3 Drive period that did not converge
--------------------------------------

The chains are driven at the ring's own period, because a ring's stages do
not complete their swing and a slow drive gives a longer delay. Started from
C V / I, which is 40 to 60 % long, plain iteration left 8 of 21 points more
than 0.5 % from 2 N td after four passes. The secant method from the second
pass converges in three or four.

8.4 Offset copies killed for memory
-----------------------------------

The first offset run held 50 extracted cores in one operating point, about
2 GB in ngspice, and was killed at ss_cold and ff_hot. The copies now run
in three seeded batches of 16, about 0.7 GB each.

8.5 Start-up overshoot at ss_cold
---------------------------------

The model's whole-circuit run at ss_cold overshoots to 0.85 GHz at 112 ns
after enable and settles with a time constant of about 20 ns. Two
consecutive 50 ns windows differed by 1.95 %, and the first check refused
the run. The run now must change by less than 0.5 % between the two halves
of its last 50 ns, which it does by 0.19 %.

8.6 An operating point at every control
---------------------------------------

The model takes the V-to-I's current against control in every band code,
186 points in one deck. As DC sweeps, every point fell back to gmin
stepping, even a point of a sweep of a source that nothing depends on, so
each point cost a whole operating point. In a trial on ``vtoi`` alone,
removing the summing mirror (xm1, xcd, xm2, xco) was the only change that let
the points converge from their neighbours. Twenty fixed gmin steps halved
the time at tt, but at ss_cold they failed into a transient operating point,
which the model refuses. With the default stepping, the sweep of code 7 at
ss_cold still failed into a transient operating point and took 16 minutes, while the same eleven points as operating points of
their own converged in 23 s. The deck therefore runs one operating point at
each control, with the default stepping, and echoes its levels to six
digits. The narrow bands take the band table's 0.1 V steps, and only the
wide mode the chains' 0.05 V.

8.7 Narrow bands beyond the wide mode's currents
------------------------------------------------

The narrow bands stay inside the wide mode's tail currents over the three
corners, but not at each corner. Band 1 at 0.4 V draws 16.2 uA at tt, where
the wide mode's lowest is 19.0 uA, and 19.3 uA at ff_hot against 29.6 uA.
Beyond 5 % of the chains' ends the model refuses a figure, so the bands'
lowest and highest currents that lie outside the wide chains get chain
points of their own, run with the wide ones. These points were first
limited to 1.5 times beyond the wide chains' ends, which left band 1 at
0.4 V refused at ff_hot. The limit is now a factor of 2, and a current
beyond it is still refused.

9. Narrow bands
===============

The figures of 9.1 to 9.6 come from trial decks run through ``signoff sim``
at the corner named, outside the project's benches: ``vtoi`` alone with its
band pins at DC and a copy of one tail on ``vbn``, and the ring with the
extracted core fed an ideal tail current. The band frequencies in them are
estimates, the tail current mapped through the ring's measured frequency
against tail current at the same corner and temperature. Against the bands
bench they read the relative Kvco about 0.005 low. The benches' own figures
are in section 12 of the datasheet.

9.1 Band ratio and temperature drift pull I0 apart
--------------------------------------------------

The ring at a fixed tail current of 70 uA runs at 1.084, 1.001 and
0.931 GHz at -40, 27 and 100 C at tt, and its frequency goes as about the
0.8th power of the tail current at every corner. A flat band frequency
therefore needs the mid-control current to rise about 21 % over the
temperature range. The band rows hold a narrower quantity, the relative
slope s of the tail current against control at 0.9 V, which must lie
between about 0.52 and 0.55 per volt for f(0.4 V)/f(0.9 V) to stay at most
0.80, f(1.4 V)/f(0.9 V) at least 1.20 and the relative Kvco at most 0.45.
With I0 and the transconductor on the same kind of resistor, s depends on
voltages alone, so the same s at ss_cold (-40 C) and at ff_hot (100 C)
makes the mid-control current follow the slope's own temperature
coefficient, that of 1/R. res_high_po rises 7 % from -40 to 100 C, and so
does every other poly and diffusion resistor of the kit in ngspice (13 % for
res_generic_po, 22 % for res_generic_nd; res_xhigh_po has no temperature
coefficient there). I0 weighted towards the PTAT core, as first planned,
leaves s spread by about 30 % between ss_cold and ff_hot. I0 is therefore
set for the band's shape, and a gain stage common to I0 and the native
current sets the temperature coefficient (9.7).

9.2 Weak-inversion gain stage defeated by DIBL
----------------------------------------------

The first circuit put a PMOS pair in weak inversion (W 80 um, L 0.5 um)
between I0 plus the native current and the band mirror, with a gate offset
meant to give the current a gain of exp(-dV/(n Ut)), which rises with
temperature. The input device sat at a drain-source voltage of 0.14 V at
ff_hot against about 0.3 V for its copy, and drain-induced barrier lowering
in weak inversion doubled the copy's current (65.7 uA for band 1 at ff_hot
against 34.4 uA at tt). The stage was dropped for the next circuits and came
back as an NMOS pair at L 2 um with its drains held together (9.7).

9.3 Native slope low at ff_hot
------------------------------

With the native device at L 0.6 um the tail current's slope against control
at ff_hot was 20 % below that at ss_cold in voltage terms, and the relative
Kvco spread from 0.285 (ff_hot) to 0.382 (ss_cold). The drain-source
voltage of the native device falls from about 1.1 V to 0.2 V over the control
range, and barrier lowering at L 0.6 um took part of its source's travel.
At L 0.9 um, the longest that the kit's native models take, the Kvco spread
narrowed to 0.369 to 0.440.

9.4 CTAT current near the zero-TC point
---------------------------------------

The CTAT part of I0 first came from a W 2 um, L 1 um NMOS fed a quarter of
the core current, close to its zero temperature coefficient point. Its VGS
moved by only 56 mV from ss_cold to ff_hot, so I0 barely fell at ff_hot, where
the native device's source sits nearest to ``vctrl``. The device is now
W 16 um, L 1 um fed an eighth of the core current, in weak inversion.

9.5 Leakage of the idle band groups at ff_hot
---------------------------------------------

With the band cascodes at L 0.5 um, the fourteen idle groups of band 1 at
ff_hot leaked about 3 uA into ``vbn`` with their gates at VDD, a fixed
current beside band 1's 24 uA that lowered its relative slope from 0.55 to
0.48. The cascodes are now L 1 um at the same W/L, and band 1 reads the
slope of band 15 at every corner.

9.6 I0's loop rang after a control step
---------------------------------------

The bands bench first read band 1 at ss_cold with f(0.4 V)/f(0.9 V) of
0.718 and f(1.4 V)/f(0.9 V) of 1.182, where the trial decks, which start
each point from an operating point, read 0.771 and 1.211. A step of the
control from 0.9 to 0.4 V set the loop of ``xcm`` and ``xct`` ringing for
over 300 ns, with ``gcm`` moving from 0.46 to 0.65 V, and the tail current
settled 7 % low in the bench's window. The loop has a gain of about 200 and
two poles of similar frequency at ``dcm`` and ``gcm``. A 0.5 pF MIM
capacitor on ``dcm`` makes that pole dominant, and the tail current now
settles to within 0.1 % of its operating point 50 ns after the step.

9.7 Drift over temperature
--------------------------

Without a gain stage the bands drift 21 to 25 % peak to peak at tt over
-40, 27 and 100 C (trial estimate 21 to 25 %; band_temp bench 25.6 %),
because I0, set for the band's shape, falls slightly with temperature while
the ring slows by 16 %. Three gain stages were tried. The weak-inversion
PMOS pair of 9.2 gave 10 to 21 % with its gain set by barrier lowering. A
gate offset of about 70 mV on the band mirror's output devices in strong
inversion gave 5 to 7 %, but their gain (1 - dV/Vov) squared changes the
band's relative slope by 1/(1 - dV/Vov), and Vov differs enough between
ss_cold and ff_hot to spread the relative Kvco from 0.41 to 0.49. The
present stage is an NMOS pair in weak inversion at L 2 um with its drains
held together by a cascode. A CTAT current through a 19 kOhm resistor
offsets the gates by about 10 mV, so the gain exp(-dV/(n Ut)) does not
depend on the current and leaves the band's shape alone. The trial
estimate is 3.5 to 7.5 % over codes 1, 8 and 15.

9.8 Code 0 moved by the wide path's switches
--------------------------------------------

The first narrow-band circuit turned the floor copy and the low-end path
off with switches in series with their sources. Their resistance degenerated
the copies, and code 0 lost 2.5 % of its frequency at 0.4 V at tt (band_low
0.332 to 0.324 GHz) and 0.9 % at 0.9 V. Both paths are now turned off at
gates (the floor copy's cascode gate and the follower's output), and tune,
supply and loop at tt read as before the band was added (``signoff sim
signoff/mamvco.toml tune supply loop swing --corner tt``, schematic vtoi
with the extracted core): f_mid 0.794 GHz, band_low 0.332 GHz, band_high
1.469 GHz, supply shift 2.49 to 2.94 %, phase margin 69.6 and 93.0 deg. The
swing bench's mismatch samples draw differently once ``vtoi`` holds more
devices, so its range moved from -8.3 to 11.9 mV to -8.2 to 9.0 mV at tt.

9.9 Loop margin in band 1 at ff_hot
-----------------------------------

Band 1 at 0.4 V runs the ring at 21.6 uA at ff_hot, below the wide mode's
lowest current there, because the union row holds band 1 at 0.9 V under
0.5 GHz. With the OTA's full fixed share the loop crossed over at 17.7 MHz
with a phase margin of 51.5 degrees (loop_narrow bench). Halving the share
gave 53.9 degrees at 12.8 MHz, and turning it off gave 59.9 degrees at
3.4 MHz, too slow a loop for a band change. Three quarters of the share
are now switched off in codes 1 to 15, which gives 56.1 degrees at 9.2 MHz
at ff_hot and 65.5 and 77.2 degrees at tt and ss_cold. Code 0 keeps the
whole share.

9.10 Operating point lost in code 0 at ss_cold
----------------------------------------------

In code 0 the whole circuit's operating point at ss_cold failed gmin and
source stepping at every control and fell back to a transient operating
point, which the model's bias deck refuses and which took the swing bench
about 11 minutes a mismatch sample. Two causes were found. The floor copy's
cascode gate ``vcw`` was passed from ``vcn``, near 1 V, by an NMOS whose
gate-source voltage of 0.74 V at 1.71 V and -40 C left it nearly off, so
``vcw`` hung on leakage. Shorting that pass device restored convergence in a
trial, and it is now a transmission gate with an lvt PMOS. With the narrow
bands off, ``gcm`` and the native device's source had no DC path but through
gates and open switches, and both now have pull-downs in code 0. The
operating points now converge by gmin stepping, and the tail current at
0.4 V reads 14.23 uA instead of the 13.70 uA of the transient fallback.
Sample 19 of the swing bench at ss_cold still lost its operating point at
1.4 V, until the band groups' sources, ``vgc``, ``pcx`` and ``sp2``, which
hung on leakage in code 0, were pulled to VDD as well. All 20 samples there
then finished in under 200 s together. Pulled to VDD, however, the groups'
sources put the full supply across the idle lvt cascodes, whose leakage
reached ``vbn``. bias_off read 1.70 uA at ff_hot with the enable low, and
code 0 at 0.4 V ran 3 % fast at ff_hot (``.ci/run`` at f1ecc35). The
groups' sources are now pulled to ground in code 0 and left open otherwise,
the other pull-ups act in code 0 only. bias_off then reads 0.71 uA at
ff_hot, the 20 swing samples at ss_cold still converge, and tune at ff_hot
reads band_low 0.451 GHz and band_high 1.726 GHz again, as before the band
(``signoff sim`` at f86026b).

9.11 Simulation time of the whole circuit
-----------------------------------------

The band added 120 devices to ``vtoi`` and 25 kit cells of 148 transistors
for the decoder, so ``vtoi`` grew from 48 to 316 MOSFETs and the whole
circuit from about 180 to about 450. Every whole-circuit transient slows by
about as much, in code 0 too, because the idle band devices are still
evaluated at each time step. ``.ci/run`` at f1ecc35 had not finished after
65 minutes, against 1135 s before the band, and the one at baececa took
4963 s. A 0.6 us cut of the tune deck at tt took 178 s with that ``vtoi``,
103 to 110 s with the decoder cut to its mode gates and the band mirror to
its base group, and 78 s with the narrow bands removed. The band mirror is
now four cascaded ratios set by the band pins directly, with no decoder
(9.12), and ``vtoi`` holds 140 MOSFETs.

9.12 Band mirror of cascaded ratios
-----------------------------------

The band is 1.1 to the power of the code, so each band pin scales the
current by a fixed ratio: band0 by 1.1 at the gain stage's input, band1 by
1.21 at its output, band2 by 1.4641 at the band mirror's output and band3
by 2.1436 at that mirror's diode. The first circuit drew each ratio as two
devices of different widths. The bands bench at tt read frequency steps of
1.062 to 1.099 between codes, and in a trial deck of ``vtoi`` alone at
0.9 V ``xp4`` (one finger of 4.70 um) copied 21 % more per um than ``xp3``
(5.06 um fingers) beside it: the kit's models change bins at W of 1, 3, 5
and 7 um, and ngspice picks the bin by the whole width, not the finger's,
so an nf above 1 that leaves the finger outside its bin's range fails the
model's parameter check. Every ratio is now a count of one unit device, and
the cascodes are counted in units of their own.

With lvt units on ``vcp`` cascodes, the band mirror's diode-side cascode
sat in triode at ff_hot: ``pg3`` was 1.60 V, 8 mV below the cascode's
source, since the lvt diode's VSG of 0.29 V there is far below the 0.75 V
that ``vcp`` leaves across the mirror. The output then copied 12 % more
than its width ratio, and the band3 ratio read 1.985 at ff_hot. The band
mirror is now standard-threshold units on the ``vgc`` cascodes, which leave
0.22 to 0.53 V across the mirror while its VSG is 0.7 to 1 V; the diode's
cascode holds 0.36 to 0.92 V across it over the three corners, and the
sources of the two halves sit within 6 mV. The three ratios after the gain
stage then read within 0.7 % of their counts at tt, ss_cold and ff_hot.

The gain stage gives 0.8 to 1.3 % less gain when its input rises by a
tenth, so the band0 ratio of one unit beside ten read 1.085 to 1.093. It is
now one unit beside nine (1.111), which reads 1.095 to 1.102 at 0.9 V and
1.090 to 1.105 over the control range. The current steps at 0.9 V now read
1.095 to 1.104 at the three corners.

The switched diode units and the idle output units have their gates taken
to VDD through a transmission gate from ``pg3``, so an idle unit is a
standard-threshold device held off, whose leakage at ff_hot stays out of
``pg3`` and ``vbn``; no switch carries current.

9.13 Retrim of the narrow bands after the cascaded mirror
---------------------------------------------------------

The new mirror moved three figures (``signoff sim`` bench by bench on the
working circuit before f7df307, schematic ``vtoi`` with the extracted
core):

- The relative Kvco of band 1 read 0.452 at tt and 0.453 at ss_cold. The
  odd codes read about 0.005 higher than the even ones, since band0's ratio
  grows by 0.6 % from 0.4 to 1.4 V. I0's resistor was shortened from 190 to
  184 um, which lowers the relative slope by about 2 %.
- band_drift read 10.4 % at tt in band 1 (code 8 7.4 %, code 15 4.5 %).
  The old mirror's idle lvt cascodes leaked into ``vbn`` at 100 C and
  raised band 1's tail there; the idle units of the new one do not. The
  gain stage's offset resistor went from 21 to 26 um (about 11 mV at tt),
  which gives 7.8, 4.8 and 1.9 % for codes 1, 8 and 15. It also lowers the
  gain, and band 1 at 0.9 V reads 0.402 GHz at tt against 0.419 GHz
  before the retrim.
- bias_off read 0.94 uA at ff_hot, from the input mirror's lvt units,
  3.3 um wide, that leak into ``nd`` with their gates at VDD. The units are
  now 1.5 um wide, 13.5 um a mirror half against the 11.6 um of the
  thermometer circuit, and bias_off reads 0.89 uA.

band_above, which missed at ss_cold with the finger groups (1.194), now
reads 1.203 to 1.215 there.

Code 0 at tt with the cascaded mirror (``signoff sim signoff/mamvco.toml
tune supply loop swing --corner tt`` on the circuit of f7df307, schematic
``vtoi`` with the extracted core) reads f_mid 0.794 GHz, band_low
0.332 GHz, band_high 1.469 GHz, supply shift 2.49 to 2.94 % and phase
margin 69.1 and 92.4 deg, against 0.794, 0.332 and 1.469 GHz, 2.49 to
2.94 % and 69.6 and 93.0 deg before the band (9.8). The 0.5 deg of margin
lost was not traced further. The swing error reads -6.0
to 8.7 mV over the 20 samples, which draw differently again once ``vtoi``
holds other devices.

9.14 CI time and operating points after the cascaded mirror
-----------------------------------------------------------

``.ci/run`` in a fresh clone at f307b14 took 3453 s and failed. A 0.6 us
cut of the tune deck at tt takes 116 s with the cascaded mirror, against
178 s with the thermometer groups and 78 s before the band: every time step
is held to the deck's 10 ps, so the run's cost follows the device count.
Two mismatch samples of the swing bench (ff_cold sample 14 and
ss_cold_rc_low sample 4) failed gmin and source stepping and fell back to a
transient operating point, which on a running ring never settles; the first
ran out of its 30 minutes. The faulted model (halved delay-cell tail) at
ss_cold stopped on a time step too small in its chain deck, so the fault
was not judged. Both were traced with the runs' own decks: the old
``vtoi`` converged where the new one did not, and variants of the new one
converged or not with no single node to blame. 1 TOhm from every node to
ground (``rshunt``) made all 40 samples of those two crossings converge by
stepping, and the chain deck finish. With the shunts in both configurations
(``.ci/run`` at b96199a, 2137 s), bias_start read 110 ns at ss_cold against
100 ns: the tail current there fell 6 % below its final value 40 ns after
enable and crept back over 70 ns, where the run without shunts settles in
65 ns. The run starts from the disabled state, whose idle nodes leakage
sets at -40 C, and resistors on every internal node of ``vtoi`` alone did
not reproduce the slow start, nor did holding the narrow path's idle nodes
in the disabled state remove it; its node was not found. The shunts are
now in the crossings' configuration, where the two samples failed, and in
the model's chain deck only.

The crossings' rail runs were the last to end. The rail, duty, supply and
start-up benches now step at 20 ps instead of 10 ps, after runs at tt with
both (``signoff sim``, schematic ``vtoi`` with the extracted core): rail
read the same edges and its order 33.8 % against 34.1 %, the ring 0.2 to
0.4 % slower at 1.5 to 2 GHz; duty within 0.06 % over 10 samples; supply
shift within 0.011 %; the settle error 0.011 and 0.021 % against 0.006 %.
The tune bench also steps at 20 ps: it reads 0.7936 GHz at 0.9 V and
1.4653 GHz at 1.4 V at tt against 0.7942 and 1.4689 GHz, far inside its
rows. The band benches keep 10 ps, since their ratios sit within 0.5 % of
their limits and a 20 ps step lowers the frequency at 1.4 V more than at
0.9 V. A rail run at tt took 292 s at 20 ps. ``.ci/run`` in a fresh clone
at 860b1b0 took 2202 s with only pending rows failing, about 8 minutes
more than the band may add; the crossings' rail runs still end last, and
the time stands on the pending list.

9.15 Relative Kvco at the crossings
-----------------------------------

``make bands`` at c6cc0af reads the relative Kvco at 0.416 to 0.448 at the
three corners but 0.444 to 0.472 at fs, 0.449 to 0.465 at ss_hot and up to
0.452 at the ff, 100 C, high R and C crossing, against 0.45, and band 15
at 0.9 V at 0.999 GHz at ss_hot against 1.0 GHz (datasheet section 12.4).
With f(1.4 V)/f(0.9 V) held at 1.20 or more, the relative slope has a
window of about 0.41 to 0.45, and over process skew and temperature it
spreads by 0.056. Which part of the native current or of I0 sets the
spread at fs and ss_hot was not traced. The crossings are not rows of CI;
the misses stand on the pending list.

9.16 CI time cut by bench length and time step
----------------------------------------------

``.ci/run`` at 6647395 took 2065 s, over the 30 minutes. Each change below
was run at tt with ``signoff sim`` (schematic ``vtoi`` with the extracted
core) and compared with the 860b1b0 run at the same corner; the times are
those of one run on a core of its own, with at most eight runs at once.

* tune and supply start each control point from its own operating point
  with the ring's outputs held apart, as bands and duty do, and run 60 ns
  a point, judged over the last 30 ns as before. The start-up from enable
  is the startup bench's. tune read every step as the stepped run did to
  four digits (0.7936 GHz at 0.9 V, 1.4653 GHz at 1.4 V, duty 49.68 to
  49.87 %, 1.990 mW) and took 99 s; the planted half tail still fails
  ring_follows (255 to 310 mV). The supply shift reads 2.48 to 2.91 % at
  tt and 2.61 to 3.35 % at ss_cold against 2.48 to 2.93 % and 2.61 to
  3.39 % in the stepped run, which read 0.4 V within 300 ns of enable,
  and took 49 s.
* rail runs 300 ns and counts from 145 to 295 ns. In the 860b1b0 run, the
  30 ns from 150 ns read the 0 V end within 7.8 % of its final frequency
  at every corner and crossing (ss_hot the furthest) and the VDD and
  1.4 V ends within 0.5 %; an edge count needs no settled frequency. It
  read no missed edge and an order of 33.81 % against 33.82 %, in 231 s
  against 292 s.
* bands and band_switch step at 20 ps. At tt and ss_cold every ratio moved
  by 0.001 at most, and the step lowers f(1.4 V) more than f(0.9 V), so it
  reads band_above low: 1.2021 at ss_cold against 1.203, which errs on the
  failing side. A bands run took 28 s on a core of its own, and 34 s in
  the CI run at 12bef56 against 56 s at 860b1b0; band_settle read 0.037 %
  at tt.
* vtoi_staircase steps at 100 ps and vtoi_settle at 50 ps. The levels are
  held 60 ns a step and judged over the last 15 ns, and read the same to
  five digits; bias_start read 77.43 ns at ss_cold against 77.41 ns, the
  tail's settling times moved by 0.04 ns at most and the floor's, which
  no row judges, by up to 0.8 ns at tt. The staircase took 16 s.
* The model's whole-circuit runs step at 20 ps: model_agreement reads
  0.56 % at tt against 0.63 %, since the transistors read 0.08 % slower.

``.ci/run`` in a fresh clone at 12bef56 took 1502 s with only pending rows
failing, against 1135 s before the band; the bench times summed over runs
were rail 8871 s (the crossings' runs at a lower priority), duty 2176 s,
swing 1694 s, bands 1538 s, model 1127 s and tune 323 s. A second fresh
clone at be273cd, whose changes since were comments, tests and documents,
took 1564 s with the same rows failing.

9.17 Narrow bands silent after enable
-------------------------------------

With a narrow code held while ``en`` rose, or with ``en`` high and the code
changed from 0 into a band, the ring gave no edge 200 ns later. On the
circuit of 686711d (``signoff sim``, schematic ``vtoi`` with the extracted
core, tt) band 15 at 1.4 V read 100 % on the band_start bench, band 1 at
0.4 V still had no tail current at 500 ns, and the band_switch run from
code 0 into band 8 at 0.9 V had none 250 ns after the step. Every bias node
of the narrow path started from a rail and was slewed by about a
microampere: ``dcm`` through ``xcq``, ``vgc`` through the 0.6 uA of ``xga``
with about 2 pF of cascode gates on it, ``nd`` on 1.6 pF of ``xw1`` gate,
then ``pg3`` and ``vbn``. ``vtoi`` alone reached 1 % of its tail only
450 to 1200 ns after enable. The startup and vtoi_settle benches run in
code 0, and band_switch stepped between codes 7 and 8, where the narrow
path was already running.

The narrow path up to the gain stage now runs whenever the block is
enabled, in code 0 too, and only its output is held off there, so a change
from code 0 moves ``pg3`` and ``vbn`` alone; ``vtoi`` draws 37 to 83 uA
more for it in code 0. Floors on those two diodes
pull them to about a third of band 1's current at once. A first version of
the ``pg3`` floor, an NMOS sink behind an inverter, oscillated with the
``vbn`` floor while the gain stage was still off at enable; the floor is now
a PMOS follower. Running in code 0, the gain stage's cascodes loaded the
floor's ``vcn`` and delayed its settling from enable at ss_cold to 104 ns
against the 100 ns of bias_start, so they have a bias ``vcg`` of their own.
``vgc``'s bias is eight units, since one unit took about 300 ns to recover
from the charge that the band cascodes draw when a band is entered. The
cascode gates' switches of band0 and band1 are lvt PMOS: with standard
ones ``g0`` crept onto ``vgc`` for over 100 ns at ss_cold.

From enable, the floor's kick now pulls ``vgc``, ``pcx`` and ``pg1`` down
and lifts ``dcm`` and ``vcg``, a comparator of ``xcm`` against ``xcb``
charges ``dcm`` until the I0 loop conducts, and a cascoded comparator of
``xw1`` against ``xp2`` lifts ``nd``. With ``xw1``'s gate behind the offset
resistor the diode had a second pole and rang for about 100 ns after each
step, and the tail overshot up to 8.5 times its final value after enable
(``vtoi`` alone at tt). The offset now sits on the output side, where it is
a plain lag: three times ``xcx``'s current runs from ``nd`` through three
resistors in parallel into a cascoded sink, and ``xpz`` returns it. With
an uncascoded sink, whose drain sat on ``ga`` about 0.1 V below the
diode's, the offset read 2 % low and band_above read 1.1999 in code 14 at
ss_cold (bands bench). The cascoded sink and ``xrx`` at 26.2 um give the
former offset within 0.2 % at the three corners.

The first ``.ci/run`` of this circuit, at 07a3b2c, missed band_below at
ff_hot in codes 4 and 5 (0.865 and 0.808). ``xqp5`` carried 290 nA there,
and with two diode units in the floor's copy the ``pg3`` floor stayed on
at 0.4 V and added 13 % to the tail. The trial decks behind its sizing had
run without the ``.spiceinit`` that ``signoff`` writes (ngspice's HSPICE
compatibility mode), which moves ``vcn`` by 22 mV at ff_hot and had read
the floor just off. A longer ``xqp5`` (L 16 um, at 8341dcc) loaded
``nref`` and moved bias_start at ss_cold to 162 ns. The copy is now eight
units with ``xqp5`` at L 4 um, and the floor stops at about a quarter of
band 1's current. The run at 8341dcc also lost two mismatch samples of the
swing bench at the ff_cold crossing to a transient operating point and the
30-minute limit: the ``vbn`` floor's follower, switched at its drain, left
that node floating in code 0. It now hangs from VDD with its comparator
held low when idle, as the ``nd`` follower does, and both samples converge
by gmin stepping in 5 s. The trial decks now run with that ``.spiceinit``.

The ``.ci/run`` at 8302538 lost two crossing runs at ff, -40 C, 1.89 V.
Sample 4 of the swing bench fell back to a transient operating point and
ran out of its 30 minutes: an operating point alone of all 200 swing decks
of that run (140 at the crossings, 60 at the corners) failed in that sample
only, and in none with gmin at 1e-13. The rail bench there, three whole
circuits, took 12 minutes run alone (``signoff sim``) and had not ended
after 40 while the seven crossings ran beside the corners' benches; its
limit in that configuration is now 60 minutes. The ``.ci/run`` at 4ef2f1e
set that gmin for every bench of the crossings, and bias_start then read
100.6 ns at the ss, -40 C, low R and C crossing and 100.0 ns at sf, against
91.0 and 90.2 ns without it (``signoff sim`` of vtoi_settle): like the
shunts of 9.14, a smaller gmin leaves the disabled ``vtoi`` further from
its operating point. The gmin is now an option of the swing deck alone, an
operating point, with which all 200 decks of the 4ef2f1e run converge.

Trial decks of ``vtoi`` alone with its gate loads, under the corner
headers and the ``.spiceinit`` that ``signoff sim`` writes, read the tail
within 1 % of its final value 29 to 90 ns after a step from code 0 into
band 1 at 0.4 V, band 8 at 0.9 V or band 15 at 1.4 V at tt, ss_cold and
ff_hot, and 167 to 204 ns after enable with band 1 at 0.4 V or band 15 at
1.4 V held, with no overshoot. Their final tail currents are within -0.23
to +0.39 % of the former circuit's. A step of 0.1 uA into ``dcm`` in band 8
at 0.9 V moves ``gcm`` by 2.3 to 2.9 mV without overshoot, within 2 % after
47 to 77 ns against 49 to 77 ns before, so the I0 loop keeps the damping
that ``xcq`` gives it.

band_start, the frequency error 200 ns after enable with the code held, is
still missed. Four circuits were run with band_start (band 1 at 0.4 V,
band 15 at 1.4 V), the first three through ``signoff sim`` and the fourth,
the present one, in the ``.ci/run`` at 7c33fb5:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Circuit
     - tt
     - ss_cold
     - ff_hot
   * - Narrow path running in code 0, entry floors, ``dcm`` and ``nd``
       starts
     - not run
     - 20.8 %, 4.0 %
     - not run
   * - The same with the kick's pulls, ``vcg`` and eight ``vgc`` units
     - 4.50 %, 1.48 %
     - 32.7 %, 3.02 %
     - 0.28 %, 0.18 %
   * - The same with the offset on the gain stage's output side, with
       ``xqp5`` at L 4 um
     - 1.05 %, 0.054 %
     - 28.3 %, 7.25 %
     - 0.18 %, 0.33 %
   * - The same with larger copies in both floors (eight units in the
       ``pg3`` floor's), and the ``vbn`` floor's follower hung from VDD
     - 9.36 %, 0.051 %
     - 44.1 %, 5.78 %
     - 1.20 %, 0.34 %

In the third circuit at ss_cold the tail is within 1 % of its final value
175 ns after enable in band 1, but the frequency then reads 56 % low and,
at 300 ns, 37 % high. It follows the replica loop, which starts with
``vbp`` at VDD and, in the narrow bands, a quarter of the OTA's fixed share
(9.9); ``vbp`` was not probed in these runs. The fourth, whose ``pg3``
floor lets go at a quarter of the third's current (eight units in its copy
against two), reads band 1 further off at every corner; which node lags
there was not traced. In its run every period is within 1 % of the final
frequency from 169 ns after enable (band 15 at ff_hot) to 371 ns (band 1
at ss_cold). The row stays on the pending list with these figures. A
change from code 0 into a band starts with ``vbp`` near its operating
point, and band_settle, which now also steps from code 0 into band 8 and
back, reads 0.012 to 0.038 % at the three corners in the same run.
