=================
mamvco datasheet
=================

1. Description
==============

mamvco is a replica-biased differential ring VCO for the serial-link PLLs of
a network switch chip, in SKY130. It tunes from below 0.5 GHz to above
1.0 GHz over a control voltage of 0.4 to 1.4 V at every process, supply and
temperature corner, from a 1.71 to 1.89 V supply over -40 to 100 C, and
draws about 2 mW at 1.0 GHz.

Four delay cells, each an NMOS differential pair with symmetric lvt PMOS
loads and an NMOS tail, form the ring. The control voltage sets the tail
current through a V-to-I block with a PTAT floor, so that the ring keeps
running at the bottom of the control range. A replica half-cell and a
symmetrical OTA set the shared load bias ``vbp`` so that the replica's low
level equals the swing reference ``vref``, 0.4 V below VDD. The biased half
of each load works in triode at that level, and the ring's outputs follow
the replica's level across the band. The OTA's tail is taken from the ring's
own bias, with a fixed share from the floor beside it, so that the loop keeps
its phase margin from one end of the control range to the other. A
differential-to-CMOS buffer drives the PLL's first divider.

The core of the loop, the OTA with the replica, the Miller capacitor and its
nulling resistor, is drawn. Every transistor figure in this datasheet comes
from runs that simulate that core as extracted from its layout, with the
other blocks as schematics with estimated wire loads.

2. Block diagram
================

The blocks and the signals between them are shown below.

.. code-block:: text

    band[3:0] <--- band_cal (band register and calibration, to come)
        |
        v        +-----------+  vbn   +------------------------+  outp/outn  +--------+
    vctrl ------>|   vtoi    |------->| ring (4 x delay_cell)  |------------>| buffer |----> out
    en --------->| V-to-I,   |---+    +------------------------+             +--------+
                 | PTAT floor|   |                ^ vbp                           ^ en
                 | band DAC  |   | vbn, vfloor    |
                 +-----------+   v                |
                 +------------------------------------------+
    vref ------->| core: ota (+ fb = vlow, - vref), replica, |
                 | Cc and nulling resistor from vbp to vlow  |
                 +------------------------------------------+

Each block is one hand-written SPICE subcircuit under ``circuits/``, as
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Block
     - Ports
     - Function
   * - ``delay_cell``
     - vdd vss inp inn outp outn vbp vbn
     - NMOS pair, diode and biased lvt loads, NMOS tail
   * - ``ring``
     - vdd vss vbp vbn outp outn
     - four delay cells with one crossed link
   * - ``vtoi``
     - vdd vss vctrl en enb band3 band2 band1 band0 vbn vfloor
     - code 0: degenerated transconductor with a follower path for the low
       end, PTAT floor with static start-up, lvt mirror into the ``vbn``
       diode of one tail's geometry; codes 1 to 15: native transconductor,
       offset current I0, a weak-inversion gain stage and a band mirror of
       unit devices, whose four ratios the band pins switch; ``vfloor``,
       enable inverter
   * - ``replica``
     - vdd vss vbp vbn vlow
     - one half of a delay cell with its input at VDD
   * - ``ota``
     - vdd vss inp inn out vbn vfloor en
     - symmetrical OTA, tail on ``vbn`` plus a share on ``vfloor``
   * - ``core``
     - vdd vss vref fb vbn vfloor en vbp vlow
     - ``ota``, ``replica``, Miller capacitor and nulling resistor, drawn;
       ``fb`` is the OTA's non-inverting input, tied to ``vlow`` in
       ``mamvco``
   * - ``buffer``
     - vdd vss inp inn en out
     - differential to CMOS, output low when disabled
   * - ``mamvco``
     - vdd vss vctrl vref en band3 band2 band1 band0 out
     - top level

3. Pins
=======

The pins of ``mamvco`` are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - vctrl
     - input, gate only
     - control voltage from the PLL's loop filter, 0.4 to 1.4 V for the
       band; any level from 0 V to VDD is safe (section 5.2)
   * - vref
     - input, gate only
     - swing reference, VDD - 0.4 V
   * - en
     - input, CMOS
     - high runs the VCO; low turns every tail off, pulls ``vbp`` to VDD
       and holds ``out`` low
   * - band3 to band0
     - input, CMOS
     - band code, 0 or VDD; 0000 is the wide mode, codes 1 to 15 the narrow
       bands (section 12)
   * - out
     - output, CMOS
     - rail-to-rail clock for the divider's first flip-flop

4. Operating conditions
=======================

Every figure in this datasheet holds under the conditions of the next table.
The benches drive the pins as listed, so that a figure includes the effect
of a real source.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Bench drive
   * - Supply
     - 1.71 to 1.89 V
     - ideal source
   * - Temperature
     - -40 to 100 C
     -
   * - Control, ``vctrl``
     - 0.4 to 1.4 V
     - 10 kOhm source, 1 ns edges
   * - Swing reference, ``vref``
     - VDD - 0.4 V
     - 5 kOhm source
   * - Enable, ``en``
     - 0 or VDD
     - kit buffer cell (sky130_fd_sc_hd__buf_2)
   * - Load on ``out``
     - one flip-flop clock pin plus 10 fF
     - kit flip-flop (sky130_fd_sc_hd__dfxbp_1) wired as a divide-by-two

The corners of the specification are tt (tt, 1.80 V, 27 C), ss_cold (ss,
1.71 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.89 V,
100 C, low resistors and capacitors). The crossings take process,
temperature, supply and passives apart: ss_hot (ss, 1.71 V, 100 C, high),
ff_hot_low (ff, 1.71 V, 100 C, low), ff_cold (ff, 1.89 V, -40 C, low),
ss_cold_rc_low (ss, 1.71 V, -40 C, low), ff_hot_rc_high (ff, 1.89 V, 100 C,
high), sf and fs (1.80 V, 27 C, typical passives).

5. Electrical characteristics
=============================

The figures in this section are from ``.ci/run`` (``signoff run
signoff/mamvco.toml``) in a fresh clone at revision 2564c4e, before the
band was added, except the power, settle and bias_off rows, which are from
``.ci/run`` in a fresh clone at 7c33fb5, the present circuit, where
``vtoi`` runs its narrow path in code 0 as well (section 12.1). The benches
simulate the whole VCO on transistors, with the core extracted from its
layout (capacitance only) and ``vtoi``, the delay cells and the buffer as
schematics with estimated wire loads. Where a bench gives several values at
a corner (both control ends, both duty frequencies, each control step or
each mismatch sample), the range is given. The bench of each figure is
described in section 10. Figures of the model bench are the model's
(section 9), and every other figure is the transistors'.

5.1 Specification
-----------------

