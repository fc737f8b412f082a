#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "tap_slice.spice"
OUTPUT = ROOT / "build" / "gds" / "tap_slice.gds"
TOP = "tap_slice"

# Every length below is in nm, on the kit's 5 nm grid.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2_label": (69, 5), "met2_pin": (69, 16),
}

# DEVICE CELL
# Gates are vertical and joined by a poly bar above the diffusion, contacted right of it. Source
# regions join in an li bar below the diffusion and rise on the left; drain regions join in a met1
# bar above the poly bar. The body tap runs along the bottom and rises left of the source. Every
# terminal ends in a met1 pad on the cell's top edge, from where it leaves upwards.
REGION = 290          # contacted source or drain between two gates
FINGER_MAX = 4000     # tallest finger, so rows keep one height
CELL_LEFT = -1050     # cell outline from the diffusion origin
CELL_BOTTOM = -1200
CELL_RIGHT = 650      # beyond the diffusion
PAD_TOP = 890         # above the diffusion
IMPLANT_SPLIT = -500  # tap implant below, device implant above
GAP_TYPES = 1000      # between cells of opposite type

# ROUTING
TRACK_WIDTH = 300
TRACK_PITCH = 440
CHANNEL_MARGIN = 450  # row top to the first track's centre
ROW_GAP = 300         # last track's edge to the next row's outline
WELL_GAP = 1300       # tap side to tap side, wells and implants apart (nwell.2a)
SPINE_WIDTH = 340
SPINE_PITCH = 700
TOP_PLATE_BAR = 400   # met4 joining the MIM top plates
HALF_GAP = 2000       # between the node1 and node2 halves of a load row, for the two trunks
NODE_TRUNK_OFFSET = 1800  # node1 and node2 trunks each side of the middle of the load rows
MIM_CLEARANCE = 1200  # met3 to a MIM bottom plate (capm.2b, capm.2b_a)

# LOADS
PLATE_MARGIN = 140
SLOT_MARGIN = 20      # plate to plate beyond the MIM clearance
UNITS_PER_HALF = 8    # node1 units on the left half of a load row, node2 on the right
ENTRY_SPINES = 16     # code, code_b and supply spines left of the MIMs


def fail(message):
    print(f"tap_slice layout: {message}", file=sys.stderr)
    sys.exit(1)


def nm(value):
    scaled = round(float(value) * 1000)
    if scaled % 5:
        fail(f"{value} um is off the 5 nm grid")
    return scaled


# SCHEMATIC
class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.params = params
        if model == "sky130_fd_pr__cap_mim_m3_1":
            self.kind = "mim"
            self.top, self.bottom = nets
        elif model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            self.kind = "n" if "nfet" in model else "p"
            self.drain, self.gate, self.source, self.body = nets
            self.width = nm(params["w"])
            self.length = nm(params["l"])
            self.multiplier = int(params.get("m", "1"))
        else:
            fail(f"{name}: no layout for {model}")


