==============================
mamvco design review findings
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan added finding 11.
The table below gives each failing case, its severity, the fix taken and the
run that covers it. Status says what the latest runs show. Figures come from
the runs named in the datasheet, which simulate the core extracted from its
layout and include the corner crossings.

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
     - loop bench prints A0 at every corner, the gm/ID flow's headroom
       table at every corner and crossing, row pair_headroom (CI).
     - Closed. The OTA pair keeps at least 292 mV above VDSsat at every
       corner and crossing (345 mV at ss_cold, 525 mV at the ff, 100 C,
       1.71 V crossing), and the datasheet gives the headroom table. A0 is
       37.5 to 41.2 dB, and 32.0 dB at the 1.4 V end of that crossing,
       where the OTA's output NMOS keeps about 90 mV (design notes 2.9).
   * - 2
     - serious
     - V-to-I transconductor in triode above about 1.15 V control at ss_cold,
       which caps band_high near 0.86 GHz and makes the current follow VDD.
     - Long-channel lvt mirror, headroom inequality checked at ss_cold,
       res_high_po degeneration.
     - tune at ss_cold (band_high), supply at 1.4 V (CI).
     - Closed. f_high is 1.30 GHz at ss_cold and the V-to-I output moves
       at most 0.76 % over the supply (bias_supply). The transconductor
       keeps 0.20 V above VDSsat at ss_cold and 1.4 V.
   * - 3
     - serious
     - Loop unstable at the 0.4 V end, where the replica pole sits at or below
       crossover.
     - Replica load is the second stage of a Miller loop, Cc from vbp to vlow
       with a poly nulling resistor.
     - loop bench at both control ends, every corner (CI), and the gm/ID
       flow's prediction with the replica pole and the Miller zero.
     - Closed. The phase margin is at least 59.6 degrees at both ends at
       every corner and crossing. The flow predicts it within 3.5 degrees,
       above the measured margin at all but two control ends (design notes
       6.3).
   * - 4
     - serious
     - Settling misses 200 ns at 0.4 V when the OTA tail only tracks the ring
       tail.
     - Fixed OTA tail share from the floor reference beside the tracking
       share.
     - startup bench at both ends, every corner (CI).
     - Closed, with a settling error of at most 0.60 % (ss_cold, 0.4 V) at
       the corners and 0.29 % at the crossings.
   * - 5
     - serious
     - A strong-inversion floor spreads 2.2 times at ff_hot and breaks
       band_low.
     - Weak-inversion PTAT floor over res_high_po.
     - tune at ff_hot (band_low, CI).
     - Closed. f_low is 0.451 GHz at ff_hot, and 0.439 GHz at the ff,
       100 C, 1.71 V crossing.
   * - 6
     - serious
     - With pfet_01v8 loads the diode half never conducts, so the ring's low
       level need not follow the replica's.
     - lvt loads, 0.6 V swing drop, the ring's low level measured beside the
       replica's.
     - tune prints both levels at each step and refuses its figures outside
       the band of finding 11 (CI).
     - Closed by the triode load of the second review (finding 13). The
       ring's low level sits 8 to 132 mV above the replica's at every
       corner and crossing.
   * - 7
     - moderate
     - An operating point can land on the floor reference's zero-current
       state.
     - Static start-up, and every bench prints its tail current and gives no
       figure below 10 uA.
     - loop and swing benches (CI), start-up device removal run (design
       notes).
     - Closed. With the start-up devices removed the block bench
       vtoi_settle read no tail current at 0.4 V (design notes 3.17), which
       its measurement now refuses as a dead bias. The operating point of
       the loop bench still found the running state in that copy.
   * - 8
     - moderate
     - Buffer pre-amplifier in triode with pfet_01v8 loads at ss_cold.
     - lvt or resistor loads in the pre-amplifiers.
     - duty rows at every corner (CI), sf and fs crossings (block runs).
     - Closed without mismatch, with a duty cycle of 49.1 to 50.6 % at
       every corner and crossing. Under mismatch the duty cycle misses
       (finding 19).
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
     - Closed. The ring's low level sits 8 to 132 mV above the replica's
       with the extracted core. With the tail halved it sits 255 to 349 mV
       above, so tune gives no band figure at all, and a fault planted
       against band_high would not be caught for that reason. The same
       fault also fails model_agreement (half_tail_model): the model
       characterises the halved cell at the replica's swing and reads 64.5
       to 74.0 % above the transistors.

2. Second review
================