The rows of the specification are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 27 17 14 14 14 14

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Frequency at 0.9 V control (function_tt)
     - 0.5 to 1.0 GHz, tt
     - 0.794 GHz
     -
     -
     - tune
   * - Frequency at 0.4 V (band_low)
     - at most 0.5 GHz
     - 0.332 GHz
     - 0.279 GHz
     - 0.451 GHz
     - tune
   * - Frequency at 1.4 V (band_high)
     - at least 1.0 GHz
     - 1.469 GHz
     - 1.298 GHz
     - 1.726 GHz
     - tune
   * - Rising 0.1 V control steps (tunes)
     - at least 10
     - 10
     - 10
     - 10
     - tune
   * - Duty cycle at 0.5 and 1.0 GHz (duty)
     - 45 to 55 %
     - 49.72 to 49.88 %
     - 50.26 to 50.35 %
     - 49.38 to 49.61 %
     - tune
   * - Power at 1.0 GHz (power)
     - at most 7 mW, tt
     - 2.09 mW
     -
     -
     - tune
   * - Swing error, 20 mismatch samples (swing_error)
     - within 25 mV
     - -8.3 to 11.9 mV
     - -9.8 to 9.9 mV
     - -8.6 to 13.0 mV
     - swing
   * - Loop phase margin, both ends (loop_pm)
     - at least 55 deg
     - 69.5 to 93.0 deg
     - 82.1 to 85.1 deg
     - 59.8 to 88.3 deg
     - loop
   * - Frequency shift, 1.71 to 1.89 V (supply_shift)
     - at most 4 %
     - 2.49 to 2.94 %
     - 2.62 to 3.40 %
     - 2.46 to 2.74 %
     - supply
   * - Frequency error 200 ns after enable (settle)
     - at most 1 %
     - 0.010 to 0.022 %
     - 0.090 to 0.365 %
     - 0.007 to 0.025 %
     - startup
   * - Model against transistors at 0.9 V (model_agreement)
     - at most 5 %
     - 0.63 %
     - 0.77 %
     - 0.85 %
     - model
   * - Period jitter at 1.0 GHz, estimate (jitter, stretch)
     - at most 2 ps
     - 1.33 ps
     - 1.24 ps
     - 1.43 ps
     - model
   * - Swing error, tight bound (swing_error_tight, stretch)
     - within 10 mV
     - 11.9 mV, missed
     - 9.9 mV
     - 13.0 mV, missed
     - swing

Every binding row is met at the three corners. The swing error's stretch
bound of 10 mV is missed at the corners: at 2564c4e by one sample of twenty
at tt and at ff_hot, and the model's three-sigma swing error is 12 to 15 mV
(section 9). The twenty samples of the run at 7c33fb5 read -6.0 to 8.6 mV
over the three corners, which with an offset sigma of 2.9 to 3.3 mV does not
show the bound met.

5.2 Ring, rails and bias
------------------------

The configuration holds the circuit to rows of its own as well, given in the
next table. ring_follows judges the ring's low level minus the replica's at
each control step, and ring_swing the smaller single-ended swing of the two
ring outputs at the steps between 0.5 and 1.0 GHz. The rail rows hold the
control at VDD and at 0 V from the start and count the edges of ``out`` and
of the kit's divide-by-two against the ring's. duty_mismatch repeats the
specification's duty limits under mismatch at 0.9 V control. The bias rows
judge the V-to-I block alone with its gate loads, and pair_headroom the OTA's
input pair at the loop's operating point (section 7).

.. list-table::
   :header-rows: 1
   :widths: 27 17 14 14 14 14

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Ring minus replica low level (ring_follows)
     - -50 to 200 mV
     - 28 to 92 mV
     - 29 to 112 mV
     - 33 to 59 mV
     - tune
   * - Ring swing, share of the drop in band (ring_swing)
     - at least 65 %
     - 76.7 to 82.4 %
     - 76.7 to 84.0 %
     - 76.7 to 79.1 %
     - tune
   * - Missed edges, control at VDD and 0 V (rail_edges)
     - at most 0
     - 0
     - 0
     - 0
     - rail
   * - f at VDD over f at 1.4 V, less one (rail_order)
     - at least 0 %
     - 34.1 %
     - 26.1 %
     - 30.5 %
     - rail
   * - Duty cycle, 10 mismatch samples at 0.9 V (duty_mismatch)
     - 45 to 55 %
     - 45.7 to 55.8 %, missed
     - 45.5 to 56.3 %, missed
     - 44.4 to 56.0 %, missed
     - duty
   * - Tail current within 0.5 % after enable (bias_start)
     - at most 100 ns
     - 71.5 ns
     - 55.7 ns
     - 74.6 ns
     - vtoi_settle
   * - Smallest rise over a 0.1 V step (bias_steps)
     - at least 3 %
     - 7.89 %
     - 5.65 %
     - 11.06 %
     - vtoi_staircase
   * - Tail current shift, 1.71 to 1.89 V (bias_supply)
     - at most 1 %
     - 0.56 %
     - 0.76 %
     - 0.62 %
     - vtoi_staircase
   * - V-to-I supply current, enable low (bias_off)
     - at most 1 uA
     - 0.0029 uA
     - 0.0006 uA
     - 0.93 uA
     - vtoi_off
   * - OTA pair VDS above VDSsat (pair_headroom)
     - at least 100 mV
     - 455 to 489 mV
     - 345 to 375 mV
     - 551 to 590 mV
     - flow

duty_mismatch is missed at every corner. The buffer's pre-amplifiers set
the spread, and wider pairs, which meet the row, load the ring's last stage
until its swing falls below ring_swing at the ff, -40 C crossing (design
notes 4.6). The row stays on the pending list with the figures above.

With the control held at VDD the ring runs at 1.97 GHz at tt, 1.64 GHz at
ss_cold and 2.25 GHz at ff_hot, and with the control at 0 V at 0.31, 0.24
and 0.43 GHz (rail bench). The output and the divide-by-two keep toggling
in both cases, so a PLL whose charge pump drives the control to a rail
still sees feedback edges.

6. Corner crossings
===================

6.1 Short benches
-----------------

