# ==============================================================================
# loop.py - replica loop prediction from its operating point
# ==============================================================================

import math
import re

import numpy as np
from scipy.optimize import brentq

from flow import ota
from flow.tables import KIT, TableError


class LoopError(Exception):
    pass


ENDS        = ("low", "high")
TAIL_MIN_UA = 10      # below this the bias is dead, as in the loop bench
AC_HZ       = 1e6
SEARCH_HZ   = (1e3, 1e10)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, path, model, nets, params):
        self.path, self.model, self.nets, self.params = path, model, nets, params

    @property
    def spice(self):
        """ngspice's name of the kit's inner element."""
        inner = {"mos": "m", "cap": "c", "res": "r"}[self.kind]
        return f"{inner}." + ".".join(self.path) + f".{inner}{KIT}{self.model}"

    @property
    def kind(self):
        if "fet" in self.model:
            return "mos"
        return "cap" if self.model.startswith("cap") else "res"

    @property
    def fingers(self):
        return int(round(self.params.get("nf", 1)))

    @property
    def finger_w(self):
        return self.params["w"] / self.fingers


def read_subckts(texts):
    """{name: (ports, element lines)} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current and not head.startswith("."):
                found[current][1].append(words)
    return found


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def flatten(subckts, cell, path, connections):
    """Kit devices and wiring capacitors under one instance, with flat net names."""
    ports, elements = subckts[cell]

    def net(name):
        name = name.lower()
        if name in connections:
            return connections[name]
        return ".".join(path + [name])

    devices, wires = [], []
    for words in elements:
        head = words[0].lower()
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            inner, nodes = nodes[-1].lower(), nodes[:-1]
            params = dict(parse_param(word) for word in words[1:] if "=" in word)
            if inner in subckts:
                inner_ports = subckts[inner][0]
                below = flatten(subckts, inner, path + [head], dict(zip(inner_ports, map(net, nodes))))
                devices += below[0]
                wires += below[1]
            elif inner.startswith(KIT):
                devices.append(Device(path + [head], inner[len(KIT):], [net(node) for node in nodes], params))
        elif head.startswith("c") and len(words) >= 4:
            wires.append((net(words[1]), net(words[2]), number(words[3])))
    return devices, wires


def parse_param(word):
    key, value = word.split("=", 1)
    return key.lower(), number(value)


def number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise LoopError(f"cannot read the value '{text}'")
    return float(match[1]) * units.get(match[2], 1.0)


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# Top-level nets as in the loop bench: fb is tied to vlow here.
TOP = [("xbias", "vtoi", ["vdd", "0", "vctrl", "en", "enb", "0", "0", "0", "0", "vbn", "vfloor"]),
       ("xcore", "core", ["vdd", "0", "vref", "vlow", "vbn", "vfloor", "en", "vbp", "vlow"]),
       ("xring", "ring", ["vdd", "0", "vbp", "vbn", "outp", "outn"])]


def circuit(netlist, ring):
    """Devices and wiring of vtoi, core and ring as the flow's deck joins them."""
    texts = []
    for path in (netlist, ring):
        try:
            texts.append(open(path).read())
        except OSError as error:
            raise LoopError(f"cannot read netlist {path}: {error.strerror}")
    subckts = read_subckts(texts)
    devices, wires = [], []
    for instance, cell, nets in TOP:
        if cell not in subckts:
            raise LoopError(f"no subcircuit {cell} in {netlist} or {ring}")
        ports = subckts[cell][0]
        below = flatten(subckts, cell, [instance], dict(zip(ports, nets)))
        devices += below[0]
        wires += below[1]
    return devices, wires


def canonical(net):
    """xcore.xota.d1 of the schematic and xcore.xota_d1 of the extraction alike."""
    return net.replace(".", "_")


