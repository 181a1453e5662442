==============================
mamvco design review findings
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan added finding 11.
The table below gives each failing case, its severity, the fix taken and the
run that covers it. Status says what the latest runs show. Figures come from
the schematic runs named in the README's results table.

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
     - STATUS1
   * - 2
     - serious
     - V-to-I transconductor in triode above about 1.15 V control at ss_cold,
       which caps band_high near 0.86 GHz and makes the current follow VDD.
     - Long-channel lvt mirror, headroom inequality checked at ss_cold,
       res_high_po degeneration.
     - tune at ss_cold (band_high), supply at 1.4 V (CI).
     - STATUS2
   * - 3
     - serious
     - Loop unstable at the 0.4 V end, where the replica pole sits at or below
       crossover.
     - Replica load is the second stage of a Miller loop, Cc from vbp to vlow
       with a poly nulling resistor.
     - loop bench at both control ends, every corner (CI).
     - STATUS3
   * - 4
     - serious
     - Settling misses 200 ns at 0.4 V when the OTA tail only tracks the ring
       tail.
     - Fixed OTA tail share from the floor reference beside the tracking
       share.
     - startup bench at both ends, every corner (CI).
     - STATUS4
   * - 5
     - serious
     - A strong-inversion floor spreads 2.2 times at ff_hot and breaks
       band_low.
     - Weak-inversion PTAT floor over res_high_po.
     - tune at ff_hot (band_low, CI).
     - STATUS5
   * - 6
     - serious
     - With pfet_01v8 loads the diode half never conducts, so the ring's low
       level need not follow the replica's.
     - lvt loads, 0.6 V swing drop, the ring's low level measured beside the
       replica's.
     - tune prints both levels at each step and refuses its figures outside
       the band of finding 11 (CI).
     - STATUS6
   * - 7
     - moderate
     - An operating point can land on the floor reference's zero-current
       state.
     - Static start-up, and every bench prints its tail current and gives no
       figure below 10 uA.
     - loop and swing benches (CI), start-up device removal run (design
       notes).
     - STATUS7
   * - 8
     - moderate
     - Buffer pre-amplifier in triode with pfet_01v8 loads at ss_cold.
     - lvt or resistor loads in the pre-amplifiers.
     - duty rows at every corner (CI), sf and fs crossings (block runs).
     - STATUS8
   * - 9
     - moderate
     - 120 whole-circuit swing transients would take most of the CI time.
     - swing is an operating point at each control end.
     - CI wall time, printed by the CI script.
     - STATUS9
   * - 10
     - moderate
     - A DC-closed, AC-open break at the OTA's gate reads the phase margin
       about 16 degrees high.
     - Tian's injection, which keeps every load in place.
     - loop bench (CI).
     - STATUS10
   * - 11
     - serious
     - A ring-to-replica tail slip (the delay-cell tail halved while the
       replica keeps its own) can leave the frequency in band, and no row
       judges the ring's own swing.
     - tune gives no figure when the ring's low level lies more than half the
       swing drop above the replica's or more than 50 mV below it, at any
       step and corner. The halved-tail fault is planted against band_high.
     - tune post-processing tests, the half_tail fault (CI).
     - STATUS11

2. Checked and found sound
==========================

The reviewers found no fault in the loop's sign and its single equilibrium at
start, the delay-cell pair and tail headroom at 1.71 V, the power budget, and
the delay-cell pair offset.
