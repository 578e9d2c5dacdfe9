"""Noise tables of the random-jitter estimate: device noise from .noise, sensitivity from charge kicks."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import psd
from netlist import Library, NetlistError, instance_line
from spicefiles import (FileFormatError, ParamsError, device_noise, need, read_columns, read_params,
                        read_raw_ascii)

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 4e-9
F_REF = 1 / PERIOD
NOISE_SWEEP = "dec 10 1e3 1e11 1"
BIAS_SWEEP = "dec 5 1e3 1e11 1"
FINE_STEP = "20p"
LOCK_TOLERANCE = 0.02


class BenchError(Exception):
    pass


class Run:
    """Context of one corner: environment, folders, netlists and the log."""

    def __init__(self, params_path):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise BenchError("%s is not set; run this inside a sign-off command bench" % name)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.root = os.getcwd()
        for path in (self.header, self.netlist, params_path,
                     os.path.join(self.root, "analog", "vcdl.spice"),
                     os.path.join(self.root, "analog", "bridl.spice")):
            if not os.path.isfile(path):
                raise BenchError("missing file %s" % path)
        self.params_path = params_path
        self.work = os.path.join(os.environ["SIGNOFF_DIR"], "noise")
        os.makedirs(self.work, exist_ok=True)
        with open(os.path.join(self.work, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.log = open(os.path.join(self.work, "noise.log"), "w")
        self.log_lock = threading.Lock()
        # The noise sources and sensitivities are taken on the schematic line and its leaves, which come
        # ahead of the netlist, because a drawn line arrives flat and has no cells to take apart. The
        # kit cells that the buffers use come along when the netlist does not bring them.
        leaves = [os.path.join(self.root, "analog", name + ".spice")
                  for name in ("vcdl", "delay_cell", "outbuf", "outbuf_bias")]
        self.lib = Library()
        for path in leaves + [self.netlist, os.path.join(self.root, "analog", "bridl.spice")]:
            self.lib.add_file(path)
        self.line = ".include %s" % leaves[0]
        self.wiring = drawn_node_loads(self.netlist)
        with open(self.netlist) as handle:
            if not re.search(r"^\.subckt\s+sky130_fd_sc_hd__inv_8\s", handle.read(), re.M | re.I):
                kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                                   "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
                self.line += "\n.include %s" % kit
                with open(kit) as handle:
                    cell = re.search(r"^\.subckt\s+sky130_fd_sc_hd__inv_8\s.*?^\.ends", handle.read(), re.M | re.S | re.I)
                if cell is None:
                    raise BenchError("no sky130_fd_sc_hd__inv_8 in %s" % kit)
                self.lib.add_text(cell.group(0), kit)

    def note(self, text):
        with self.log_lock:
            self.log.write(text + "\n")
            self.log.flush()

    def deck(self, template, name, fields):
        with open(os.path.join(HERE, template)) as handle:
            text = handle.read()
        fields = dict(fields, HEADER=self.header, NETLIST=self.netlist, ROOT=self.root, LINE=self.line,
                      WIRING=self.wiring)
        for key, value in fields.items():
            text = text.replace("@%s@" % key, value)
        left = re.findall(r"@[A-Z0-9_]+@", text)
        if left:
            raise BenchError("%s: no value for %s" % (template, ", ".join(sorted(set(left)))))
        path = os.path.join(self.work, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def spice(self, deck, outputs):
        """Run one ngspice deck; any error line, a non-zero exit or a missing output fails the bench."""
        name = os.path.splitext(os.path.basename(deck))[0]
        log_path = os.path.join(self.work, name + ".log")
        for output in outputs:
            target = os.path.join(self.work, output)
            if os.path.exists(target):
                os.remove(target)
        # The CPU time is the child's own, since two decks may run at once (see main).
        with open(log_path, "w") as log:
            child = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=self.work,
                                     stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        result = child
        cpu = usage.ru_utime + usage.ru_stime
        with open(log_path) as log:
            text = log.read()
        bad = [line for line in text.split("\n")
               if re.search(r"(^|\s)(error|fatal)\b|aborted|singular matrix|timestep too small", line, re.I)]
        if result.returncode != 0 or bad:
            raise BenchError("ngspice %s failed (exit %d): %s" % (name, result.returncode,
                                                                  "; ".join(bad[:3]) or "see " + log_path))
        for output in outputs:
            if not os.path.isfile(os.path.join(self.work, output)):
                raise BenchError("ngspice %s wrote no %s" % (name, output))
        self.note("ran %s, %.1f s of CPU" % (name, cpu))
        return [os.path.join(self.work, output) for output in outputs]


def start_band(root, corner):
    path = os.path.join(root, "benches", "start_bands.txt")
    with open(path) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if len(words) == 2 and words[0] == corner:
                band = int(words[1])
                if not 0 <= band <= 15:
                    raise BenchError("%s: band %d of corner %s is out of range" % (path, band, corner))
                return band
    raise BenchError("%s has no band for corner %s" % (path, corner))


def lock_vctrl(params, band, path):
    grid = np.array(need(params, "vctrl_grid_v", path=path))
    delay = np.array(need(params, "line_delay_ns_b%d" % band, len(grid), path)) * 1e-9
    target = PERIOD
    for i in range(len(grid) - 1):
        a, b = delay[i] - target, delay[i + 1] - target
        if a == 0:
            return float(grid[i])
        if a * b < 0:
            return float(grid[i] + (grid[i + 1] - grid[i]) * a / (a - b))
    if delay[-1] == target:
        return float(grid[-1])
    raise BenchError("%s: band %d never reaches a line delay of %.3f ns over the vctrl grid"
                     % (path, band, target * 1e9))


def table_slope(params, band, vctrl):
    """d(line delay)/d(vctrl) of the band's table at vctrl, s/V."""
    grid = np.array(params["vctrl_grid_v"])
    delay = np.array(params["line_delay_ns_b%d" % band]) * 1e-9
    i = min(max(int(np.searchsorted(grid, vctrl)) - 1, 0), len(grid) - 2)
    return (delay[i + 1] - delay[i]) / (grid[i + 1] - grid[i])


def detector_overlap(params, path):
    error = np.array(need(params, "pfd_error_ps", path=path))
    up = np.array(need(params, "pfd_up_ps", len(error), path))
    down = np.array(need(params, "pfd_dn_ps", len(error), path))
    if np.any(np.diff(error) <= 0) or not error[0] <= 0 <= error[-1]:
        raise BenchError("%s: pfd_error_ps must ascend through zero" % path)
    overlap = 0.5 * (np.interp(0.0, error, up) + np.interp(0.0, error, down)) * 1e-12
    if not 0 < overlap < PERIOD:
        raise BenchError("%s: detector overlap of %g s at zero error" % (path, overlap))
    return overlap


def crossings(time, value, level, rising=True):
    s = value - level
    if rising:
        index = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        index = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return time[index] - s[index] * (time[index + 1] - time[index]) / (s[index + 1] - s[index])


def edge_table(time, value, level, first_after, cycles):
    """Rising crossing of each cycle k >= first cycle, as a dict k -> time, found by its phase."""
    cross = crossings(time, value, level)
    later = cross[cross > first_after]
    if not len(later):
        raise BenchError("no edge after %.3f ns" % (first_after * 1e9))
    phase = later[0] - cycles[0] * PERIOD
    table = {}
    for k in cycles:
        expected = k * PERIOD + phase
        near = np.argmin(np.abs(cross - expected))
        if abs(cross[near] - expected) < PERIOD / 4:
            table[k] = cross[near]
    return table, phase


def pwl_kicks(name, plus, minus, kicks, width=20e-12):
    """Current source pushing charge q into plus (out of minus) as a 20 ps triangle at each time."""
    points = ["0 0"]
    for time, charge in sorted(kicks):
        peak = 2 * charge / width
        points += ["%.6e 0" % time, "%.6e %.6e" % (time + width / 2, peak), "%.6e 0" % (time + width)]
    return "%s %s %s pwl(%s)" % (name, minus, plus, " ".join(points))


# IP at its lock point

KEPT_BLOCKS = ("bias", "vreg", "refbuf", "coarse_dac", "replica", "vcdl", "loopfilter")
IP_NODES = ("vbp", "vbn_c", "vbn_f", "vcasc", "vdd_quiet", "i_cp", "vref")


