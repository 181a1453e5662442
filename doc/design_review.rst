==============================
mamvco design review findings
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan added finding 11.
The table below gives each failing case, its severity, the fix taken and the
run that covers it. Status says what the latest runs show. Figures come from
the schematic runs named in the README's results table. The crossings were run
with ``signoff sim`` and its ``--at`` option on the corner named (ss_cold at
100 C, ff_hot at 1.71 V).

.. list-table::
   :header-rows: 1
   :widths: 4 9 34 28 15 10

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - serious
     - OTA pair in triode at every corner with pfet_01v8 mirrors, so A0 and
       the offset budget are void.
     - lvt mirrors M3 to M6, pair headroom budget at ss_cold and at the ff,
       100 C, 1.71 V crossing, mirror areas sized for the lvt mismatch.
     - loop bench prints A0 at every corner (CI).
     - Open. A0 is 41 to 45 dB at both ends at tt and ss_cold. At ff_hot
       and 0.4 V A0 falls to 19 dB, where the OTA output device leaves
       saturation (design notes 2.5). The headroom table of the datasheet
       is not written yet and is on the pending list.
   * - 2
     - serious
     - V-to-I transconductor in triode above about 1.15 V control at ss_cold,
       which caps band_high near 0.86 GHz and makes the current follow VDD.
     - Long-channel lvt mirror, headroom inequality checked at ss_cold,
       res_high_po degeneration.
     - tune at ss_cold (band_high), supply at 1.4 V (CI).
     - Closed. f_high is 1.53 GHz at ss_cold and the supply shift at 1.4 V
       is 2.29 %. The transconductor keeps 0.20 V above VDSsat at ss_cold
       and 1.4 V.
   * - 3
     - serious
     - Loop unstable at the 0.4 V end, where the replica pole sits at or below
       crossover.
     - Replica load is the second stage of a Miller loop, Cc from vbp to vlow
       with a poly nulling resistor.
     - loop bench at both control ends, every corner (CI).
     - Closed. The phase margin is at least 72.8 degrees at both ends and
       all three corners.
   * - 4
     - serious
     - Settling misses 200 ns at 0.4 V when the OTA tail only tracks the ring
       tail.
     - Fixed OTA tail share from the floor reference beside the tracking
       share.
     - startup bench at both ends, every corner (CI).
     - Closed at the three corners, with a settling error of at most
       0.078 % (ss_cold). The ss, 100 C crossing reads 0.023 %.
   * - 5
     - serious
     - A strong-inversion floor spreads 2.2 times at ff_hot and breaks
       band_low.
     - Weak-inversion PTAT floor over res_high_po.
     - tune at ff_hot (band_low, CI).
     - Closed. f_low is 0.343 GHz at ff_hot, and 0.334 GHz at the ff,
       100 C, 1.71 V crossing.
   * - 6
     - serious
     - With pfet_01v8 loads the diode half never conducts, so the ring's low
       level need not follow the replica's.
     - lvt loads, 0.6 V swing drop, the ring's low level measured beside the
       replica's.
     - tune prints both levels at each step and refuses its figures outside
       the band of finding 11 (CI).
     - Open at ss_cold. The diode half conducts at tt and ff_hot, but not
       at -40 C, and there the ring's low level sits 217 to 287 mV above
       the replica's (design notes 1.2). The tune bench's bound holds it.
   * - 7
     - moderate
     - An operating point can land on the floor reference's zero-current
       state.
     - Static start-up, and every bench prints its tail current and gives no
       figure below 10 uA.
     - loop and swing benches (CI), start-up device removal run (design
       notes).
     - Closed. With the start-up devices removed the block bench
       vtoi_settle reads no tail current at 0.4 V. The operating point of
       the loop bench still found the running state in that copy.
   * - 8
     - moderate
     - Buffer pre-amplifier in triode with pfet_01v8 loads at ss_cold.
     - lvt or resistor loads in the pre-amplifiers.
     - duty rows at every corner (CI), sf and fs crossings (block runs).
     - Closed at the three corners, with a duty cycle of 48.9 to 50.3 %.
       The sf and fs crossings were run on the buffer alone while it was
       sized (48.6 to 50.4 %). That block bench is not kept.
   * - 9
     - moderate
     - 120 whole-circuit swing transients would take most of the CI time.
     - swing is an operating point at each control end.
     - CI wall time, printed by the CI script.
     - Closed. The swing bench is an operating point, and the CI script
       prints its wall time and each bench's time.
   * - 10
     - moderate
     - A DC-closed, AC-open break at the OTA's gate reads the phase margin
       about 16 degrees high.
     - Tian's injection, which keeps every load in place.
     - loop bench (CI).
     - Closed. The loop bench injects by Tian's method only.
   * - 11
     - serious
     - A ring-to-replica tail slip (the delay-cell tail halved while the
       replica keeps its own) can leave the frequency in band, and no row
       judges the ring's own swing.
     - The row ring_follows holds the ring's low level at each tune step
       to at most half the swing drop above the replica's and 50 mV below
       it, and outside that band tune gives no other figure. The halved-tail
       fault is planted against ring_follows.
     - ring_follows at every corner, tune post-processing tests, the
       half_tail fault (CI).
     - Closed. The ring's low level sits 74 to 287 mV above the replica's
       on the schematic. With the tail halved the ring stops at the upper
       steps, so tune gives no band figure at all, and a fault planted
       against band_high was not caught for that reason.

2. Second review
================

The first circuit was reviewed from its netlists and waveforms, run at the
corner crossings and with bad inputs, and the repairs proposed for it were
read by a reviewer who looked for faults in them. The swing drop of the
specification was lowered from 0.6 to 0.4 V at that review (finding 15).
The table below gives findings 12 to 21 in the same form as the first
table. The crossings are the corners of ``signoff/crossings.toml``, run in CI
for the short benches. Figures are from the schematic runs named in the
README's results tables.

.. list-table::
   :header-rows: 1
   :widths: 4 9 34 28 15 10

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
@@SECOND@@

3. Checked and found sound
==========================

The first reviewers found no fault in the loop's sign and its single
equilibrium at start, the delay-cell pair and tail headroom at 1.71 V, the
power budget, and the delay-cell pair offset. The second review found the
Miller zero in the left half-plane with the nulling resistor then in place,
the ring pair and tail in saturation at ss_cold up to 300 uA, about 0.45 V
across the OTA pair at ss_cold, one loop equilibrium from enable, and Tian's
injection at ``fb`` exact with an extracted core.
