# mamvco

mamvco is a replica-biased differential ring VCO in SKY130 for the
serial-link PLLs of a network switch chip. It tunes from 0.5 to 1.0 GHz over a
control voltage of 0.4 to 1.4 V from a 1.71 to 1.89 V supply, -40 to 100 C. A
four-stage ring of NMOS differential pairs with symmetric lvt PMOS loads sets
the frequency through its tail current. A replica half-cell and a symmetrical
OTA hold the ring's swing by setting the shared load bias so that the
replica's low level equals the swing reference, VDD - 0.6 V. The OTA's tail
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
| `vtoi` | vdd vss vctrl en enb vbn vfloor | degenerated transconductor, PTAT floor with static start-up, lvt mirror into the `vbn` diode, `vfloor`, enable inverter |
| `replica` | vdd vss vbp vbn vlow | one half of a delay cell with its input at VDD |
| `ota` | vdd vss inp inn out vbn vfloor en | symmetrical OTA, tail on `vbn` plus a share on `vfloor` |
| `core` | vdd vss vref vbn vfloor en vbp vlow | `ota`, `replica`, Miller capacitor and nulling resistor |
| `buffer` | vdd vss inp inn en out | differential to CMOS, output low when disabled |
| `mamvco` | vdd vss vctrl vref en out | top level |

## 2 Results

RESULTS

## 3 Use

Two commands set everything up.

```
make          # typical tune bench: frequency against control
make test     # unit tests, then signoff run on every configuration in signoff/
```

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
| `signoff/` | sign-off configuration, the specification's limits, the pending list |
| `tests/` | measurement tests, their cases, planted faults |
| `doc/` | design review findings, design notes |