# Each role is (model, gate, channel nets, path head); nets are canonical.
D1, D2, D6, TAIL, REP = "xcore_xota_d1", "xcore_xota_d2", "xcore_xota_d6", "xcore_xota_tail", "xcore_xrep_tail"
ROLES = {
    "pair":       ("nfet_01v8",     "vlow",   {D1, TAIL}),
    "pair_ref":   ("nfet_01v8",     "vref",   {D2, TAIL}),
    "diode_p":    ("pfet_01v8_lvt", D1,       {D1, "vdd"}),
    "out_p":      ("pfet_01v8_lvt", D1,       {"vbp", "vdd"}),
    "diode_p2":   ("pfet_01v8_lvt", D2,       {D2, "vdd"}),
    "mirror_p2":  ("pfet_01v8_lvt", D2,       {D6, "vdd"}),
    "diode_n":    ("nfet_01v8",     D6,       {D6, "0"}),
    "out_n":      ("nfet_01v8",     D6,       {"vbp", "0"}),
    "tail_track": ("nfet_01v8",     "vbn",    {TAIL, "0"}),
    "tail_floor": ("nfet_01v8",     "vfloor", {TAIL, "0"}),
    "rep_in":     ("nfet_01v8",     "vdd",    {"vlow", REP}),
    "rep_tail":   ("nfet_01v8",     "vbn",    {REP, "0"}),
    "rep_load":   ("pfet_01v8_lvt", "vbp",    {"vlow", "vdd"}),
    "rep_diode":  ("pfet_01v8_lvt", "vlow",   {"vlow", "vdd"}),
    "vtoi_gm":    ("nfet_01v8",     "vctrl",  {"xbias_pgm", "xbias_sgm"}),
}


def roles(devices):
    """{role: [fingers]}, each role found by its terminals, so renumbered devices still match."""
    found = {name: [] for name in ROLES}
    for device in devices:
        if device.kind != "mos":
            continue
        gate, channel = canonical(device.nets[1]), frozenset(map(canonical, (device.nets[0], device.nets[2])))
        for name, (model, wanted_gate, wanted_channel) in ROLES.items():
            if device.model == model and gate == wanted_gate and channel == wanted_channel:
                found[name].append(device)
    empty = [name for name, fingers in found.items() if not fingers]
    if empty:
        raise LoopError(f"the netlist has no device for {', '.join(empty)}")
    return found


def ring_groups(devices):
    """Per delay cell: loads (gate on vbp), diodes, pair devices and tail."""
    cells = {}
    for device in devices:
        if device.kind != "mos" or device.path[0] != "xring":
            continue
        group = cells.setdefault(tuple(device.path[:-1]), {"load": [], "diode": [], "tail": []})
        gate, drain = device.nets[1], device.nets[0]
        if gate == "vbp":
            group["load"].append(device)
        elif device.model.startswith("pfet") and gate == drain:
            group["diode"].append(device)
        elif gate == "vbn":
            group["tail"].append(device)
    if len(cells) != 4 or any(len(group["load"]) != 2 or len(group["tail"]) != 1 for group in cells.values()):
        raise LoopError("the ring does not hold four delay cells with two loads and one tail each")
    return cells


def passives(devices, wires):
    """Miller capacitor, nulling resistor segments, wiring capacitance in the core."""
    core = [device for device in devices if device.path[0] == "xcore"]
    caps = [device for device in core if device.kind == "cap"]
    resistors = [device for device in core if device.kind == "res"]
    if len(caps) != 1 or not resistors:
        raise LoopError(f"the core has {len(caps)} MIM capacitors and {len(resistors)} resistor segments")
    miller = caps[0]
    if "vbp" not in miller.nets[:2]:
        raise LoopError("the Miller capacitor does not reach vbp")
    middle = [net for net in miller.nets[:2] if net != "vbp"][0]
    return miller, resistors, middle


# ------------------------------------------------------------------------------
# Operating point deck
# ------------------------------------------------------------------------------

