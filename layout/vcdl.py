#!/usr/bin/env python3
# Bridl delay line layout: Magic's sky130 procedures draw the devices, this script places and wires them
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
STDCELLS = os.path.join(PDK, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")

LAYERS = {
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "m2.pin": (69, 16), "m2.label": (69, 5), "m4.pin": (71, 16), "m4.label": (71, 5),
    "nwell": (64, 20), "boundary": (235, 4),
}

# grid, in nm
SLOT = 700          # stub pitch on metal3
STUB = 330          # stub width, a via2 with its metal3 enclosure
TRACK = 380         # channel track width on metal2
TRACK_PITCH = 620
POWER = 2000        # supply tracks carry the whole line's current, about 1 mA per um
GAP = 400           # between rings, past the implant spacing rule
CAP_GAP = 1400      # other metal3 keeps 1.2 um from a MIM's bottom plate
WELL_GAP = 1400     # past the nwell spacing rule
ROW_TO_CHANNEL = 800
MARGIN = 2800       # cell edges free of stubs, for the node jogs and buffer links
TIER_GAP = 1500     # between the stage row and the buffer row
JOIN = 800          # pitch of the metal4 connectors between a block's two channels


def snap(value):
    return int(round(value / 5.0)) * 5


# devices

DEVICES = {
    # name: (magic procedure, parameters); w is a finger's width, and devices are folded into
    # fingers of 4 um or less where the schematic gives one tall finger, since a tall finger's
    # contact columns and stubs load its nets
    "pair": ("sky130_fd_pr__nfet_01v8", "w 4 l 0.25 nf 4 viagb 0"),   # far gate contacts need the ring side
    "load": ("sky130_fd_pr__pfet_01v8_lvt", "w 3 l 0.35 nf 2"),
    "casc": ("sky130_fd_pr__nfet_01v8", "w 6 l 0.5 nf 4"),
    "coarse": ("sky130_fd_pr__nfet_01v8", "w 8 l 1 nf 4"),
    "fine": ("sky130_fd_pr__nfet_01v8", "w 5 l 1 nf 2"),
    "node_cap": ("sky130_fd_pr__cap_mim_m3_1", "w 3 l 3"),
    "dummy_cap": ("sky130_fd_pr__cap_mim_m3_1", "w 5.7 l 5.7"),
    "bias_cap": ("sky130_fd_pr__cap_mim_m3_1", "w 10 l 10"),
    "buf_pair": ("sky130_fd_pr__nfet_01v8", "w 8 l 0.5 nf 1"),
    "buf_tail1": ("sky130_fd_pr__nfet_01v8", "w 7 l 2 nf 1"),
    "buf_tail2": ("sky130_fd_pr__nfet_01v8", "w 8 l 2 nf 1"),
    "buf_tail3": ("sky130_fd_pr__nfet_01v8", "w 5 l 2 nf 2"),
    "buf_mirror_n": ("sky130_fd_pr__nfet_01v8", "w 8 l 0.5 nf 1"),
    "buf_mirror_p": ("sky130_fd_pr__pfet_01v8_lvt", "w 5 l 0.75 nf 2 viagb 0"),
    "buf_keep": ("sky130_fd_pr__nfet_01v8", "w 2 l 2 nf 1"),
    "inv1_n": ("sky130_fd_pr__nfet_01v8", "w 2 l 0.15 nf 1 viagb 0"),
    "inv1_p": ("sky130_fd_pr__pfet_01v8", "w 2 l 0.15 nf 2 viagb 0"),
    "inv2_n": ("sky130_fd_pr__nfet_01v8", "w 1.5 l 0.15 nf 2 viagb 0"),
    "inv2_p": ("sky130_fd_pr__pfet_01v8", "w 3 l 0.15 nf 2 viagb 0"),
    "inv3_n": ("sky130_fd_pr__nfet_01v8", "w 3 l 0.15 nf 2 viagb 0"),
    "inv3_p": ("sky130_fd_pr__pfet_01v8", "w 4 l 0.15 nf 3 viagb 0"),
    "load_r1": ("sky130_fd_pr__res_high_po_1p41", "w 1.41 l 27.79"),
    "load_r2": ("sky130_fd_pr__res_high_po_1p41", "w 1.41 l 40.87"),
    "ref_n": ("sky130_fd_pr__nfet_01v8", "w 1 l 5 nf 1"),
    "ref_p": ("sky130_fd_pr__pfet_01v8_lvt", "w 4 l 2 nf 1"),
    "ref_diode": ("sky130_fd_pr__nfet_01v8", "w 2 l 2 nf 1"),
}


def draw_devices():
    # One Magic run draws every device once, each into a cell of its own.
    # Gate contacts sit on the top side only, and the guard ring's bottom side gets metal1 for the body.
    os.makedirs(OUT, exist_ok=True)
    lines = ["drc off", "gds flatglob *", "crashbackups stop"]
    for name, (proc, params) in DEVICES.items():
        body = "" if "viagb" in params else " viagb 100"
        extra = " botc 0" + body if "fet" in proc else (body if "res" in proc else "")
        lines += [
            f"load {name} -silent",
            "box 0 0 0 0",
            f"sky130::{proc}_draw [dict merge [sky130::{proc}_defaults] {{{params}{extra}}}]",
        ]
    lines += ["load devices -silent"]
    for index, name in enumerate(DEVICES):
        lines += [f"box {index * 60}um 0 {index * 60}um 0", f"getcell {name}"]
    lines += [f"gds write {OUT}/devices.gds", "quit -noprompt"]
    script = os.path.join(OUT, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                            cwd=OUT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not os.path.exists(os.path.join(OUT, "devices.gds")):
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("magic failed to draw the devices")


# geometry

class Layout:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.layer = {key: self.ly.layer(*value) for key, value in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                                     snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, cell, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, cell, x, y):
        self.square(cell, "via1", x, y, 75)
        self.square(cell, "m1", x, y, 130, 160)
        self.square(cell, "m2", x, y, 160)

    def via2(self, cell, x, y):
        self.square(cell, "via2", x, y, 100)
        self.square(cell, "m2", x, y, 190)
        self.square(cell, "m3", x, y, 165)

    def via3(self, cell, x, y):
        self.square(cell, "via3", x, y, 100)
        self.square(cell, "m3", x, y, 250)
        self.square(cell, "m4", x, y, 165)

    def mcon(self, cell, x, y):
        self.square(cell, "mcon", x, y, 85)
        self.square(cell, "m1", x, y, 145, 115)


def shapes(ly, cell, layer):
    region = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer]) if layer in LAYERS else ly.layer(*layer)))
    region.merge()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))