The short benches run at every crossing in CI, in ``signoff run
signoff/crossings.toml``, whose rows repeat the limits of the specification
and of section 5.2. The next table is from that run in ``.ci/run`` at
2564c4e, with the core extracted, except bias_off, which is from the run at
7c33fb5. loop_pm gives the smaller of the two control ends.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 10 10 10 9 9

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf
     - fs
   * - swing_error, 20 samples (mV)
     - within 25
     - -10.1 to 11.6
     - -10.7 to 11.6
     - -7.1 to 11.2
     - -11.1 to 9.2
     - -6.6 to 14.0
     - -10.5 to 11.2
     - -6.8 to 12.6
   * - loop_pm (deg)
     - at least 55
     - 76.5
     - 59.6
     - 63.2
     - 67.5
     - 75.1
     - 74.9
     - 61.8
   * - pair_headroom (mV)
     - at least 100
     - 440
     - 525
     - 476
     - 322
     - 589
     - 292
     - 616
   * - rail_edges
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rail_order (%)
     - at least 0
     - 23.4
     - 17.9
     - 45.6
     - 24.2
     - 38.8
     - 23.5
     - 36.5
   * - f at VDD (GHz), rail
     -
     - 1.494
     - 1.980
     - 2.711
     - 1.974
     - 1.940
     - 1.902
     - 1.895
   * - duty_mismatch, 10 samples (%)
     - 45 to 55
     - 45.7 to 55.5
     - 44.3 to 56.8
     - 45.7 to 56.2
     - 45.4 to 56.5
     - 44.7 to 55.7
     - 43.3 to 57.9
     - 45.8 to 54.9
   * - bias_start (ns)
     - at most 100
     - 88.5
     - 74.2
     - 53.4
     - 48.3
     - 90.8
     - 60.1
     - 83.0
   * - bias_steps (%)
     - at least 3
     - 10.8
     - 11.0
     - 6.07
     - 4.94
     - 11.0
     - 10.8
     - 4.91
   * - bias_supply (%)
     - at most 1
     - 0.69
     - 0.62
     - 0.61
     - 0.71
     - 0.54
     - 0.67
     - 0.53
   * - bias_off (uA)
     - at most 1
     - 0.019
     - 0.86
     - 0.0018
     - 0.0014
     - 0.93
     - 0.0016
     - 0.15
   * - swing_error_tight, stretch (mV)
     - within 10
     - 11.6
     - 11.6
     - 11.2
     - 11.1
     - 14.0
     - 11.2
     - 12.6

Every row but duty_mismatch and the stretch bound holds at every crossing,
and duty_mismatch is met at fs alone. The OTA's A0 is 37.5 to 41.2 dB, and 32.0 dB at the 1.4 V
end of ff_hot_low (loop bench), where the OTA's output NMOS keeps only
about 90 mV above saturation (section 7).

6.2 Long transients
-------------------

The long transients (tune, startup, supply, band_start and band_switch)
run once at every crossing with ``make crossings``, outside CI. The next
table is from that run at revision 7c33fb5 (schematic ``vtoi``, delay
cells and buffer with the extracted core). The band rows give band_start
in band 1 at 0.4 V and band 15 at 1.4 V, and band_settle from code 7 up
one code and from code 0 into band 8, and back.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 10 10 10 9 9

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf
     - fs
   * - band_low (GHz)
     - at most 0.5
     - 0.297
     - 0.439
     - 0.386
     - 0.364
     - 0.343
     - 0.373
     - 0.301
   * - f at 0.9 V (GHz)
     -
     - 0.677
     - 0.964
     - 0.957
     - 0.815
     - 0.801
     - 0.878
     - 0.714
   * - band_high (GHz)
     - at least 1.0
     - 1.209
     - 1.675
     - 1.855
     - 1.585
     - 1.395
     - 1.536
     - 1.385
   * - tunes (steps)
     - at least 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
   * - duty (%)
     - 45 to 55
     - 49.53 to 49.76
     - 49.80 to 49.87
     - 49.78 to 49.89
     - 50.38 to 50.59
     - 49.12 to 49.47
     - 50.29 to 50.43
     - 49.11 to 49.52
   * - power at 1.0 GHz (mW)
     -
     - 1.94
     - 2.15
     - 2.32
     - 1.89
     - 2.36
     - 2.08
     - 2.15
   * - ring_follows (mV)
     - -50 to 200
     - 10 to 51
     - 33 to 59
     - 52 to 132
     - 20 to 100
     - 37 to 63
     - 44 to 130
     - 8 to 31
   * - ring_swing (%)
     - at least 65
     - 87.1 to 90.1
     - 77.3 to 79.8
     - 66.7 to 72.4
     - 76.3 to 84.6
     - 76.6 to 78.8
     - 70.0 to 75.4
     - 87.4 to 89.4
   * - supply_shift (%)
     - at most 4
     - 2.48 to 2.77
     - 2.45 to 2.73
     - 2.53 to 3.14
     - 2.64 to 3.16
     - 2.44 to 2.84
     - 2.34 to 2.68
     - 2.68 to 3.25
   * - settle (%)
     - at most 1
     - 0.041 to 0.273
     - 0.004 to 0.045
     - 0.005 to 0.103
     - 0.005 to 0.063
     - 0.031 to 0.051
     - 0.014 to 0.051
     - 0.011 to 0.033
   * - band_start (%)
     - at most 1
     - 1.84 to 24.6
     - 0.364 to 1.32
     - 0.0744 to 1.85
     - 0.386 to 34.9
     - 1.19 to 13.8
     - 0.499 to 30.7
     - 0.499 to 27.2
   * - band_settle (%)
     - at most 1
     - 0.019
     - 0.031 to 0.034
     - 0.052 to 0.072
     - 0.021 to 0.025
     - 0.027 to 0.032
     - 0.018 to 0.025
     - 0.004 to 0.028

Every row of the long transients holds at every crossing but band_start,
which is missed in band 1 at every crossing (1.32 to 34.9 %) and in band 15
at ss_hot and ff_hot_rc_high (1.84 and 1.19 %), as at the corners (section
12.1). The ring's swing at ff_cold, 66.7 % against 65 %, is the thinnest
margin of the design.

7. Headroom
===========

The gm/ID flow (section 8) takes the loop's operating point at both control
ends and gives the drain-source voltage of each critical device above its
saturation voltage, the latter read from the flow's gm/ID tables at the
device's current density. The next table gives that headroom in mV at
ss_cold and at the ff, 100 C, 1.71 V crossing (ff_hot_low), from the flow
bench of the runs of sections 5 and 6.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Device
     - ss_cold, 0.4 V
     - ss_cold, 1.4 V
     - ff_hot_low, 0.4 V
     - ff_hot_low, 1.4 V
   * - OTA input pair (xm1, xm2)
     - 375
     - 345
     - 567
     - 525
   * - OTA output PMOS (xm5)
     - 759
     - 1173
     - 419
     - 1198
   * - OTA output NMOS (xm8)
     - 778
     - 327
     - 926
     - 91
   * - delay-cell tail (xm7)
     - 734
     - 538
     - 779
     - 559
   * - V-to-I transconductor
     - 975
     - 218
     - 1322
     - 395

The OTA's input pair keeps well over the 100 mV of the pair_headroom row.
The thinnest headroom is the OTA's output NMOS at the 1.4 V end of
ff_hot_low. There the tail current is largest (140 uA) and the supply
lowest, so the loop holds ``vbp`` at 0.26 V (loop bench) and the OTA's A0
falls to 32 dB. The V-to-I transconductor is thinnest at the 1.4 V end of
ss_cold, where its lvt mirror needs the largest VSG.

