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

The main results are given in the next table. Every figure comes from the
`.ci/run` of this revision in a fresh clone (`signoff run
signoff/mamvco.toml`), on the whole circuit with the core extracted from its
layout and `vtoi`, the delay cells and the buffer as schematics, except
model_agreement, jitter and model_band_agreement, which are the model's
(the jitter an estimate from the delay cell's `.noise`). Ranges run over
the control ends, the codes, the mismatch samples or the temperatures that
a row takes. Section 5 of the datasheet gives every row of the wide mode and
section 12 the band's.

RESULTS_TABLE

Rows still missed stand in `signoff/pending` with their best figures:
band_above at ss_cold (by up to 0.6 %), duty_mismatch (the specification's
duty limits under mismatch) and the stretch bound of 10 mV on the swing
error. The band logic's rows wait for `band_cal`.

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
the loop's predicted and measured phase margins, the model's figures and the
layout, the switched band with a table of every code at the three corners,
each figure with the run that made it. Every row of the specification is
met at every corner with the core extracted from its layout, except the
stretch bound of 10 mV on the swing error. The project's own rows
duty_mismatch, the specification's duty limits under mismatch, and
band_above at ss_cold are missed and stand on the pending list with their
reasons.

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
make test     # the core's layout, unit tests, then signoff run on every configuration in signoff/
```

`make layout` writes the core's GDS alone, and `make picture` remakes the
layout picture in `doc/`. `make flow` runs the gm/ID flow and the loop bench
at the three corners and prints the predicted margins beside the measured
ones, and `make model` runs the model there. `make band-table` runs the
model and writes `logic/band_table.txt`, the model's frequency of every
band code at every 0.1 V of control at the three corners, which the band
logic's bench reads. `make curves` remakes the
datasheet's plots from the last `make test` and `make bands`. `make crossings` runs the long
transients (tune, startup, supply) once at every crossing, and is not part
of CI. `make bands` runs every narrow band at every 0.1 V of control at the
corners and the crossings and prints a table of frequency against control
for each of them. It takes hours and is not part of CI either.

`make test` is what `.ci/run` calls after installing what it needs. It runs
the unit tests, then the three configurations side by side, the crossings at
a lower priority, and then prints the flow's predicted loop margins beside
the measured ones (`make report`). In a fresh clone `.ci/run`, which
installs the Python packages and then calls `make test`, took CI_SECONDS s on
8 cores at this revision, against 1135 s before the band benches. It needs `signoff`, the
project's sign-off tool, installed on the machine, together with ngspice,
Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. The last line
of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which
is the one list of what is not met yet.

## 5 Repository

| Path | Contents |
|---|---|
| `circuits/` | block subcircuits |
| `layout/` | the core's layout script and the picture script |
| `benches/` | ngspice benches and their measurements in Python |
| `flow/` | the gm/ID flow of the OTA |
| `model/` | the model of frequency, swing error and jitter, and the band table's generator |
| `signoff/` | sign-off configurations (`mamvco.toml` at the corners of the specification, `crossings.toml` at the corner crossings, `core.toml` for the drawn core alone), the specification's limits, the pending list |
| `signoff/long/` | the long transients at the crossings and the sweep of every band, run by `make crossings` and `make bands` and not in CI |
| `tests/` | unit tests, their cases, planted faults |
| `doc/` | datasheet with its plots and their script, design review findings, design notes |

The benches are listed in section 10 of the datasheet.
