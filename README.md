# mamvco

mamvco is a replica-biased differential ring VCO in SKY130 for the
serial-link PLLs of a network switch chip. It tunes from 0.5 to 1.0 GHz over a
control voltage of 0.4 to 1.4 V from a 1.71 to 1.89 V supply, -40 to 100 C. A
four-stage ring of NMOS differential pairs with symmetric lvt PMOS loads sets
the frequency through its tail current. A replica half-cell and a symmetrical
OTA hold the ring's swing by setting the shared load bias so that the
replica's low level equals the swing reference, VDD - 0.4 V. The biased half
of each load works in triode at that level, so the ring's outputs follow the
replica's level across the band. The OTA's tail tracks the ring's tail
current with a fixed share from the floor reference beside it, so the loop
keeps its phase margin over the whole control range.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
              +-----------+  vbn   +------------------------+  outp/outn  +--------+
 vctrl ------>|   vtoi    |------->| ring (4 x delay_cell)  |------------>| buffer |----> out
 en --------->| V-to-I,   |---+    +------------------------+             +--------+
              | PTAT floor|   |                ^ vbp                           ^ en
              +-----------+   | vbn, vfloor    |
                              v                |
              +-----------------------------------------+
 vref ------->| core: ota (+ fb = vlow, - vref), replica, |
              | Cc and nulling resistor from vbp to vlow |
              +-----------------------------------------+