8. Replica-bias loop
====================

The loop is a two-stage Miller amplifier. The OTA (gm1 B) drives ``vbp``,
the replica's biased load (gm_p) drives ``vlow``, and Cc with its nulling
resistor Rz joins the two. The gm/ID flow in ``flow/`` sizes and checks the
OTA from the OTA paper's equations (Ayed, Ghariani and Samet, "Design and
Optimization of CMOS OTA with g_m/I_d Methodology using EKV model for RF
Frequency Synthesizer Application", section IV): A0 = B gm1 / (gds of the
two output devices), GBW = B gm1 / (2 pi Cc), the PMOS mirror pole at beta1
times the crossover and the NMOS doublet at beta2 times. It predicts the
phase margin with the three-arctangent formula of that section, plus the
replica stage's poles beyond its dominant one and the Miller zero. Its gm/ID
tables are built at the corner of each run from sweeps of nfet_01v8,
pfet_01v8 and pfet_01v8_lvt through the same models as the benches.

The flow sizes the OTA for the targets it was designed to at tt and the
0.4 V end: GBW of 30 MHz into Cc of 0.88 pF with B = 1, the input pair at a
gm/ID of 15 (moderate inversion, so that the pair carries the slew current
that start-up needs), the PMOS mirror at 10 and the NMOS mirror at 16. The
pair current is then 11.06 uA, and the widths that the flow derives from its
tables of that corner are given in the next table beside those drawn, from
the flow bench of the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device group
     - L (um)
     - W from the flow (um)
     - W drawn (um)
   * - input pair, xm1 and xm2
     - 1
     - 7.80
     - 8
   * - PMOS mirror diodes, xm3 and xm4
     - 1
     - 14.78
     - 16
   * - PMOS mirror outputs, xm5 and xm6
     - 1.5
     - 22.17
     - 24
   * - NMOS mirror, xm7 and xm8
     - 4
     - 30.92
     - 32

The drawn widths are the flow's rounded up to whole fingers. For these
sizes the flow gives A0 = 41.0 dB. The OTA alone, as a one-pole amplifier
into Cc at its GBW of 30 MHz, would keep 53 degrees by the three
arctangents (beta1 = 3.1, beta2 = 0.86). In the loop the crossover is lower,
20.6 MHz at tt, and the replica stage and the Miller zero add their own
terms, so the loop's margin is the figure that counts.

The next table gives the flow's predicted margin beside the loop bench's
measured one, at both control ends of every corner and crossing, from the
runs of sections 5 and 6 (``make report``). The loop bench injects by Tian's
method between ``vlow`` and ``fb``, outside the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - predicted, 0.4 V (deg)
     - measured, 0.4 V (deg)
     - predicted, 1.4 V (deg)
     - measured, 1.4 V (deg)
     - crossover, 0.4 V, flow (loop) (MHz)
     - crossover, 1.4 V, flow (loop) (MHz)
   * - tt
     - 72.1
     - 69.5
     - 94.3
     - 93.0
     - 20.6 (20.2)
     - 23.0 (21.8)
   * - ss_cold
     - 84.0
     - 82.1
     - 84.5
     - 85.1
     - 23.5 (22.9)
     - 44.4 (42.0)
   * - ff_hot
     - 62.3
     - 59.8
     - 89.4
     - 88.3
     - 18.5 (18.2)
     - 14.3 (13.6)
   * - ss_hot
     - 78.4
     - 76.5
     - 98.5
     - 97.7
     - 16.5 (16.2)
     - 13.6 (12.7)
   * - ff_hot_low
     - 61.8
     - 59.6
     - 87.3
     - 87.9
     - 18.2 (17.9)
     - 13.2 (12.0)
   * - ff_cold
     - 66.7
     - 63.2
     - 86.9
     - 84.7
     - 26.4 (26.1)
     - 37.8 (36.2)
   * - ss_cold_rc_low
     - 69.2
     - 67.5
     - 87.6
     - 87.0
     - 28.5 (28.1)
     - 31.2 (29.7)
   * - ff_hot_rc_high
     - 78.2
     - 75.1
     - 100.4
     - 98.8
     - 14.6 (14.5)
     - 16.8 (15.7)
   * - sf
     - 77.0
     - 74.9
     - 95.5
     - 94.3
     - 25.3 (24.5)
     - 19.2 (17.9)
   * - fs
     - 64.6
     - 61.8
     - 92.8
     - 91.4
     - 16.4 (16.2)
     - 21.8 (20.8)

The flow's margin lies within 3.5 degrees of the measured one. The OTA's
mirror gain, 0.87 to 0.92, stands for B, because the output halves of the
PMOS mirror are longer than their diodes. The PMOS mirror pole lies at
beta1 = 2.5 to 6.6 times the crossover and the NMOS doublet at beta2 = 0.64
to 2.3 times, below the five times of the loop's budget, because the
long NMOS mirror that sets A0 and the output's low limit loads its diode
node. A doublet costs at most 19.5 degrees, and the margin holds at every
corner (design notes 6.4).

.. figure:: loop_gain.png

   Loop gain and phase at both control ends at the three corners, as the
   gm/ID flow predicts them, with the loop bench's measured margin in the
   legend (flow and loop benches of the runs of section 5).

9. Model
========

The Python model in ``model/`` gives frequency against control, the swing
error and the period jitter from block simulations at the corner it runs at,
through the same models and extracted core as the benches. It takes the tail
current against control from the V-to-I block with the loop closed, the
stage delay against tail current from chains of five delay cells at the
replica's swing, one plain and one with the buffer on its measured stage,
both driven at the ring's own period (found by iteration), the OTA's A0 from
an operating point with the loop opened for AC, the OTA's offset sigma from
48 copies of the extracted core under mismatch, and the delay cell's output
noise from ``.noise`` at the balanced point. From these it computes

* the frequency, f = 1 / (2 N td) with N = 4,
* the swing error, (vbp - vbal) / A0 plus or minus three offset sigma,
  where vbal is the OTA's balanced output,
* the period jitter, sigma_T = sqrt(2 N) sigma_td with sigma_td the
  delay cell's integrated output noise over its edge slope.

