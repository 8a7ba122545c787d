#!/usr/bin/env python3
# ============================================================================
# gm_cell.py    layout of the transconductor cell
# ============================================================================

import argparse
import pathlib
from collections import defaultdict

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gm_cell.gds"

# ----------------------------------------------------------------------------
# Devices, in netlist order (cells/gm_cell.spice)
# ----------------------------------------------------------------------------
# model: n nfet_01v8, nl nfet_01v8_lvt, pl pfet_01v8_lvt

DEVICES = {
    # name    drain    gate        source   model  W       L      nf
    "XB1":  ("pb",    "vbn",      "vss",   "n",   1,      2,     1),
    "XB2":  ("pb",    "pb",       "vdd",   "pl",  2,      2,     1),
    "XB3":  ("vbt",   "pb",       "vdd",   "pl",  2,      2,     1),
    "XB4":  ("vbt",   "vbt",      "bs",    "n",   5.93,   2,     1),
    "XBS":  ("bs",    "vdd",      "vss",   "n",   1.33,   0.15,  1),
    "XU":   ("kb",    "pb",       "vdd",   "pl",  0.42,   2,     1),
    "XK":   ("kb",    "vbt",      "vss",   "n",   2.5,    2,     1),
    "XF":   ("vdd",   "kb",       "vbt",   "n",   1,      0.5,   1),
    "XW0":  ("ts0",   "seg_en0",  "vss",   "n",   3,      0.15,  1),
    "XI0P": ("outn",  "inp",      "sp0",   "nl",  21.2,   1.2,   2),
    "XI0N": ("outp",  "inn",      "sn0",   "nl",  21.2,   1.2,   2),
    "XT0P": ("sp0",   "vbt",      "ts0",   "n",   16,     2,     2),
    "XT0N": ("sn0",   "vbt",      "ts0",   "n",   16,     2,     2),
    "XD0":  ("sp0",   "vctrl",    "sn0",   "nl",  0.68,   3.3,   1),
    "XW1":  ("ts1",   "seg_en1",  "vss",   "n",   3,      0.15,  1),
    "XI1P": ("outn",  "inp",      "sp1",   "nl",  21.2,   1.2,   2),
    "XI1N": ("outp",  "inn",      "sn1",   "nl",  21.2,   1.2,   2),
    "XT1P": ("sp1",   "vbt",      "ts1",   "n",   16,     2,     2),
    "XT1N": ("sn1",   "vbt",      "ts1",   "n",   16,     2,     2),
    "XD1":  ("sp1",   "vctrl",    "sn1",   "nl",  0.68,   3.3,   1),
    "XW2":  ("ts2",   "seg_en2",  "vss",   "n",   6,      0.15,  2),
    "XI2P": ("outn",  "inp",      "sp2",   "nl",  42.4,   1.2,   4),
    "XI2N": ("outp",  "inn",      "sn2",   "nl",  42.4,   1.2,   4),
    "XT2P": ("sp2",   "vbt",      "ts2",   "n",   32,     2,     4),
    "XT2N": ("sn2",   "vbt",      "ts2",   "n",   32,     2,     4),
    "XD2":  ("sp2",   "vctrl",    "sn2",   "nl",  1.22,   3.4,   1),
    "XW3":  ("ts3",   "seg_en3",  "vss",   "n",   12,     0.15,  4),
    "XI3P": ("outn",  "inp",      "sp3",   "nl",  84.8,   1.2,   8),
    "XI3N": ("outp",  "inn",      "sn3",   "nl",  84.8,   1.2,   8),
    "XT3P": ("sp3",   "vbt",      "ts3",   "n",   64,     2,     8),
    "XT3N": ("sn3",   "vbt",      "ts3",   "n",   64,     2,     8),
    "XD3":  ("sp3",   "vctrl",    "sn3",   "nl",  2.43,   3.5,   1),
    "XW4":  ("ts4",   "seg_en4",  "vss",   "n",   24,     0.15,  8),
    "XI4P": ("outn",  "inp",      "sp4",   "nl",  169.6,  1.2,   16),
    "XI4N": ("outp",  "inn",      "sn4",   "nl",  169.6,  1.2,   16),
    "XT4P": ("sp4",   "vbt",      "ts4",   "n",   128,    2,     16),
    "XT4N": ("sn4",   "vbt",      "ts4",   "n",   128,    2,     16),
    "XD4":  ("sp4",   "vctrl",    "sn4",   "nl",  4.86,   3.5,   1),
    "XLP":  ("outp",  "vcmfb",    "vdd",   "pl",  31,     2,     4),
    "XLN":  ("outn",  "vcmfb",    "vdd",   "pl",  31,     2,     4),
    "XY":   ("nrl",   "vcmfb",    "vdd",   "pl",  1,      2,     1),
    "XNDP": ("outp",  "outp",     "nrl",   "pl",  3.1,    1,     1),
    "XNDN": ("outn",  "outn",     "nrl",   "pl",  3.1,    1,     1),
    "XNXP": ("outp",  "outn",     "nrl",   "pl",  6.9,    1,     1),
    "XNXN": ("outn",  "outp",     "nrl",   "pl",  6.9,    1,     1),
    "XCN1": ("cx",    "outp",     "cn",    "nl",  0.42,   6,     1),
    "XCN2": ("cx",    "outn",     "cn",    "nl",  0.42,   6,     1),
    "XCN3": ("vcmfb", "vcm",      "cn",    "nl",  0.84,   6,     1),
    "XCT0": ("cn",    "vbt",      "bs",    "n",   4.74,   2,     1),
    "XCP1": ("cx",    "outp",     "cp",    "pl",  1,      2,     1),
    "XCP2": ("cx",    "outn",     "cp",    "pl",  1,      2,     1),
    "XCP3": ("vss",   "vcm",      "cp",    "pl",  2,      2,     1),
    "XCPT": ("cp",    "pb",       "vdd",   "pl",  0.8,    2,     1),
    "XCD":  ("cx",    "cx",       "vdd",   "pl",  0.42,   1.1,   1),
    "XCM":  ("vcmfb", "cx",       "vdd",   "pl",  0.42,   1.8,   1),
    "XCB":  ("cx",    "vbt",      "bs",    "n",   3.56,   2,     1),
    "XH":   ("vcmfb", "kb",       "vss",   "nl",  0.84,   0.5,   1),
}

