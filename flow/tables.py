# ==============================================================================
# tables.py - gm/ID tables from ngspice sweeps of the kit
# ==============================================================================

import math
import os
import re
import subprocess

import numpy as np


class TableError(Exception):
    pass


KIT        = "sky130_fd_pr__"
KIT_DEVICE = "@m.x_{name}.msky130_fd_pr__{model}"

# Finger geometries (w, l in um) of the ota, replica, delay_cell and vtoi
# devices. A table is looked up by model and finger, never scaled from
# another length.
GEOMETRIES = {
    "nfet_01v8":     [(2, 1), (3, 1), (8, 4), (6, 0.15), (4, 2)],
    "pfet_01v8_lvt": [(4, 1), (4, 1.5), (3, 0.5), (1, 0.5), (5, 1)],
    "pfet_01v8":     [(1, 0.35), (2, 0.35)],
}

GATE_STEP        = 0.01
DRAIN_STEP       = 0.05
AC_HZ            = 1e6
OVERLAP_ROUNDING = 0.01    # share of the largest cgg
COLUMNS          = ["vgs", "vds", "id", "gm", "gds", "cgg", "cgd", "cdg", "cdb", "vdsat", "vth"]
READ             = ["id", "gm", "gds", "cgg", "cgd", "cdg", "capbd", "vdsat", "vth"]


def name_of(model, w, l):
    return f"{model}_w{w:g}_l{l:g}".replace(".", "p")


def is_pmos(model):
    return model.startswith("pfet")


def junctions(w):
    """Drain and source areas and perimeters of one finger with 0.29 um ends."""
    area = round(0.29 * w, 4)
    return area, round(2 * (w + 0.29), 4)


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