The jitter is an estimate from ``.noise``, because ngspice has no periodic
noise analysis and its devices are silent in a transient. The model also
runs the whole circuit for 250 ns from enable at 0.9 V and compares its
frequency with the model's (model_agreement). The next table gives the
model's figures from the model bench of the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Frequency at 0.4 V (GHz)
     - 0.330
     - 0.278
     - 0.448
   * - Frequency at 0.9 V (GHz)
     - 0.789
     - 0.660
     - 0.981
   * - Frequency at 1.4 V (GHz)
     - 1.458
     - 1.287
     - 1.711
   * - Transistors at 0.9 V, 250 ns after enable (GHz)
     - 0.794
     - 0.665
     - 0.989
   * - Model against transistors at 0.9 V (%)
     - -0.63
     - -0.77
     - -0.85
   * - Tail current at 0.9 V (uA)
     - 54.9
     - 41.6
     - 75.2
   * - OTA A0, lowest of 0.4, 0.9 and 1.4 V (dB)
     - 40.2
     - 40.0
     - 38.9
   * - OTA offset sigma, 48 copies, larger end (mV)
     - 3.08
     - 3.32
     - 2.87
   * - Systematic swing error, (vbp - vbal) / A0, worse end (mV)
     - +4.20
     - -2.79
     - +6.56
   * - Swing error, systematic plus 3 sigma, worse end (mV)
     - +13.5
     - -12.4
     - +15.2
   * - Stage delay at 1.0 GHz (ps)
     - 122.9
     - 123.0
     - 122.9
   * - Delay sigma from .noise (fs)
     - 471
     - 437
     - 506
   * - Period jitter at 1.0 GHz, estimate (ps)
     - 1.33
     - 1.24
     - 1.43

The model's frequency is within 0.85 % of the transistors' at 0.9 V at the
three corners, and within 0.7 % of the tune bench at 0.4 and 1.4 V at tt.
Its swing error of 12 to 15 mV at three sigma agrees with the worst of the
swing bench's 20 samples, 9.9 to 13.0 mV. The offset sigma of 2.9 to
3.3 mV is above the 2 mV that the swing error budget allowed, and with A0
near 40 dB it is why the 10 mV stretch bound is missed. The period jitter
of 1.24 to 1.43 ps meets the stretch row's 2 ps.

The model also sweeps the V-to-I in every band code, with the band pins
driven from kit buffers at DC levels, and gives each code's frequency
against control from 0.4 to 1.4 V in 0.1 V steps. Where a narrow band's tail
current lies beyond the wide mode's, the band's lowest and highest currents
get delay-cell chains of their own. The model runs the whole circuit in code
8 at 0.9 V from its operating point and compares its frequency with the
model's (model_band_agreement). Each run folder holds the band table as
``model_bands.csv``, and ``make band-table`` gathers the three corners into
``logic/band_table.txt`` for the band logic's bench. The next table gives
the band figures from ``signoff sim signoff/mamvco.toml model`` at tt and at
ff_hot, run apart from the run of section 5 on the present V-to-I. At
ss_cold the model gives no figure, because the operating points of its bias
sweep in code 0 fall back to a transient operating point, which it refuses,
and the band table is not written.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, codes 1 to 15)
     - tt
     - ss_cold
     - ff_hot
   * - Band 1 at 0.9 V (GHz)
     - 0.376
     - no figure
     - 0.400
   * - Band 8 at 0.9 V (GHz)
     - 0.663
     - no figure
     - 0.701
   * - Band 15 at 0.9 V (GHz)
     - 1.131
     - no figure
     - 1.204
   * - Transistors in band 8 at 0.9 V, 100 ns from the operating point (GHz)
     - 0.667
     - no figure
     - 0.707
   * - Model against transistors in band 8 at 0.9 V (%)
     - -0.63
     - no figure
     - -0.88
   * - f(0.4 V) / f(0.9 V)
     - 0.769 to 0.779
     - no figure
     - 0.774 to 0.780
   * - f(1.4 V) / f(0.9 V)
     - 1.209 to 1.217
     - no figure
     - 1.207 to 1.217
   * - Relative Kvco (per V)
     - 0.431 to 0.448
     - no figure
     - 0.429 to 0.444
   * - Step between adjacent bands at 0.9 V
     - 1.077 to 1.093
     - no figure
     - 1.078 to 1.091

.. figure:: frequency.png

   Frequency against control from the model at the three corners, with the
   transistors' frequency at 0.4, 0.9 (tt) and 1.4 V from the tune bench
   (model and tune benches of the run of section 5).

.. figure:: swing_error.png

   Swing error of the whole circuit at both control ends over 20 mismatch
   samples (swing bench of the run of section 5, extracted core). The solid
   lines are the specification's 25 mV, the dashed lines the 10 mV stretch
   bound.