def read_subcircuits(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = (words[2:], [])
            subcircuits[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            current[1].append(words)
        elif current is not None:
            fail(f"unexpected line in the schematic: {line}")
    return subcircuits


def flatten(subcircuits, name, prefix, net_map, devices):
    for words in subcircuits[name][1]:
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], [net_map.get(net, prefix + net) for net in positional[:-1]]
        instance = words[0][1:]
        if model in subcircuits:
            ports = subcircuits[model][0]
            if len(ports) != len(nets):
                fail(f"{words[0]}: {len(nets)} nets for {len(ports)} ports of {model}")
            flatten(subcircuits, model, f"{prefix}{instance}_", dict(zip(ports, nets)), devices)
        else:
            devices[prefix + instance] = Device(prefix + instance, model, nets, params)


def read_schematic(path):
    subcircuits = read_subcircuits(path)
    ports = subcircuits[TOP][0]
    devices = {}
    flatten(subcircuits, TOP, "", {port: port for port in ports}, devices)
    return ports, devices


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


class MosCell:
    """One transistor of nf fingers, its pads and outline relative to the diffusion origin."""

    def __init__(self, drawing, kind, fingers, finger_width, length):
        key = (kind, fingers, finger_width, length)
        self.kind, self.fingers, self.width, self.length = key
        self.diffusion_right = REGION + fingers * (length + REGION)
        self.outline = (CELL_LEFT, CELL_BOTTOM, self.diffusion_right + CELL_RIGHT, finger_width + PAD_TOP)
        regions = [j * (length + REGION) + REGION // 2 for j in range(fingers + 1)]
        drains = regions[1::2]
        middle = drains[len(drains) // 2]
        top = finger_width + PAD_TOP
        self.pads = {"body": (-635, top), "source": (-205, top), "drain": (middle, top),
                     "gate": (self.diffusion_right + 315, finger_width + 440)}
        self.drain_pad_centre = (middle, finger_width + 745)
        if key in drawing.cells:
            self.cell = drawing.cells[key]
            return
        self.cell = drawing.layout.create_cell(f"{kind}fet_w{finger_width}_l{length}_nf{fingers}")
        drawing.cells[key] = self.cell
        self.draw(drawing, regions, drains)

    def draw(self, drawing, regions, drains):
        cell, box = self.cell, drawing.box
        width, length, right = self.width, self.length, self.diffusion_right

        # diffusion and gates
        box(cell, "diff", 0, 0, right, width)
        for finger in range(self.fingers):
            x = REGION + finger * (length + REGION)
            box(cell, "poly", x, -130, x + length, width + 130)
        box(cell, "poly", REGION, width + 130, right + 480, width + 460)

        # source and drain contacts
        count = max(1, (width - 120 + 170) // 340)
        span = count * 340 - 170
        first = (width - span) // 10 * 5
        for index, x in enumerate(regions):
            for row in range(count):
                y = first + row * 340
                box(cell, "licon", x - 85, y, x + 85, y + 170)
            if index % 2 == 0:
                box(cell, "li", x - 85, -440, x + 85, first + span + 80)
            else:
                box(cell, "li", x - 85, first - 80, x + 85, width + 890)
                box(cell, "mcon", x - 85, width + 660, x + 85, width + 830)
        sources = regions[0::2]
        box(cell, "li", -290, -440, sources[-1] + 85, -270)
        box(cell, "li", -290, -440, -120, width + 890)
        box(cell, "mcon", -290, width + 660, -120, width + 830)
        box(cell, "met1", -350, width + 600, -60, width + 890)
        box(cell, "met1", drains[0] - 145, width + 600, drains[-1] + 145, width + 890)

        # gate contact
        box(cell, "licon", right + 230, width + 210, right + 400, width + 380)
        box(cell, "npc", right + 130, width + 110, right + 500, width + 480)
        box(cell, "li", right + 150, width + 130, right + 480, width + 460)
        box(cell, "mcon", right + 230, width + 210, right + 400, width + 380)
        box(cell, "met1", right + 170, width + 150, right + 460, width + 440)

        # body tap
        box(cell, "tap", -840, -1000, right + 450, -630)
        taps = list(range(-720, right + 450 - 120 - 170 + 1, 510))
        for x in taps:
            box(cell, "licon", x, -900, x + 170, -730)
        box(cell, "li", -800, -980, taps[-1] + 250, -650)
        box(cell, "li", -720, -980, -550, width + 890)
        box(cell, "mcon", -720, width + 660, -550, width + 830)
        box(cell, "met1", -780, width + 600, -490, width + 890)

        # implants and well
        x1, y1, x2, y2 = self.outline
        device_implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        box(cell, device_implant, x1, IMPLANT_SPLIT, x2, y2)
        box(cell, tap_implant, x1, y1, x2, IMPLANT_SPLIT)


class MimCell:
    """A square MIM unit with its top-plate via, centred on the origin."""

    def __init__(self, drawing, size):
        if ("mim", size) in drawing.cells:
            self.cell = drawing.cells[("mim", size)]
            return
        self.cell = drawing.layout.create_cell(f"mim_unit_{size}")
        drawing.cells[("mim", size)] = self.cell
        half = size // 2
        drawing.box(self.cell, "capm", -half, -half, half, half)
        drawing.square(self.cell, "via3", 0, 0, 200)


# FLOORPLAN
# Rows from the bottom, in pairs that face each other across their channels: an nmos row with its
# pads up, then a pmos row mirrored with its pads down. The output and SR latch, the trim drivers,
# the StrongARM latch with its input swap and trim varactors, the delay line with the latch clock
# buffer, the launch catcher with the bias and code inverters, and last the load rows, each unit's
# MIM over its switch. The StrongARM's core has a row pair of its own, so that its regenerating nodes
# stay on short tracks; its input swap, trim varactors and NOR latch face each other in the pair
# below it. The input pair is split into two fingers each, placed ABBA about the tail, and the two
# sides of the latch mirror each other. The delay line sits under the middle of the load rows, where
# the node1 and node2 trunks come down. Rows start at the x given, in nm.
ROWS = [
    ("output n", False, 0, [
        "signinvn", "triminvn0", "triminvn1", "triminvn2", "triminvn3", "swapinvn"]),
    ("output p", True, 0, [
        "signinvp", "triminvp0", "triminvp1", "triminvp2", "triminvp3", "swapinvp"]),
    ("trim n", False, 0, [
        "trimdn3p", "trimnb3p", "trimna3p", "trimdn2p", "trimnb2p", "trimna2p",
        "trimdn1p", "trimnb1p", "trimna1p", "trimdn0p", "trimnb0p", "trimna0p",
        "trimna0n", "trimnb0n", "trimdn0n", "trimna1n", "trimnb1n", "trimdn1n",
        "trimna2n", "trimnb2n", "trimdn2n", "trimna3n", "trimnb3n", "trimdn3n"]),
    ("trim p", True, 0, [
        "trimdp3p", "trimpb3p", "trimpa3p", "trimdp2p", "trimpb2p", "trimpa2p",
        "trimdp1p", "trimpb1p", "trimpa1p", "trimdp0p", "trimpb0p", "trimpa0p",
        "trimpa0n", "trimpb0n", "trimdp0n", "trimpa1n", "trimpb1n", "trimdp1n",
        "trimpa2n", "trimpb2n", "trimdp2n", "trimpa3n", "trimpb3n", "trimdp3n"]),
    ("latch side n", False, 0, [
        "swapan", "swapbn", "trimc3p", "trimc2p", "trimc1p", "trimc0p",
        "trimc0n", "trimc1n", "trimc2n", "trimc3n", "swapcn", "swapdn",
        "setn1", "setn2", "resetn1", "resetn2", "selan", "selbn", "outn"]),
    ("latch side p", True, 0, [
        "swapap", "swapbp", "swapcp", "swapdp", "setp1", "setp2", "resetp1", "resetp2",
        "selap", "selbp", "outp"]),
    ("latch n", False, 14000, [
        "bufmn", "crossnp", "inputp/0", "inputn/0", "tail", "inputn/1", "inputp/1", "crossnn", "bufqn"]),
    ("latch p", True, 14000, [
        "bufmp", "resetm", "crosspp", "resetp", "resetn", "crosspn", "resetq", "bufqp"]),
    ("line n", False, 25000, ["clkn", "stage1_reset", "stage2_switch", "stage2_source"]),
    ("line p", True, 25000, ["clkp", "stage2_reset", "stage1_switch", "stage1_source"]),
    ("catcher n", False, 0, [
        "codeinv1n", "codeinv2n", "codeinv3n", "codeinv4n", "codeinv5n", "codeinv6n",
        "runn", "armbn", "armnc", "armnb", "armna", "gonb", "gona", "goblc", "goblb", "gobla",
        "biasn", "biascopy"]),
    ("catcher p", True, 0, [
        "codeinv1p", "codeinv2p", "codeinv3p", "codeinv4p", "codeinv5p", "codeinv6p",
        "runp", "armbp", "armpc", "armpb", "armpa", "gopb", "gopa", "gobpc", "gobpb", "gobpa",
        "biasp"]),
]
LOAD_ROWS = 8

# Nets that take the tracks nearest their row, so their exits stay short.
# Supply tracks keep node1 from node2 and go_b from go, because each pair swings in opposite
# directions. go_b's fall kicked go below ground through 5.5 fF of coupling, so go did not rise in
# time to clear armed at code 0.
FIRST_TRACKS = ["out_m", "out_q", "drain_p", "drain_n", "latch_p", "latch_n", "tail", "dly",
                "node1", "vdd", "node2", "go_b", "vss", "go", "armed", "launch", "set", "clear"]


def load_order(devices, node):
    """The load units of one node, highest bit first, as bit 6 fills the first rows."""
    units = [name[:-len("_unit")] for name in devices if name.startswith(f"load{node}_") and name.endswith("_unit")]
    return sorted(units, key=lambda unit: (-int(unit.split("_")[1]), int(unit.split("_")[2])))


def mos_geometry(device, parts):
    """Fingers and finger width of one of `parts` equal cells drawn for a device."""
    total = device.width * device.multiplier
    if parts > 1:
        if device.multiplier != 1 or device.width % (parts * 5):
            fail(f"{device.name} cannot be split in {parts}")
        return 1, device.width // parts
    pieces = math.ceil(device.width / FINGER_MAX)
    if device.width % (pieces * 5):
        fail(f"{device.name}: {device.width} nm does not split into {pieces} fingers on the grid")
    finger = device.width // pieces
    if finger * pieces * device.multiplier != total:
        fail(f"{device.name}: fingers do not add up")
    return pieces * device.multiplier, finger


class Pin:
    def __init__(self, net, x, pad_top):
        self.net, self.x, self.pad_top = net, x, pad_top


class Row:
    def __init__(self, index, name, flipped):
        self.index, self.name, self.flipped = index, name, flipped
        self.pins = []       # pad tops relative to the cell origins
        self.cells = []      # (MosCell, origin x, name)
        self.mims = []       # Mim, relative to the cell origins
        self.spans = {}      # net -> [x1, x2]
        self.tracks = {}     # net -> level, 0 nearest the row
        self.levels = 0

    def pad_reach(self):
        return max(cell.outline[3] for cell, _, _ in self.cells)

    def place(self, y):
        """Stacks the row and its channel from y up; returns the next free y."""
        if self.flipped:
            lowest = y + ROW_GAP + TRACK_WIDTH // 2
            self.origin = lowest + (self.levels - 1) * TRACK_PITCH + CHANNEL_MARGIN + self.pad_reach()
            edge = self.origin - self.pad_reach()
            self.track_y = {net: edge - CHANNEL_MARGIN - level * TRACK_PITCH for net, level in self.tracks.items()}
            return self.origin - CELL_BOTTOM + WELL_GAP
        self.origin = y - CELL_BOTTOM
        edge = self.origin + self.pad_reach()
        self.track_y = {net: edge + CHANNEL_MARGIN + level * TRACK_PITCH for net, level in self.tracks.items()}
        return edge + CHANNEL_MARGIN + (self.levels - 1) * TRACK_PITCH + TRACK_WIDTH // 2 + ROW_GAP

    def pad_edge(self, pin):
        """The pad's edge that faces the channel, and the y its exit starts from."""
        if self.flipped:
            return self.origin - pin.pad_top + 290
        return self.origin + pin.pad_top - 290


def place_row(drawing, devices, row, start, names):
    x, previous = start, None
    for entry in names:
        name, part, parts = entry, 0, 1
        if "/" in entry:
            name, part = entry.split("/")
            part, parts = int(part), 2
        device = devices.get(name)
        if device is None or device.kind == "mim":
            fail(f"floorplan names {name}, which is no transistor of the schematic")
        fingers, finger = mos_geometry(device, parts)
        cell = MosCell(drawing, device.kind, fingers, finger, device.length)
        if previous is not None and previous != device.kind:
            x += GAP_TYPES
        origin_x = x - CELL_LEFT
        row.cells.append((cell, origin_x, entry))
        for terminal in ("body", "source", "drain", "gate"):
            px, top = cell.pads[terminal]
            row.pins.append(Pin(getattr(device, terminal), origin_x + px, top))
        x = origin_x + cell.outline[2]
        previous = device.kind


def place_loads(drawing, devices, row, units, x_start):
    """Load units in slots, each switch with its MIM over it."""
    for slot, unit in enumerate(units):
        if unit is None:
            continue
        switch = devices[f"{unit}_switch"]
        mim = devices[f"{unit}_unit"]
        if mim.bottom != switch.drain:
            fail(f"{unit}: the MIM's bottom plate is not on the switch's drain")
        size = nm(mim.params["w"])
        if nm(mim.params["l"]) != size:
            fail(f"{unit}: the layout draws square MIM units only")
        pitch = slot_pitch(size)
        fingers, finger = mos_geometry(switch, 1)
        cell = MosCell(drawing, switch.kind, fingers, finger, switch.length)
        centre = x_start + slot * pitch + pitch // 2 + (HALF_GAP if slot >= UNITS_PER_HALF else 0)
        origin_x = centre - cell.drain_pad_centre[0]
        row.cells.append((cell, origin_x, unit))
        for terminal in ("body", "source", "gate"):
            px, top = cell.pads[terminal]
            row.pins.append(Pin(getattr(switch, terminal), origin_x + px, top))
        row.mims.append(Mim(mim.top, centre, cell.drain_pad_centre[1], size))


# The MIM lies over its own switch, below the drain pad, with the channel clear of it, so that every
# unit's floating plate sees the same few wires. Over the channel the plates carried three times the
# switch's junction, and the units differed from row to row. Beside the switch over bare field they
# carried nearly as much, because most of it is the plate's own coupling to the substrate.
def slot_pitch(size):
    return size + 2 * PLATE_MARGIN + MIM_CLEARANCE + SLOT_MARGIN


class Mim:
    def __init__(self, net, x, drain_y, size):
        self.net, self.x, self.drain_y, self.size = net, x, drain_y, size
        self.centre_y = drain_y - 300 - size // 2

    def plate(self, origin):
        """The bottom plate, reaching up to the via under the drain pad, in absolute coordinates."""
        half = self.size // 2 + PLATE_MARGIN
        y = origin + self.centre_y
        return self.x - half, y - half, self.x + half, origin + self.drain_y + 200


def pack_tracks(row):
    """One track a net; nets whose spans keep 0.3 um apart share a track."""
    def order(item):
        net, (x1, _) = item
        return (FIRST_TRACKS.index(net) if net in FIRST_TRACKS else len(FIRST_TRACKS), x1)

    levels = []
    for net, (x1, x2) in sorted(row.spans.items(), key=order):
        for level, ends in enumerate(levels):
            if all(x1 >= end + 300 or x2 <= start - 300 for start, end in ends):
                ends.append((x1, x2))
                row.tracks[net] = level
                break
        else:
            levels.append([(x1, x2)])
            row.tracks[net] = len(levels) - 1
    row.levels = len(levels)


# SPINES
# A net with pins in more than one row climbs between their channels on a met3 spine. Spines that
# reach the load rows stay in the entry zone left of the MIMs. node1 and node2 turn to met4 below
# the load rows and climb between the two halves, each to the met4 bars of its own half.
# The bias nets climb between the node1 and node2 spines. pbias is kept beside node1 and ibias beside
# node2, about 1.4 fF each, so each node's swing pushes the bias of the stage it feeds against its own
# edge. Swapped, they shorten the line by about 39 ps at code 127 at ff.
BIAS_SPINES = {"pbias": "node1", "ibias": "node2"}


class Spine:
    def __init__(self, net, landings, x):
        self.net, self.landings, self.x = net, sorted(landings), x
        self.rows = (self.landings[0], self.landings[-1])


def plan_spines(rows, load_rows, entry, node_x):
    nets = {}
    for row in rows:
        for pin in row.pins:
            nets.setdefault(pin.net, {}).setdefault(row.index, []).append(pin.x)
    turn = load_rows[0].index - 1
    for net in node_x:
        nets.setdefault(net, {}).setdefault(turn, [])
    first_load = load_rows[0].index
    spines, order = [], sorted(nets, key=lambda net: (net not in node_x, -len(nets[net]), net))
    for net in order:
        span = (min(nets[net]), max(nets[net]))
        if span[0] == span[1]:
            continue
        xs = sorted(x for row_xs in nets[net].values() for x in row_xs)
        if net in node_x:
            candidates = [node_x[net]]
        elif net in BIAS_SPINES:
            node = BIAS_SPINES[net]
            inward = 1 if node_x[node] < max(node_x.values()) else -1
            candidates = [node_x[node] + inward * step * SPINE_PITCH for step in range(2, 6)]
        elif span[1] >= first_load:
            candidates = list(range(600, entry - MIM_CLEARANCE - 600, SPINE_PITCH))
        else:
            middle = xs[len(xs) // 2] // 5 * 5
            candidates = [x for step in range(400) for x in (middle + step * SPINE_PITCH, middle - step * SPINE_PITCH)
                          if x >= 600]
        for x in candidates:
            if all(abs(x - other.x) >= SPINE_PITCH or span[1] < other.rows[0] or span[0] > other.rows[1]
                   for other in spines):
                spines.append(Spine(net, nets[net], x))
                break
        else:
            fail(f"no room for the spine of {net}")
    return spines


def main():
    parser = argparse.ArgumentParser(description="Draws the tap slice from its schematic into a GDS.")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()
    ports, devices = read_schematic(args.schematic)
    drawing = Drawing()
    top = drawing.layout.create_cell(TOP)

    # PLACEMENT ALONG EACH ROW
    rows, placed = [], set()
    for name, flipped, start, names in ROWS:
        row = Row(len(rows), name, flipped)
        place_row(drawing, devices, row, start, names)
        placed.update(entry.split("/")[0] for entry in names)
        rows.append(row)
    node1, node2 = load_order(devices, 1), load_order(devices, 2)
    entry = ENTRY_SPINES * SPINE_PITCH + MIM_CLEARANCE + 600
    load_rows = []
    for index in range(LOAD_ROWS):
        row = Row(len(rows), f"loads {index}", False)
        left = node1[index * UNITS_PER_HALF:(index + 1) * UNITS_PER_HALF]
        right = node2[index * UNITS_PER_HALF:(index + 1) * UNITS_PER_HALF]
        left += [None] * (UNITS_PER_HALF - len(left))
        right += [None] * (UNITS_PER_HALF - len(right))
        place_loads(drawing, devices, row, left + right, entry)
        placed.update(f"{unit}_{part}" for unit in left + right if unit for part in ("switch", "unit"))
        rows.append(row)
        load_rows.append(row)
    missing = sorted(set(devices) - placed)
    if missing:
        fail(f"devices with no place in the floorplan: {' '.join(missing)}")
    left_half = max(mim.x for row in load_rows for mim in row.mims if mim.net == "node1")
    right_half = min(mim.x for row in load_rows for mim in row.mims if mim.net == "node2")
    middle = (left_half + right_half) // 10 * 5
    node_x = {"node1": middle - NODE_TRUNK_OFFSET, "node2": middle + NODE_TRUNK_OFFSET}
    spines = plan_spines(rows, load_rows, entry, node_x)

    # TRACKS
    for row in rows:
        for pin in row.pins:
            span = row.spans.setdefault(pin.net, [pin.x, pin.x])
            span[0], span[1] = min(span[0], pin.x), max(span[1], pin.x)
        for spine in spines:
            if row.index in spine.landings:
                span = row.spans.setdefault(spine.net, [spine.x, spine.x])
                span[0], span[1] = min(span[0], spine.x), max(span[1], spine.x)
        for span in row.spans.values():
            span[0] -= 300
            span[1] += 300
        pack_tracks(row)

    # STACKING
    y, plate_top = 0, None
    for row in rows:
        if row.mims and plate_top is not None:
            lowest = min(mim.plate(-CELL_BOTTOM)[1] for mim in row.mims)
            y = max(y, plate_top + MIM_CLEARANCE - lowest)
        y = row.place(y)
        if row.mims:
            plate_top = max(mim.plate(row.origin)[3] for mim in row.mims)

    for row in rows:
        draw_row_cells(drawing, top, row)
    draw_loads(drawing, top, rows, spines)
    draw_routing(drawing, top, rows, spines, ports)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(args.out))
    box = top.bbox()
    print(f"tap_slice layout: {args.out}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


def draw_row_cells(drawing, top, row):
    mirror = db.Trans.M0 if row.flipped else db.Trans.R0
    for cell, x, _ in row.cells:
        top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(mirror, x, row.origin)))

    # one well over each run of pmos cells
    run = None
    for cell, x, _ in row.cells + [(None, 0, None)]:
        if cell is not None and cell.kind == "p":
            x1, y1, x2, y2 = cell.outline
            if row.flipped:
                y1, y2 = -y2, -y1
            box = [x + x1, row.origin + y1, x + x2, row.origin + y2]
            if run is None:
                run = box
            else:
                run = [min(run[0], box[0]), min(run[1], box[1]), max(run[2], box[2]), max(run[3], box[3])]
        elif run is not None:
            drawing.box(top, "nwell", *run)
            run = None


def draw_loads(drawing, top, rows, spines):
    bars = {}
    for row in rows:
        for unit in row.mims:
            x, y = unit.x, row.origin + unit.drain_y
            # drain pad to bottom plate
            drawing.square(top, "met1", x, y, 320)
            drawing.square(top, "via1", x, y, 150)
            drawing.square(top, "met2", x, y, 370)
            drawing.square(top, "via2", x, y, 200)
            drawing.box(top, "met3", *unit.plate(row.origin))
            centre = (x, row.origin + unit.centre_y)
            mim = MimCell(drawing, unit.size)
            top.insert(db.CellInstArray(mim.cell.cell_index(), db.Trans(*centre)))
            bars.setdefault(unit.net, []).append(centre)

    # top plates, one met4 bar a row and a trunk down to the node's spine
    half = TOP_PLATE_BAR // 2
    for net, units in bars.items():
        spine = next((spine for spine in spines if spine.net == net), None)
        if spine is None:
            fail(f"MIM top plates on {net}, which has no spine")
        turn = rows[spine.rows[1]].track_y[net]
        by_row = {}
        for x, y in units:
            by_row.setdefault(y, []).append(x)
        for y, xs in by_row.items():
            drawing.box(top, "met4", min(xs + [spine.x]) - half, y - half, max(xs + [spine.x]) + half, y + half)
        drawing.box(top, "met4", spine.x - half, turn - half, spine.x + half, max(by_row) + half)
        drawing.square(top, "via3", spine.x, turn, 200)
        drawing.square(top, "met3", spine.x, turn, 400)


def draw_routing(drawing, top, rows, spines, ports):
    labelled = set()
    for row in rows:
        for pin in row.pins:
            y_track, y_pad = row.track_y[pin.net], row.pad_edge(pin)
            if row.flipped:
                drawing.box(top, "met1", pin.x - 145, y_track - 160, pin.x + 145, y_pad)
            else:
                drawing.box(top, "met1", pin.x - 145, y_pad, pin.x + 145, y_track + 160)
            drawing.square(top, "via1", pin.x, y_track, 150)
        for net, (x1, x2) in row.spans.items():
            y_track = row.track_y[net]
            drawing.box(top, "met2", x1, y_track - TRACK_WIDTH // 2, x2, y_track + TRACK_WIDTH // 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                x = (x1 + x2) // 2 // 5 * 5
                drawing.box(top, "met2_pin", x1, y_track - TRACK_WIDTH // 2, x2, y_track + TRACK_WIDTH // 2)
                for layer in ("met2_label", "met2_pin"):
                    top.shapes(drawing.layers[layer]).insert(db.Text(net, db.Trans(x, y_track)))
    for spine in spines:
        ys = [rows[index].track_y[spine.net] for index in spine.landings]
        for y in ys:
            drawing.square(top, "via2", spine.x, y, 200)
        drawing.box(top, "met3", spine.x - SPINE_WIDTH // 2, min(ys) - 185,
                    spine.x + SPINE_WIDTH // 2, max(ys) + 185)
    unlabelled = sorted(set(ports) - labelled)
    if unlabelled:
        fail(f"ports with no track to label: {' '.join(unlabelled)}")


if __name__ == "__main__":
    main()
