# ==============================================================================
# decks.py - ngspice decks of the model's block runs
# ==============================================================================

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BAND_PINS = ["band3", "band2", "band1", "band0"]

SENSE = "sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=28.64 ps=28.16"


def include(header, netlist, levels=True):
    lines = [f".include {header}", f".include {netlist}"]
    if levels:
        lines += [f".include {os.path.join(ROOT, 'circuits', 'ring.spice')}",
                  f".include {os.path.join(ROOT, 'circuits', 'mamvco.spice')}"]
    return lines


def supplies():
    return [
        "vvco     vdd      0  {vdd}",
        "vaux     aux      0  {vdd}",
        "vrefsrc  refsrc   0  {vdd - vswing}",
        "rref     refsrc   vref   5k",
        "venable  enable   0  {vdd}",
        "xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2",
    ]


def divider():
    """The kit's divide-by-two on out plus wiring, the load of every bench."""
    return [
        "* divide-by-two flip-flop plus wiring",
        "xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1",
        "cload    out 0  10f",
    ]


def sense(vbn, tail):
    """Copy of one delay-cell tail on vbn, its drain following a ring tail.

    The benches hold the copy's drain at 0.6 V. The ring's tails sit near
    0.85 V, where the 1 um tail carries about 3 % more, as much as the
    model's whole error at mid control."""
    return [
        f"esense   sense    0  {tail} 0  1",
        f"xsense   sense {vbn} 0 0  {SENSE}",
    ]


def band_bits(code):
    """Levels of band3 to band0, 1 for VDD, of a code from 0 to 15."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise ValueError(f"band code {code!r} is not an integer from 0 to 15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def band_levels(code, vdd):
    """alter lines that move the band buffers' inputs to a code.

    alter leaves the circuit loaded, where alterparam would need a reset
    that reloads it, which costs a third of each code's sweep."""
    return [f"alter v{pin} = {number(bit * vdd)}" for pin, bit in zip(BAND_PINS, band_bits(code))]


def band_drive(code):
    """The band pins from kit buffers on aux, their inputs at the code's DC levels."""
    lines = []
    for pin, bit in zip(BAND_PINS, band_bits(code)):
        level = "{vdd}" if bit else "0"
        lines += [f"v{pin:<7s} {pin}_in 0  {level}",
                  f"x{pin:<7s} {pin}_in 0 0 aux aux {pin}  sky130_fd_sc_hd__buf_2"]
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", ".end"]


def number(value):
    return f"{value:.9g}"


# ------------------------------------------------------------------------------
# Bias sweep
# ------------------------------------------------------------------------------

BIAS_NODES = ["i(esense)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vlow)", "v(vref)", "v(xdut.xring.s2p)"]


def bias(header, netlist, vdd, sweeps):
    """vtoi with its gate loads and the closed loop, as in mamvco, over control.

    sweeps holds a (code, controls, output) for each band code. Each control
    is an operating point of its own, because a DC sweep of code 7 at ss_cold
    fell into a transient operating point that took minutes a point, where
    the same points converge alone in seconds. The levels are echoed to six
    digits."""
    runs = []
    for code, controls, output in sweeps:
        runs += [*band_levels(code, vdd), f'echo "v-sweep {" ".join(BIAS_NODES)}" > {output}']
        for value in controls:
            runs += [
                f"alter vctrl = {number(value)}",
                "op",
                *[f"let level{k} = {node}" for k, node in enumerate(BIAS_NODES)],
                f'echo "{number(value)} {" ".join(f"$&level{k}" for k in range(len(BIAS_NODES)))}" >> {output}',
                "destroy all",
            ]
    return "\n".join([
        "* model bias - tail current and loop levels against control, each band code",
        *include(header, netlist),
        "",
        *supplies(),
        *band_drive(sweeps[0][0]),
        "vctrl    vctrl    0  {vctrl_min}",
        "xdut     vdd 0 vctrl vref en band3 band2 band1 band0 out  mamvco",
        "",
        *sense("xdut.vbn", "xdut.xring.x3.tail"),
        "",
        *control(runs),
    ]) + "\n"


def at_controls(controls, lines):
    """An operating point at each control, followed by the lines for its index."""
    runs = []
    for index, value in enumerate(controls):
        runs += [f"alterparam control = {number(value)}", "reset", "op", *lines(index), "destroy all"]
    return runs


# ------------------------------------------------------------------------------
# OTA gain
# ------------------------------------------------------------------------------