def sweep_deck(header, vdd, folder):
    """One deck that sweeps gate and drain of every geometry, then one AC point.

    Each device has its own zero-volt gate source, so the AC point reads its
    whole gate capacitance; the sweep's cgg lacks the overlaps."""
    drain_top = DRAIN_STEP * math.floor(vdd / DRAIN_STEP + 1e-9)
    lines = ["* flow - gm/ID sweeps of the kit devices", f".include {header}", "",
             "vsup  sup 0  {vdd}", "vgate g   0  0", "vdrn  dn  0  {vdd / 2}",
             "egate gp  0  sup g  1", "edrn  dp  0  sup dn 1", ""]
    saves, writes = [], []
    for model, sizes in GEOMETRIES.items():
        for w, l in sizes:
            name = name_of(model, w, l)
            area, perimeter = junctions(w)
            gate, drain, rail = ("gp", "dp", "sup") if is_pmos(model) else ("g", "dn", "0")
            lines.append(f"vg_{name} {gate} g_{name} 0")
            lines.append(f"x_{name} {drain} g_{name} {rail} {rail} {KIT}{model} w={w} l={l} "
                         f"ad={area} as={area} pd={perimeter} ps={perimeter}")
            device = KIT_DEVICE.format(name=name, model=model)
            vectors = [f"{device}[{part}]" for part in READ]
            saves += vectors
            writes.append(f"wrdata {folder}/sweep_{name}.txt v(g) v(dn) " + " ".join(vectors))
    lines += ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "save v(g) v(dn) " + " ".join(saves),
              f"dc vgate 0 {vdd:.4f} {GATE_STEP} vdrn {DRAIN_STEP} {drain_top:.4f} {DRAIN_STEP}",
              *writes, "",
              "* overlap capacitance at mid-supply",
              f"alter vgate dc = {vdd / 2:.4f}", f"alter vdrn dc = {vdd / 2:.4f}", "alter vgate ac = 1",
              "save all " + " ".join(f"{KIT_DEVICE}[cgg]".format(name=name_of(model, w, l), model=model)
                                     for model, sizes in GEOMETRIES.items() for w, l in sizes),
              "op", "set opplot = $curplot"]
    for model, sizes in GEOMETRIES.items():
        for w, l in sizes:
            name = name_of(model, w, l)
            lines.append(f"let cgi_{name} = {KIT_DEVICE.format(name=name, model=model)}[cgg]")
    lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for model, sizes in GEOMETRIES.items():
        for w, l in sizes:
            name = name_of(model, w, l)
            lines.append(f"let ov_{name} = abs(imag(i(vg_{name}))) / (2 * pi * {AC_HZ:g}) - abs({{$opplot}}.cgi_{name})")
            lines.append(f"echo \"overlap {name} $&ov_{name}\" >> {folder}/overlap.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, folder, stem):
    path = os.path.join(folder, f"{stem}.sp")
    log = os.path.join(folder, f"{stem}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = open(log, errors="replace").read()
    trouble = [line.strip() for line in text.splitlines()
               if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line
               or "simulation(s) aborted" in line]
    if done.returncode != 0 or trouble:
        detail = trouble[0] if trouble else f"exit code {done.returncode}"
        raise TableError(f"ngspice run {path} failed: {detail}; see {log}")
    return text


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def build(header, vdd, corner, folder):
    """Sweep every geometry at this corner and write one table file each."""
    overlap_file = os.path.join(folder, "overlap.txt")
    if os.path.exists(overlap_file):
        os.remove(overlap_file)
    run_ngspice(sweep_deck(header, vdd, folder), folder, "sweep")
    overlaps = read_overlaps(overlap_file)
    written = []
    for model, sizes in GEOMETRIES.items():
        for w, l in sizes:
            name = name_of(model, w, l)
            raw = os.path.join(folder, f"sweep_{name}.txt")
            written.append(write_table(raw, os.path.join(folder, f"table_{name}.txt"),
                                       model, w, l, corner, overlaps.get(name)))
    return written


def read_overlaps(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[0] != "overlap":
            raise TableError(f"{path}: unreadable line '{line}'")
        found[parts[1]] = float(parts[2])
    return found


def write_table(raw, path, model, w, l, corner, overlap):
    try:
        with open(raw) as handle:
            header = handle.readline().split()
            data = np.array([line.split() for line in handle if line.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read sweep {raw}: {error}")
    if data.ndim != 2 or data.shape[1] != len(header) or len(header) != 3 + len(READ):
        raise TableError(f"{raw}: expected {3 + len(READ)} columns")

    # v(g) and v(dn) give both coordinates of the nested sweep; for a pfet
    # they are VSG and VSD
    column = {part: data[:, 3 + index] for index, part in enumerate(READ)}

    # The lvt pfet carries its overlap inside cgg, so its difference is zero
    # give or take rounding; a clearly negative one means a broken AC point.
    if overlap is None or not math.isfinite(overlap) or overlap < -OVERLAP_ROUNDING * column["cgg"].max():
        raise TableError(f"{raw}: no overlap capacitance for {name_of(model, w, l)}")
    overlap = max(overlap, 0.0)
    rows = np.column_stack([data[:, 1], data[:, 2], column["id"], column["gm"], column["gds"],
                            column["cgg"] + overlap, np.abs(column["cgd"]) + overlap / 2,
                            np.abs(column["cdg"]) + overlap / 2, column["capbd"],
                            np.abs(column["vdsat"]), np.abs(column["vth"])])
    with open(path, "w") as handle:
        handle.write(f"# gm/ID table of {KIT}{model} at {corner}\n")
        handle.write(f"# model {model}\n# w {w:g}\n# l {l:g}\n# corner {corner}\n")
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Table:
    """One geometry's sweep on its gate and drain grid, arrays indexed [drain, gate]."""

    def __init__(self, path, model, w, l, vgs, vds, columns):
        self.path, self.model, self.w, self.l = path, model, w, l
        self.vgs, self.vds = vgs, vds
        self.columns = columns

    def __repr__(self):
        return f"Table({self.model}, w={self.w:g}, l={self.l:g})"

    def at(self, density, vds):
        """Small-signal figures at a current density (A per um of width) and VDS."""
        if not (math.isfinite(density) and density > 0):
            raise TableError(f"{self.path}: current density {density} is not positive")
        step = self.vds[1] - self.vds[0]
        if not self.vds[0] - step <= vds <= self.vds[-1] + step:
            raise TableError(f"{self.path}: VDS {vds:.3f} V is outside {self.vds[0]:.3f} to {self.vds[-1]:.3f} V")
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        upper = min(max(int(np.searchsorted(self.vds, vds)), 1), len(self.vds) - 1)
        share = (vds - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
        low, high = self._slice(upper - 1, density), self._slice(upper, density)
        figures = {name: (1 - share) * low[name] + share * high[name] for name in low}
        return Point(**figures)

    def density(self, gm_id, vds):
        """Current density (A per um of width) at which the device runs at gm_id, at VDS.

        gm/ID falls as the density rises above weak inversion; the search keeps
        to that falling part of the curve."""
        row = int(np.argmin(np.abs(self.vds - vds)))
        current = np.maximum(self.columns["id"][row], 1e-30)
        ratio = self.columns["gm"][row] / current
        peak = int(np.argmax(ratio))
        ratio, density = ratio[peak:], current[peak:] / self.w
        falling = np.concatenate([[True], np.diff(ratio) < 0])
        ratio, density = ratio[falling], density[falling]
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise TableError(f"{self.path}: gm/ID {gm_id:g} is outside {ratio[-1]:.3g} to {ratio[0]:.3g} "
                             f"at VDS {self.vds[row]:.3f} V")
        return float(np.exp(np.interp(gm_id, ratio[::-1], np.log(density[::-1]))))

    def _slice(self, row, density):
        current = self.columns["id"][row] / self.w
        rising = np.maximum.accumulate(np.maximum(current, 1e-30))
        if not rising[0] <= density <= rising[-1]:
            raise TableError(f"{self.path}: current density {density:.4g} A/um is outside "
                             f"{rising[0]:.3g} to {rising[-1]:.3g} at VDS {self.vds[row]:.3f} V")
        logs = np.log(rising)
        target = math.log(density)
        # gate voltage at that density, then every column at that gate voltage
        keep = np.concatenate([[True], np.diff(logs) > 0])
        vgs = float(np.interp(target, logs[keep], self.vgs[keep]))

        def value(name):
            return float(np.interp(vgs, self.vgs, self.columns[name][row]))

        # gm/ID and gds/ID are smooth in the gate voltage where gm and gds are not
        current = np.maximum(self.columns["id"][row], 1e-30)
        gm_id = float(np.interp(vgs, self.vgs, self.columns["gm"][row] / current))
        gds_id = float(np.interp(vgs, self.vgs, self.columns["gds"][row] / current))
        cgg = value("cgg")
        return {"vgs": vgs, "gm_id": gm_id, "gds_id": gds_id, "cgg_w": cgg / self.w,
                "cgd_w": value("cgd") / self.w, "cdg_w": value("cdg") / self.w, "cdb_w": value("cdb") / self.w,
                "vdsat": value("vdsat"), "vth": value("vth"), "ft": gm_id * density * self.w / (2 * math.pi * cgg)}


class Point:
    def __init__(self, vgs, gm_id, gds_id, cgg_w, cgd_w, cdg_w, cdb_w, vdsat, vth, ft):
        self.vgs, self.gm_id, self.gds_id = vgs, gm_id, gds_id
        self.cgg_w, self.cgd_w, self.cdg_w, self.cdb_w = cgg_w, cgd_w, cdg_w, cdb_w
        self.vdsat, self.vth, self.ft = vdsat, vth, ft

    @property
    def gm_gds(self):
        return self.gm_id / self.gds_id


def load(path):
    """A table file; a missing, short or garbled one raises TableError naming it."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read table {path}: {error.strerror}")
    keys = {}
    for line in lines:
        if line.startswith("#"):
            parts = line[1:].split()
            if len(parts) == 2:
                keys[parts[0]] = parts[1]
    missing = [key for key in ("model", "w", "l") if key not in keys]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} in the header")
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0].split() != COLUMNS:
        raise TableError(f"{path}: the column line is not '{' '.join(COLUMNS)}'")
    try:
        w, l = float(keys["w"]), float(keys["l"])
        data = np.array([line.split() for line in body[1:]], dtype=float)
    except ValueError:
        raise TableError(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise TableError(f"{path}: rows do not all have {len(COLUMNS)} values")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")

    vgs, vds = np.unique(data[:, 0]), np.unique(data[:, 1])
    if len(vgs) < 3 or len(vds) < 2 or len(data) != len(vgs) * len(vds):
        raise TableError(f"{path}: {len(data)} rows do not fill a grid of {len(vgs)} gate by {len(vds)} drain voltages")
    order = np.lexsort((data[:, 0], data[:, 1]))
    grid = data[order].reshape(len(vds), len(vgs), len(COLUMNS))
    if not (np.allclose(grid[:, :, 0], vgs) and np.allclose(grid[:, :, 1], vds[:, None])):
        raise TableError(f"{path}: a grid point is repeated or missing")
    columns = {name: grid[:, :, index] for index, name in enumerate(COLUMNS)}
    if np.all(columns["id"] <= 0) or np.any(columns["cgg"] <= 0):
        raise TableError(f"{path}: currents or gate capacitances have the wrong sign")
    return Table(path, keys["model"], w, l, vgs, vds, columns)


def load_all(folder):
    """Every geometry's table in a run folder, by (model, w, l)."""
    found = {}
    for model, sizes in GEOMETRIES.items():
        for w, l in sizes:
            found[(model, w, l)] = load(os.path.join(folder, f"table_{name_of(model, w, l)}.txt"))
    return found