def op_deck(header, netlist, ring, devices, miller, resistors, folder):
    """vtoi, core and ring at both control ends, as benches/loop.sp drives them."""
    measured = {canonical(net): net for device in devices if device.kind == "mos" for net in device.nets}
    lines = ["* flow - operating point of the replica loop", f".include {header}", f".include {netlist}",
             f".include {ring}", "", ".param high = 0",
             "vvco     vdd      0  {vdd}", "vaux     aux      0  {vdd}",
             "vdrive   ctrlsrc  0  {vctrl_min + high * (vctrl_max - vctrl_min)}", "rctrl    ctrlsrc  vctrl  10k",
             "vrefsrc  refsrc   0  {vdd - vswing}", "rref     refsrc   vref   5k",
             "venable  drive    0  {vdd}", "xenable  drive    0 0 aux aux en  sky130_fd_sc_hd__buf_2"]
    for instance, cell, nets in TOP:
        lines.append(f"{instance} {' '.join(nets)} {cell}")

    # kit passives of the core's sizes, measured alone
    lines += ["", "vrz  rz0  0  1"]
    for index, resistor in enumerate(resistors):
        lines.append(f"xrz{index} rz{index} rz{index + 1} 0 {KIT}{resistor.model} "
                     f"w={resistor.params['w']:g} l={resistor.params['l']:g}")
    lines.append(f"vrzend rz{len(resistors)} 0 0")
    lines += ["vcc  cc0  0  dc 0 ac 1",
              f"xcc  cc0  0  {KIT}{miller.model} w={miller.params['w']:g} l={miller.params['l']:g}", ""]

    nodes = sorted(net for net in set(measured.values()) if net not in ("0",))
    currents = sorted({device.spice for device in devices if device.kind == "mos"})
    lines += [".control", "set num_threads=1", f"shell rm -f {folder}/op_low.txt {folder}/op_high.txt"]
    for end, value in zip(ENDS, (0, 1)):
        report = f"{folder}/op_{end}.txt"
        lines += [f"alterparam high = {value}", "reset", "op"]
        for index, node in enumerate(nodes):
            lines += [f"let n{index} = v({node})", f"echo \"node {node} $&n{index}\" >> {report}"]
        for index, name in enumerate(currents):
            lines += [f"let d{index} = @{name}[id]", f"echo \"current {name} $&d{index}\" >> {report}"]
        lines += [f"let rz = -1 / i(vrz)", f"echo \"passive rz $&rz\" >> {report}"]
    lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cc = abs(imag(i(vcc))) / (2 * pi * {AC_HZ:g})",
              f"echo \"passive cc $&cc\" > {folder}/op_cc.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def read_op(path):
    """{kind: {name: value}} of the echo lines of one control end."""
    found = {"node": {}, "current": {}, "passive": {}}
    try:
        text = open(path).read()
    except OSError as error:
        raise LoopError(f"cannot read operating point {path}: {error.strerror}")
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[0] not in found:
            raise LoopError(f"{path}: unreadable line '{line}'")
        try:
            value = float(parts[2])
        except ValueError:
            raise LoopError(f"{path}: {parts[1]} has no value")
        if not math.isfinite(value):
            raise LoopError(f"{path}: {parts[1]} is not finite")
        found[parts[0]][parts[1]] = value
    return found


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

class Biased:
    """Fingers of one role at their operating point, with figures from the tables."""

    def __init__(self, fingers, op, tables):
        first = fingers[0]
        key = next((key for key in tables if key[0] == first.model and math.isclose(key[1], first.finger_w)
                    and math.isclose(key[2], first.params["l"])), None)
        if key is None:
            raise TableError(f"no table for {first.model} w={first.finger_w:g} l={first.params['l']:g}")
        node = dict(op["node"], **{"0": 0.0})
        try:
            self.current = sum(abs(op["current"][finger.spice]) for finger in fingers)
            self.vds = abs(node[first.nets[0]] - node[first.nets[2]])
        except KeyError as error:
            raise LoopError(f"the operating point lacks {error}")
        self.width = sum(finger.params["w"] for finger in fingers)
        self.point = tables[key].at(self.current / self.width, self.vds)

    @property
    def gm(self):
        return self.point.gm_id * self.current

    @property
    def gds(self):
        return self.point.gds_id * self.current

    @property
    def cgg(self):
        return self.point.cgg_w * self.width

    @property
    def cgd(self):
        return self.point.cgd_w * self.width

    @property
    def cdg(self):
        return self.point.cdg_w * self.width

    @property
    def diode(self):
        """Node capacitance of a diode-connected device: its drain charge
        follows the gate, so cgg less the transcapacitance."""
        return self.cgg - self.cdg + self.cdb

    @property
    def cdb(self):
        return self.point.cdb_w * self.width

    @property
    def headroom(self):
        return self.vds - self.point.vdsat