def tap_loads(nets):
    lines = []
    for index, net in enumerate(nets):
        lines.append("xadc%d %s 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9" % (index, net))
        lines.append("xgate%d %s 0 0 vdd vdd gate%d sky130_fd_sc_hd__inv_1" % (index, net, index))
    return "\n".join(lines)


def ip_fields(run, band, vctrl):
    """The blocks of the top that set the bias lines, wired as analog/bridl.spice wires them."""
    bridl = run.lib.get("bridl")
    kept = [inst for inst in bridl.instances if inst.ref in KEPT_BLOCKS]
    left = [inst for inst in bridl.instances if inst.ref not in KEPT_BLOCKS and not inst.ref.startswith("passive_")
            and inst.ref in run.lib.subckts]
    if sorted(inst.ref for inst in kept) != sorted(KEPT_BLOCKS):
        raise BenchError("analog/bridl.spice does not hold exactly one each of %s" % ", ".join(KEPT_BLOCKS))
    rename = {"vss": "0"}
    lines = []
    used = set()
    for inst in kept:
        nodes = [rename.get(net, net) for net in inst.nodes]
        used.update(nodes)
        lines.append("%s %s %s" % (inst.name, " ".join(nodes), inst.ref))
    for inst in bridl.instances:
        nodes = [rename.get(net, net) for net in inst.nodes]
        if inst.ref == "passive_c" and all(net in used or net == "0" for net in nodes):
            lines.append("%s %s %s" % (inst.name, " ".join(nodes), inst.params["value"]))
    level = {"enable": "{vdd}", "ref_in": "0", "preset0": "0", "preset1": "0"}
    for bit in range(4):
        level["coarse%d" % bit] = "{vdd}" if band >> bit & 1 else "0"
    pins = []
    for net, value in level.items():
        if net not in used:
            raise BenchError("no kept block of analog/bridl.spice uses pin %s" % net)
        pins.append("v%s %s 0 %s" % (net, net, value))
    # A bias current that fed a block left out would push its output device into triode.
    sinks = []
    shared = sorted({net for inst in left for net in inst.nodes if net in used and net.startswith("i_")})
    for net in shared:
        sinks.append("xsink_%s %s %s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                     % (net, net, net))
    line = [inst for inst in kept if inst.ref == "vcdl"][0]
    taps = [line.nodes[run.lib.get("vcdl").ports.index("p%d" % k)] for k in range(9)]
    if "vctrl" not in used:
        raise BenchError("no kept block of analog/bridl.spice uses net vctrl")
    return {"PINS": "\n".join(pins), "BLOCKS": "\n".join(lines), "SINKS": "\n".join(sinks),
            "VCTRL": "%.6f" % vctrl, "LOADS": tap_loads(taps)}


def read_printed(path):
    """`name = value` lines of an ngspice print, names kept as printed."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise BenchError("%s holds no values" % path)
    return found


def ip_operating_point(run, band, vctrl, gains):
    fields = ip_fields(run, band, vctrl)
    probes = " ".join("v(%s)" % node for node in IP_NODES)
    params = " ".join("%s[%s]" % (name, what) for names in gains.values() for name in names
                      for what in ("gm", "gds"))
    control = "op\nprint %s > ip_op.txt\nprint %s > ip_gain.txt\nprint all > ip_all.txt" % (probes, params)
    deck = run.deck("ip.sp", "ip_op", dict(fields, NODESETS="", EXTRA="", CONTROL=control))
    op_path, gain_path, all_path = run.spice(deck, ["ip_op.txt", "ip_gain.txt", "ip_all.txt"])
    printed = read_printed(op_path)
    gain_values = read_printed(gain_path)
    for gate, names in gains.items():
        for what in ("gm", "gds"):
            total = 0.0
            for name in names:
                key = ("%s[%s]" % (name, what)).lower()
                if key not in gain_values:
                    raise BenchError("IP operating point lacks %s" % key)
                total += gain_values[key]
            printed["%s_%s" % (gate, what)] = total
    values = {}
    for node in IP_NODES:
        if "v(%s)" % node not in printed:
            raise BenchError("IP operating point lacks v(%s)" % node)
        values[node] = printed["v(%s)" % node]
    nodesets = []
    for name, value in read_printed(all_path).items():
        if "#" in name or name.startswith("@") or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        nodesets.append(".nodeset v(%s)=%.9g" % (node, value))
    run.note("IP at vctrl %.4f V, band %d: %s" % (vctrl, band, ", ".join(
        "%s %.4f V" % (node, values[node]) for node in IP_NODES)))
    for gate in gains:
        for what in ("gm", "gds"):
            values["%s_%s" % (gate, what)] = printed["%s_%s" % (gate, what)]
    return values, fields, "\n".join(nodesets)


# delay line

class LineMap:
    """Where the line's nodes, taps, cells and input pairs sit inside analog/vcdl.spice."""

    def __init__(self, lib):
        self.lib = lib
        vcdl = lib.get("vcdl")
        buffers = lib.instances_of("outbuf", "vcdl")
        cells = lib.instances_of("delay_cell", "vcdl")
        self.node = {}
        for buf in buffers:
            out = lib.connection(buf, "out")
            match = re.match(r"^p(\d)$", out)
            if match and out in vcdl.ports:
                k = int(match.group(1))
                self.node[k] = (lib.connection(buf, "in_p"), lib.connection(buf, "in_n"))
        if sorted(self.node) != list(range(9)):
            raise BenchError("analog/vcdl.spice must have one outbuf on each of p0 to p8")
        self.driver = {lib.connection(cell, "out_p"): cell for cell in cells}
        self.cell0 = self.driver.get(self.node[0][0])
        if self.cell0 is None:
            raise BenchError("no delay_cell drives node P0 in analog/vcdl.spice")
        cell = lib.get("delay_cell")
        self.pair = {}
        for inst in cell.instances:
            kind = inst.ref.startswith("sky130_fd_pr__nfet") or inst.ref.startswith("sky130_fd_pr__pfet")
            if kind and inst.nodes[1] in ("in_p", "in_n") and inst.nodes[0] in ("out_p", "out_n"):
                self.pair[inst.nodes[0]] = inst
        if sorted(self.pair) != ["out_n", "out_p"]:
            raise BenchError("delay_cell: no input pair found (gates on in_p/in_n, drains on out_p/out_n)")
        tails = {inst.nodes[2] for inst in self.pair.values()}
        if len(tails) != 1 or tails & set(cell.ports):
            raise BenchError("delay_cell: the input pair does not share one internal tail net")
        self.tail = tails.pop()

    def flat(self, net):
        return net if net in self.lib.get("vcdl").ports else "xline." + net

    def pair_current(self, side):
        inst = self.pair[side]
        return "@m.xline.%s.%s.m%s[id]" % (self.cell0.name, inst.name, inst.ref)


LINE_NODES = ["nc", "nb", "nd"] + ["n%d" % k for k in range(9)]


def drawn_node_loads(netlist):
    """Capacitors of a drawn line's nodes, lumped to ground on the schematic line that the noise decks run.

    A drawn line arrives flat, with no cells to take apart, so the schematic line stands in for it and
    carries each node's extracted capacitance. Its buffers' inner nodes keep the schematic's loads."""
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    body = re.search(r"^\.subckt\s+vcdl\s.*?^\.ends", text, re.M | re.S | re.I)
    if body is None or re.search(r"\sdelay_cell\s*$", body.group(0), re.M):
        return ""
    nodes = {name + side: 0.0 for name in LINE_NODES for side in "pn"}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        value = spice_number(words[3])
        for node in words[1:3]:
            if node in nodes:
                nodes[node] += value
    missing = [node for node, value in nodes.items() if value <= 0]
    if missing:
        raise BenchError("the drawn line's netlist has no capacitance on %s" % ", ".join(sorted(missing)))
    return "\n".join("cwire_%s xline.%s 0 %.4gf" % (node, node, value * 1e15) for node, value in sorted(nodes.items()))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if match is None:
        raise BenchError("unreadable value %s in the drawn line's netlist" % text)
    return float(match.group(1)) * scale.get(match.group(2)[:1].lower(), 1.0)


BUFFER_PORTS = ("in_p", "in_n", "out", "vdd_quiet", "vdd", "vss")


class BufferSupport:
    """Nets that the output buffers share beyond their standard ports, and the blocks of vcdl that drive them.

    Decks that hold buffers outside the line bring those blocks along, wired as analog/vcdl.spice wires
    them. Every name carries a prefix, so a deck can hold a second, separately offset set.
    """

    def __init__(self, lib):
        vcdl = lib.get("vcdl")
        extra = [port for port in lib.get("outbuf").ports if port not in BUFFER_PORTS]
        self.ports = {}
        self.instances = []
        self.wires = []
        if not extra:
            return
        buffers = lib.instances_of("outbuf", "vcdl")
        for port in extra:
            nets = {lib.connection(buf, port) for buf in buffers}
            if len(nets) != 1 or nets & set(vcdl.ports):
                raise BenchError("outbuf port %s is not one shared internal net of analog/vcdl.spice" % port)
            self.ports[port] = nets.pop()
        shared = set(self.ports.values())
        self.instances = [inst for inst in vcdl.instances if inst.ref not in ("outbuf", "delay_cell")
                          and not inst.ref.startswith("passive_") and shared & set(inst.nodes)]
        if not self.instances:
            raise BenchError("nothing in analog/vcdl.spice drives %s" % ", ".join(sorted(shared)))
        inner = {net for inst in self.instances for net in inst.nodes if net not in vcdl.ports}
        self.wires = [inst for inst in vcdl.instances if inst.ref == "passive_c" and inst.nodes[0] in inner]
        for inst in self.instances:
            for net in inst.nodes:
                if net in vcdl.ports and net not in ("vbp", "vbn_c", "vbn_f", "vcasc", "vdd_quiet", "vdd", "vss"):
                    raise BenchError("buffer bias block %s uses line net %s" % (inst.name, net))

    def net(self, port, prefix="sup"):
        return "%s_%s" % (prefix, self.ports[port])

    def lines(self, prefix="sup"):
        vcdl_ports = set(("vbp", "vbn_c", "vbn_f", "vcasc", "vdd_quiet", "vdd"))

        def rename(net):
            if net == "vss":
                return "0"
            return net if net in vcdl_ports else "%s_%s" % (prefix, net)

        out = ["x%s_%s %s %s" % (prefix, inst.name, " ".join(rename(n) for n in inst.nodes), inst.ref)
               for inst in self.instances]
        out += ["c%s_%s %s 0 %s" % (prefix, inst.name, rename(inst.nodes[0]), inst.params["value"])
                for inst in self.wires]
        return out

    def device_paths(self, lib, prefix="sup"):
        paths = []
        for inst in self.instances:
            nodes = ["0" if n == "vss" else n for n in inst.nodes]
            paths += [d.path for d in lib.flatten(inst.ref, "x%s_%s" % (prefix, inst.name), nodes) if d.noise_port()]
        return paths


def line_fields(run, line, bias_lines, extra, step, stop, vectors, save="", data="line.dat"):
    vcdl = run.lib.get("vcdl")
    nets = {port: port for port in vcdl.ports}
    nets["vss"] = "0"
    vq = bias_lines["vdd_quiet"]
    return {"BIAS": "\n".join(bias_lines["lines"]), "VQ": "%.6f" % vq, "HIGH": "%.4gn" % (PERIOD / 2 * 1e9 - 0.1),
            "PERIOD": "%.4gn" % (PERIOD * 1e9), "DUT": instance_line(run.lib, "xline", "vcdl", nets),
            "LOADS": tap_loads(["p%d" % k for k in range(9)]), "KICKS": extra, "SAVE": save,
            "STEP": step, "STOP": "%.4gn" % (stop * 1e9), "VECTORS": " ".join(vectors), "DATA": data}


HELD = ("vbp", "vbn_c", "vbn_f", "vcasc", "vdd_quiet")
STEP_SIZE = {"vbp": 5e-3, "vbn_c": 2e-3}


def held_sources(ip, steps=()):
    """Bias sources at the operating point; steps are (line, time) with the line raised by STEP_SIZE."""
    lines = []
    for name in HELD:
        value = ip[name]
        times = [time for line, time in steps if line == name]
        if times:
            t = times[0]
            lines.append("vhold_%s %s 0 pwl(0 %.6f %.6e %.6f %.6e %.6f)"
                         % (name, name, value, t, value, t + 100e-12, value + STEP_SIZE[name]))
        else:
            lines.append("vhold_%s %s 0 %.6f" % (name, name, value))
    return {"lines": lines, "vdd_quiet": ip["vdd_quiet"]}


def tap_edges(data, vdd, cycles, start=3 * PERIOD + 1e-9):
    """Rising crossing of each tap for each edge index, edges numbered by the input pulse that launched them."""
    time = data["time"]
    after = start
    edges = {}
    for k in range(9):
        table, phase = edge_table(time, data["v(p%d)" % k], vdd / 2, after, cycles)
        edges[k] = table
        after = cycles[0] * PERIOD + phase
    return edges


def line_prerun(run, ip, line):
    """Clean edges, the drive for the buffer deck, steering of the P0 cell, and the bias-line steps."""
    steps = (("vbp", 4 * PERIOD + 3e-9), ("vbn_c", 6 * PERIOD + 3e-9))
    measured = {"vbp": 5, "vbn_c": 7}
    stop = 9 * PERIOD + 3e-9
    n0 = [line.flat(net) for net in line.node[0]]
    n4 = [line.flat(net) for net in line.node[4]]
    vectors = ["v(p%d)" % k for k in range(9)] + ["v(%s)" % n for n in n0 + n4]
    currents = [line.pair_current("out_p"), line.pair_current("out_n")]
    # The bias steps move P8 by 30 to 110 ps, and at a 50 ps step the sensitivity to vbn_c came out 9 %
    # low at P8 (doc/notes/noise-prerun-step.md), so the pre-run also takes T/200.
    fields = line_fields(run, line, held_sources(ip, steps), "", FINE_STEP, stop, vectors + currents,
                         "save all " + " ".join(currents), "line_prerun.dat")
    deck = run.deck("line.sp", "line_prerun", fields)
    data = read_columns(run.spice(deck, ["line_prerun.dat"])[0])
    for name in vectors + currents:
        if name not in data:
            raise BenchError("line pre-run wrote no %s" % name)
    edges = tap_edges(data, run.vdd, [3, 5, 7])
    if 3 not in edges[0] or 3 not in edges[8]:
        raise BenchError("line pre-run: no clean edge 3 at P0 and P8")
    delay = edges[8][3] - edges[0][3]
    run.note("line pre-run: P0 to P8 %.4f ns against the period %.4f ns" % (delay * 1e9, PERIOD * 1e9))
    if abs(delay - PERIOD) > LOCK_TOLERANCE * PERIOD:
        return {"delay": delay}
    for k in range(9):
        for e in (3, 5, 7):
            if e not in edges[k]:
                raise BenchError("line pre-run: no edge %d at P%d" % (e, k))
    sensitivity = {}
    previous = 3
    for name in ("vbp", "vbn_c"):
        e = measured[name]
        shift = [(edges[k][e] - edges[k][previous] - (e - previous) * PERIOD) / STEP_SIZE[name] for k in range(9)]
        sensitivity[name] = shift
        previous = e
        run.note("line sensitivity to %s: P0 %.1f ps/mV, P8 %.1f ps/mV"
                 % (name, shift[0] * 1e12 * 1e-3, shift[8] * 1e12 * 1e-3))
    time = data["time"]
    diff0 = data["v(%s)" % n0[0]] - data["v(%s)" % n0[1]]
    n0_cross, phase0 = edge_table(time, diff0, 0.0, 3 * PERIOD + 1e-9, [3])
    window = (time >= n0_cross[3] - PERIOD / 2) & (time <= n0_cross[3] + PERIOD / 2)
    ip_side = data[currents[0]][window]
    in_side = data[currents[1]][window]
    total = ip_side + in_side
    if np.min(np.abs(total)) <= 0:
        raise BenchError("P0 cell pair carries no current")
    steering = {"phase": time[window] - n0_cross[3], "share": (ip_side - in_side) / total}
    drive_window = (time >= 3 * PERIOD) & (time <= 4 * PERIOD)
    drive = {"time": time[drive_window] - 3 * PERIOD,
             "p": data["v(%s)" % n4[0]][drive_window], "n": data["v(%s)" % n4[1]][drive_window],
             "cross": edges[4][3] - 3 * PERIOD}
    return {"phase0": phase0, "sensitivity": sensitivity, "steering": steering, "drive": drive, "delay": delay,
            "p8_phase": edges[8][3] - 3 * PERIOD}


KICK_OFFSETS = (-5.6, -4.0, -2.6, -1.6, -0.9, -0.4, 0.1, 1.2)
KICK_CHARGE = 0.5e-15
KICK_SPACING = 2


def line_kicks(run, ip, line, pre):
    """Impulse sensitivity of every tap to charge at node P0, over the kicked period and the next."""
    cell = PERIOD / 8
    first = 4
    kicks = []
    for index, offset in enumerate(KICK_OFFSETS):
        cycle = first + KICK_SPACING * index
        kicks.append((cycle, cycle * PERIOD + pre["phase0"] + offset * cell, offset * cell))
    end = kicks[-1][0] + KICK_SPACING
    # The kicks move P8 by tens of ps at most, so the run stops 0.5 ns after the pre-run's edge.
    stop = end * PERIOD + pre["p8_phase"] + 0.5e-9
    n0 = [line.flat(net) for net in line.node[0]]
    source = pwl_kicks("ikick", n0[0], n0[1], [(time, KICK_CHARGE) for _, time, _ in kicks])
    vectors = ["v(p%d)" % k for k in range(9)] + ["v(%s)" % n for n in n0]
    fields = line_fields(run, line, held_sources(ip), source, FINE_STEP, stop, vectors, data="line_kicks.dat")
    deck = run.deck("line.sp", "line_kicks", fields)
    data = read_columns(run.spice(deck, ["line_kicks.dat"])[0])
    cycles = list(range(3, end + 1))
    edges = tap_edges(data, run.vdd, cycles)
    diff0 = data["v(%s)" % n0[0]] - data["v(%s)" % n0[1]]
    n0_edges, _ = edge_table(data["time"], diff0, 0.0, 3 * PERIOD + 1e-9, cycles)

    def clean_line(table, name):
        if 3 not in table or end not in table:
            raise BenchError("line kicks: no clean edge 3 or %d at %s" % (end, name))
        slope = (table[end] - table[3]) / (end - 3)
        return lambda e: table[3] + slope * (e - 3)

    n0_clean = clean_line(n0_edges, "node P0")
    base = [clean_line(edges[k], "P%d" % k) for k in range(9)]
    samples = {m: [] for m in range(9)}
    offsets = []
    for cycle, time, offset in kicks:
        for lag in range(KICK_SPACING):
            e = cycle + lag
            u = n0_clean(e) - time
            for m in range(9):
                if e not in edges[m]:
                    raise BenchError("line kicks: no edge %d at P%d" % (e, m))
                samples[m].append((u, (edges[m][e] - base[m](e)) / KICK_CHARGE))
            offsets.append(offset)
    kernels = {}
    for m in range(9):
        u = np.array([s[0] for s in samples[m]])
        h = np.array([s[1] for s in samples[m]])
        kernels[m] = (u, h)
    u8, h8 = kernels[8]
    kernels[9] = (u8, 2 * h8 - kernels[7][1])
    drift = (edges[8][end] - edges[8][3]) - (end - 3) * PERIOD
    run.note("line kicks: %d kicks of %.2f fC, P8 drift %.3f ps over the run, peak P8 response %.1f ps/fC"
             % (len(kicks), KICK_CHARGE * 1e15, drift * 1e12, np.max(np.abs(kernels[8][1])) * 1e-3))
    steering = pre["steering"]
    phase = (np.array(offsets) + PERIOD / 2) % PERIOD - PERIOD / 2
    share = np.interp(phase, steering["phase"], steering["share"])
    return kernels, share


def norton(plot, devices):
    """Noise current, A^2/Hz, into the analysis port from the given devices, and its flicker part."""
    freq = plot["frequency"]
    gain = plot["onoise_spectrum"] / plot["inoise_spectrum"]
    if np.any(~np.isfinite(gain)) or np.any(gain <= 0):
        raise BenchError("noise analysis with a zero or undefined transfer")
    parts = device_noise(plot)
    total = np.zeros_like(freq)
    flicker = np.zeros_like(freq)
    for path in devices:
        if path not in parts:
            raise BenchError("no noise entry for %s" % path)
        total += parts[path][0]
        flicker += parts[path][1]
    return psd.Spectrum(freq, total / gain ** 2), psd.Spectrum(freq, flicker / gain ** 2)


def line_cell_noise(run, ip, line):
    """Norton noise of one cell at its crossing: differential into its outputs, and into its tail."""
    lib = run.lib
    cell = lib.get("delay_cell")
    bias = {net: net for net in ("vbp", "vbn_c", "vbn_f", "vcasc", "vdd")}
    bias["vss"] = "0"

    def cell_nets(pin, pout):
        return dict(bias, in_p=pin + "_p", in_n=pin + "_n", out_p=pout + "_p", out_n=pout + "_n")

    def cell_line(name, pin, pout):
        return instance_line(lib, name, "delay_cell", cell_nets(pin, pout))

    support = BufferSupport(lib)

    def buffer_line(name, pin, out):
        nets = {"in_p": pin + "_p", "in_n": pin + "_n", "out": out, "vdd_quiet": "vdd_quiet", "vdd": "vdd",
                "vss": "0"}
        nets.update({port: support.net(port) for port in support.ports})
        return instance_line(lib, name, "outbuf", nets)

    lines = [cell_line("xdrive", "a", "b"), cell_line("xdut", "b", "c"), cell_line("xnext", "c", "d"),
             buffer_line("xbufb", "b", "ob"), buffer_line("xbufc", "c", "oc")] + support.lines()
    wires = [inst for inst in lib.get("vcdl").instances if inst.ref == "passive_c"]
    node_wire = {}
    for inst in wires:
        node_wire.setdefault(inst.nodes[0], inst.params["value"])
    load = node_wire.get(line.node[4][0], "0")
    for net in ("b_p", "b_n", "c_p", "c_n", "d_p", "d_n"):
        lines.append("cw_%s %s 0 %s" % (net, net, load))
    lines.append(tap_loads(["ob", "oc"]))
    fields = {"BIAS": "\n".join(held_sources(ip)["lines"]), "VCM": "%.6f" % (run.vdd - 0.2),
              "CELLS": "\n".join(lines), "TAIL": "xdut." + line.tail, "SWEEP": NOISE_SWEEP}
    deck = run.deck("cell.sp", "cell", fields)
    diff_path, tail_path = run.spice(deck, ["cell_diff.raw", "cell_tail.raw"])
    dut = cell_nets("b", "c")
    devices = lib.flatten("delay_cell", "xdut", [dut[port] for port in cell.ports])
    outputs = {"c_p", "c_n"}
    at_output = [d.path for d in devices if d.noise_port() and set(d.noise_port()) & outputs]
    elsewhere = [d.path for d in devices if d.noise_port() and not set(d.noise_port()) & outputs]
    diff = norton(read_raw_ascii(diff_path)[0], at_output)
    tail = norton(read_raw_ascii(tail_path)[0], elsewhere)
    run.note("cell noise: differential %.3g A^2/Hz at 1 GHz (flicker %.3g at 1 MHz), tail %.3g A^2/Hz at 1 GHz"
             % (diff[0](1e9)[0], diff[1](1e6)[0], tail[0](1e9)[0]))
    return diff[0], tail[0]


# buffer blocks

QUIET_STEP = 10e-3
SHARED_DC_STEP = 1e-6
BLOCK_PHASES = (-2.0, -0.8, 0.0, 0.6)
SLOW_DC_STEP = 5e-3
SLOW_SWING_MAX = 0.1
KICK_SWING = 0.01


class BlockSpec:
    """A buffer block as the IP drives it: port nets ('#' stands for the copy), load, input, measured edge.

    Every copy sees the same input; copy 0 is never kicked and is the time reference of the others,
    which cancels most of the simulator's own edge error.
    """

    def __init__(self, name, ref, nets, load, output, level, step, inputs, prelude=(), support=None):
        self.support = support
        self.prelude = list(prelude)
        self.prelude_outputs = [line.split("> ")[1] for line in self.prelude if "> " in line]
        self.name = name
        self.ref = ref
        self.nets = nets
        self.load = load
        self.output = output
        self.level = level
        self.step = step
        self.inputs = inputs

    def copy_nets(self, lib, copy, quiet="vdd_quiet", prefix="sup"):
        nets = {}
        shared = self.support.ports if self.support else {}
        for port in lib.get(self.ref).ports:
            if port in shared:
                nets[port] = self.support.net(port, prefix)
                continue
            if port not in self.nets:
                raise BenchError("%s has a port %s that the noise bench does not drive" % (self.ref, port))
            net = self.nets[port]
            nets[port] = quiet if net == "vdd_quiet" else net.replace("#", str(copy))
        return nets

    def shared_lines(self, prefix="sup"):
        return self.support.lines(prefix) if self.support else []

    def instance(self, copy):
        return "xc%d" % copy

    def place(self, name, copy):
        """A node of copy 0 (internal 'xc0.x' or per-copy port net 'out0') moved to another copy."""
        prefix = "xc0."
        if name.startswith(prefix):
            return "xc%d.%s" % (copy, name[len(prefix):])
        for template in self.nets.values():
            if "#" in template and template.replace("#", "0") == name:
                return template.replace("#", str(copy))
        raise BenchError("%s: node %s is not a node of one copy" % (self.name, name))

    def edge(self, data, copy):
        names = ["v(%s)" % n for n in self.output(copy)]
        for name in names:
            if name not in data:
                raise BenchError("%s: no %s in the data" % (self.name, name))
        return data[names[0]] if len(names) == 1 else data[names[0]] - data[names[1]]


def supply_lines(ip):
    lines = ["vhold_quiet vdd_quiet 0 %.6f" % ip["vdd_quiet"],
             "vhold_offset vq_offset 0 %.6f" % (ip["vdd_quiet"] + QUIET_STEP)]
    for name in ("vbp", "vbn_c", "vbn_f", "vcasc"):
        lines.append("vhold_%s %s 0 %.6f" % (name, name, ip[name]))
    return "\n".join(lines)


def own_nodes(spec):
    """Nets of copy 0 that belong to it alone: internal nets and '#' port nets."""
    mine = {template.replace("#", "0") for template in spec.nets.values() if "#" in template}
    return lambda net: net.startswith("xc0.") or net in mine


def block_measure(run, spec, ip):
    """Device noise at each noise port of copy 0 (DC, input at its crossing level) and a clean transient."""
    lib = run.lib
    nets0 = spec.copy_nets(lib, 0)
    sub = lib.get(spec.ref)
    devices = lib.flatten(spec.ref, spec.instance(0), [nets0[p] for p in sub.ports])
    mine = own_nodes(spec)
    ports = []
    owner = {}
    for device in devices:
        ends = device.noise_port()
        if ends is None:
            continue
        key = tuple(n for n in ends if mine(n))
        if not key:
            continue
        if key not in ports:
            ports.append(key)
        owner.setdefault(key, []).append(device)
    sources = []
    control = list(spec.prelude)
    for index, key in enumerate(ports):
        if len(key) == 1:
            sources.append("itest%d 0 %s dc 0 ac 1" % (index, key[0]))
            output = "v(%s)" % key[0]
        else:
            sources.append("itest%d %s %s dc 0 ac 1" % (index, key[1], key[0]))
            output = "v(%s,%s)" % key
        control += ["noise %s itest%d %s" % (output, index, NOISE_SWEEP),
                    "setplot noise%d" % (2 * index + 1), "write %s_port%d.raw" % (spec.name, index)]
    shared = spec.support.ports if spec.support else {}
    for index, port in enumerate(shared):
        net = spec.support.net(port)
        sources.append("ishared%d 0 %s dc 0 ac 1" % (index, net))
        control += ["noise v(%s) ishared%d %s" % (net, index, NOISE_SWEEP),
                    "setplot noise%d" % (2 * (len(ports) + index) + 1), "write %s_shared%d.raw" % (spec.name, index)]
    nodes = sorted({net for key in ports for net in key})
    lines = [instance_line(lib, spec.instance(0), spec.ref, nets0)] + spec.load(0) + spec.shared_lines()
    stop = 5 * PERIOD
    vectors = ["v(%s)" % n for n in nodes + list(spec.output(0))]
    control += ["tran %s %.4gn 0 %s" % (spec.step, stop * 1e9, spec.step),
                "wrdata %s_clean.dat %s" % (spec.name, " ".join(vectors))]
    fields = {"SUPPLIES": supply_lines(ip), "INPUT": spec.inputs, "COPIES": "\n".join(lines),
              "KICKS": "\n".join(sources), "CONTROL": "\n".join(control)}
    deck = run.deck("block.sp", spec.name + "_noise", fields)
    outputs = ["%s_port%d.raw" % (spec.name, i) for i in range(len(ports))] + [spec.name + "_clean.dat"]
    outputs += ["%s_shared%d.raw" % (spec.name, i) for i in range(len(shared))] + spec.prelude_outputs
    paths = run.spice(deck, outputs)
    noise = {}
    impedance = {}
    for key, path in zip(ports, paths[:len(ports)]):
        plot = read_raw_ascii(path)[0]
        gain = plot["onoise_spectrum"] / plot["inoise_spectrum"]
        if np.any(~np.isfinite(gain)) or np.any(gain <= 0):
            raise BenchError("%s: noise port %s has no finite transfer" % (spec.name, key))
        parts = device_noise(plot)
        freq = plot["frequency"]
        impedance[key] = (freq, gain)
        for device in owner[key]:
            if device.path not in parts:
                raise BenchError("%s: no noise entry for %s" % (spec.name, device.path))
            noise[device.path] = (key, psd.Spectrum(freq, parts[device.path][0] / gain ** 2))
    shared_noise = {}
    for index, port in enumerate(shared):
        plot = read_raw_ascii(paths[len(ports) + 1 + index])[0]
        parts = device_noise(plot)
        total = np.zeros_like(plot["frequency"])
        for path in spec.support.device_paths(lib):
            if path not in parts:
                raise BenchError("%s: no noise entry for %s" % (spec.name, path))
            total += parts[path][0]
        shared_noise[port] = psd.Spectrum(plot["frequency"], total)
    return {"noise": noise, "impedance": impedance, "clean": read_columns(paths[len(ports)]), "nodes": nodes,
            "shared": shared_noise}


def node_window(clean, node, out_edge):
    """Crossing time and transition time of a node in the half period before the output edge."""
    time = clean["time"]
    value = clean["v(%s)" % node]
    keep = time > PERIOD
    low, high = value[keep].min(), value[keep].max()
    if high - low < 0.03:
        return None, high - low
    mid = (low + high) / 2
    both = np.concatenate([crossings(time, value, mid, True), crossings(time, value, mid, False)])
    before = both[(both <= out_edge + 20e-12) & (both > out_edge - PERIOD / 2)]
    if not len(before):
        return None, high - low
    t_cross = before.max()
    slope = np.abs(np.gradient(value, time))[np.argmin(np.abs(time - t_cross))]
    transition = min((high - low) / max(slope, 1e3), PERIOD / 8)
    return (t_cross, max(transition, 10e-12)), high - low


def block_kicks(run, spec, ip, measured):
    """Node sensitivities from kicks in parallel copies, the vdd_quiet sensitivity, and slow-node sensitivities."""
    lib = run.lib
    clean = measured["clean"]
    out = crossings(clean["time"], spec.edge(clean, 0), spec.level)
    if not np.any(out > 3 * PERIOD):
        raise BenchError("%s: the clean run has no output edge after three periods" % spec.name)
    out_edge = out[out > 3 * PERIOD][0]
    out_phase = out_edge - 3 * PERIOD
    plan = []
    slow = []
    for node in measured["nodes"]:
        key = (node,)
        freq, gain = measured["impedance"].get(key, (None, None))
        window, swing = node_window(clean, node, out_edge)
        # A node whose impedance at the DC trip point rolls off early is taken quasi-statically, unless it
        # switches in the clean run. The reference buffer's inner inverter sits near its own trip point in
        # the DC solution, and a DC step then barely moves the switching node.
        if gain is not None and swing < SLOW_SWING_MAX:
            below = gain < gain[0] / np.sqrt(2)
            corner = freq[np.argmax(below)] if np.any(below) else freq[-1]
            if corner < F_REF / 4:
                slow.append((node, gain[0]))
                continue
        if window is None:
            centre, width = out_edge - PERIOD / 16, PERIOD / 16
        else:
            centre, width = window
        if gain is not None:
            capacitance = 1 / (2 * np.pi * freq[-1] * gain[-1])
        else:
            capacitance = 10e-15
        charge = KICK_SWING * max(swing, 0.05) * capacitance
        for phase in BLOCK_PHASES:
            plan.append((node, centre + phase * width - out_edge, charge))
    copies = max(1, min(10, int(np.ceil(len(plan) / 5))))
    rounds = int(np.ceil(len(plan) / copies))
    first = 1
    schedule = []
    for index, (node, offset, charge) in enumerate(plan):
        schedule.append((1 + index % copies, node, first + index // copies, offset, charge))
    quiet_copy = copies + 1
    slow_copy = {node: quiet_copy + 1 + i for i, (node, _) in enumerate(slow)}
    shared = list(spec.support.ports) if spec.support else []
    shared_copy = {port: quiet_copy + len(slow) + 1 + i for i, port in enumerate(shared)}
    last_copy = quiet_copy + len(slow) + len(shared)
    lines = spec.shared_lines()
    sources = []
    for copy in range(last_copy + 1):
        prefix = "sup"
        for port, number in shared_copy.items():
            if number == copy:
                prefix = "sup%d" % copy
                lines += spec.shared_lines(prefix)
                net = spec.support.net(port, prefix)
                sources.append("ishift%d 0 %s dc %.6e" % (copy, net, SHARED_DC_STEP))
        nets = spec.copy_nets(lib, copy, "vq_offset" if copy == quiet_copy else "vdd_quiet", prefix)
        lines.append(instance_line(lib, spec.instance(copy), spec.ref, nets))
        lines += spec.load(copy)
    grouped = {}
    for copy, node, cycle, offset, charge in schedule:
        grouped.setdefault((copy, node), []).append((cycle * PERIOD + out_phase + offset, charge))
    for index, ((copy, node), times) in enumerate(sorted(grouped.items())):
        sources.append(pwl_kicks("ikick%d" % index, spec.place(node, copy), "0", times))
    for node, resistance in slow:
        copy = slow_copy[node]
        sources.append("istep%d 0 %s dc %.6e" % (copy, spec.place(node, copy), SLOW_DC_STEP / resistance))
    last = first + rounds
    stop = last * PERIOD + out_phase + 0.5e-9
    vectors = ["v(%s)" % n for copy in range(last_copy + 1) for n in spec.output(copy)]
    for node, _ in slow:
        vectors += ["v(%s)" % node, "v(%s)" % spec.place(node, slow_copy[node])]
    for port, copy in shared_copy.items():
        vectors += ["v(%s)" % spec.support.net(port), "v(%s)" % spec.support.net(port, "sup%d" % copy)]
    control = ["tran %s %.4gn 0 %s" % (spec.step, stop * 1e9, spec.step),
               "wrdata %s_kicks.dat %s" % (spec.name, " ".join(vectors))]
    fields = {"SUPPLIES": supply_lines(ip), "INPUT": spec.inputs, "COPIES": "\n".join(lines),
              "KICKS": "\n".join(sources), "CONTROL": "\n".join(control)}
    deck = run.deck("block.sp", spec.name + "_kicks", fields)
    data = read_columns(run.spice(deck, [spec.name + "_kicks.dat"])[0])
    cycles = list(range(first, last + 1))
    tables = {}

    def edge_of(copy, cycle):
        if copy not in tables:
            tables[copy], _ = edge_table(data["time"], spec.edge(data, copy), spec.level,
                                         first * PERIOD, cycles)
        if cycle not in tables[copy]:
            raise BenchError("%s kicks: no edge in cycle %d of copy %d" % (spec.name, cycle, copy))
        return tables[copy][cycle]

    samples = {}
    for copy, node, cycle, offset, charge in schedule:
        delta = edge_of(copy, cycle) - edge_of(0, cycle)
        samples.setdefault(node, []).append((-offset, delta / charge))
    kernels = {node: psd.Kernel([s[0] for s in values], [s[1] for s in values])
               for node, values in samples.items()}
    settled = cycles[1:]
    quiet = np.median([edge_of(quiet_copy, c) - edge_of(0, c) for c in settled]) / QUIET_STEP
    slow_sense = {}
    late = data["time"] > (first + 1) * PERIOD
    for node, _ in slow:
        copy = slow_copy[node]
        shift = np.median([edge_of(copy, c) - edge_of(0, c) for c in settled])
        moved = np.mean(data["v(%s)" % spec.place(node, copy)][late] - data["v(%s)" % node][late])
        if abs(moved) < SLOW_DC_STEP / 20:
            raise BenchError("%s: the DC step on %s moved it by only %.3g V" % (spec.name, node, moved))
        slow_sense[node] = shift / moved
    shared_sense = {}
    for port, copy in shared_copy.items():
        shift = np.median([edge_of(copy, c) - edge_of(0, c) for c in settled])
        moved = np.mean(data["v(%s)" % spec.support.net(port, "sup%d" % copy)][late]
                        - data["v(%s)" % spec.support.net(port)][late])
        if abs(moved) < 1e-4:
            raise BenchError("%s: the DC step on the shared %s moved it by only %.3g V" % (spec.name, port, moved))
        shared_sense[port] = shift / moved
    run.note("%s: %d kicks on %d nodes in %d copies over %d cycles; slow nodes %s; vdd_quiet %.3f ps/mV"
             % (spec.name, len(plan), len(samples), copies, rounds, ", ".join(n for n, _ in slow) or "none",
                quiet * 1e9))
    return kernels, quiet, slow_sense, shared_sense


def block_psd(measured, kernels, slow_sense, shared_sense, freq):
    """Timing PSD of the block's own devices: kicked nodes through their kernels, slow nodes quasi-statically.

    A device's noise current flows between two nodes, so its kernel is the difference of theirs;
    transforms are linear, so the difference is taken on the transforms.
    """
    total = np.zeros(len(freq))
    grid = psd.alias_grid(freq, F_REF, psd.harmonics_for(list(kernels.values()), F_REF)) if kernels else None
    transforms = {node: kernel.transform(grid.ravel()).reshape(grid.shape) for node, kernel in kernels.items()}
    for path, (key, spectrum) in measured["noise"].items():
        fast = [node for node in key if node in kernels]
        if fast:
            transfer = transforms[fast[0]] - (transforms[fast[1]] if len(fast) == 2 else 0)
            total += psd.fold(transfer, spectrum, grid)
        for node in key:
            if node in slow_sense:
                zfreq, gain = measured["impedance"][(node,)]
                voltage = psd.Spectrum(zfreq, spectrum(zfreq) * gain ** 2)
                total += psd.window_psd(voltage.scaled(slow_sense[node] ** 2), F_REF, freq, 1, 0.0)
    for port, sense in shared_sense.items():
        total += psd.window_psd(measured["shared"][port].scaled(sense ** 2), F_REF, freq, 1, 0.0)
    return total


def simplify(time, values, tolerance):
    """Indices of a polyline that stays within tolerance of every curve in values (Douglas-Peucker)."""
    keep = {0, len(time) - 1}
    stack = [(0, len(time) - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        worst, index = 0.0, None
        for value in values:
            line = value[a] + (value[b] - value[a]) * (time[a + 1:b] - time[a]) / (time[b] - time[a])
            error = np.abs(value[a + 1:b] - line)
            if error.max() > worst:
                worst, index = error.max(), a + 1 + int(np.argmax(error))
        if worst > tolerance:
            keep.add(index)
            stack += [(a, index), (index, b)]
    return np.array(sorted(keep))


def pwl_periodic(name, net, time, value, dc):
    points = " ".join("%.6e %.6f" % (t, v) for t, v in zip(time, value))
    return "%s %s 0 dc %.6f pwl(%s) r=0" % (name, net, dc, points)


def outbuf_spec(run, pre):
    """Nine identical buffers read the line, so one copy driven by the recorded node waveform stands for each."""
    drive = pre["drive"]
    grid = np.arange(0, PERIOD, 20e-12)
    p = np.interp(grid, drive["time"], drive["p"])
    n = np.interp(grid, drive["time"], drive["n"])
    grid = np.append(grid, PERIOD)
    p = np.append(p, p[0])
    n = np.append(n, n[0])
    diff = p - n
    up = np.where((diff[:-1] < 0) & (diff[1:] >= 0))[0]
    if not len(up):
        raise BenchError("the recorded line node never crosses")
    level = float(p[up[0]])
    # Every PWL point is a breakpoint that restarts the step control, so the waveform keeps only
    # the points it needs to stay within 1 mV.
    keep = simplify(grid, [p, n], 1e-3)
    inputs = "\n".join([pwl_periodic("vin_p", "inp", grid[keep], p[keep], level),
                        pwl_periodic("vin_n", "inn", grid[keep], n[keep], level)])
    nets = {"in_p": "inp", "in_n": "inn", "out": "out#", "vdd_quiet": "vdd_quiet", "vdd": "vdd", "vss": "0"}

    def load(copy):
        return ["xadc%d out%d 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9" % (copy, copy),
                "xgate%d out%d 0 0 vdd vdd gate%d sky130_fd_sc_hd__inv_1" % (copy, copy, copy)]

    return BlockSpec("outbuf", "outbuf", nets, load, lambda c: ["out%d" % c], run.vdd / 2, FINE_STEP, inputs,
                     support=BufferSupport(run.lib))


def refbuf_spec(run, line):
    """The reference buffer on its 100 Ohm source, each copy loaded by a conditioning cell and the cell after it."""
    lib = run.lib
    bridl = lib.get("bridl")
    wire = {inst.nodes[0]: inst.params["value"] for inst in bridl.instances if inst.ref == "passive_c"}
    vcdl_wire = {inst.nodes[0]: inst.params["value"] for inst in lib.get("vcdl").instances if inst.ref == "passive_c"}
    cond = [cell for cell in lib.instances_of("delay_cell", "vcdl")
            if lib.connection(cell, "in_p") == "ref_p"]
    if len(cond) != 1:
        raise BenchError("analog/vcdl.spice: no single cell on ref_p")
    cond_out = lib.connection(cond[0], "out_p")
    bias = {net: net for net in ("vbp", "vbn_c", "vbn_f", "vcasc", "vdd")}
    bias["vss"] = "0"
    inputs = "vsrc rsrc 0 dc %.4f pulse(0 {vdd} 1n 100p 100p %.4gn %.4gn)" % (run.vdd / 2, PERIOD / 2 * 1e9 - 0.1,
                                                                               PERIOD * 1e9)
    # The noise is taken where the outputs cross, so the DC input is moved to that level first.
    prelude = ["dc vsrc %.4f %.4f 5m" % (0.25 * run.vdd, 0.65 * run.vdd), "meas dc trip when v(rp0)=v(rn0)",
               "print trip > refbuf_trip.txt",
               "alter vsrc dc = $&trip"]
    nets = {"ref_in": "rin#", "ref_p": "rp#", "ref_n": "rn#", "vdd_quiet": "vdd_quiet", "vss": "0"}

    def load(copy):
        c = str(copy)
        first = dict(bias, in_p="rp" + c, in_n="rn" + c, out_p="cp" + c, out_n="cn" + c)
        second = dict(bias, in_p="cp" + c, in_n="cn" + c, out_p="dp" + c, out_n="dn" + c)
        return ["rsrc%s rsrc rin%s 100" % (c, c),
                "cw_rin%s rin%s 0 %s" % (c, c, wire.get("ref_in", "0")),
                "cw_rp%s rp%s 0 %s" % (c, c, wire.get("ref_p", "0")),
                "cw_rn%s rn%s 0 %s" % (c, c, wire.get("ref_n", "0")),
                instance_line(lib, "xcond" + c, "delay_cell", first),
                instance_line(lib, "xnext" + c, "delay_cell", second),
                "cw_cp%s cp%s 0 %s" % (c, c, vcdl_wire.get(cond_out, "0")),
                "cw_cn%s cn%s 0 %s" % (c, c, vcdl_wire.get(cond_out, "0")),
                "cw_dp%s dp%s 0 %s" % (c, c, vcdl_wire.get(cond_out, "0")),
                "cw_dn%s dn%s 0 %s" % (c, c, vcdl_wire.get(cond_out, "0"))]

    return BlockSpec("refbuf", "refbuf", nets, load, lambda c: ["rp%d" % c, "rn%d" % c], 0.0, "10p", inputs,
                     prelude)


# pump

def pump_noise(run, ip, vctrl):
    """Noise current of the pump into vctrl with both switches on, split into white and flicker parts."""
    lib = run.lib
    pumps = lib.instances_of("cp", "bridl")
    if len(pumps) != 1:
        raise BenchError("analog/bridl.spice must hold one cp")
    pump = pumps[0]
    nets = ["0" if net == "vss" else net for net in pump.nodes]
    needed = {"up", "upb", "dn", "dnb", "vbn_c", "vbn_f", "vcasc", "vctrl", "vdd"}
    if not needed <= set(nets):
        raise BenchError("the cp of analog/bridl.spice is not on nets %s" % ", ".join(sorted(needed - set(nets))))
    rest = [net for net in nets if net not in needed and net != "0"]
    if rest != ["i_cp"]:
        raise BenchError("the cp of analog/bridl.spice has nets %s beyond its pulses, bias lines and i_cp" % rest)
    line = "xcp %s cp" % " ".join(nets)
    fields = {"SUPPLIES": supply_lines(ip), "ICP": "i_cp", "VICP": "%.6f" % ip["i_cp"],
              "VQ": "%.6f" % ip["vdd_quiet"], "PUMP": line, "VCTRL": "%.6f" % vctrl, "SWEEP": NOISE_SWEEP}
    deck = run.deck("pump.sp", "pump", fields)
    plot = read_raw_ascii(run.spice(deck, ["pump.raw"])[0])[0]
    devices = [d.path for d in lib.flatten("cp", "xcp", nets) if d.noise_port()]
    total, flicker = norton(plot, devices)
    white = psd.Spectrum(total.freq, np.maximum(total.psd - flicker.psd, 0.0))
    run.note("pump: %.3g A^2/Hz white, %.3g A^2/Hz flicker at 1 MHz, both switches on"
             % (white(1e6)[0], flicker(1e6)[0]))
    return white, flicker


# bias lines

BIAS_GROUPS = {"bias": "bias", "coarse_dac": "bias", "vreg": "vreg", "replica": "replica", "loopfilter": "v2i"}


def tail_gains(run):
    """Print lines for gm and gds of the tail devices of one line cell, gated by vbn_c, vbn_f and vcasc."""
    cell = run.lib.get("delay_cell")
    line = LineMap(run.lib)
    chosen = line.driver.get(line.node[4][0])
    if chosen is None:
        raise BenchError("no delay_cell drives node P4 in analog/vcdl.spice")
    found = {}
    for inst in cell.instances:
        if inst.ref.startswith("sky130_fd_pr__nfet") and inst.nodes[1] in ("vbn_c", "vbn_f", "vcasc"):
            found.setdefault(inst.nodes[1], []).append(inst)
    if sorted(found) != ["vbn_c", "vbn_f", "vcasc"]:
        raise BenchError("delay_cell: no tail devices gated by each of vbn_c, vbn_f and vcasc")
    names = {}
    for gate, insts in found.items():
        names[gate] = ["@m.xline.%s.%s.m%s" % (chosen.name, inst.name, inst.ref) for inst in insts]
    return names


def bias_noise(run, fields, nodesets, sense, quiet_sense, freq):
    """Delay noise of the bias lines: each block's noise on the lines, weighted by the line's delay sensitivity."""
    s8 = sense["p8"]
    s0 = sense["p0"]

    def proxy(weights):
        return "1e9*(%s)" % " + ".join("%.6e*v(%s)" % (w, name) for name, w in weights.items())

    extra = "bproxy8 proxy8 0 v = %s\nbproxy0 proxy0 0 v = %s" % (proxy(s8), proxy(s0))
    # every noise analysis solves its own operating point from the nodesets
    control = []
    for index, output in enumerate(("v(proxy8)", "v(proxy0)", "v(vdd_quiet)")):
        control += ["noise %s vhold %s" % (output, BIAS_SWEEP), "setplot noise%d" % (2 * index + 1),
                    "write ip_noise%d.raw" % index]
    deck = run.deck("ip.sp", "ip_noise", dict(fields, NODESETS=nodesets, EXTRA=extra, CONTROL="\n".join(control)))
    paths = run.spice(deck, ["ip_noise%d.raw" % i for i in range(3)])
    plots = [read_raw_ascii(path)[0] for path in paths]
    bridl = run.lib.get("bridl")
    group_of = {inst.name: BIAS_GROUPS[inst.ref] for inst in bridl.instances if inst.ref in BIAS_GROUPS}
    result = {}
    cell = PERIOD / 8
    for group in sorted(set(group_of.values())):
        spectra = []
        for plot, scale in zip(plots, (1e-18, 1e-18, 1.0)):
            parts = device_noise(plot)
            total = np.zeros_like(plot["frequency"])
            for path, (power, _) in parts.items():
                if group_of.get(path.split(".")[0]) == group:
                    total += power
            spectra.append(psd.Spectrum(plot["frequency"], total * scale))
        line8 = psd.window_psd(spectra[0], F_REF, freq, 10, cell)
        line0 = psd.window_psd(spectra[1], F_REF, freq, 2, cell)
        quiet = psd.window_psd(spectra[2], F_REF, freq, 1, 0.0)
        result[group] = (line8 + quiet_sense ** 2 * quiet, line0 + quiet_sense ** 2 * quiet)
    return result


# tables

def line_node_psd(kernels, share, diff, tail, freq):
    """Timing PSD of each line node m cells before the edge: differential noise, and tail noise steered by the pair."""
    result = {}
    for m, (u, h) in kernels.items():
        result[m] = (psd.sampled_psd(psd.Kernel(u, h), diff, F_REF, freq)
                     + psd.sampled_psd(psd.Kernel(u, 0.5 * share * h), tail, F_REF, freq))
    return result


SOURCES = (("cell", "error"), ("cell_p0", "tracking"), ("outbuf", "error"), ("outbuf_p0", "tracking"),
           ("refbuf", "pass"), ("replica", "error"), ("replica_p0", "tracking"), ("v2i", "error"),
           ("v2i_p0", "tracking"), ("bias", "error"), ("bias_p0", "tracking"), ("vreg", "error"),
           ("vreg_p0", "tracking"), ("pump", "vctrl"))


def append_tables(path, freq, tables):
    existing = read_params(path)
    if any(key.startswith("noise_") for key in existing):
        raise BenchError("%s already holds noise keys" % path)
    lines = ["# noise tables written by bash benches/noise/run.sh (an estimate from .noise and charge kicks)",
             "noise_freq_hz = " + " ".join("%.6g" % f for f in freq),
             "noise_sources = " + " ".join(name for name, _ in SOURCES)]
    for name, kind in SOURCES:
        values = tables[name]
        if len(values) != len(freq) or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BenchError("noise table of %s is not %d finite, non-negative values" % (name, len(freq)))
        lines.append("noise_%s_class = %s" % (name, kind))
        lines.append("noise_%s_psd = %s" % (name, " ".join("%.6g" % v for v in values)))
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: run.sh PARAMS_FILE")
    params_path = os.path.abspath(argv[1])
    run = Run(params_path)
    params = read_params(params_path)
    band = start_band(run.root, run.corner)
    vctrl = lock_vctrl(params, band, params_path)
    overlap = detector_overlap(params, params_path)
    run.note("corner %s, band %d, lock vctrl %.4f V, detector overlap %.1f ps"
             % (run.corner, band, vctrl, overlap * 1e12))
    freq = psd.output_grid()
    line = LineMap(run.lib)
    gains = tail_gains(run)
    ip, fields, nodesets = ip_operating_point(run, band, vctrl, gains)
    pre = line_prerun(run, ip, line)
    # Where the table's lock point misses this line, the lock point moves along the table's slope,
    # then along the slope of the two runs. The pre-run is clocked at a fixed period, where the delay
    # moves by (1 - period slope) of the table's change, as in the model's loop gain.
    tried = []
    while abs(pre["delay"] - PERIOD) > LOCK_TOLERANCE * PERIOD:
        tried.append((vctrl, pre["delay"]))
        if len(tried) > 2:
            raise BenchError("line delay %.3f ns at vctrl %.4f V after two corrections, more than %g %% off the "
                             "period" % (pre["delay"] * 1e9, vctrl, 100 * LOCK_TOLERANCE))
        if len(tried) == 1:
            slope = table_slope(params, band, vctrl) * (1 - params["line_delay_period_slope"][0])
        else:
            slope = (tried[1][1] - tried[0][1]) / (tried[1][0] - tried[0][0])
        vctrl -= (pre["delay"] - PERIOD) / slope
        run.note("lock vctrl moved to %.4f V" % vctrl)
        ip, fields, nodesets = ip_operating_point(run, band, vctrl, gains)
        pre = line_prerun(run, ip, line)
    # The line's kicks and cell noise run in a second thread beside the buffers, bias and pump, each deck
    # its own single-threaded ngspice with its own files, so the run takes the longer of the two chains.
    with ThreadPoolExecutor(max_workers=1) as pool:
        line_chain = pool.submit(lambda: (line_kicks(run, ip, line, pre), line_cell_noise(run, ip, line)))
        white, flicker, outbuf_psd, refbuf_psd, groups = block_chain(run, ip, line, pre, fields, nodesets,
                                                                   vctrl, freq)
        (kernels, share), (diff, tail) = line_chain.result()
    duty = overlap / PERIOD

    nodes = line_node_psd(kernels, share, diff, tail, freq)
    tables = {"cell": sum(nodes[m] for m in range(10)), "cell_p0": nodes[0] + nodes[1],
              "outbuf": outbuf_psd, "outbuf_p0": outbuf_psd, "refbuf": refbuf_psd,
              "pump": psd.switched_current_psd(white, flicker, duty, freq)}
    for group in ("replica", "v2i", "bias", "vreg"):
        tables[group], tables[group + "_p0"] = groups[group]
    for name, kind in SOURCES:
        if kind != "vctrl":
            run.note("%-10s %-8s open-loop rms %.3f ps (10 kHz to 125 MHz)"
                     % (name, kind, psd.rms(freq, tables[name], 1e4, 1.25e8) * 1e12))
    append_tables(params_path, freq, tables)
    run.note("appended the noise keys to %s" % params_path)


def block_chain(run, ip, line, pre, fields, nodesets, vctrl, freq):
    """Output and reference buffers, bias groups and pump: their PSDs and the pump's noise."""
    outbuf = outbuf_spec(run, pre)
    measured = block_measure(run, outbuf, ip)
    kick_kernels, quiet_outbuf, slow, shared = block_kicks(run, outbuf, ip, measured)
    outbuf_psd = block_psd(measured, kick_kernels, slow, shared, freq)

    refbuf = refbuf_spec(run, line)
    measured = block_measure(run, refbuf, ip)
    kick_kernels, quiet_refbuf, slow, shared = block_kicks(run, refbuf, ip, measured)
    refbuf_psd = block_psd(measured, kick_kernels, slow, shared, freq)

    sense = {}
    for edge, tap in (("p8", 8), ("p0", 0)):
        s_vbp = pre["sensitivity"]["vbp"][tap]
        s_vbnc = pre["sensitivity"]["vbn_c"][tap]
        current = s_vbnc / ip["vbn_c_gm"]
        sense[edge] = {"vbp": s_vbp, "vbn_c": s_vbnc, "vbn_f": current * ip["vbn_f_gm"],
                       "vcasc": current * (ip["vbn_c_gds"] + ip["vbn_f_gds"])}
    quiet = quiet_outbuf + quiet_refbuf
    groups = bias_noise(run, fields, nodesets, sense, quiet, freq)

    white, flicker = pump_noise(run, ip, vctrl)
    return white, flicker, outbuf_psd, refbuf_psd, groups


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, NetlistError, FileFormatError, ParamsError, psd.SpectrumError) as error:
        sys.stderr.write("noise: %s\n" % error)
        sys.exit(1)