.. figure:: startup.png

   Frequency of each period after enable at 0.9 V control, whole circuit
   with the extracted core (the model bench's transistor run of section 5).

10. Benches
===========

Every bench is a plain ngspice deck in ``benches/`` that instantiates
``mamvco`` or its blocks, except the model and the flow, which are Python
command benches that write their own decks. Each one runs at every corner
of its configuration under ``signoff run`` and alone with ``signoff sim
signoff/mamvco.toml BENCH --corner CORNER``. The figures are measured in
Python (``benches/post.py`` and ``benches/waves.py``, with known-answer
tests in ``tests/``). The benches are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Bench
     - Circuit
     - Figures
   * - ``tune``
     - whole VCO at 0.4 to 1.4 V in 0.1 V steps, each point from its own
       operating point
     - f_low_ghz, f_mid_ghz, f_high_ghz, rising_steps, duty_pct, power_mw,
       ring_offset_mv, ring_swing_pct
   * - ``startup``
     - whole VCO from enable, at both control ends
     - settle_pct
   * - ``supply``
     - whole VCO at 1.71 and 1.89 V, control 0.4, 0.9 and 1.4 V, each
       point from its own operating point
     - shift_pct
   * - ``rail``
     - three whole VCOs with the control held at VDD, 1.4 V and 0 V, each
       with the kit's divide-by-two
     - missed_edges, f_vdd_ghz, f_max_ghz, f_zero_ghz, order_pct
   * - ``duty``
     - whole VCO at 0.9 V from its operating point, with mismatch
     - duty_pct, ghz
   * - ``loop``
     - bias, ring and ``core``, Tian's injection between ``vlow`` and
       ``fb`` at both control ends
     - pm_deg, crossover_mhz, a0_db, replica_gain_db, tail_ua
   * - ``swing``
     - whole VCO operating point at both control ends, with mismatch
     - error_mv
   * - ``vtoi_settle``
     - ``vtoi`` with its gate loads, from enable
     - reach_ns, settle_ns, floor_settle_ns
   * - ``vtoi_staircase``
     - ``vtoi`` with its gate loads, control stepped, three supplies
     - rising_steps, min_rise_pct, shift_pct
   * - ``vtoi_off``
     - ``vtoi`` with enable low
     - idle_ua, vbn_mv, vfloor_mv
   * - ``flow``
     - gm/ID tables of the kit, loop operating point at both control ends
     - pm_deg (predicted), crossover_mhz, a0_db, beta1, beta2,
       pair_headroom_mv and the other headrooms
   * - ``model``
     - V-to-I sweep in every band code, delay-cell chains, OTA gain and
       offset copies, delay-cell ``.noise``, whole VCO from enable at 0.9 V
       and in code 8 at 0.9 V from its operating point
     - f_mid_error_pct, f_mid_ghz, f_low_ghz, f_high_ghz, band_error_pct,
       band1_f_mid_ghz, band8_f_mid_ghz, band15_f_mid_ghz, a0_db,
       offset_sigma_mv, swing_error_mv, jitter_ps
   * - ``bands``
     - whole VCO in one band code a run, band pins through kit buffers,
       each point from its own operating point: the code at 0.9 V, its
       upper neighbour at 0.9 V, the code at 0.4 and 1.4 V
     - f_low_ghz, f_mid_ghz, f_high_ghz, below_ratio, above_ratio,
       kvco_per_v, step_ratio, power_mw
   * - ``band_switch``
     - whole VCO at 0.9 V from band 7 one code up and back down, and from
       code 0 into band 8 and back
     - settle_pct
   * - ``band_start``
     - whole VCO from enable with band 1 held at 0.4 V and band 15 at
       1.4 V
     - settle_pct
   * - ``band_temp``
     - command bench, whole VCO in codes 1, 8 and 15 at 0.9 V at -40, 27
       and 100 C, tt
     - drift_pct
   * - ``loop_narrow``
     - as ``loop``, in band 1 at 0.4 V and band 15 at 1.4 V
     - pm_deg, crossover_mhz, a0_db, replica_gain_db, tail_ua
   * - ``band_sweep``
     - whole VCO in one band code at every 0.1 V control step, from
       operating points (``make bands``, not in CI)
     - the frequency table of each code
   * - ``core_level``
     - extracted core alone with the ring as load, both control ends, with
       mismatch (``signoff/core.toml``)
     - error_mv

Two planted faults in the circuits, each a patch applied to a copy, show
that the rows catch a designer's slip. A delay-cell tail of half its width
(half_tail) fails ring_follows on the transistors and model_agreement in the
model, and the OTA's inputs swapped at the core's instance
(core_inputs_swapped) fail swing_error. One input-pair unit wired to the
wrong drain in the layout (pair_drain_swapped) fails LVS.

11. Layout
==========

The core (``ota``, ``replica``, Cc and Rz) is drawn by one gdstk script,
``layout/core.py``, which writes ``build/gds/core.gds`` (``make layout``).
The picture below is made from it by ``layout/plot.py`` (``make
picture``).

.. figure:: core_layout.png

   The drawn core, 62.5 by 41.3 um.

The transistors stand in rows with vertical gates. From the bottom, the rows
hold the NMOS mirror M7 and M8 (two-finger units in ABBA, 8 um fingers at
L 4 um), the input pair M1 and M2 (two-finger units in ABBA, 2 um fingers at
L 1 um, on one diffusion with a dummy at each end tied to the tail), the
OTA's tail devices with the replica's tail, and the replica's input device
beside them. One n-well holds the two PMOS mirrors, each diode
interdigitated with its output device (BABAB of two-finger units, dummies at
the ends), and the replica's loads with the disable pull-up. Cc, a MIM
capacitor of 20.5 um a side, and Rz, three res_high_po segments of w 1 um
and l 17.87 um, sit on the left. Each source and drain strip carries a
first-metal stripe onto a second-metal track of its net, and the tracks meet
third-metal trunks on the right, the side that faces the ring, where every
port is labelled at the top edge. The replica's devices sit at the right
ends of their rows. A substrate ring surrounds the block, a well ring the
n-well, and two substrate strips flank the tail row.

``signoff run signoff/core.toml`` judges the core alone. The next table
gives its results from that run at revision 1642d59, and the nitride cut's
enclosure from ``make npc-check`` on the same layout.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's sky130A_mr KLayout deck
     - no error
   * - Nitride poly cut beyond each poly contact (the kit's licon.15), at
       least 0.1 um, ``layout/npc_check.py``
     - 0.100 um at least, over 324 poly contacts
   * - LVS, netgen
     - match
   * - Area
     - 2611 um2 (62.5 by 41.3 um)
   * - replica_level, core alone, 10 samples, within 25 mV
     - -7.5 to 7.9 mV (tt), -9.5 to 5.2 mV (ss_cold), -6.6 to 10.7 mV
       (ff_hot)
   * - Planted fault pair_drain_swapped
     - caught by LVS

replica_level runs the extracted core with the ring as its load and the
tail and floor biases from bench currents: 14 and 141 uA, the lowest and
highest tail currents of the whole circuit at the control ends over the
three corners, and 3.8 uA of floor current.

Neither DRC of ``signoff run`` judges licon.15 on a GDS: the sky130A_mr
deck checks the nitride cut over poly contacts only inside the core area
marker, which the core does not draw, and Magic ignores a drawn nitride
cut and grows its own around its poly contacts. ``make npc-check``, which
``make test`` runs before the unit tests, measures it instead; section 6
of the README lists it.

12. Switched band
=================

12.1 Operation
--------------

The band pins select the wide mode (code 0000) or one of fifteen narrow
bands for a locked PLL. In a narrow band the V-to-I turns its wide
transconductor, its low-end path and the PTAT floor's copy off at their
gates, and the tail current becomes I = m_k (I0 + I_n). I_n comes from a
native NMOS (nfet_03v3_nvt) whose source follows ``vctrl`` into a
res_high_po resistor, linear from 0.4 to 1.4 V at every corner because the
native device's VGS stays between 0 and 0.4 V. I0 is a CTAT current, the VGS
of an NMOS in weak inversion forced across a resistor of the same kind, less
a small PTAT copy, set so that 0.9 V sits at the centre of every band. A pair
of NMOS devices in weak inversion then scales the sum by exp(-dV/(n Ut)),
with a CTAT gate offset of about 13 mV at tt, a gain that rises with
temperature and cancels most of the ring's own fall at a fixed tail current
without changing the band's shape. Each band pin then scales the current
by one fixed ratio, so that band k carries 1.1 to the power of k: band0 at
the gain stage's input, band1 at its output, band2 at the band mirror's
output and band3 at that mirror's diode. Each ratio is a count of one unit
device, and a unit is switched at its gate or its cascode's gate, so that
no switch carries the tail current. Three quarters of the OTA's fixed
share from the floor reference are turned off in the narrow bands, which
keeps the loop's margin at band 1 and 0.4 V.

The pins and their ratios are given in the next table. Two static CMOS
gates in ``vtoi`` decode the mode: ``wide`` is en and code 0, ``nar`` is en
and any code from 1 to 15 (the band mirror and its output). The gain stage gives 0.8 to 1.3 % less
gain when its input rises by a tenth, which band0's count of ten against
nine makes up (design notes 9.12).

.. list-table::
   :header-rows: 1
   :widths: 12 24 34 30

   * - Pin
     - Ratio
     - Place
     - Units
   * - band0
     - 1.111 drawn, 1.095 to 1.102 measured at 0.9 V
     - gain stage's input copy
     - 10 against 9
   * - band1
     - 1.2105
     - gain stage's output pair
     - 23 against 19
   * - band2
     - 1.4620
     - band mirror's output
     - 231 against 158
   * - band3
     - 2.1429
     - band mirror's diode
     - diode of 14 against 30

The measured ratios come from an operating point of ``vtoi`` alone at
0.9 V at tt, ss_cold and ff_hot, a trial deck that is not committed; the
three ratios after the gain stage read within 0.7 % of their counts there.

I0, the native transconductor and the gain stage run whenever ``en`` is
high, in code 0 as well, where only the band mirror is held off. In code 0
``vtoi`` alone draws 37 to 83 uA more for it at the three corners and both
control ends (trial decks of ``vtoi`` with its gate loads). A change from
code 0 into a band therefore moves only the band mirror's diode and
``vbn``, and floors in ``vtoi`` pull them to about a quarter and an eighth
of band 1's current as the band is entered. From enable the floor
reference's start-up pulse also sets the narrow path's diodes near their
operating points, and two comparators charge the I0 loop and the gain
stage's input until each conducts. A PLL may therefore change the band at
any time, from code 0 as well, and its frequency is within 1 % of the new
band's 200 ns later (band_settle). With a narrow code held while ``en``
rises, the frequency 200 ns later is 1.2 to 44 % off in band 1 at 0.4 V at
the three corners and 5.8 % off in band 15 at 1.4 V at ss_cold (band_start,
section 12.2). In those runs every period is within 1 % of the final
frequency from 169 ns after enable (band 15 at ff_hot) to 371 ns (band 1 at
ss_cold), and at the crossings from 155 to 282 ns (periods read from the
band_start waveforms of the ``.ci/run`` and of ``make crossings`` at
7c33fb5 with the post's own period and frequency functions, by a script
that is not committed). A PLL that powers the VCO up in a narrow band must
therefore wait 400 ns, or enable it in code 0 and then write the band.

12.2 Band rows
--------------

The band rows are given in the next table, from ``.ci/run`` in a fresh
clone at revision 7c33fb5 (``signoff run signoff/mamvco.toml``, schematic
``vtoi``, delay cells and buffer with the extracted core), except
model_band_agreement, which is the model's. Ranges run over codes 1 to 15
(band_step 1 to 14), both loop ends, both step directions of band_settle
(7 to 8 and 0 to 8, and back) and the two runs of band_start (band 1 at
0.4 V and band 15 at 1.4 V). band_drift runs at tt alone. The tail current
stays inside 14 to 141 uA in every code: the same run reads 14.3 uA in
band 1 at 0.4 V at ss_cold and 138.1 uA in band 15 at 1.4 V at ff_hot, the
two ends.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - f(0.4 V)/f(0.9 V), codes 1 to 15 (band_below)
     - at most 0.80
     - 0.771 to 0.780
     - 0.772 to 0.786
     - 0.776 to 0.784
   * - f(1.4 V)/f(0.9 V), codes 1 to 15 (band_above)
     - at least 1.20
     - 1.212 to 1.218
     - 1.201 to 1.213
     - 1.208 to 1.215
   * - Relative Kvco, codes 1 to 15 (band_kvco)
     - at most 0.45 /V
     - 0.432 to 0.446 /V
     - 0.416 to 0.441 /V
     - 0.424 to 0.437 /V
   * - Step between bands at 0.9 V (band_step)
     - 1.06 to 1.10
     - 1.076 to 1.081
     - 1.074 to 1.083
     - 1.078 to 1.085
   * - Band 1 at 0.9 V (band_union_low)
     - at most 0.5 GHz
     - 0.402 GHz
     - 0.362 GHz
     - 0.467 GHz
   * - Band 15 at 0.9 V (band_union_high)
     - at least 1.0 GHz
     - 1.170 GHz
     - 1.050 GHz
     - 1.393 GHz
   * - Power in band 15 at 1.4 V (band_power)
     - at most 3 mW, tt
     - 2.41 mW
     - -
     - -
   * - Error 200 ns after a band step (band_settle)
     - at most 1 %
     - 0.017 to 0.018 %
     - 0.012 to 0.038 %
     - 0.019 to 0.038 %
   * - Error 200 ns after enable in a band (band_start)
     - at most 1 %
     - 0.051 to 9.36 %, missed
     - 5.78 to 44.1 %, missed
     - 0.343 to 1.20 %, missed
   * - Drift, -40 to 100 C, codes 1, 8, 15 (band_drift)
     - at most 10 %, tt
     - 8.1 %
     - -
     - -
   * - Loop margin, band 1 and 15 (loop_pm_narrow)
     - at least 55 deg
     - 66.8 to 92.7 deg
     - 78.3 to 98.3 deg
     - 56.4 to 85.2 deg
   * - Model against transistors, band 8 (model_band_agreement)
     - at most 5 %
     - 0.63 %
     - 0.59 %
     - 0.83 %

band_start is missed in band 1 at every corner and in band 15 at ss_cold,
and stands on the pending list (section 12.1 gives the wait that a PLL
needs; design notes 9.17 the circuits tried).

12.3 Every code
---------------

The next table gives each code's frequency at 0.4, 0.9 and 1.4 V of control
from the same run, code 0 from the tune bench and codes 1 to 15 from the
bands bench, both at a 20 ps step, which reads the top of the band about
0.2 % low (design notes 9.14 and 9.16).

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - Code
     - tt, 0.4 V (GHz)
     - tt, 0.9 V (GHz)
     - tt, 1.4 V (GHz)
     - ss_cold, 0.4 V (GHz)
     - ss_cold, 0.9 V (GHz)
     - ss_cold, 1.4 V (GHz)
     - ff_hot, 0.4 V (GHz)
     - ff_hot, 0.9 V (GHz)
     - ff_hot, 1.4 V (GHz)
   * - 0
     - 0.332
     - 0.794
     - 1.465
     - 0.279
     - 0.663
     - 1.295
     - 0.451
     - 0.988
     - 1.721
   * - 1
     - 0.310
     - 0.402
     - 0.490
     - 0.280
     - 0.362
     - 0.440
     - 0.362
     - 0.467
     - 0.567
   * - 2
     - 0.336
     - 0.434
     - 0.527
     - 0.303
     - 0.391
     - 0.473
     - 0.396
     - 0.507
     - 0.612
   * - 3
     - 0.363
     - 0.469
     - 0.571
     - 0.328
     - 0.424
     - 0.513
     - 0.426
     - 0.547
     - 0.662
   * - 4
     - 0.393
     - 0.506
     - 0.613
     - 0.355
     - 0.456
     - 0.551
     - 0.463
     - 0.591
     - 0.714
   * - 5
     - 0.424
     - 0.546
     - 0.663
     - 0.384
     - 0.494
     - 0.597
     - 0.497
     - 0.637
     - 0.772
   * - 6
     - 0.459
     - 0.589
     - 0.714
     - 0.415
     - 0.532
     - 0.642
     - 0.541
     - 0.690
     - 0.834
   * - 7
     - 0.494
     - 0.636
     - 0.773
     - 0.448
     - 0.576
     - 0.695
     - 0.581
     - 0.744
     - 0.902
   * - 8
     - 0.535
     - 0.686
     - 0.831
     - 0.485
     - 0.620
     - 0.746
     - 0.632
     - 0.806
     - 0.976
   * - 9
     - 0.576
     - 0.741
     - 0.900
     - 0.523
     - 0.670
     - 0.808
     - 0.679
     - 0.870
     - 1.056
   * - 10
     - 0.623
     - 0.799
     - 0.968
     - 0.565
     - 0.721
     - 0.868
     - 0.739
     - 0.943
     - 1.142
   * - 11
     - 0.671
     - 0.863
     - 1.048
     - 0.609
     - 0.779
     - 0.939
     - 0.793
     - 1.018
     - 1.236
   * - 12
     - 0.725
     - 0.929
     - 1.127
     - 0.657
     - 0.837
     - 1.006
     - 0.861
     - 1.101
     - 1.335
   * - 13
     - 0.780
     - 1.004
     - 1.220
     - 0.708
     - 0.904
     - 1.089
     - 0.926
     - 1.189
     - 1.445
   * - 14
     - 0.844
     - 1.082
     - 1.314
     - 0.764
     - 0.973
     - 1.168
     - 1.008
     - 1.290
     - 1.563
   * - 15
     - 0.909
     - 1.170
     - 1.423
     - 0.823
     - 1.050
     - 1.264
     - 1.083
     - 1.393
     - 1.691

.. figure:: bands.png

   Frequency against control of every narrow band at tt, every 0.1 V
   (``make bands``, band_sweep bench, schematic vtoi with the extracted core,
   at revision 7c33fb5).

12.4 Full sweep
---------------

``make bands`` ran every code at every 0.1 V of control at the three
corners and the seven crossings (band_sweep bench, schematic ``vtoi`` with
the extracted core, at revision 7c33fb5). The next table gives the ranges
over codes 1 to 15 (the step over 1 to 14) that the band rows judge at the
corners, worked out from the run's table of frequency against control,
which gives four digits. The crossings are not rows of CI, and three of
them miss: the relative Kvco reaches 0.471 at fs, 0.463 at ss_hot and
0.451 at ff_hot_rc_high against 0.45, and band 15 at 0.9 V reads 0.997 GHz
at ss_hot against 1.0 GHz. These misses stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12 12

   * - Corner
     - f(0.4 V)/f(0.9 V)
     - f(1.4 V)/f(0.9 V)
     - Relative Kvco (/V)
     - Step at 0.9 V
     - Band 1 at 0.9 V (GHz)
     - Band 15 at 0.9 V (GHz)
   * - tt
     - 0.771 to 0.780
     - 1.212 to 1.218
     - 0.432 to 0.446
     - 1.076 to 1.081
     - 0.402
     - 1.172
   * - ss_cold
     - 0.772 to 0.785
     - 1.202 to 1.214
     - 0.416 to 0.441
     - 1.074 to 1.083
     - 0.362
     - 1.052
   * - ff_hot
     - 0.776 to 0.784
     - 1.208 to 1.216
     - 0.425 to 0.438
     - 1.078 to 1.085
     - 0.467
     - 1.395
   * - ss_hot
     - 0.762 to 0.772
     - 1.219 to 1.225
     - 0.447 to 0.463
     - 1.080 to 1.085
     - 0.327
     - 0.997
   * - ff_hot_low
     - 0.774 to 0.783
     - 1.208 to 1.215
     - 0.425 to 0.439
     - 1.079 to 1.085
     - 0.455
     - 1.360
   * - ff_cold
     - 0.776 to 0.783
     - 1.211 to 1.220
     - 0.428 to 0.443
     - 1.074 to 1.081
     - 0.480
     - 1.369
   * - ss_cold_rc_low
     - 0.776 to 0.786
     - 1.203 to 1.211
     - 0.417 to 0.435
     - 1.074 to 1.083
     - 0.463
     - 1.331
   * - ff_hot_rc_high
     - 0.768 to 0.783
     - 1.209 to 1.219
     - 0.426 to 0.451
     - 1.078 to 1.088
     - 0.367
     - 1.098
   * - sf
     - 0.781 to 0.788
     - 1.202 to 1.209
     - 0.415 to 0.426
     - 1.074 to 1.077
     - 0.431
     - 1.196
   * - fs
     - 0.759 to 0.776
     - 1.217 to 1.230
     - 0.442 to 0.471
     - 1.079 to 1.088
     - 0.373
     - 1.149

12.5 Simulation time
--------------------

The band's devices slow every whole-circuit run (design notes 9.11 and
9.14). ``.ci/run`` took 1135 s in a fresh clone on 8 cores before the band
was added, 3453 s at f307b14 with the cascaded mirror (two operating points
fell back to transient ones there), 2202 s at 860b1b0 with the rail, duty,
supply, start-up and tune benches at a 20 ps step, and 1502 s at 12bef56,
where tune and supply start each point from its operating point, rail runs
300 ns and the band benches step at 20 ps (design notes 9.16), and 2221 s
at 7c33fb5, where ``vtoi`` runs its narrow path in code 0 with its start
circuits, band_switch also steps from code 0 and band_start is added
(design notes 9.17). That is over the 30 minutes that the specification
aims at. In the 7c33fb5 run the band benches took (summed over runs)
bands 1817 s, band_switch 994 s, band_start 799 s, band_temp 182 s and
loop_narrow 24 s, and the whole-circuit benches ran longer than at 12bef56:
rail 13963 s against 8871 s, duty 3148 s against 2176 s, swing 2405 s
against 1694 s and the model 1551 s against 1127 s. The crossings' rail
runs, at a lower priority than the corners, ended last. On a machine about
half as fast, which ran the ff, -40 C, 1.89 V rail run alone in 23 minutes
against 12, ``.ci/run`` at 987279c took 4467 s and failed: that crossing's
rail run was stopped by the bench's time-out, then 60 minutes, which is now
120 (``signoff/crossings.toml``).