class Device:
    """A device cell with its terminals found from its metal, in the cell's own coordinates (gates up)."""

    def __init__(self, ly, name):
        self.name = name
        self.cell = ly.cell(name)
        self.kind = DEVICES[name][0]
        self.bbox = self.cell.bbox()
        metal1 = shapes(ly, self.cell, "m1")
        self.terminals = {}
        if "fet" in self.kind:
            # the body is reached on the ring's metal1 strip, or on its li1 where the far gate contacts need the room
            lowest = min(metal1, key=lambda b: b.bottom)
            if lowest.width() > self.bbox.width() / 2:
                strip, layer = lowest, "strip"
            else:
                ring = max(shapes(ly, self.cell, "li"), key=lambda b: b.area())
                strip, layer = db.Box(ring.left, ring.bottom, ring.right, ring.bottom + 170), "liring"
            rest = [b for b in metal1 if b is not strip]
            tall = max(b.height() for b in rest)
            columns = sorted((b for b in rest if b.height() > tall / 2), key=lambda b: b.center().x)
            pads = [b for b in rest if b.height() <= tall / 2]
            self.columns = columns
            self.terminals["s"] = ("column", columns[0::2])
            self.terminals["d"] = ("column", columns[1::2])
            self.terminals["g"] = ("pads", [b for b in pads if b.center().y > 0])
            # short gates get their contacts on alternate sides, so the far ones need a stub too
            far = [b for b in pads if b.center().y < 0]
            if far:
                self.terminals["gf"] = ("farpads", far)
            self.terminals["b"] = (layer, [strip])
            self.pmos = "pfet" in self.kind
        elif "res" in self.kind:
            strip = min(metal1, key=lambda b: b.bottom)
            heads = sorted((b for b in metal1 if b is not strip), key=lambda b: b.bottom)
            self.terminals["far"] = ("pads", [heads[0]])
            self.terminals["near"] = ("pads", [heads[-1]])
            self.terminals["b"] = ("strip", [strip])
            self.pmos = False
        else:
            metal4 = shapes(ly, self.cell, "m4")
            plate = max(metal4, key=lambda b: b.area())
            metal3 = shapes(ly, self.cell, "m3")
            self.terminals["top"] = ("plate4", [plate])
            self.terminals["bottom"] = ("plate3", [max(metal3, key=lambda b: b.area())])
            self.pmos = False


class Standard:
    """A kit cell placed as it is; pins are reached through li1 contacts at fixed points."""

    def __init__(self, ly, name, access):
        self.name = name
        self.cell = ly.cell(name)
        self.kind = "stdcell"
        self.bbox = self.cell.bbox()
        self.access = access
        self.pmos = False


class Tie:
    """A slot beside a device where its row's body rail rises to the channel."""

    def __init__(self, beside):
        layer, (strip,) = beside.terminals["b"]
        self.name = "tie"
        self.kind = "tie"
        self.cell = None
        self.pmos = beside.pmos
        self.bbox = db.Box(0, beside.bbox.bottom, 1000, strip.top)
        self.terminals = {"b": (layer, [db.Box(0, strip.bottom, 1000, strip.top)])}


# blocks

class Placed:
    def __init__(self, device, nets, x, flip, body):
        self.device = device
        self.nets = nets
        self.x = x
        self.flip = flip
        self.body = body