def loop(header, netlist, controls, balanced, prefix):
    """vtoi, core and ring with the loop opened for AC between vlow and fb.

    The inductor closes the loop at DC and the capacitor drives fb at 1 Hz,
    where the OTA's gain is its DC gain."""
    runs = at_controls(controls, lambda index: [
        f"print v(vbp) v(vlow) v(vref) v({balanced}) i(esense) > {prefix}_op_{index}.txt",
        "ac lin 1 1 1",
        "let a0 = mag(v(vbp)) / mag(v(fb))",
        "let replica = mag(v(vlow)) / mag(v(vbp))",
        f"print a0 replica > {prefix}_ac_{index}.txt",
    ])
    return "\n".join([
        "* model loop - OTA gain at the loop's operating point",
        *include(header, netlist),
        ".param control = {vctrl_min}",
        "",
        *supplies(),
        "vctrl    vctrl    0  {control}",
        "xbias    vdd 0 vctrl en enb 0 0 0 0 vbn vfloor  vtoi",
        "xcore    vdd 0 vref fb vbn vfloor en vbp vlow    core",
        "xring    vdd 0 vbp vbn outp outn                ring",
        "",
        "* loop break",
        "lbreak   vlow     fb     1e12",
        "cbreak   fb       drive  1",
        "vdrive   drive    0      dc 0 ac 1",
        "",
        *sense("vbn", "xring.x3.tail"),
        "",
        *control(runs),
    ]) + "\n"


# ------------------------------------------------------------------------------
# OTA offset
# ------------------------------------------------------------------------------

def offset(header, netlist, controls, copies, prefix):
    """Copies of the core, each in its own closed loop on one vtoi.

    Every copy draws its own mismatch, so their low levels spread by the
    OTA's offset; the vtoi's own mismatch is common to all of them."""
    cores = [f"xcore{k:<3d} vdd 0 vref vlow{k} vbn vfloor en vbp{k} vlow{k} core" for k in range(copies)]
    levels = " ".join(f"v(vlow{k})" for k in range(copies))
    runs = at_controls(controls, lambda index: [f"print v(vref) {levels} > {prefix}_{index}.txt"])
    return "\n".join([
        "* model offset - core copies with their own mismatch",
        *include(header, netlist, levels=False),
        ".param control = {vctrl_min}",
        "",
        *supplies(),
        "vctrl    vctrl    0  {control}",
        "xbias    vdd 0 vctrl en enb 0 0 0 0 vbn vfloor  vtoi",
        *cores,
        "",
        *control(runs),
    ]) + "\n"


# ------------------------------------------------------------------------------
# Delay-cell chains
# ------------------------------------------------------------------------------

CHAIN_NODES = ["v(a2p)", "v(a2n)", "v(a3p)", "v(a3n)", "i(vtail)", "v(b2p)", "v(b2n)", "v(b3p)", "v(b3n)"]


def chain_cells(name, first, tail):
    """Five delay cells; the third is measured and the fourth loads it."""
    lines = []
    inputs = first
    for k in range(1, 6):
        outputs = (f"{name}{k}p", f"{name}{k}n")
        ground = tail if k == 3 and tail else "0"
        lines.append(f"x{name}{k}      vdd {ground:<5s} {inputs[0]:<4s} {inputs[1]:<4s} "
                     f"{outputs[0]:<4s} {outputs[1]:<4s} vbp vbn delay_cell")
        inputs = outputs
    return lines


