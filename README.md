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
keeps its phase margin over the whole control range. Four CMOS pins select a
band: code 0000 is the wide mode above, and codes 1 to 15 are narrow bands
for a locked PLL, each about 8 % above the one below at 0.9 V and reaching
about 20 % either side of it. The band calibration logic that will drive the
pins, `band_cal`, is not built yet.

```
 band[3:0] <--- band_cal (to come) <--- clk_ref, fb_clk, cal_start
     |
     v
 vctrl ---> vtoi ---vbn---+---> ring (4 delay cells) ---outp/outn---> buffer ---> out
 en ------> (PTAT floor,  +---> replica ---vlow---> ota(+) <--- vref
            band mirror)  +---> ota tail               |
                                     vbp <-------------+ (ring and replica loads; Cc from vbp to vlow)
```

The main results are given in the next table. The figures come from
`.ci/run` in a fresh clone at revision 7c33fb5 (`signoff run
signoff/mamvco.toml`), on the whole circuit with the core extracted from its
layout and `vtoi`, the delay cells and the buffer as schematics, except
model_agreement, jitter and model_band_agreement, which are the model's
(the jitter an estimate from the delay cell's `.noise`). Ranges run over
the control ends, the codes, the mismatch samples or the temperatures that
a row takes. That run took 2221 s on 8 cores. Section 5 of the datasheet
gives every row of the wide mode from `.ci/run` at 2564c4e, before the band
was added (its power, settle and bias_off rows from this one), and section
12 the band's.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Frequency at 0.9 V, code 0 (function_tt) | 0.5 to 1.0 GHz, tt | 0.794 GHz | - | - |
| Frequency at 0.4 V, code 0 (band_low) | at most 0.5 GHz | 0.332 GHz | 0.279 GHz | 0.451 GHz |
| Frequency at 1.4 V, code 0 (band_high) | at least 1.0 GHz | 1.465 GHz | 1.295 GHz | 1.721 GHz |
| Swing error, 20 samples (swing_error) | within 25 mV | -4.9 to 7.3 mV | -6.0 to 5.2 mV | -5.7 to 8.6 mV |
| Loop phase margin (loop_pm) | at least 55 deg | 69.1 to 92.4 deg | 81.0 to 82.8 deg | 59.6 to 88.6 deg |
| Supply shift (supply_shift) | at most 4 % | 2.48 to 2.91 % | 2.61 to 3.35 % | 2.45 to 2.73 % |
| Error 200 ns after enable, code 0 (settle) | at most 1 % | 0.010 to 0.022 % | 0.090 to 0.365 % | 0.007 to 0.025 % |
| Duty cycle (duty) | 45 to 55 % | 49.7 to 49.9 % | 50.2 to 50.3 % | 49.3 to 49.6 % |
| Power at 1.0 GHz (power) | at most 7 mW, tt | 2.09 mW | - | - |
| Model against transistors (model_agreement) | at most 5 % | 0.56 % | 0.67 % | 0.74 % |
| Period jitter, estimate (jitter, stretch) | at most 2 ps | 1.33 ps | 1.24 ps | 1.43 ps |
| f(0.4 V)/f(0.9 V), codes 1 to 15 (band_below) | at most 0.80 | 0.771 to 0.780 | 0.772 to 0.786 | 0.776 to 0.784 |
| f(1.4 V)/f(0.9 V), codes 1 to 15 (band_above) | at least 1.20 | 1.212 to 1.218 | 1.201 to 1.213 | 1.208 to 1.215 |
| Relative Kvco, codes 1 to 15 (band_kvco) | at most 0.45 /V | 0.432 to 0.446 /V | 0.416 to 0.441 /V | 0.424 to 0.437 /V |
| Step between bands at 0.9 V (band_step) | 1.06 to 1.10 | 1.076 to 1.081 | 1.074 to 1.083 | 1.078 to 1.085 |
| Band 1 at 0.9 V (band_union_low) | at most 0.5 GHz | 0.402 GHz | 0.362 GHz | 0.467 GHz |
| Band 15 at 0.9 V (band_union_high) | at least 1.0 GHz | 1.170 GHz | 1.050 GHz | 1.393 GHz |
| Power in band 15 at 1.4 V (band_power) | at most 3 mW, tt | 2.41 mW | - | - |
| Error 200 ns after a band step, 7 and 0 to 8 and back (band_settle) | at most 1 % | 0.017 to 0.018 % | 0.012 to 0.038 % | 0.019 to 0.038 % |
| Error 200 ns after enable, band 1 at 0.4 V and 15 at 1.4 V (band_start) | at most 1 % | 0.051 to 9.36 %, missed | 5.78 to 44.1 %, missed | 0.343 to 1.20 %, missed |
| Drift, -40 to 100 C, codes 1, 8, 15 (band_drift) | at most 10 %, tt | 8.1 % | - | - |
| Loop margin, band 1 and 15 (loop_pm_narrow) | at least 55 deg | 66.8 to 92.7 deg | 78.3 to 98.3 deg | 56.4 to 85.2 deg |
| Model against transistors, band 8 (model_band_agreement) | at most 5 % | 0.63 % | 0.59 % | 0.83 % |

What is still missed stands in `signoff/pending` with its best figures:
band_start (the frequency 200 ns after enable with a narrow code held,
within 1 % of final only from 169 to 371 ns after enable in these runs),
duty_mismatch (the specification's duty limits under mismatch), the stretch
bound of 10 mV on the swing error at the corners and the crossings, the
band's relative Kvco and band 15 at some crossings of `make bands`, which
are not rows of CI, and CI's time, over the 30 minutes aimed at. The band
logic's rows wait for `band_cal`.

## 1 Blocks

Each block is one hand-written SPICE subcircuit under `circuits/`:
`delay_cell`, `ring`, `vtoi` (V-to-I with the PTAT floor and the band
mirror), `replica`, `ota`,
`core` (the OTA with the replica, Cc and its nulling resistor, the drawn
part), `buffer` and the top level `mamvco`. The block diagram, the ports and
the pins are in sections 2 and 3 of the datasheet.

## 2 Datasheet

The datasheet, `doc/datasheet.rst`, gives the pins, the operating
conditions, the electrical characteristics at the corners of the
specification and at their crossings, the headroom of the critical devices,
the loop's predicted and measured phase margins, the model's figures and
the layout, the switched band with a table of every code at the three
corners, each figure with the run that made it. Every row of the
specification is met at every corner with the core extracted from its
layout, except the settle row with a narrow code held while `en` rises
(band_start) and the stretch bound of 10 mV on the swing error, which is
missed at the corners as well as at the crossings (datasheet sections 5.1
and 6.1). The project's own row duty_mismatch, the specification's duty
limits under mismatch, is missed and stands on the pending list with its
reasons, as do the band's misses at some crossings (datasheet section
12.4).

## 3 Design flow and model

The OTA is sized and checked by the gm/ID flow in `flow/`. It builds gm/ID
tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt from ngspice sweeps at the
corner it runs at, reads the loop's operating point at both control ends,
and predicts A0, the crossover, the mirror pole, the doublet and the phase
margin from the equations of the OTA paper cited in the datasheet. The
Python model in `model/` gives frequency against control in every band
code, the swing error and the period jitter from block simulations, and
compares its frequency with the whole circuit's at 0.9 V in code 0 and in
code 8. Both run as command benches of
`signoff/mamvco.toml`, through the same models and netlists as the other
benches.

## 4 Use

Two commands set everything up.

```
make          # the core's layout, the gm/ID flow against the loop bench, the typical tune bench
make test     # the core's layout and its nitride cut check, unit tests, then signoff run on every configuration in signoff/
```

`make layout` writes the core's GDS alone, `make npc-check` measures the
nitride cut over its poly contacts (section 6), and `make picture` remakes
the layout picture in `doc/`. `make flow` runs the gm/ID flow and the loop bench
at the three corners and prints the predicted margins beside the measured
ones, and `make model` runs the model there. `make band-table` runs the
model and writes `logic/band_table.txt`, the model's frequency of every
band code at every 0.1 V of control at the three corners, which the band
logic's bench reads. `make curves` remakes the
datasheet's plots from the last `make test` and `make bands`. `make crossings` runs the long
transients (tune, startup, supply, band_start, band_switch) once at every
crossing, and is not part of CI. `make bands` runs every narrow band at
every 0.1 V of control at the corners and the crossings and prints a table of frequency against control
for each of them. It took 49 minutes on 8 cores at 7c33fb5 and is not
part of CI either.

`make test` is what `.ci/run` calls after installing what it needs. It runs
the unit tests, then the three configurations side by side, the crossings at
a lower priority, and then prints the flow's predicted loop margins beside
the measured ones (`make report`). In a fresh clone `.ci/run`, which
installs the Python packages and then calls `make test`, took 1135 s on 8
cores before the band was added and 2221 s at 7c33fb5, over the 30
minutes that the specification aims at (datasheet section 12.5). It needs
`signoff`, the project's sign-off tool, installed on the machine, together with ngspice,
Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. The last line
of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which
is the one list of what is not met yet.

## 5 Repository

| Path | Contents |
|---|---|
| `circuits/` | block subcircuits |
| `layout/` | the core's layout script, the nitride cut check and the picture script |
| `benches/` | ngspice benches and their measurements in Python |
| `flow/` | the gm/ID flow of the OTA |
| `model/` | the model of frequency, swing error and jitter, and the band table's generator |
| `signoff/` | sign-off configurations (`mamvco.toml` at the corners of the specification, `crossings.toml` at the corner crossings, `core.toml` for the drawn core alone), the specification's limits, the pending list |
| `signoff/long/` | the long transients at the crossings and the sweep of every band, run by `make crossings` and `make bands` and not in CI |
| `tests/` | unit tests, their cases, planted faults |
| `doc/` | datasheet with its plots and their script, design review findings, design notes |

The benches are listed in section 10 of the datasheet.

## 6 Known issues

A known issue is a rule of the kit or a limit of the project that the core
or the circuit misses although `signoff run` does not show it. It stands
here by its name in the sign-off's terms, with its figure. None is open.

One rule of the kit is judged outside `signoff run`. core:drc:core/licon.15,
the nitride poly cut (95/20) at least 0.1 um beyond each poly contact, is
judged by neither of its DRC runs on a GDS: the sky130A_mr KLayout deck
checks the cut over poly contacts only inside the core area marker, and
Magic ignores a drawn cut. `make npc-check` (`layout/npc_check.py`), which
`make test` runs before the unit tests and which fails below 0.1 um, reads
0.100 um at least over the core's 324 poly contacts at revision 1642d59.

The kit's other KLayout deck, sky130A.lydrc, run once on the core at that
revision with its front-end rules on and not part of CI, reports no
licon.15 item and 15 items of four other rules, none of which is a miss of
the rule itself: licon.7 (tap around a contact) on the twelve 0.19 by 2 um
contact slots of Rz, which lie on poly, not on a tap; licon.12 (5.7 um of
source or drain without a contact) on the NMOS mirror's 8 um diffusion,
whose every strip is contacted along its width; and m3.3ab and m4.5ab
(spacing of metal wider than 3 um) at two places where a wire joins a plate
of the MIM, where the deck measures 0 um between two parts of one piece of
metal.