class Block:
    """Two rows of devices, each facing a channel of metal2 tracks between them. Metal3 stubs join the
    terminals to their row's tracks, and metal4 connectors join the nets that both channels carry."""

    def __init__(self, lay, name, devices):
        self.lay = lay
        self.ly = lay.ly
        self.cell = self.ly.create_cell(name)
        self.devices = devices
        self.rows = {"bottom": [], "top": []}
        self.ports = {}          # net -> sides
        self.widths = {}
        self.columns = []        # connector columns: [low x, high x, free places]

    def row(self, which, items):
        # items: (device name, {terminal: net}, body net); ("join", count) keeps a column free of
        # devices in both rows for the connectors of nearby nets, and the top row steps over it
        x = MARGIN
        placed = []
        previous = None
        for name, nets, body in items:
            if name == "join":
                x += GAP
                self.columns.append([x, x + nets * JOIN, nets])
                x += nets * JOIN + GAP
                previous = None
                continue
            device = Tie(previous) if name == "tie" else self.devices[name]
            if previous is not None and previous.kind == device.kind == "stdcell":
                # kit cells abut on their own boundary, so the tap cell ties the inverter's well
                x = placed[-1].x + previous.width
                placed.append(Placed(device, nets, x, which == "top", body))
                x += device.bbox.right
                previous, previous_body = device, body
                continue
            if previous is not None:
                same_well = previous.pmos and device.pmos and previous_body == body
                if "cap" in previous.kind or "cap" in device.kind:
                    x += CAP_GAP
                elif previous.pmos != device.pmos or (previous.pmos and not same_well):
                    x += WELL_GAP
                else:
                    x += GAP
            for low, high, _ in self.columns:
                if which == "top" and x + device.bbox.width() > low - GAP and x < high + GAP:
                    x = high + (WELL_GAP if device.pmos else GAP)
            x -= device.bbox.left
            placed.append(Placed(device, nets, x, which == "top", body))
            x += device.bbox.right
            previous, previous_body = device, body
        self.rows[which] = placed
        return x + MARGIN

    def row_nets(self, which):
        return {net for placed in self.rows[which] for net in placed.nets.values()}

    def connectors(self, ports):
        # nets with stubs in both rows, or a port track in the lower channel and stubs only above
        lower = self.row_nets("bottom") | set(ports)
        return sorted(lower & self.row_nets("top"))

    def natural_width(self, ports=()):
        spare = sum(column[2] for column in self.columns)
        return max(self.row_end("bottom"), self.row_end("top")) + max(0, len(self.connectors(ports)) - spare) * JOIN

    def place_connectors(self, joins, stubs):
        # each net takes the nearest free place in a connector column, else one past the rows' end
        places = [[low + JOIN // 2 + index * JOIN for index in range(count)] for low, high, count in self.columns]
        end = max(self.row_end("bottom"), self.row_end("top")) - MARGIN
        join_x = {}
        for net in joins:
            xs = [x for stub_net, x, _, _, _ in stubs if stub_net == net]
            centre = sum(xs) / len(xs) if xs else self.width
            free = [(abs(x - centre), index, x) for index, column in enumerate(places) for x in column]
            if free:
                _, index, x = min(free)
                places[index].remove(x)
            else:
                x = end + JOIN // 2
                end += JOIN
            join_x[net] = snap(x)
        return join_x

    def build(self, ports, widths=None, order=None, width=None, bottom_height=None, top_ports=None):
        lay, cell = self.lay, self.cell
        self.widths = widths or {}
        self.ports = ports
        self.width = snap(width or self.natural_width(ports))
        order = order or []

        # bottom row, body strips aligned
        height = bottom_height or self.row_height(self.rows["bottom"])
        self.place_row(self.rows["bottom"], height, up=True)
        y = height + ROW_TO_CHANNEL

        # stubs of both rows, in block coordinates; each row has a channel of its own
        bottom_stubs = self.terminal_stubs(self.rows["bottom"])
        top_stubs = self.terminal_stubs(self.rows["top"])
        joins = self.connectors(ports)
        join_x = self.place_connectors(joins, bottom_stubs + top_stubs)
        lower_nets = self.row_nets("bottom") | set(ports) | set(order)
        upper_nets = self.row_nets("top")
        self.lower, y = self.assign(bottom_stubs, lower_nets, join_x, ports, order, y)
        self.upper, y = self.assign(top_stubs, upper_nets, join_x, top_ports or {}, [], y + ROW_TO_CHANNEL)
        self.track_y = dict(self.upper)
        self.track_y.update(self.lower)

        # top row, mirrored so the gates face the channel
        self.height = snap(y + ROW_TO_CHANNEL + self.row_height(self.rows["top"]))
        self.place_row(self.rows["top"], self.height - self.row_height(self.rows["top"]), up=False)

        # stubs
        for stubs, tracks in ((bottom_stubs, self.lower), (top_stubs, self.upper)):
            for net, x, y_term, kind, placed in stubs:
                y_term = self.to_block(placed, 0, y_term)[1]
                self.draw_terminal(placed, net, x, y_term, kind)
                y_track = tracks[net][0]
                lay.box(cell, "m3", x - STUB // 2, min(y_term, y_track) - 165, x + STUB // 2, max(y_term, y_track) + 165)
                lay.via2(cell, x, y_track)

        # connectors between the channels, on metal4 clear of every stub
        for net, x in join_x.items():
            y_low, y_high = self.lower[net][0], self.upper[net][0]
            for y_via in (y_low, y_high):
                lay.via2(cell, x, y_via)
                lay.via3(cell, x, y_via)
            lay.box(cell, "m4", x - 165, y_low - 165, x + 165, y_high + 165)

        for which in ("bottom", "top"):
            self.body_rails(which)
        lay.box(cell, "boundary", 0, 0, self.width, self.height)
        return self

    @staticmethod
    def far_offset(device):
        # distance from the device's far edge to its body strip
        if device.kind == "stdcell" or "cap" in device.kind:
            return 0
        return device.terminals["b"][1][0].bottom - device.bbox.bottom

    def runs(self, row):
        # devices on one body rail share their strip's height; every run keeps its near edge
        # at the channel, so short devices do not hang on long stubs beside tall ones
        groups = []
        for placed in row:
            device = placed.device
            key = None if device.kind == "stdcell" or "cap" in device.kind else (placed.body, device.terminals["b"][0])
            if groups and key is not None and groups[-1][0] == key:
                groups[-1][1].append(placed)
            else:
                groups.append((key, [placed]))
        return [members for _, members in groups]

    def run_height(self, run):
        reference = max(self.far_offset(p.device) for p in run)
        return reference, max(reference - self.far_offset(p.device) + p.device.bbox.height() for p in run)

    def row_height(self, row):
        return max((self.run_height(run)[1] for run in self.runs(row)), default=0)

    def place_row(self, row, near, up):
        for run in self.runs(row):
            reference, height = self.run_height(run)
            far = near - height if up else near + height
            for placed in run:
                shift = reference - self.far_offset(placed.device)
                if up:
                    placed.y = far + shift - placed.device.bbox.bottom
                    trans = db.Trans(0, False, placed.x, placed.y)
                else:
                    placed.y = far - shift + placed.device.bbox.bottom
                    trans = db.Trans(0, True, placed.x, placed.y)
                if placed.device.cell is not None:
                    self.cell.insert(db.CellInstArray(placed.device.cell.cell_index(), trans))

    def row_end(self, which):
        placed = self.rows[which]
        if not placed:
            return 0
        return placed[-1].x + placed[-1].device.bbox.right + MARGIN

    def to_block(self, placed, x, y):
        if placed.flip:
            return placed.x + x, placed.y - y
        return placed.x + x, placed.y + y

    def terminal_stubs(self, row):
        # Each terminal of a device gets one stub at a slot over the device.
        stubs = []
        for placed in row:
            device = placed.device
            window = device.terminals["top"][1][0] if "cap" in device.kind else device.bbox
            left = placed.x + window.left
            right = placed.x + window.right
            count = max(1, (right - left - STUB) // SLOT + 1)
            start = (left + right) // 2 - (count - 1) * SLOT // 2
            slots = [snap(start + index * SLOT) for index in range(count)]
            wanted = [(terminal, net) for terminal, net in placed.nets.items()]
            if device.kind == "stdcell":
                for terminal, net in wanted:
                    x_local, y_local = device.access[terminal]
                    stubs.append((net, placed.x + x_local, y_local, ("std", terminal), placed))
                continue
            order = {"s": 0, "far": 0, "bottom": 0, "g": 1, "gf": 1, "top": 2, "d": 2, "near": 2, "b": 3}
            wanted.sort(key=lambda item: order.get(item[0], 5))
            if len(wanted) > len(slots):
                raise SystemExit(f"{device.name}: {len(wanted)} terminals and {len(slots)} slots")
            chosen = self.spread(slots, len(wanted))
            if "cap" in device.kind:
                # bottom plate stub at the plate's left edge, top plate stub at the top plate's right edge
                places = {"bottom": placed.x + device.terminals["bottom"][1][0].left + 250,
                          "top": placed.x + device.terminals["top"][1][0].right - 165}
                chosen = [snap(places[terminal]) for terminal, _ in wanted]
            for (terminal, net), x in zip(wanted, chosen):
                y_local = self.terminal_y(device, terminal, x - placed.x)
                stubs.append((net, x, y_local, (terminal,), placed))
                if terminal == "g" and "gf" in device.terminals:
                    # the far gate contacts hang on the same stub, which crosses the straps on metal3
                    stubs.append((net, x, self.terminal_y(device, "gf", x - placed.x), ("gf",), placed))
        return stubs

    @staticmethod
    def spread(slots, count):
        if count == len(slots):
            return slots
        step = (len(slots) - 1) / max(1, count - 1) if count > 1 else 0
        picked = sorted({int(round(index * step)) for index in range(count)})
        return [slots[index] for index in picked]

    def terminal_y(self, device, terminal, x_local):
        kind, boxes = device.terminals[terminal]
        if kind == "column":
            columns = device.columns
            low = min(b.bottom for b in columns)
            high = max(b.top for b in columns)
            share = 0.3 if terminal == "s" else 0.7
            return snap(low + share * (high - low))
        if kind == "pads":
            # the via sits just outside the pad row, clear of the diffusion contacts' metal1
            return boxes[0].center().y + 200
        if kind == "farpads":
            return boxes[0].center().y - 200
        if kind in ("strip", "liring"):
            return boxes[0].center().y
        if kind == "plate3":
            return boxes[0].top + 700
        if kind == "plate4":
            return device.terminals["bottom"][1][0].top + 1600
        raise ValueError(kind)

    def draw_terminal(self, placed, net, x, y, kind):
        lay, cell, device = self.lay, self.cell, placed.device
        terminal = kind[0]
        if terminal == "std":
            pin = kind[1]
            if pin in ("A", "Y"):
                lay.mcon(cell, x, y)
            lay.via1(cell, x, y)
            lay.via2(cell, x, y)
            return
        mode, boxes = device.terminals[terminal]

        def block(x_local, y_local):
            return self.to_block(placed, x_local, y_local)

        if mode == "column":
            # metal2 strap across the terminal's columns, a via1 on each
            xs = [block(b.center().x, 0)[0] for b in boxes]
            for column_x in xs:
                lay.via1(cell, column_x, y)
            lay.box(cell, "m2", min(xs + [x]) - 160, y - 160, max(xs + [x]) + 160, y + 160)
            lay.via2(cell, x, y)
        elif mode in ("pads", "farpads"):
            # metal1 bar over the pads and the via, so the pads leave no notch
            xs = [block(b.center().x, 0)[0] for b in boxes]
            inner = min(b.bottom for b in boxes) if mode == "pads" else max(b.top for b in boxes)
            pad_edge = block(0, inner)[1]
            lay.box(cell, "m1", min(xs + [x]) - 160, pad_edge, max(xs + [x]) + 160, y + (160 if y > pad_edge else -160))
            lay.via1(cell, x, y)
            lay.via2(cell, x, y)
        elif mode == "strip":
            lay.via1(cell, x, y)
            lay.via2(cell, x, y)
        elif mode == "liring":
            lay.mcon(cell, x, y)
            lay.via1(cell, x, y)
            lay.via2(cell, x, y)
        elif mode == "plate3":
            # the bottom plate reaches the stub on metal3 itself
            plate = boxes[0]
            edge = block(0, plate.top)[1]
            lay.box(cell, "m3", x - STUB // 2, min(edge, y), x + STUB // 2, max(edge, y))
        elif mode == "plate4":
            # the top plate leaves on metal4 past the bottom plate, then drops to metal3
            plate = boxes[0]
            edge = block(0, plate.top)[1]
            lay.box(cell, "m4", x - 165, min(edge, y), x + 165, max(edge, y))
            lay.via3(cell, x, y)

    def body_rails(self, which):
        # metal1 along the rings' bottom strips, one rail for each run of devices on the same body net
        row = self.rows[which]
        runs = []
        for placed in row:
            if placed.device.kind in ("stdcell",) or "cap" in placed.device.kind:
                runs.append(None)
                continue
            layer, (strip,) = placed.device.terminals["b"]
            x1, y1 = self.to_block(placed, strip.left, strip.bottom)
            x2, y2 = self.to_block(placed, strip.right, strip.top)
            metal = "li" if layer == "liring" else "m1"
            if runs and runs[-1] and runs[-1][0] == (placed.body, metal) and abs(runs[-1][3] - min(y1, y2)) < 5:
                runs[-1][2] = max(x1, x2)
            else:
                runs.append([(placed.body, metal), min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)])
        for run in runs:
            if run:
                self.lay.box(self.cell, run[0][1], run[1], run[3], run[2], run[4])

        # one well under each run of PMOS devices on the same body
        wells = []
        for placed in row:
            device = placed.device
            if not device.pmos or device.kind in ("stdcell", "tie"):
                wells.append(None)
                continue
            x1, y1 = self.to_block(placed, device.bbox.left, device.bbox.bottom)
            x2, y2 = self.to_block(placed, device.bbox.right, device.bbox.top)
            box = [placed.body, min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)]
            if wells and wells[-1] and wells[-1][0] == placed.body:
                last = wells[-1]
                wells[-1] = [placed.body, last[1], box[2], min(last[3], box[3]), max(last[4], box[4])]
            else:
                wells.append(box)
        for well in wells:
            if well:
                self.lay.box(self.cell, "nwell", well[1], well[3], well[2], well[4])

    def assign(self, stubs, nets, join_x, ports, order, y):
        # left-edge channel assignment; rails keep a fixed order so that abutting cells line up
        ranges = {}
        for net in nets:
            xs = [x for stub_net, x, _, _, _ in stubs if stub_net == net]
            if net in join_x:
                xs.append(join_x[net])
            low, high = (min(xs), max(xs)) if xs else (self.width // 2, self.width // 2)
            low, high = low - 190, high + 190
            if "left" in ports.get(net, ()):
                low = 0
            if "right" in ports.get(net, ()):
                high = self.width
            ranges[net] = (low, high)
        tracks = [[net] for net in order if net in ranges]
        rest = sorted((net for net in ranges if net not in order), key=lambda net: (ranges[net][0], net))
        while rest:
            track, end = [], None
            for net in list(rest):
                low, high = ranges[net]
                if end is None or low > end + 400:
                    track.append(net)
                    end = high
                    rest.remove(net)
            tracks.append(track)
        placed = {}
        for track in tracks:
            width = max(self.widths.get(net, TRACK) for net in track)
            y += width // 2
            for net in track:
                placed[net] = (y, width)
                low, high = ranges[net]
                self.lay.box(self.cell, "m2", low, y - width // 2, high, y + width - width // 2)
            y += width - width // 2 + (TRACK_PITCH - TRACK)
        return placed, y


# extraction

PORTS = "ref_p ref_n vbp vbn_c vbn_f vcasc p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd_quiet vdd vss".split()


def extract():
    # Capacitance-only extraction of the flattened line, as the sign-off's own but with parallel fingers
    # merged into one instance with M, which ngspice runs as that many devices at a third of the cost.
    # Each merged instance carries its fingers' mean junction areas and perimeters, so the totals hold.
    script = os.path.join(OUT, "extract.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join([
            "crashbackups stop", "drc off", f"gds read {OUT}/vcdl.gds", "load vcdl", "flatten vcdl_flat",
            "load vcdl_flat", "select top cell", "expand", "extract do local", "extract no resistance",
            "extract do aliases", "extract all", "ext2spice lvs", "ext2spice hierarchy off",
            "ext2spice subcircuit top on", "ext2spice cthresh 0", "ext2spice merge none",
            "ext2spice -o vcdl_flat.spice", "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                            cwd=OUT, capture_output=True, text=True, timeout=900)
    flat = os.path.join(OUT, "vcdl_flat.spice")
    if result.returncode != 0 or not os.path.exists(flat):
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("magic failed to extract the line")
    text = open(flat).read().replace("\n+", " ")
    lines = text.splitlines()
    header = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt vcdl_flat"))
    ports = lines[header].split()[2:]
    if sorted(ports) != sorted(PORTS):
        raise SystemExit(f"extracted ports {sorted(ports)} are not the line's {sorted(PORTS)}")
    lines[header] = ".subckt vcdl " + " ".join(PORTS)
    body = [line if not line.lower().startswith(".ends") else ".ends vcdl" for line in merge(lines[header:])]
    with open(os.path.join(OUT, "vcdl.spice"), "w") as handle:
        handle.write("* Bridl delay line, extracted from build/layout/vcdl.gds by layout/vcdl.py (generated)\n")
        handle.write("\n".join(line for line in lines[:header] if line.startswith(".option")) + "\n")
        handle.write("\n".join(body) + "\n")


def merge(lines):
    groups, order, rest = {}, [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or "fet_" not in line:
            rest.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        size = dict(word.split("=", 1) for word in words[6:])
        if drain > source:
            drain, source = source, drain
            size["ad"], size["as"], size["pd"], size["ps"] = size["as"], size["ad"], size["ps"], size["pd"]
        key = (model, drain, gate, source, bulk, size["w"], size["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(size)
    merged = []
    for index, key in enumerate(order):
        fingers = groups[key]
        mean = {name: sum(float(finger[name]) for finger in fingers) / len(fingers) for name in ("ad", "as", "pd", "ps")}
        model, drain, gate, source, bulk, width, length = key
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
                      f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={width} l={length} m={len(fingers)}")
    return rest[:1] + merged + rest[1:]


# cells of the line

def pair_units(a, b, pattern, body):
    return [("pair", a if unit == "a" else b, body) for unit in pattern]


def delay_cell(lay, devices, name):
    # Everything on the nodes and the tail shares the lower row and its channel; the tail's capacitance
    # takes part of the cell's switching charge, which the tail current no longer sets.
    block = Block(lay, name, devices)
    plus = {"g": "in_p", "d": "out_n", "s": "tail"}
    minus = {"g": "in_n", "d": "out_p", "s": "tail"}
    load_p = {"g": "vbp", "d": "out_p", "s": "vdd"}
    load_n = {"g": "vbp", "d": "out_n", "s": "vdd"}
    block.row("bottom", [
        ("node_cap", {"top": "out_p", "bottom": "vdd"}, None),
        ("load", dict(load_p, b="vdd"), "vdd"),
        ("load", load_n, "vdd"),
        ("load", load_n, "vdd"),
        ("load", load_p, "vdd"),
        ("join", 5, None),
    ] + pair_units(plus, minus, "abba", "vss") + [
        ("tie", {"b": "vss"}, "vss"),
        ("casc", {"g": "vcasc", "d": "tail", "s": "mid", "b": "vss"}, "vss"),
        ("node_cap", {"top": "out_n", "bottom": "vdd"}, None),
    ])
    block.row("top", [
        ("coarse", {"g": "vbn_c", "d": "mid", "s": "vss", "b": "vss"}, "vss"),
        ("fine", {"g": "vbn_f", "d": "mid", "s": "vss"}, "vss"),
    ])
    return block


def output_buffer(lay, devices, name):
    block = Block(lay, name, devices)
    first_a = {"g": "in_p", "d": "first_n", "s": "tail1"}
    first_b = {"g": "in_n", "d": "first_p", "s": "tail1"}
    second_a = {"g": "first_p", "d": "second_n", "s": "tail2"}
    second_b = {"g": "first_n", "d": "second_p", "s": "tail2"}
    # Signals run from right to left: the first pair sits next to the link that brings the node up,
    # and the connector columns sit between the devices that share a net across the two rows.
    block.row("bottom", [
        ("join", 2, None),
        ("buf_keep", {"g": "bias", "d": "mirror", "s": "vss", "b": "vss"}, "vss"),
        ("buf_keep", {"g": "bias", "d": "sum", "s": "vss"}, "vss"),
        ("buf_tail3", {"g": "bias", "d": "tail3", "s": "vss"}, "vss"),
        ("buf_tail2", {"g": "bias", "d": "tail2", "s": "vss"}, "vss"),
        ("buf_tail1", {"g": "bias", "d": "tail1", "s": "vss"}, "vss"),
        ("buf_mirror_n", {"g": "second_p", "d": "mirror", "s": "tail3"}, "vss"),
        ("buf_mirror_n", {"g": "second_n", "d": "sum", "s": "tail3"}, "vss"),
        ("join", 4, None),
    ] + [("buf_pair", unit, "vss") for unit in (second_a, second_b, second_b, second_a)]
      + [("join", 2, None)]
      + [("buf_pair", unit, "vss") for unit in (first_a, first_b, first_b, first_a)])
    block.row("top", [
        ("sky130_fd_sc_hd__inv_8", {"A": "drive", "Y": "out", "VPWR": "vdd", "VGND": "vss"}, None),
        ("sky130_fd_sc_hd__tapvpwrvgnd_1", {}, None),
        ("inv3_n", {"g": "stage2", "d": "drive", "s": "vss"}, "vss"),
        ("inv2_n", {"g": "stage1", "d": "stage2", "s": "vss"}, "vss"),
        ("inv1_n", {"g": "sum", "d": "stage1", "s": "vss"}, "vss"),
        ("tie", {"b": "vss"}, "vss"),
        ("inv3_p", {"g": "stage2", "d": "drive", "s": "vdd_quiet"}, "vdd_quiet"),
        ("inv2_p", {"g": "stage1", "d": "stage2", "s": "vdd_quiet"}, "vdd_quiet"),
        ("inv1_p", {"g": "sum", "d": "stage1", "s": "vdd_quiet"}, "vdd_quiet"),
        ("buf_mirror_p", {"g": "mirror", "d": "sum", "s": "vdd_quiet"}, "vdd_quiet"),
        ("buf_mirror_p", {"g": "mirror", "d": "mirror", "s": "vdd_quiet"}, "vdd_quiet"),
        ("tie", {"b": "vdd_quiet"}, "vdd_quiet"),
        ("load_r2", {"near": "second_n", "far": "vdd_quiet", "b": "vss"}, "vss"),
        ("load_r2", {"near": "second_p", "far": "vdd_quiet"}, "vss"),
        ("load_r1", {"near": "first_n", "far": "vdd_quiet"}, "vss"),
        ("load_r1", {"near": "first_p", "far": "vdd_quiet"}, "vss"),
    ])
    return block


def buffer_bias(lay, devices, name):
    block = Block(lay, name, devices)
    block.row("bottom", [
        ("ref_n", {"g": "vcasc", "d": "pgate", "s": "vss", "b": "vss"}, "vss"),
        ("ref_diode", {"g": "bias", "d": "bias", "s": "vss"}, "vss"),
        ("bias_cap", {"top": "bias", "bottom": "vss"}, None),
    ])
    block.row("top", [
        ("ref_p", {"g": "pgate", "d": "pgate", "s": "vdd", "b": "vdd"}, "vdd"),
        ("ref_p", {"g": "pgate", "d": "bias", "s": "vdd"}, "vdd"),
    ])
    return block


def dummy_load(lay, devices, name):
    block = Block(lay, name, devices)
    block.row("bottom", [
        ("dummy_cap", {"top": "in_p", "bottom": "vdd"}, None),
        ("dummy_cap", {"top": "in_n", "bottom": "vdd"}, None),
    ])
    return block


# the line

def load_cells(lay):
    devices = {}
    source = db.Layout()
    source.read(os.path.join(OUT, "devices.gds"))
    for name in DEVICES:
        target = lay.ly.create_cell(name)
        target.copy_tree(source.cell(name))
        devices[name] = Device(lay.ly, name)
    kit = db.Layout()
    kit.read(STDCELLS)
    # pins of the kit inverter, reached through li1 contacts clear of each other and of the rails
    access = {
        "sky130_fd_sc_hd__inv_8": {"A": (2500, 1200), "Y": (845, 2000), "VPWR": (3400, 2720), "VGND": (1700, 0)},
        "sky130_fd_sc_hd__tapvpwrvgnd_1": {},
    }
    widths = {"sky130_fd_sc_hd__inv_8": 4140, "sky130_fd_sc_hd__tapvpwrvgnd_1": 460}
    for name, pins in access.items():
        target = lay.ly.create_cell(name)
        target.copy_tree(kit.cell(name))
        devices[name] = Standard(lay.ly, name, pins)
        devices[name].width = widths[name]
    return devices


def label(lay, cell, layer, x1, y1, x2, y2, text):
    lay.box(cell, f"{layer}.pin", x1, y1, x2, y2)
    cell.shapes(lay.layer[f"{layer}.label"]).insert(db.Text(text, db.Trans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def main():
    draw_devices()
    lay = Layout()
    devices = load_cells(lay)

    # vdd runs between the bias rails and the node tracks, so that vbp, which every load shares, couples
    # to out_p and out_n alike and picks up no charge when the line switches
    lower_rails = ["vss", "vbn_c", "vbn_f", "vcasc", "vbp", "vdd"]
    # The tail track runs between the two halves of the node, and each input track on the far side of
    # its own half. Side by side the halves coupled by 13.6 fF, and the line's delay then followed the
    # clock period at 0.8 ns/ns.
    node_tracks = ["in_n", "out_n", "tail", "out_p", "in_p"]
    upper_rails = ["vss", "vdd", "vdd_quiet", "bias"]
    power = {"vss": POWER, "vdd": POWER, "vdd_quiet": POWER}
    lower_ports = {net: ("left", "right") for net in lower_rails}
    lower_ports.update({"in_p": ("left",), "in_n": ("left",), "out_p": ("right",), "out_n": ("right",)})
    upper_ports = {net: ("left", "right") for net in upper_rails}

    # one cell each, sized to a common column
    lower = delay_cell(lay, devices, "vcdl_stage")
    upper = {
        "buffer": output_buffer(lay, devices, "vcdl_buffer"),
        "bias": buffer_bias(lay, devices, "vcdl_buffer_bias"),
        "dummy": dummy_load(lay, devices, "vcdl_dummy_load"),
    }
    pitch = snap(max([lower.natural_width(lower_ports)] + [block.natural_width(upper_ports) for block in upper.values()]))
    lower.build(lower_ports, power, lower_rails + node_tracks, width=pitch)
    upper_bottom = max(block.row_height(block.rows["bottom"]) for block in upper.values())
    upper["buffer"].build(dict(upper_ports, in_p=("right",), in_n=("right",)), power, upper_rails,
                          width=pitch, bottom_height=upper_bottom, top_ports={"out": ("right",)})
    upper["bias"].build(dict(upper_ports, vcasc=("right",)), power, upper_rails, width=pitch, bottom_height=upper_bottom)
    upper["dummy"].build(dict(upper_ports, in_p=("right",), in_n=("right",)), power, upper_rails,
                         width=pitch, bottom_height=upper_bottom)

    top = lay.ly.create_cell("vcdl")
    # the spare buffer sits on the second conditioning cell's node, so buffer 0 has a switching neighbour
    columns = ["bias", "spare"] + ["buffer"] * 9 + ["dummy"]
    upper["spare"] = upper["buffer"]
    lift = lower.height + TIER_GAP
    for index, kind in enumerate(columns):
        x = index * pitch
        top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(x, 0)))
        top.insert(db.CellInstArray(upper[kind].cell.cell_index(), db.Trans(x, lift)))
        link_p, link_n = x + pitch - 900, x + pitch - 1900

        # node to the next stage: the track runs into the next column's margin and drops to its input
        if index + 1 < len(columns):
            for net, into, jog in (("out_p", "in_p", 300), ("out_n", "in_n", 1000)):
                y_out, width = lower.track_y[net]
                y_in = lower.track_y[into][0]
                lay.box(top, "m2", x + pitch - 200, y_out - width // 2, x + pitch + jog + 200, y_out + width - width // 2)
                lay.via2(top, x + pitch + jog, y_out)
                lay.via2(top, x + pitch + jog, y_in)
                lay.box(top, "m3", x + pitch + jog - STUB // 2, min(y_out, y_in) - 165,
                        x + pitch + jog + STUB // 2, max(y_out, y_in) + 165)

        # the node's own name on its track, for the extraction and for probes
        node = {0: "nc", 1: "nb"}.get(index, "nd" if index == len(columns) - 1 else f"n{index - 2}")
        for net, side in (("out_p", "p"), ("out_n", "n")):
            y_out = lower.track_y[net][0]
            top.shapes(lay.layer["m2.label"]).insert(db.Text(node + side, db.Trans(x + pitch - 400, y_out)))

        # node up to its buffer or to the dummy load, on metal4 over the stage
        links = []
        if kind in ("buffer", "spare", "dummy"):
            links = [("out_p", "in_p", link_p), ("out_n", "in_n", link_n)]
        if kind == "bias":
            links = [("vcasc", "vcasc", link_p)]
        for below, above, x_link in links:
            y_below = lower.track_y[below][0]
            y_above = lift + upper[kind].track_y[above][0]
            for y in (y_below, y_above):
                lay.via2(top, x_link, y)
                lay.via3(top, x_link, y)
            lay.box(top, "m4", x_link - 165, y_below - 165, x_link + 165, y_above + 165)

        # phase output up to the top edge
        if kind == "buffer":
            block = upper[kind]
            y_out = lift + block.upper["out"][0]
            y_top = lift + block.height
            lay.via2(top, link_p, y_out)
            lay.via3(top, link_p, y_out)
            lay.box(top, "m4", link_p - 165, y_out - 165, link_p + 165, y_top)
            label(lay, top, "m4", link_p - 165, y_top - 500, link_p + 165, y_top, f"p{index - 2}")

    # supplies of the two tiers joined at the line's left end
    width = pitch * len(columns)
    for net in ("vdd", "vss"):
        y_low = lower.track_y[net][0]
        y_high = lift + upper["buffer"].track_y[net][0]
        for x in ((600 if net == "vdd" else 1500),):
            for y in (y_low, y_high):
                lay.via2(top, x, y)
                lay.via3(top, x, y)
            lay.box(top, "m4", x - 300, y_low - 300, x + 300, y_high + 300)

    # ports on the left edge
    names = {"in_p": "ref_p", "in_n": "ref_n", "vbp": "vbp", "vbn_c": "vbn_c", "vbn_f": "vbn_f", "vcasc": "vcasc",
             "vdd": "vdd", "vss": "vss"}
    for net, text in names.items():
        y, track = lower.track_y[net]
        label(lay, top, "m2", 0, y - track // 2, 400, y + track - track // 2, text)
    y, track = upper["bias"].track_y["vdd_quiet"]
    label(lay, top, "m2", 0, lift + y - track // 2, 400, lift + y + track - track // 2, "vdd_quiet")

    lay.box(top, "boundary", 0, 0, width, lift + max(block.height for block in upper.values()))
    lay.ly.write(os.path.join(OUT, "vcdl.gds"))
    extract()
    print(f"vcdl {width / 1000:.2f} x {(lift + max(b.height for b in upper.values())) / 1000:.2f} um, pitch {pitch / 1000:.2f} um")


if __name__ == "__main__":
    main()