def headroom_mv(*parts):
    """The least VDS above VDSsat among the parts, in mV."""
    return 1000 * min(part.headroom for part in parts)


def wiring(wires, net):
    """Extracted capacitance from a net to every other, taken to ground."""
    return sum(value for one, two, value in wires if (one == net) != (two == net))


def loop_gain(s, figures):
    """Loop gain at complex frequency s: OTA with its mirror poles, then the Miller stage."""
    f = figures
    mirror = (1 + s / f["mirror_zero"]) / (1 + s / f["mirror_pole"]) * (1 + s / f["doublet_zero"]) / (1 + s / f["doublet_pole"])
    return f["gm_ota"] * mirror * replica_stage(s, f)


def replica_stage(s, f):
    """-vlow / (current into vbp) of the two-node Miller stage with its nulling resistor."""
    gm, cc, rz = f["gm_p"], f["cc"], f["rz"]
    numerator = gm * (1 + s * cc * (rz - 1 / gm))
    return numerator / miller_denominator(f)(s)


def miller_denominator(f):
    """(G1 + sC1)(G2 + sC2)(1 + s Rz Cc) + s Cc (G1 + G2 + gm) + s^2 Cc (C1 + C2)."""
    g1, c1, g2, c2 = f["g_vbp"], f["c_vbp"], f["g_vlow"], f["c_vlow"]
    gm, cc, rz = f["gm_p"], f["cc"], f["rz"]
    product = np.polymul(np.polymul([c1, g1], [c2, g2]), [rz * cc, 1])
    return np.poly1d(np.polyadd(product, [cc * (c1 + c2), cc * (g1 + g2 + gm), 0]))