The first circuit was reviewed from its netlists and waveforms, run at the
corner crossings and with bad inputs, and the repairs proposed for it were
read by a reviewer who looked for faults in them. The swing drop of the
specification was lowered from 0.6 to 0.4 V at that review (finding 15).
The table below gives findings 12 to 21 in the same form as the first
table. The crossings are the corners of ``signoff/crossings.toml``, run in CI
for the short benches. Figures are from the runs named in the datasheet,
which simulate the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 9 34 28 15 10

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 12
     - serious
     - ``vctrl`` held at VDD through 10 kOhm ran the ring at 1.62 to
       2.88 GHz with ``out`` under 0.1 V at tt, ff_hot and three crossings,
       and the divide-by-two stopped at ss_cold, which locks up a PLL.
     - V-to-I range narrowed (design notes 3.19), buffer bias doubled so
       that the buffer follows the fastest ring (design notes 4.5).
     - rail bench with ``vctrl`` at VDD, 1.4 V and 0 V from the start,
       rows rail_edges and rail_order at every corner and crossing (CI).
     - Closed. No edge is missed at any corner or crossing, and f at VDD
       is 18 to 46 % above f at 1.4 V. The buffer's margin over
       the kit's divide-by-two is a few per cent at the ss, -40 C, low R and
       C crossing (design notes 4.5).
   * - 13
     - serious
     - Ring swing set by saturated loads (0.354 V at tt, 0.320 V at ss_cold
       against a 0.6 V drop at 0.9 V), and the ring's low level 13 to 16 mV
       inside the ring_follows band at ss_cold and sf.
     - Biased load W 3 um L 0.5 um, in triode at the replica's low level
       across the band, and a replica tail of 7/8 of a ring tail (design
       notes 1.4 and 1.5). ring_follows tightened to half the 0.4 V drop.
     - tune prints each step's swing, ring_swing row at least 65 % of the
       drop at the in-band steps, every corner (CI).
     - Closed. The ring swings 66.7 to 89.7 % of the drop at the in-band
       steps, and its low level sits 8 to 132 mV above the replica's at
       every corner and crossing.
   * - 14
     - serious
     - swing_error 31.3 mV at the ff, 100 C, 1.89 V, high R and C crossing
       (4 of 20 samples over 25 mV), with ``vbp`` 0.2 V below VDD and the
       OTA output device in triode.
     - Triode load, which holds ``vbp`` near 1.34 V there, and an OTA
       output stage sized for ``vbp`` from 0.2 V to VDD - 0.2 V (design
       notes 2.5 and 2.9).
     - swing_error with 20 samples at every crossing (crossings
       configuration, CI).
     - Closed. swing_error reads -6.6 to 14.0 mV at that crossing and at
       most 14.0 mV in magnitude at every corner and crossing.
   * - 15
     - serious
     - At a 0.6 V drop a triode load needs ``vbp`` at 0.12 V at 1.0 GHz at
       ss_cold, below the OTA's reach, so band_high, the ring swing and
       swing_error would fail together.
     - Drop lowered to 0.4 V in the specification's lock. OTA NMOS mirror
       W 32 um L 4 um (VDSsat near 0.1 V at ss_cold) and PMOS outputs at
       the diodes' current density.
     - Every bench at the 0.4 V drop. The loop bench prints A0, and the
       swing bench the ``vbp`` of each end in its log (CI).
     - Closed. band_high reads 1.30 GHz at ss_cold. With the control at VDD
       ``vbp`` reached 0.26 V there with the loop in regulation, a figure of
       the schematic core that was not run again on the extracted one.
   * - 16
     - serious
     - With a triode load the replica loses regulation once the current
       passes about 1.2 times the 1.0 GHz current at ss_cold, and then the
       frequency can fall as the control rises.
     - V-to-I range narrowed to 95 to 141 uA at 1.4 V (design notes 3.19).
       The bound taken from a copy of the load is not built (design notes
       3.20).
     - rail_order at every corner and crossing, swing_error at 1.4 V (CI).
     - Open in part. rail_order and swing_error hold at every corner and
       crossing. With the control at VDD the replica sat up to 59 mV below
       the reference at the hot corners on the schematic core, because the
       bound does not come from the load (design notes 3.20). It is on the
       pending list.
   * - 17
     - moderate
     - supply_shift 3.79 % at ss_cold and 3.85 % at the ff, -40 C, 1.89 V
       crossing at the 0.4 V end, against 4 %.
     - Cascoded or longer delay-cell tails, target 3 %. Longer tails gain
       almost nothing in the kit, and self-cascoded tails broke bias_start
       or bias_supply (design notes 1.3). No change is in the circuit.
     - supply bench at every corner (CI) and at every crossing outside CI.
     - Target missed, row met. The shift is at most 3.35 % at ss_cold and
       3.25 % at fs at 7c33fb5, at the 0.4 V end. It is on the pending list.
   * - 18
     - moderate
     - The loop bench copied the core's netlist by hand and would miss the
       drawn core.
     - Port ``fb`` on ``core``, tied to ``vlow`` in ``mamvco``. The loop
       bench instantiates ``core`` and injects between ``vlow`` and ``fb``.
     - loop bench at every corner and crossing (CI).
     - Closed. The loop bench simulates the core extracted from its layout,
       with the injection outside it, at every corner and crossing, and the
       least phase margin is 59.6 degrees (ff, 100 C, 1.71 V crossing).
   * - 19
     - moderate
     - The duty cycle was never run with mismatch.
     - duty bench at 0.9 V with 10 fixed-seed samples, row duty_mismatch.
       Six buffer changes were tried (design notes 4.6). The two that met
       the row took the ring's swing below ring_swing, at ss_cold and at the
       ff, -40 C, 1.89 V crossing.
     - duty_mismatch at every corner and crossing (CI).
     - Open. duty_mismatch misses at every corner and at every crossing
       but fs, 43.3 to 57.9 %. It is on the pending list.
   * - 20
     - moderate
     - With a triode load the OTA sits far from its balanced output, about
       5 mV of systematic error at 40 dB, and swing_error_tight misses.
     - NMOS mirror W 32 um L 4 um, so that the balanced output (``d6``)
       sits at 0.6 to 0.7 V in the middle of the ``vbp`` range. A0 stays
       at 39 to 40 dB (design notes 2.9).
     - swing bench, swing_error_tight (stretch) at every corner and
       crossing (CI).
     - Open, stretch row, missed at corners and crossings: 13.0 mV at
       ff_hot, 14.0 mV at the ff, 100 C, 1.89 V, high R and C crossing
       (2564c4e); at most 9.6 mV in twenty samples at 7c33fb5. On the
       pending list.
   * - 21
     - moderate
     - With B = 0.5 the slew of ``vbp`` alone took 152 ns at ss_cold and
       0.4 V, about 238 ns with the rest of start-up, against 200 ns.
     - B about 1, input pair in moderate inversion, Cc 0.88 pF and
       Rz about 19 kOhm (design notes 2.6 to 2.8).
     - startup bench at both ends, every corner (CI), and at every
       crossing outside CI.
     - Closed. settle reads at most 0.60 % at ss_cold, 0.4 V, and at most
       0.29 % at the crossings.

