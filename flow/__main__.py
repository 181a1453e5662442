# ==============================================================================
# __main__.py - flow bench: tables, operating point, prediction
# ==============================================================================

import os
import sys

import numpy as np

from flow import loop, size, tables
from flow.loop import LoopError
from flow.tables import TableError

RING = os.path.join("circuits", "ring.spice")

# printed for each control end, low end first
FIGURES = ["pm_deg", "crossover_mhz", "a0_db", "replica_gain_db", "gbw_mhz", "b", "beta1", "beta2",
           "replica_pole_mhz", "miller_zero_mhz", "pair_ua", "pair_gm_id", "tail_ua",
           "pair_headroom_mv", "out_p_headroom_mv", "out_n_headroom_mv", "cell_tail_headroom_mv",
           "vtoi_headroom_mv"]


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise LoopError(f"SIGNOFF_{name} is not set; the flow runs as a signoff command bench")
    return value


def run():
    folder, header, netlist = setting("DIR"), setting("HEADER"), setting("NETLIST")
    corner, vdd = setting("CORNER"), float(setting("VDD"))
    folder, header, netlist = (os.path.abspath(path) for path in (folder, header, netlist))
    ring = os.path.abspath(RING)

    # gm/ID tables of this corner
    tables.build(header, vdd, corner, folder)
    found_tables = tables.load_all(folder)

    # sizes for the targets of tt, from this corner's tables
    sized = size.size(found_tables)
    print("sizes from the gm/ID tables against ota.spice: " + ", ".join(
        f"{group} {sized[group + '_w_um']:.2f} um (drawn {drawn:g})" for group, drawn in size.DRAWN.items()))
    for name in ("pair_ua", "pair_w_um", "mirror_p_w_um", "output_p_w_um", "mirror_n_w_um", "a0_db",
                 "beta1", "beta2", "pm_deg"):
        print(f"sized_{name} = {sized[name]:.6g}")

    # operating point at both control ends
    devices, wires = loop.circuit(netlist, ring)
    found = loop.roles(devices)
    cells = loop.ring_groups(devices)
    miller, resistors, middle = loop.passives(devices, wires)
    deck = loop.op_deck(header, netlist, ring, devices, miller, resistors, folder)
    tables.run_ngspice(deck, folder, "op")
    capacitor = loop.read_op(os.path.join(folder, "op_cc.txt"))["passive"]

    results = []
    for end in loop.ENDS:
        op = loop.read_op(os.path.join(folder, f"op_{end}.txt"))
        op["passive"].update(capacitor)
        figures = loop.predict(op, found_tables, found, cells, wires, middle)
        if figures["tail_ua"] < loop.TAIL_MIN_UA:
            raise LoopError(f"delay-cell tail {figures['tail_ua']:.3g} uA at the {end} control end: dead bias")
        results.append((end, figures))

    lines = []
    for end, figures in results:
        print(f"control end {end}: B {figures['b']:.3f} from the mirror's gain, {figures['b_sizes']:.3f} from its sizes; "
              f"Cc {figures['cc_ff']:.1f} fF, Rz {figures['rz_kohm']:.2f} kOhm, gm_p {figures['gm_p_us']:.1f} uS, "
              f"C(vbp) {figures['c_vbp_ff']:.1f} fF, C(vlow) {figures['c_vlow_ff']:.1f} fF")
        lines += [f"{name} = {figures[name]:.6g}" for name in FIGURES]
        print("\n".join(lines[-len(FIGURES):]))
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # predicted loop gain for the datasheet
    hertz = np.logspace(2, 10, 321)
    for end, figures in results:
        gain_db, phase_deg = loop.bode(figures["transfer"], hertz)
        with open(os.path.join(folder, f"bode_{end}.csv"), "w") as handle:
            handle.write("hz,gain_db,phase_deg\n")
            for row in zip(hertz, gain_db, phase_deg):
                handle.write("%.6g,%.6g,%.6g\n" % row)


def main():
    try:
        run()
    except (LoopError, TableError, ValueError) as error:
        print(f"no figure: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