def predict(op, tables, found, ring_cells, wires, middle):
    """Figures of one control end."""
    part = {name: Biased(fingers, op, tables) for name, fingers in found.items()}
    node, passive = op["node"], op["passive"]
    b_sizes = ota.mirror_ratio(part["out_p"].width, found["out_p"][0].params["l"],
                               part["diode_p"].width, found["diode_p"][0].params["l"])
    pair, diode_p, out_p, diode_n, out_n = (part[name] for name in ("pair", "diode_p", "out_p", "diode_n", "out_n"))

    # OTA
    # The output halves are longer than the diodes, so the mirror's gain
    # gm5 / (gm3 + gds3) stands for B rather than the ratio of W/L.
    b = ota.check_ratio(out_p.gm / (diode_p.gm + diode_p.gds))
    a0 = ota.dc_gain(b, pair.gm, out_p.gds, out_n.gds)
    c_d1 = (diode_p.diode + out_p.cgg + pair.cdb + pair.cgd
            + wiring(wires, "xcore.xota_d1") + wiring(wires, "xcore.xota.d1"))
    c_d6 = (diode_n.diode + out_n.cgg + part["mirror_p2"].cdb + part["mirror_p2"].cgd
            + wiring(wires, "xcore.xota_d6") + wiring(wires, "xcore.xota.d6"))
    mirror_pole = ota.mirror_pole(diode_p.gm + diode_p.gds, c_d1)
    mirror_zero = ota.feedforward_zero(out_p.gm, out_p.cdg)
    doublet_pole, doublet_zero = ota.doublet(diode_n.gm + diode_n.gds, c_d6,
                                             ota.feedforward_zero(out_n.gm, out_n.cdg))

    # replica stage
    load, diode, entry, sink = part["rep_load"], part["rep_diode"], part["rep_in"], part["rep_tail"]
    cascode = entry.gds * sink.gds / (entry.gm + entry.gds + sink.gds)
    g_vlow = load.gds + diode.gm + diode.gds + cascode
    c_vlow = (load.cdb + diode.diode + entry.cdb + entry.cgd + pair.cgg
              + wiring(wires, "vlow"))

    # Ring loads hang on vbp; each drain follows vbp with the ring's own
    # common-mode gain, which multiplies the gate-drain part.
    c_ring = 0.0
    for group in ring_cells.values():
        diodes = [Biased([device], op, tables) for device in group["diode"]]
        for device, diode_half in zip(group["load"], diodes):
            ring_load = Biased([device], op, tables)
            follow = ring_load.gm / (ring_load.gds + diode_half.gm + diode_half.gds)
            c_ring += ring_load.cgg + ring_load.cgd * follow
    cc = passive["cc"] + sum(value for one, two, value in wires if {one, two} == {"vbp", middle}) + load.cgd
    c_vbp = (out_p.cdb + out_p.cgd + out_n.cdb + out_n.cgd
             + load.cgg - load.cgd + c_ring + wiring(wires, "vbp")
             - sum(value for one, two, value in wires if {one, two} == {"vbp", middle}))

    figures = {"gm_ota": b * pair.gm, "mirror_pole": mirror_pole, "mirror_zero": mirror_zero,
               "doublet_pole": doublet_pole, "doublet_zero": doublet_zero,
               "g_vbp": out_p.gds + out_n.gds, "c_vbp": c_vbp,
               "g_vlow": g_vlow, "c_vlow": c_vlow, "gm_p": load.gm, "cc": cc, "rz": passive["rz"]}
    # roots of the Miller stage, as positive pole frequencies, dominant first
    poles = sorted(-miller_denominator(figures).roots, key=abs)

    # crossover where the loop gain falls through one
    def excess(log_hz):
        return math.log(abs(loop_gain(2j * math.pi * math.exp(log_hz), figures)))

    low, high = (math.log(hz) for hz in SEARCH_HZ)
    if not excess(low) > 0 > excess(high):
        raise LoopError("the predicted loop gain has no unity crossing")
    crossover = 2 * math.pi * math.exp(brentq(excess, low, high, xtol=1e-9))
    zero = ota.miller_zero(cc, load.gm, passive["rz"])
    pm = ota.phase_margin(crossover, mirror_pole, doublet_pole, doublet_zero, poles[1:], zero, mirror_zero)
    whole = 180 + math.degrees(np.angle(loop_gain(1j * crossover, figures)))

    tail = [Biased(group["tail"], op, tables) for group in ring_cells.values()]
    return {
        "b_sizes": b_sizes, "b": b, "a0_db": 20 * math.log10(a0), "replica_gain_db": 20 * math.log10(load.gm / g_vlow),
        "gbw_mhz": ota.gain_bandwidth(b, pair.gm, cc) / 1e6, "crossover_mhz": crossover / 2 / math.pi / 1e6,
        "beta1": ota.beta(mirror_pole, crossover), "beta2": ota.beta(doublet_pole, crossover),
        "replica_pole_mhz": abs(poles[1]) / 2 / math.pi / 1e6, "rz_pole_mhz": abs(poles[2]) / 2 / math.pi / 1e6,
        "miller_zero_mhz": zero / 2 / math.pi / 1e6, "pm_deg": pm, "pm_network_deg": whole,
        "pair_ua": pair.current * 1e6, "pair_gm_id": pair.point.gm_id,
        "pair_headroom_mv": headroom_mv(pair, part["pair_ref"]),
        "out_p_headroom_mv": 1000 * out_p.headroom, "out_n_headroom_mv": 1000 * out_n.headroom,
        "cell_tail_headroom_mv": headroom_mv(*tail),
        "tail_ua": 1e6 * min(device.current for device in tail),
        "vtoi_headroom_mv": 1000 * part["vtoi_gm"].headroom,
        "c_vbp_ff": c_vbp * 1e15, "c_vlow_ff": c_vlow * 1e15, "cc_ff": cc * 1e15, "rz_kohm": passive["rz"] / 1e3,
        "gm_p_us": load.gm * 1e6, "transfer": figures,
    }


def bode(figures, hertz):
    """Predicted loop gain in dB and phase in degrees at the given frequencies."""
    gain = np.array([loop_gain(2j * math.pi * f, figures) for f in hertz])
    return 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))