3. Third review
===============

The switched band and the supply-noise injection bench were added to the
plan and read by a reviewer who had the specification, the plan and the
measured figures of the wide mode. Findings 27 to 29 came from trial runs on
the wide-mode circuit, and finding 30 from runs of the built band. The table
below gives findings 22 to 30 in the same form as the earlier tables. Findings 25 to 28 belong to the supply-noise
bench and the drawn delay cell, which are not built yet, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 9 34 28 15 10

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 22
     - serious
     - A narrow band that scales the wide mode's curved control current
       puts 0.9 V at 38 to 42 % of the band's span and reaches only 16 to
       17 % below mid control.
     - A native transconductor of its own, linear from 0.4 to 1.4 V, on the
       same resistor type as I0; range rows at least 20 % below and above
       mid control in every band.
     - bands bench, rows band_below, band_above and band_kvco, every code
       at the three corners (CI); ``make bands`` at every control step and
       crossing.
     - Covered. The three rows are met in every code at the three corners
       (datasheet section 12, ``.ci/run`` at 7c33fb5).
   * - 23
     - serious
     - With three band bits a union row written at 1.4 V can be met while
       band 7's mid-control frequency sits at 0.84 GHz, so a PLL at 1.0 GHz
       ends the calibration with ``error`` set.
     - Four band bits, fifteen bands stepped by a thermometer of mirror
       groups; union rows at mid control.
     - bands bench, rows band_union_low, band_union_high and band_step
       (CI); the logic bench and ``make calibrate`` once ``band_cal`` is
       built.
     - Open. The union and step rows are met (datasheet section 12), with
       the fifteen bands stepped by four cascaded mirror ratios rather than
       a thermometer (design notes 9.12); the logic bench and the
       calibration on the whole circuit are not built yet.
   * - 24
     - serious
     - A bands deck stepping every code and control in one transient takes
       about 4.3 us a corner, and CI would grow from 19 to about 40 minutes.
     - One code a run from an operating point, codes side by side as
       separate runs; drift on codes 1, 8 and 15 only; full sweeps in
       ``make bands``.
     - CI wall time and each bench's time, printed by ``.ci/run``.
     - Covered for the band benches. The band runs start from operating
       points and run side by side, and the band mirror is four cascaded
       ratios with no decoder.
       The band's devices still make every whole-circuit time step about
       1.5 times as costly, and ``.ci/run`` took 2202 s at 860b1b0; with
       tune and supply run from operating points, rail shortened and the
       band benches at a 20 ps step it took 1502 s at 12bef56, against
       1135 s before the band (design notes 9.11, 9.14 and 9.16,
       datasheet section 12.5). With the narrow path's start circuits and
       band_start it took 2221 s at 7c33fb5, over the 30 minutes aimed at,
       and stands on the pending list.
   * - 25
     - serious
     - A supply sensitivity of 0.5 %/% gives 2.4 ps of period jitter for
       10 mV rms at 1.0 GHz, and a held ``trrandom`` staircase puts 23 % of
       its power above 500 MHz.
     - Target 0.4 %/% at 10, 50, 200 and 500 MHz, code 0 and code 8, noise
       through a first-order 500 MHz low-pass measured at the VDD pin.
     - supply_noise bench, every corner.
     - Open. The bench is not built yet.
   * - 26
     - serious
     - Drawing the delay cell removes its estimated wire load while the ring
       carries none between cells, so band_low at ff_hot reaches 0.52 to
       0.56 GHz.
     - Wiring between the cells estimated in ``ring.spice`` from the drawn
       cell's pin positions, tune at ss_cold and ff_hot before the drawn
       cell replaces the schematic.
     - tune bench with the drawn delay cell.
     - Open. The delay cell is not drawn yet.
   * - 27
     - serious
     - With the swing reference's source held to ground a supply sine moves
       the swing drop, and the run reads 2.6 to 3.9 %/%.
     - The bench's reference source hangs from the VDD pin.
     - supply_noise bench.
     - Open. The bench is not built yet.
   * - 28
     - serious
     - With the reference tracking, the wide mode reads 0.64 to 2.0 %/%
       from 50 to 500 MHz against 0.4 %/%.
     - ``vbp`` decoupled to VDD, loop_pm kept.
     - supply_noise, loop and loop_narrow benches.
     - Open. The repair is not made yet.
   * - 29
     - serious
     - The ring falls about 15 % from -40 to 100 C at a fixed tail current,
       so a band on a temperature-flat I0 drifts beyond 10 %.
     - I0 weighted from the PTAT core and a CTAT current for a flat
       frequency.
     - band_temp bench, row band_drift (CI).
     - Covered, with a changed fix. I0 weighted for a flat frequency
       breaks the band rows, because with I0 and the transconductor on one
       resistor type the band's shape fixes the mid-control current's
       temperature coefficient to that of 1/R, and every resistor of the
       kit rises with temperature (design notes 9.1). A weak-inversion gain
       stage common to I0 and the native current now sets that coefficient
       (design notes 9.7), and band_drift reads 8.1 % at tt (``.ci/run`` at
       7c33fb5).
   * - 30
     - serious
     - A band entered from enable or code 0 gives no edge 200 ns later.
     - Narrow path running in code 0, diode floors, start pulses.
     - band_start, band_switch (CI).
     - Closed from code 0. Open from enable in band 1 at every corner and
       in band 15 at ss_cold (design notes 9.17).

4. Checked and found sound
==========================

The first reviewers found no fault in the loop's sign and its single
equilibrium at start, the delay-cell pair and tail headroom at 1.71 V, the
power budget, and the delay-cell pair offset. The second review found the
Miller zero in the left half-plane with the nulling resistor then in place,
the ring pair and tail in saturation at ss_cold up to 300 uA, about 0.45 V
across the OTA pair at ss_cold, one loop equilibrium from enable, and Tian's
injection at ``fb`` exact with an extracted core. The third review found
the logic's timing at 300 MHz at the slow library, the counter width, and
the narrow-band tail currents inside 14 to 141 uA sound.