CAPACITORS = {
    # name    top      bottom   W     L
    "XCCP": ("outp",  "vcmfb",  9,    9),
    "XCCN": ("outn",  "vcmfb",  9,    9),
}

PORTS = ("inp inn outp outn vctrl vcm seg_en0 seg_en1 seg_en2 seg_en3 seg_en4 "
         "seg_enb0 seg_enb1 seg_enb2 seg_enb3 seg_enb4 vbn vdd vss").split()

# ----------------------------------------------------------------------------
# Floorplan, top row first
# ----------------------------------------------------------------------------
# An island is (first column's net, fingers). Each finger names its device, or
# is a dummy with gate, source and drain on vss. Sources or drains whose net is
# in a row's "up" set are strapped to the channel above, all others below.


def abba(first, second, fingers):
    order = [first, second, second, first] * ((fingers + 1) // 2)
    return order[:2 * fingers]


def mirrored(first, second, fingers):
    """ABBA in two halves, the second starting with B, so that both devices get the same columns."""
    if fingers == 1:
        return [first, second]
    return abba(first, second, fingers // 2) + abba(second, first, fingers // 2)


def pair(segment, flip=False):
    # Runs of two fingers share their source, which keeps the source nodes
    # small. A two-finger segment has one run, which shares its drain instead
    # and leaves one output a column short. Segments 0 and 1 are drawn with
    # opposite sides in the run, so that outp and outn get equal columns.
    p, n = f"XI{segment}P", f"XI{segment}N"
    count = DEVICES[p][6]
    islands, run = [], []
    for device in mirrored(*((n, p) if flip else (p, n)), count):
        if run and device != run[-1]:
            islands.append(run)
            run = []
        run.append(device)
    islands.append(run)
    shared = 0 if count > 2 else 2
    return [(DEVICES[run[0]][shared if len(run) > 1 else 2], run) for run in islands]


def halves(first, second):
    """Two ABBA islands, the second starting with B, for a matched pair with a shared source."""
    half = DEVICES[first][6] // 2
    return [(DEVICES[first][0], abba(first, second, half)), (DEVICES[second][0], abba(second, first, half))]


def tail(segment):
    return halves(f"XT{segment}P", f"XT{segment}N")


def dummy(device):
    drain, gate, source, model, width, length, count = DEVICES[device]
    return "vss", [("dummy", model, width / count, length)]


SOURCES = {f"s{side}{segment}" for side in "pn" for segment in range(5)}
TAIL_SOURCES = {f"ts{segment}" for segment in range(5)}

# The tails sit right below the pairs and strap their drains up, so that the
# two tracks of each source node face each other across one channel.
ROWS = [
    {"name": "load", "kind": "p", "up": set(),
     "islands": [("pb", ["XB2", "XB3"]), ("kb", ["XU"]), ("cp", ["XCPT"]), ("cx", ["XCD", "XCM"]), ("vdd", ["XY"]),
                 ("outp", ["XNXP", "XNXN"]), *halves("XLP", "XLN"), ("outp", ["XNDP", "XNDN"]),
                 ("cp", ["XCP1", "XCP2"]), ("vss", ["XCP3"])]},
    {"name": "pair", "kind": "n", "up": {"outp", "outn"}, "sources": ("down", "n"),
     "islands": [dummy("XI4P"), *pair(4), ("sp4", ["XD4"]), *pair(3), ("sp3", ["XD3"]),
                 *pair(2), ("sp2", ["XD2"]), *pair(1), ("sp1", ["XD1"]), *pair(0, flip=True),
                 ("sp0", ["XD0"]), dummy("XI0N"), ("cn", ["XCN1", "XCN2"]), ("cn", ["XCN3", "XH"])]},
    {"name": "tail", "kind": "n", "up": SOURCES, "sources": ("up", "p"),
     "islands": [dummy("XT4P"), *tail(4), *tail(3), *tail(2), *tail(1), *tail(0), dummy("XT0N")]},
    {"name": "bias", "kind": "n", "up": TAIL_SOURCES,
     "islands": [("vss", ["XW4"] * 8), ("vss", ["XW3"] * 4), ("vss", ["XW2"] * 2), ("vss", ["XW1"]),
                 ("vss", ["XW0"]), ("cn", ["XCT0"]), ("cx", ["XCB"]), ("vbt", ["XB4"]), ("bs", ["XBS"]),
                 ("kb", ["XK"]), ("vbt", ["XF"]), ("pb", ["XB1"])]},
]

# The vss spine runs down the left-hand side and those of the capacitor nets
# down the right. The load row is drawn at the right-hand end, next to its
# capacitors, which keeps its output tracks short. Every other spine, vdd
# included, takes the side with less track.
LEFT = {"vss"}
RIGHT = {"outp", "outn", "vcmfb"}

# Tracks and spines run the positive side first and the negative side last,
# mirrored, so that no differential pair runs side by side. In the channels of
# the source nodes the sources come nearest the devices, largest segment
# first, and the bias tracks lie in the middle. There sp0 and sn4 (or sn0 and
# sp4) are neighbours, which is safe because their tracks do not overlap.
OUTPUTS = {"outp", "outn"}
POSITIVE = ["inp", "outp", "sp0", "sp1", "sp2", "sp3", "sp4"]
NEGATIVE = ["inn", "outn", "sn0", "sn1", "sn2", "sn3", "sn4"]


def order(nets, first_side=None):
    if first_side:
        sides = (first_side, "n" if first_side == "p" else "p")
        near = [f"s{side}{segment}" for side in sides for segment in range(4, -1, -1)]
    else:
        near = []

    def key(net):
        if net in near:
            return 0, near.index(net), ""
        if net in POSITIVE:
            return 1, POSITIVE.index(net), ""
        if net in NEGATIVE:
            return 3, -NEGATIVE.index(net), ""
        return 2, 0, net
    return sorted(nets, key=key)


# ----------------------------------------------------------------------------
# Layers and rules (sky130A, um)
# ----------------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

GRID = 0.005
CONTACT = 0.17       # licon and mcon
STRAP = 0.26         # met1 straps and met2 tracks
PITCH = 0.40         # met2 tracks in a channel
SPINE_PITCH = 0.45   # met1 spines at the sides
OUTPUT_GAP = 0.40    # extra space beside the output tracks
ISLAND_GAP = 0.5
TAP = 0.41
TAP_GAP = 0.55       # diffusion to tap
HEAD = 0.535         # diffusion top to the top of a gate contact


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LAYER[layer][1]))

    def via(self, x, y):
        self.square("via", x, y, 0.15)

    def merge(self, layer):
        found = [shape for shape in self.cell.polygons if (shape.layer, shape.datatype) == LAYER[layer]]
        if found:
            self.cell.remove(*found)
            self.cell.add(*gdstk.boolean(found, [], "or", layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def contacts(low, high, size, space):
    count = max(1, int((high - low - size) // (size + space)) + 1)
    start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
    return [start + size / 2 + n * (size + space) for n in range(count)]


# ----------------------------------------------------------------------------
# Islands
# ----------------------------------------------------------------------------
class Island:
    """A strip of diffusion: columns of source or drain between gate fingers."""

    def __init__(self, first, fingers):
        self.columns, self.gates, self.lengths, models = [first], [], [], set()
        widths = set()
        for finger in fingers:
            if isinstance(finger, tuple):
                _, model, width, length = finger
                drain = source = gate = "vss"
            else:
                drain, gate, source, model, width, length, count = DEVICES[finger]
                width /= count
            if self.columns[-1] not in (drain, source):
                raise ValueError(f"{finger} does not touch {self.columns[-1]}")
            self.columns.append(source if self.columns[-1] == drain else drain)
            self.gates.append(gate)
            self.lengths.append(length)
            models.add(model)
            widths.add(snap(width))
        if len(widths) != 1 or len(models) != 1:
            raise ValueError(f"island {fingers} mixes widths or models")
        self.width = widths.pop()
        self.model = models.pop()

        # Columns beside a short gate are widened, so that their straps clear the
        # met1 of the gate contact above the finger.
        self.column_width = max(0.29, snap(0.85 - min(self.lengths)))
        self.length = len(self.columns) * self.column_width + sum(self.lengths)

    def place(self, x, y):
        self.x, self.y = x, y
        self.column_x, self.finger_x, edge = [], [], x
        for length in self.lengths + [0]:
            self.column_x.append(edge + self.column_width / 2)
            edge += self.column_width
            if length:
                self.finger_x.append((edge, edge + length))
                edge += length

    def draw(self, out, up, tracks):
        x, y, w = self.x, self.y, self.width
        out.box("diff", x, y, x + self.length, y + w)
        top = y + w

        # gates
        for (left, right), gate in zip(self.finger_x, self.gates):
            middle = (left + right) / 2
            head = max(right - left, 0.27)
            out.box("poly", left, y - 0.13, right, top + 0.2)
            out.box("poly", middle - head / 2, top + 0.2, middle + head / 2, top + 0.53)
            out.square("licon", middle, top + 0.365, CONTACT)
            out.box("li", middle - 0.085, top + 0.195, middle + 0.085, top + HEAD)
            out.square("mcon", middle, top + 0.365, CONTACT)
            track = tracks["up"][gate]
            out.box("met1", middle - STRAP / 2, top + 0.22, middle + STRAP / 2, track + 0.16)
            out.via(middle, track)
        out.box("npc", x, top + 0.18, x + self.length, top + 0.55)

        # sources and drains
        rows = contacts(y + 0.06, top - 0.06, CONTACT, CONTACT)
        low, high = rows[0] - CONTACT / 2, rows[-1] + CONTACT / 2
        cuts = contacts(low, high, CONTACT, 0.19)
        for middle, net in zip(self.column_x, self.columns):
            for row in rows:
                out.square("licon", middle, row, CONTACT)
            out.box("li", middle - 0.085, low - 0.085, middle + 0.085, high + 0.085)
            for cut in cuts:
                out.square("mcon", middle, cut, CONTACT)
            bottom, roof = cuts[0] - 0.145, cuts[-1] + 0.145
            if net in up:
                track = tracks["up"][net]
                roof = track + 0.16
            else:
                track = tracks["down"][net]
                bottom = track - 0.16
            out.box("met1", middle - STRAP / 2, bottom, middle + STRAP / 2, roof)
            out.via(middle, track)

    def nets(self, up):
        gates = set(self.gates)
        return gates | {net for net in self.columns if net in up}, {net for net in self.columns if net not in up}


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
def build_rows(x_start):
    rows, x_end = [], x_start
    for spec in ROWS:
        islands, x = [], x_start
        for entry in spec["islands"]:
            island = Island(*entry)
            island.place(snap(x), 0)
            islands.append(island)
            x += island.length + ISLAND_GAP
        up, down = set(), set()
        for island in islands:
            more_up, more_down = island.nets(spec["up"])
            up |= more_up
            down |= more_down
        side, first = spec.get("sources", (None, None))
        rows.append({**spec, "islands": islands, "up_nets": order(up, first if side == "up" else None),
                     "down_nets": order(down, first if side == "down" else None),
                     "x0": x_start, "x1": x - ISLAND_GAP, "height": max(island.width for island in islands)})
        x_end = max(x_end, x - ISLAND_GAP)
    return rows, x_end


def shift(row, dx):
    """Move a row along x, so that its output tracks stay short."""
    for island in row["islands"]:
        island.place(snap(island.x + dx), island.y)
    row["x0"], row["x1"] = row["x0"] + dx, row["x1"] + dx


def place_tracks(tracks, nets, y):
    """Tracks from y upwards, the outputs kept a track's width further from their neighbours."""
    for previous, net in zip([None] + nets, nets):
        if previous and (net in OUTPUTS or previous in OUTPUTS):
            y += OUTPUT_GAP
        tracks[net] = snap(y)
        y += PITCH
    return y


def stack(rows):
    """Give each row its y, bottom row first, and each channel's tracks."""
    y = 0.0
    for row in reversed(rows):
        row["tracks"] = {"down": {}, "up": {}}
        y += 0.3
        y = place_tracks(row["tracks"]["down"], list(reversed(row["down_nets"])), y)
        row["tap"] = snap(y - PITCH + 0.45)
        row["y"] = snap(row["tap"] + TAP + TAP_GAP)
        y = row["y"] + row["height"] + HEAD + 0.45
        y = place_tracks(row["tracks"]["up"], row["up_nets"], y)
        y += 0.3 - PITCH
        row["top"] = snap(y)
        for island in row["islands"]:
            island.place(island.x, row["y"])
    return y


def draw_row(out, row, spines):
    kind, x0, x1, y, top = row["kind"], row["x0"], row["x1"], row["y"], row["y"] + row["height"]
    for island in row["islands"]:
        island.draw(out, row["up"], row["tracks"])
        if island.model in ("nl", "pl"):
            out.box("lvtn", island.x - 0.25, y - 0.25, island.x + island.length + 0.25, y + island.width + 0.6)

    # implants, well and tap
    device_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    tap_low, tap_high = row["tap"], row["tap"] + TAP
    out.box(device_implant, x0 - 0.3, tap_high + 0.25, x1 + 0.3, top + 0.15)
    out.box("tap", x0 - 0.2, tap_low, x1 + 0.2, tap_high)
    out.box(tap_implant, x0 - 0.33, tap_low - 0.13, x1 + 0.33, tap_high + 0.25)
    for x in contacts(x0 - 0.2 + 0.06, x1 + 0.2 - 0.06, CONTACT, 0.34):
        out.square("licon", x, (tap_low + tap_high) / 2, CONTACT)
    supply = "vss" if kind == "n" else "vdd"
    spine = spines[supply]
    middle = (tap_low + tap_high) / 2
    out.box("li", min(spine - 0.2, x0 - 0.3), middle - 0.085, max(spine + 0.2, x1 + 0.3), middle + 0.085)
    out.square("mcon", spine, middle, CONTACT)
    if kind == "p":
        out.box("nwell", x0 - 0.6, tap_low - 0.4, x1 + 0.6, top + 0.4)


def draw_channels(out, rows, spines, extra):
    reach = defaultdict(list)
    for row in rows:
        for side in ("up", "down"):
            for net, y in row["tracks"][side].items():
                xs = [x for island in row["islands"] for x in strap_xs(island, net, side, row["up"])]
                xs += extra.get((row["name"], net), [])
                if net in spines:
                    xs.append(spines[net])
                    reach[net].append(y)
                    out.via(spines[net], y)
                out.box("met2", min(xs) - 0.3, y - STRAP / 2, max(max(xs) + 0.3, min(xs) + 1.0), y + STRAP / 2)
                if net in PORTS and net not in spines:
                    out.label("met2_label", net, min(xs), y)
    return reach


def straps(row, side):
    """(net, x, low, high) of every strap that runs from the row into a channel."""
    found = []
    for net, y in row["tracks"][side].items():
        for x in (x for island in row["islands"] for x in strap_xs(island, net, side, row["up"])):
            found.append((net, x, y - 0.16, row["y"]) if side == "down" else (net, x, row["y"], y + 0.16))
    return found


def jumpers(out, lower, upper, nets):
    """Join the two tracks of each net with one met1 jumper."""
    # The jumper extends one of the net's own straps across the channels. It
    # goes where no strap of another net passes within metal spacing, which
    # spares the source nodes the long tracks out to a spine.
    obstacles = straps(lower, "up") + straps(upper, "down")
    extra = {}
    for net in sorted(nets):
        low, high = lower["tracks"]["up"][net], upper["tracks"]["down"][net]
        candidates = [x for other, x, _, _ in obstacles if other == net]
        for x in candidates:
            span = (low - 0.16, high + 0.16)
            if all(other == net or abs(x - x_other) >= 0.4 or bottom >= span[1] + 0.14 or top <= span[0] - 0.14
                   for other, x_other, bottom, top in obstacles):
                break
        else:
            raise ValueError(f"no clear place for the jumper of {net}")
        out.box("met1", x - STRAP / 2, span[0], x + STRAP / 2, span[1])
        out.via(x, low)
        out.via(x, high)
        out.label("met2_label", net, x, high)
        obstacles.append(("jumper " + net, x, *span))
        extra[(lower["name"], net)] = [x]
        extra[(upper["name"], net)] = [x]
    return extra


def strap_xs(island, net, side, up):
    xs = []
    if side == "up":
        xs += [(left + right) / 2 for (left, right), gate in zip(island.finger_x, island.gates) if gate == net]
    xs += [x for x, column in zip(island.column_x, island.columns) if column == net and (column in up) == (side == "up")]
    return xs


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
def draw_capacitors(out, x, y, spines, reach):
    (top_p, bottom, width, length), (top_n, _, _, _) = CAPACITORS["XCCP"], CAPACITORS["XCCN"]
    gap = 0.84
    left, right = x, x + 2 * width + gap
    out.box("met3", left - 0.14, y - 0.14, right + 0.14, y + length + 0.14)

    # bottom plate tap, between the plates
    middle = x + width + gap / 2
    out.box("met3", middle - 0.35, y - 1.4, middle + 0.35, y)
    out.square("via2", middle, y - 1.0, 0.2)
    stub(out, middle, y - 1.0, spines[bottom], reach[bottom])

    # top plates
    # Each plate reaches its stub through met4 and a met3 landing 1.5 um from
    # the plates, which keeps the landing clear of capm.11 and capm.2b. The
    # left stub passes below the bottom plate, so that outp and outn see the
    # same small coupling to vcmfb.
    for plate, net, side in ((x, top_p, -1), (x + width + gap, top_n, 1)):
        out.box("capm", plate, y, plate + width, y + length)
        for vx in contacts(plate + 0.5, plate + width - 0.5, 0.2, 0.8):
            for vy in contacts(y + 0.5, y + length - 0.5, 0.2, 0.8):
                out.square("via3", vx, vy, 0.2)
        land = plate - 1.9 if side < 0 else plate + width + 1.9
        out.box("met4", min(plate, land - 0.4), y, max(plate + width, land + 0.4), y + length)
        via3_y, via2_y = (y + 4.1, y - 0.4) if side < 0 else (y + 2.5, y + 4.1)
        out.box("met3", land - 0.4, min(via2_y, via3_y) - 0.3, land + 0.4, y + 4.6)
        out.square("via3", land, via3_y, 0.2)
        out.square("via2", land, via2_y, 0.2)
        stub(out, land, via2_y, spines[net], reach[net])


def stub(out, x, y, spine, reach):
    out.box("met2", x - 0.2, y - 0.15, spine + 0.2, y + 0.15)
    out.via(spine, y)
    reach.append(y)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def check():
    counted = defaultdict(int)
    for spec in ROWS:
        for _, fingers in spec["islands"]:
            for finger in fingers:
                if isinstance(finger, str):
                    counted[finger] += 1
    wrong = {name: counted[name] for name, row in DEVICES.items() if counted[name] != row[6]}
    if wrong:
        raise ValueError(f"fingers drawn differ from nf: {wrong}")


def build():
    check()
    out = Drawing("gm_cell")
    rows, x_end = build_rows(0.0)
    load = rows[0]
    cap_width = 3.0 + 2 * CAPACITORS["XCCP"][2] + 0.84 + 2.4
    shift(load, x_end - cap_width - load["x1"])
    stack(rows)

    # spines of nets that leave their channel
    channels = defaultdict(int)
    for row in rows:
        for net in row["up_nets"] + row["down_nets"]:
            channels[net] += 1
    joined = {net for net, count in channels.items() if count > 1 and net not in SOURCES | TAIL_SOURCES}
    joined |= {"vss", "vdd"}
    joined |= {net for cap in CAPACITORS.values() for net in cap[:2]}
    cost = defaultdict(lambda: [0.0, 0.0])
    for row in rows:
        for side in ("up", "down"):
            for net in row["tracks"][side]:
                xs = [x for island in row["islands"] for x in strap_xs(island, net, side, row["up"])]
                cost[net][0] += max(xs)
                cost[net][1] += x_end - min(xs)
    right = order(net for net in joined - LEFT if net in RIGHT or cost[net][1] < cost[net][0])
    left = order(joined - set(right))
    cap_x = load["x1"] + 3.0
    cap_end = cap_x + 2 * CAPACITORS["XCCP"][2] + 0.84 + 2.4
    right_start = max(x_end, cap_end) + 1.0
    spines = {net: -1.0 - n * SPINE_PITCH for n, net in enumerate(left)}
    spines |= {net: right_start + n * SPINE_PITCH for n, net in enumerate(right)}

    for row in rows:
        draw_row(out, row, spines)
    names = [row["name"] for row in rows]
    extra = jumpers(out, rows[names.index("tail")], rows[names.index("pair")], SOURCES)
    extra |= jumpers(out, rows[names.index("bias")], rows[names.index("tail")], TAIL_SOURCES)
    reach = draw_channels(out, rows, spines, extra)
    draw_capacitors(out, cap_x, load["y"] + 1.0, spines, reach)
    for row in rows:
        middle = row["tap"] + TAP / 2
        reach["vss" if row["kind"] == "n" else "vdd"].append(middle)

    # Inner nets are labelled too, so that benches can still probe them in a
    # run with a planted layout fault.
    for net, x in spines.items():
        low, high = min(reach[net]), max(reach[net])
        out.box("met1", x - STRAP / 2, low - 0.16, x + STRAP / 2, high + 0.16)
        out.label("met1_label", net, x, (low + high) / 2)

    # pins of ports that no device uses
    for n, net in enumerate(net for net in PORTS if net not in channels and net not in spines):
        x = -1.0 - n * SPINE_PITCH
        out.box("met1", x - STRAP / 2, -1.6, x + STRAP / 2, -0.6)
        out.label("met1_label", net, x, -1.1)

    for layer in ("lvtn", "npc", "nwell", "met3"):
        out.merge(layer)
    return out.cell


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colours = {"nwell": "#d8d8a0", "diff": "#4caf50", "tap": "#2e7d32", "poly": "#d32f2f", "li": "#7e57c2",
               "met1": "#1e88e5", "met2": "#fb8c00", "met3": "#00897b", "capm": "#5d4037", "met4": "#9e9e9e"}
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 1.5 + 8.5 * (y1 - y0) / (x1 - x0)), dpi=100)
    for layer, colour in colours.items():
        shapes = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == LAYER[layer]]
        for shape in shapes:
            axes.add_patch(plt.Polygon(shape.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.45))
        axes.plot([], [], "s", color=colour, alpha=0.6, label=layer)
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"gm_cell, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=GDS)
    parser.add_argument("--png", type=pathlib.Path)
    args = parser.parse_args()
    cell = build()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("gm_cell", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if args.png:
        picture(cell, args.png)


if __name__ == "__main__":
    main()