```

The blocks are listed in the next table, one hand-written SPICE subcircuit
each under `circuits/`.

| Block | Ports | Function |
|---|---|---|
| `delay_cell` | vdd vss inp inn outp outn vbp vbn | NMOS pair, diode and biased lvt loads, NMOS tail |
| `ring` | vdd vss vbp vbn outp outn | four delay cells with one crossed link |
| `vtoi` | vdd vss vctrl en enb vbn vfloor | degenerated transconductor with a follower path for the low end, PTAT floor with static start-up, lvt mirror into the `vbn` diode of one tail's geometry, `vfloor`, enable inverter |
| `replica` | vdd vss vbp vbn vlow | one half of a delay cell with its input at VDD |
| `ota` | vdd vss inp inn out vbn vfloor en | symmetrical OTA, tail on `vbn` plus a share on `vfloor` |
| `core` | vdd vss vref fb vbn vfloor en vbp vlow | `ota`, `replica`, Miller capacitor and nulling resistor, drawn (section 3); `fb` is the OTA's non-inverting input, tied to `vlow` in `mamvco` |
| `buffer` | vdd vss inp inn en out | differential to CMOS, output low when disabled |
| `mamvco` | vdd vss vctrl vref en out | top level |

## 2 Results

The whole-circuit benches simulate the core (`ota`, `replica`, Cc and Rz)
as extracted from its layout by signoff, with capacitance only. The other
blocks, `vtoi`, the ring's `delay_cell` and `buffer`, are still schematics
with estimated wire loads. No figure comes from the model, which is not built
yet. The corners of the specification are tt (1.80 V, 27 C), ss_cold (ss,
1.71 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.89 V, 100 C,
low resistors and capacitors). Where a bench prints several values at a
corner (both control ends, both duty frequencies, each tune step or each
mismatch sample), the range is given.

### 2.1 Corners of the specification

The rows of the specification are given in the next table, from `signoff run
signoff/mamvco.toml` at the revision that added this table, with the core
extracted.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, f at 0.9 V | tune | 0.5 to 1.0 GHz (tt) | 0.794 GHz | | |
| band_low, f at 0.4 V | tune | at most 0.5 GHz | 0.332 GHz | 0.279 GHz | 0.451 GHz |
| band_high, f at 1.4 V | tune | at least 1.0 GHz | 1.469 GHz | 1.298 GHz | 1.726 GHz |
| tunes, rising 0.1 V steps | tune | at least 10 | 10 | 10 | 10 |
| duty at 0.5 and 1.0 GHz | tune | 45 to 55 % | 49.72 to 49.88 % | 50.26 to 50.35 % | 49.38 to 49.61 % |
| power at 1.0 GHz | tune | at most 7 mW (tt) | 1.98 mW | | |
| swing_error, 20 mismatch samples | swing | within 25 mV | -8.3 to 11.9 mV | -9.8 to 9.9 mV | -8.6 to 13.0 mV |
| loop_pm, both ends | loop | at least 55 deg | 69.6 to 93.0 deg | 82.1 to 85.1 deg | 59.8 to 88.3 deg |
| supply_shift, 1.71 to 1.89 V | supply | at most 4 % | 2.49 to 2.94 % | 2.62 to 3.40 % | 2.46 to 2.74 % |
| settle, 200 ns after enable | startup | at most 1 % | 0.002 to 0.006 % | 0.074 to 0.604 % | 0.004 to 0.009 % |
| model_agreement | model | at most 5 % | not built | | |
| jitter (stretch) | model | at most 2 ps | not built | | |
| swing_error_tight (stretch) | swing | within 10 mV | 11.9 mV, missed | 9.9 mV | 13.0 mV, missed |

The configuration adds rows of its own, given in the next table from the
same run. ring_follows judges the ring's low level minus the replica's at
each tune step, and the tune bench gives no other figure when a step lies
outside that band. ring_swing judges the smaller single-ended swing of the
two ring outputs at the tune steps between 0.5 and 1.0 GHz. The rail bench
holds the control at VDD, at 1.4 V and at 0 V from the start, and counts the
edges of `out` and of the kit's divide-by-two against the ring's. The bias
rows judge the V-to-I block alone, a schematic, with its gate loads.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ring_follows, ring minus replica low level | tune | -50 to 200 mV | 28 to 92 mV | 29 to 112 mV | 33 to 59 mV |
| ring_swing, share of the drop in band | tune | at least 65 % | 76.7 to 82.4 % | 76.7 to 84.0 % | 76.7 to 79.1 % |
| rail_edges, missed edges at VDD and 0 V | rail | at most 0 | 0 | 0 | 0 |
| rail_order, f at VDD over f at 1.4 V | rail | at least 0 % | 34.1 % | 26.1 % | 30.5 % |
| duty_mismatch, 10 samples at 0.9 V | duty | 45 to 55 % | 45.7 to 55.8 %, missed | 45.5 to 56.3 %, missed | 44.4 to 56.0 %, missed |
| bias_start, tail within 0.5 % after enable | vtoi_settle | at most 100 ns | 71.5 ns | 55.7 ns | 74.6 ns |
| bias_steps, smallest rise over a 0.1 V step | vtoi_staircase | at least 3 % | 7.89 % | 5.65 % | 11.06 % |
| bias_supply, tail shift for 1.71 to 1.89 V | vtoi_staircase | at most 1 % | 0.56 % | 0.76 % | 0.62 % |
| bias_off, supply current with enable low | vtoi_off | at most 1 uA | 0.0006 uA | 0.00004 uA | 0.29 uA |

With the control at VDD the ring runs at 1.97 GHz at tt, 1.64 GHz at
ss_cold and 2.25 GHz at ff_hot, and at 0 V at 0.31, 0.24 and 0.43 GHz (rail
bench). The duty_mismatch row is missed at every corner and stands on the
pending list (design notes 4.6).

The extraction moved few figures against the schematic core of the previous
revision. The settling error at ss_cold and 0.4 V rose from 0.26 to 0.60 %
and the least phase margin from 61.6 to 59.8 degrees (ff_hot, 0.4 V), both
after Cc was redrawn for the extracted coupling (design notes 5.5). The tune
figures at tt agree to three digits.

### 2.2 Crossings, short benches

The crossings are process, temperature, supply and passives taken apart from
the corners of the specification: ss_hot (ss, 1.71 V, 100 C, high R and C),
ff_hot_low (ff, 1.71 V, 100 C, low), ff_cold (ff, 1.89 V, -40 C, low),
ss_cold_rc_low (ss, 1.71 V, -40 C, low), ff_hot_rc_high (ff, 1.89 V, 100 C,
high), sf and fs (1.80 V, 27 C). The next table is from `signoff run
signoff/crossings.toml`, which CI runs, at the same revision, with the core
extracted.

| Row | Limit | ss_hot | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|---|
| swing_error (mV, 20 samples) | within 25 | -10.1 to 11.6 | -10.7 to 11.6 | -7.1 to 11.2 | -11.1 to 9.2 | -6.6 to 14.0 | -10.5 to 11.2 | -6.8 to 12.6 |
| loop_pm (deg) | at least 55 | 76.5 | 59.6 | 63.2 | 67.5 | 75.1 | 74.9 | 61.8 |
| rail_edges | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rail_order (%) | at least 0 | 23.4 | 17.9 | 45.6 | 24.2 | 38.8 | 23.5 | 36.5 |
| f at VDD (GHz), rail | | 1.494 | 1.980 | 2.711 | 1.974 | 1.940 | 1.902 | 1.895 |
| duty_mismatch (%, 10 samples) | 45 to 55 | 45.7 to 55.5 | 44.3 to 56.8 | 45.7 to 56.2 | 45.4 to 56.5 | 44.7 to 55.7 | 43.3 to 57.9 | 45.8 to 54.9 |
| bias_start (ns) | at most 100 | 88.5 | 74.2 | 53.4 | 48.3 | 90.8 | 60.1 | 83.0 |
| bias_steps (%) | at least 3 | 10.8 | 11.0 | 6.07 | 4.94 | 11.0 | 10.8 | 4.91 |
| bias_supply (%) | at most 1 | 0.69 | 0.62 | 0.61 | 0.71 | 0.54 | 0.67 | 0.53 |
| bias_off (uA) | at most 1 | 0.008 | 0.28 | 0.0001 | 0.00004 | 0.29 | 0.0001 | 0.03 |
| swing_error_tight (stretch, mV) | within 10 | 11.6 | 11.6 | 11.2 | 11.1 | 14.0 | 11.2 | 12.6 |

loop_pm gives the smaller of the two control ends. The OTA's A0 is 37.5 to
41.2 dB, and 32.0 dB at the 1.4 V end of ff_hot_low (loop bench).
duty_mismatch misses at every crossing but fs.

### 2.3 Crossings, long transients

The long transients run once at every crossing with `make crossings`, not in
CI. The next table is from that run, made with the circuits and the
extracted core of the tables above.

| Row | Limit | ss_hot | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|---|
| band_low (GHz) | at most 0.5 | 0.297 | 0.439 | 0.386 | 0.364 | 0.343 | 0.373 | 0.301 |
| f at 0.9 V (GHz) | | 0.678 | 0.965 | 0.958 | 0.816 | 0.801 | 0.878 | 0.715 |
| band_high (GHz) | at least 1.0 | 1.211 | 1.680 | 1.862 | 1.590 | 1.398 | 1.540 | 1.388 |
| tunes (steps) | at least 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| duty (%) | 45 to 55 | 49.56 to 49.77 | 49.84 to 49.90 | 49.81 to 49.91 | 50.39 to 50.60 | 49.18 to 49.50 | 50.32 to 50.44 | 49.15 to 49.54 |
| power at 1.0 GHz (mW) | | 1.85 | 2.01 | 2.16 | 1.79 | 2.22 | 1.96 | 2.04 |
| ring_follows (mV) | -50 to 200 | 10 to 51 | 33 to 59 | 51 to 132 | 20 to 100 | 37 to 64 | 44 to 130 | 8 to 31 |
| ring_swing (%) | at least 65 | 87.1 to 89.7 | 77.3 to 79.8 | 66.7 to 72.4 | 76.3 to 84.7 | 76.6 to 78.9 | 70.0 to 75.4 | 87.4 to 89.5 |
| supply_shift (%) | at most 4 | 2.48 to 2.81 | 2.46 to 2.74 | 2.54 to 3.15 | 2.65 to 3.17 | 2.44 to 2.88 | 2.35 to 2.71 | 2.69 to 3.30 |
| settle (%) | at most 1 | 0.038 to 0.287 | 0.004 to 0.021 | 0.003 to 0.020 | 0.001 to 0.021 | 0.017 to 0.028 | 0.015 to 0.019 | 0.001 to 0.005 |

Every row of the long transients holds at every crossing. The supply shift
is above the design target of 3 % at ff_cold, ss_cold_rc_low and fs, and at
ss_cold (table 2.1), all at the 0.4 V end (design notes 1.3). The ring's
swing at ff_cold is the thinnest margin, 66.7 % against 65 %.

## 3 Layout

The core (`ota`, `replica`, Cc and Rz) is drawn by one gdstk script,
`layout/core.py`, which writes `build/gds/core.gds` (`make layout`). The
GDS is not committed. The picture below is made from it by `layout/plot.py`
(`make picture`).

![Drawn core](doc/core_layout.png)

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

`signoff run signoff/core.toml` judges the core alone. The next table gives
its results at the revision of the results tables.

| Check | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no error |
| LVS, netgen | match |
| area | 2611 um2 (62.5 by 41.3 um) |
| replica_level, core alone, 10 samples, within 25 mV | -7.5 to 7.9 mV (tt), -9.5 to 5.2 mV (ss_cold), -6.6 to 10.7 mV (ff_hot) |
| planted fault pair_drain_swapped (one fb unit's drain on d2) | caught by LVS |

replica_level runs the extracted core with the ring as its load and the
tail and floor biases from bench currents: 14 and 141 uA, the lowest and
highest tail currents of the whole circuit at the control ends over the
three corners, and 3.8 uA of floor current.

## 4 Use

Two commands set everything up.

```
make          # the core's layout, then the typical tune bench: frequency against control
make test     # the core's layout, unit tests, then signoff run on every configuration in signoff/
```

`make layout` writes the core's GDS alone, and `make picture` remakes the
layout picture in `doc/`. `make crossings` runs the long transients (tune,
startup, supply) once at every crossing, and is not part of CI.

`make test` is what `.ci/run` calls after installing what it needs. It runs
the three configurations side by side, the crossings at a lower priority,
and took 1291 s on 8 cores at the revision of the results tables. It
needs `signoff`, the project's sign-off tool, installed on the machine,
together with ngspice, Magic, netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`, which is the one list of what is not met yet.

