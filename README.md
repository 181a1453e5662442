# mamvco

mamvco is a replica-biased differential ring VCO in SKY130 for the
serial-link PLLs of a network switch chip. It tunes from 0.5 to 1.0 GHz over a
control voltage of 0.4 to 1.4 V from a 1.71 to 1.89 V supply, -40 to 100 C. A
four-stage ring of NMOS differential pairs with symmetric lvt PMOS loads sets
the frequency through its tail current. A replica half-cell and a symmetrical
OTA hold the ring's swing by setting the shared load bias so that the
replica's low level equals the swing reference, VDD - 0.4 V. The biased half
of each load works in triode at that level, so the ring's outputs follow the
replica's level across the band. The OTA's tail
tracks the ring's tail current with a fixed share from the floor reference
beside it, so the loop keeps its phase margin over the whole control range.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
              +-----------+  vbn   +------------------------+  outp/outn  +--------+
 vctrl ------>|   vtoi    |------->| ring (4 x delay_cell)  |------------>| buffer |----> out
 en --------->| V-to-I,   |---+    +------------------------+             +--------+
              | PTAT floor|   |                ^ vbp                           ^ en
              +-----------+   | vbn, vfloor    |
                              v                |
              +----------------------------------------+
 vref ------->| core: ota (+ vlow, - vref), replica,    |
              | Cc and nulling resistor from vbp to vlow|
              +----------------------------------------+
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
| `core` | vdd vss vref fb vbn vfloor en vbp vlow | `ota`, `replica`, Miller capacitor and nulling resistor; `fb` is the OTA's non-inverting input, tied to `vlow` in `mamvco` |
| `buffer` | vdd vss inp inn en out | differential to CMOS, output low when disabled |
| `mamvco` | vdd vss vctrl vref en out | top level |

## 2 Results

The results below come from `signoff sim signoff/mamvco.toml BENCH --corner
CORNER`, one run of each bench at each corner of the specification, on the
schematic with estimated wire loads. No figure comes from an extracted layout
yet, because the core is not drawn, and none from the model, which is not
built yet. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
high resistors and capacitors) and ff_hot (ff, 1.89 V, 100 C, low resistors
and capacitors). Where a row is judged at both control ends or at both duty
frequencies, the worst value is given.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, f at 0.9 V | tune | 0.5 to 1.0 GHz (tt) | 0.792 GHz | 0.686 GHz | 0.942 GHz |
| band_low, f at 0.4 V | tune | at most 0.5 GHz | 0.229 GHz | 0.224 GHz | 0.343 GHz |
| band_high, f at 1.4 V | tune | at least 1.0 GHz | 1.598 GHz | 1.528 GHz | 1.692 GHz |
| tunes, rising 0.1 V steps | tune | at least 10 | 10 | 10 | 10 |
| duty at 0.5 and 1.0 GHz | tune | 45 to 55 % | 49.29 % | 50.28 % | 48.89 % |
| power at 1.0 GHz | tune | at most 7 mW (tt) | 1.86 mW | 1.49 mW | 2.34 mW |
| swing_error, 20 mismatch samples | swing | within 25 mV | 10.0 mV | 8.8 mV | 17.2 mV |
| loop_pm, both ends | loop | at least 55 deg | 75.7 deg | 89.1 deg | 72.8 deg |
| supply_shift, 1.71 to 1.89 V | supply | at most 4 % | 3.36 % | 3.79 % | 2.72 % |
| settle, 200 ns after enable | startup | at most 1 % | 0.010 % | 0.078 % | 0.011 % |
| model_agreement | model | at most 5 % | not built | | |
| jitter (stretch) | model | at most 2 ps | not built | | |
| swing_error_tight (stretch) | swing | within 10 mV | 10.0 mV, missed | 8.8 mV | 17.2 mV, missed |

The configuration adds rows of its own, given in the next table with their
figures from the same runs. The ring_follows row judges the ring's low level
minus the replica's at each of the eleven tune steps, and the tune bench gives
no other figure when a step lies outside that band. The bias rows judge the
V-to-I block alone with its gate loads.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ring_follows, ring minus replica low level | tune | -50 to 300 mV | 89 to 251 mV | 217 to 287 mV | 74 to 209 mV |
| bias_start, tail within 0.5 % after enable | vtoi_settle | at most 100 ns | 68.5 ns | 55.5 ns | 72.1 ns |
| bias_steps, smallest rise over a 0.1 V step | vtoi_staircase | at least 3 % | 7.10 % | 5.04 % | 10.84 % |
| bias_supply, tail shift for 1.71 to 1.89 V | vtoi_staircase | at most 1 % | 0.55 % | 0.73 % | 0.63 % |
| bias_off, supply current with enable low | vtoi_off | at most 1 uA | 0.0006 uA | 0.00004 uA | 0.29 uA |

## 3 Use

Two commands set everything up.

```
make          # typical tune bench: frequency against control
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make crossings` runs the long transients (tune, startup, supply) once at
every crossing, which takes about 20 minutes on 8 cores and is not part of
CI.

`make test` is what `.ci/run` calls after installing what it needs. It needs
`signoff`, the project's sign-off tool, installed on the machine, together
with ngspice and the SKY130 kit under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is listed in `signoff/pending`, which is the
one list of what is not met yet.

## 4 Repository

| Path | Contents |
|---|---|
| `circuits/` | block subcircuits |
| `benches/` | ngspice benches and their measurement scripts |
| `signoff/` | sign-off configurations (`mamvco.toml` at the corners of the specification, `crossings.toml` at the corner crossings), the specification's limits, the pending list |
| `signoff/long/` | the long transients at the crossings, run by `make crossings` and not in CI |
| `tests/` | measurement tests, their cases, planted faults |
| `doc/` | design review findings, design notes |

The benches in `benches/` are listed in the next table. Each one runs at every
corner of its configuration under `signoff run`, and any one of them runs
alone with `signoff sim signoff/mamvco.toml BENCH --corner CORNER`.

| Bench | Circuit | Figures |
|---|---|---|
| `tune` | whole VCO, control stepped 0.4 to 1.4 V | f_low_ghz, f_mid_ghz, f_high_ghz, rising_steps, duty_pct, power_mw, ring_offset_mv, ring_swing_pct |
| `startup` | whole VCO from enable, at both control ends | settle_pct |
| `supply` | whole VCO at 1.71 and 1.89 V, control 0.4, 0.9 and 1.4 V | shift_pct |
| `rail` | three whole VCOs with the control held at VDD, 1.4 V and 0 V from the start, each with the kit's divide-by-two | missed_edges, f_vdd_ghz, f_max_ghz, f_zero_ghz, order_pct |
| `duty` | whole VCO at 0.9 V control, with mismatch | duty_pct, ghz |
| `loop` | bias, ring and `core`, loop broken by Tian's injection between `vlow` and `fb` at both control ends | pm_deg, crossover_mhz, a0_db, replica_gain_db, tail_ua |
| `swing` | whole VCO operating point at both control ends, with mismatch | error_mv (tail current in its log) |
| `vtoi_settle` | vtoi with its gate loads, from enable | reach_ns, settle_ns, floor_settle_ns |
| `vtoi_staircase` | vtoi with its gate loads, control stepped | rising_steps, min_rise_pct, shift_pct |
| `vtoi_off` | vtoi with enable low | idle_ua, vbn_mv, vfloor_mv |