def chain(header, netlist, points, prefix, steps, periods, edge_share):
    """Two chains from one differential drive at the replica's swing, the second
    with the buffer and its divide-by-two on the middle stage.

    points holds nbias, pbias, low and period for each run."""
    runs = []
    for index, point in enumerate(points):
        length = point["period"]
        runs += [
            f"alterparam nbias = {number(point['nbias'])}",
            f"alterparam pbias = {number(point['pbias'])}",
            f"alterparam low = {number(point['low'])}",
            f"alterparam period = {number(length)}",
            f"alterparam edge = {number(edge_share * length)}",
            "reset",
            f"tran {number(length / steps / 2)} {number(periods * length)} 0 {number(length / steps)}",
            f"wrdata {prefix}_{index:02d}.txt {' '.join(CHAIN_NODES)}",
            "destroy all",
        ]
    drive = "pulse({{{}}} {{{}}} 0 {{edge}} {{edge}} {{period / 2 - edge}} {{period}})"
    return "\n".join([
        "* model chain - delay-cell delay against tail current",
        *include(header, netlist, levels=False),
        ".param nbias = 0.7 pbias = 0.8 low = {vdd - vswing} period = 1n edge = 0.2n",
        "* 1 TOhm from every node: a chain of halved cells at ss_cold stopped on",
        "* a time step too small without it",
        ".option rshunt=1e12",
        "",
        "vvdd     vdd      0  {vdd}",
        "vaux     aux      0  {vdd}",
        "ven      en       0  {vdd}",
        "vn       vbn      0  {nbias}",
        "vp       vbp      0  {pbias}",
        "vinp     inp      0  " + drive.format("low", "vdd"),
        "vinn     inn      0  " + drive.format("vdd", "low"),
        "",
        "* plain chain, tail current of the middle stage read in vtail",
        *chain_cells("a", ("inp", "inn"), "tail"),
        "vtail    tail     0  0",
        "",
        "* chain whose middle stage drives the buffer, as the ring's last stage does",
        *chain_cells("b", ("inp", "inn"), None),
        "xbuffer  vdd 0 b3p b3n en out  buffer",
        "xdivide  out qn 0 0 aux aux q qn  sky130_fd_sc_hd__dfxbp_1",
        "cload    out 0  10f",
        "",
        *control(runs),
    ]) + "\n"


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise(header, netlist, nbias, pbias, balanced, start, stop, prefix):
    """One delay cell with equal inputs, loaded by the next, on noiseless biases.

    The differential run gives the density; the single-ended run lists each
    device's share, because the tail's noise cancels in the differential one."""
    return "\n".join([
        "* model noise - delay-cell output noise at the balanced point",
        *include(header, netlist, levels=False),
        ".options sparse",
        "",
        "vvdd     vdd      0  {vdd}",
        f"vn       vbn      0  {number(nbias)}",
        f"vp       vbp      0  {number(pbias)}",
        f"vinp     inp      0  dc {number(balanced)} ac 1",
        f"vinn     inn      0  dc {number(balanced)}",
        "x1       vdd 0 inp  inn  s1p  s1n  vbp vbn delay_cell",
        "x2       vdd 0 s1p  s1n  s2p  s2n  vbp vbn delay_cell",
        "",
        *control([
            "op",
            f"print v(s1p) v(s1n) > {prefix}_op.txt",
            f"noise v(s1p,s1n) vinp dec 20 {number(start)} {number(stop)}",
            "setplot noise1",
            f"wrdata {prefix}_density.txt onoise_spectrum",
            f"noise v(s1p) vinp dec 20 {number(start)} {number(stop)} 1",
            "setplot noise4",
            f"print all > {prefix}_devices.txt",
        ]),
    ]) + "\n"


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

def whole(header, netlist, vctrl, enable, edge, stop, step, output):
    """mamvco from enable at one control, with the divide-by-two on out."""
    return "\n".join([
        "* model whole - whole circuit from enable at mid control",
        *include(header, netlist),
        "",
        "vvco     vdd      0  {vdd}",
        "vaux     aux      0  {vdd}",
        f"vdrive   drive    0  {number(vctrl)}",
        "rctrl    drive    vctrl  10k",
        "vrefsrc  refsrc   0  {vdd - vswing}",
        "rref     refsrc   vref   5k",
        f"venable  enable   0  pwl(0 0 {number(enable)} 0 {number(enable + edge)} {{vdd}})",
        "xenable  enable   0 0 aux aux en  sky130_fd_sc_hd__buf_2",
        "xdut     vdd 0 vctrl vref en 0 0 0 0 out  mamvco",
        "",
        *divider(),
        "",
        *control([
            "save v(out) v(en) v(xdut.outp) v(xdut.outn)",
            f"tran {number(step)} {number(stop)}",
            f"wrdata {output} v(out) v(en) v(xdut.outp) v(xdut.outn)",
        ]),
    ]) + "\n"


def whole_band(header, netlist, code, vctrl, start, stop, step, output):
    """mamvco in a band code at one control, with the divide-by-two on out.

    The run starts from the operating point with the ring's outputs held
    apart at start, so the bias and the replica loop start settled and the
    ring starts at once."""
    high, low = start
    return "\n".join([
        f"* model whole band - whole circuit in band code {code} from its operating point",
        *include(header, netlist),
        "",
        *supplies(),
        f"vdrive   drive    0  {number(vctrl)}",
        "rctrl    drive    vctrl  10k",
        *band_drive(code),
        "xdut     vdd 0 vctrl vref en band3 band2 band1 band0 out  mamvco",
        "",
        *divider(),
        "",
        f".ic v(xdut.outp)={number(high)} v(xdut.outn)={number(low)}",
        "",
        *control([
            "save v(out) v(xdut.outp) v(xdut.outn)",
            f"tran {number(step)} {number(stop)}",
            f"wrdata {output} v(out) v(xdut.outp) v(xdut.outn)",
        ]),
    ]) + "\n"