## 5 Repository

| Path | Contents |
|---|---|
| `circuits/` | block subcircuits |
| `layout/` | the core's layout script and the picture script |
| `benches/` | ngspice benches and their measurement scripts |
| `signoff/` | sign-off configurations (`mamvco.toml` at the corners of the specification, `crossings.toml` at the corner crossings, `core.toml` for the drawn core alone), the specification's limits, the pending list |
| `signoff/long/` | the long transients at the crossings, run by `make crossings` and not in CI |
| `tests/` | measurement tests, their cases, planted faults |
| `doc/` | design review findings, design notes, the core's layout picture |

The benches in `benches/` are listed in the next table. Each one runs at every
corner of its configuration under `signoff run`, and any one of them runs
alone with `signoff sim signoff/mamvco.toml BENCH --corner CORNER`.

| Bench | Circuit | Figures |
|---|---|---|
| `tune` | whole VCO, control stepped 0.4 to 1.4 V | f_low_ghz, f_mid_ghz, f_high_ghz, rising_steps, duty_pct, power_mw, ring_offset_mv, ring_swing_pct |
| `startup` | whole VCO from enable, at both control ends | settle_pct |
| `supply` | whole VCO at 1.71 and 1.89 V, control 0.4, 0.9 and 1.4 V | shift_pct |
| `rail` | three whole VCOs with the control held at VDD, 1.4 V and 0 V from the start, each with the kit's divide-by-two | missed_edges, f_vdd_ghz, f_max_ghz, f_zero_ghz, order_pct |
| `duty` | whole VCO at 0.9 V control from its operating point, with mismatch | duty_pct, ghz |
| `loop` | bias, ring and `core`, loop broken by Tian's injection between `vlow` and `fb` at both control ends | pm_deg, crossover_mhz, a0_db, replica_gain_db, tail_ua |
| `swing` | whole VCO operating point at both control ends, with mismatch | error_mv (tail current in its log) |
| `vtoi_settle` | vtoi with its gate loads, from enable | reach_ns, settle_ns, floor_settle_ns |
| `vtoi_staircase` | vtoi with its gate loads, control stepped | rising_steps, min_rise_pct, shift_pct |
| `vtoi_off` | vtoi with enable low | idle_ua, vbn_mv, vfloor_mv |
| `core_level` | extracted core alone with the ring as load, tail and floor from bench currents, at both control ends, with mismatch (`signoff/core.toml`) | error_mv |
