#!/usr/bin/env python3
# ============================================================================
# gm_core.py   placement and wiring of the drawn transconductor core
# ============================================================================
"""usage: gm_core.py devices OUT.tcl | gm_core.py layout DEVICES OUT.gds

The first form writes the Magic script that generates every device into
DEVICES, the second places and wires them. Sizes are read from the circuit
files. The topology is taken as circuit/gm_core.sp has it: four gm_cell
instances (XG1, XG2, XG3A, XG3B), each with the level shifters XLSP and XLSN,
and two cmfb instances (XCM1, XCM2). A device that the row plan leaves out,
or a name in the plan that the circuit lacks, stops the script.
"""

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ["gm_core", "gm_cell", "level_shifter", "cmfb"]

# ----------------------------------------------------------------------------
# Row plan
# ----------------------------------------------------------------------------
# Rows from the bottom. A device named n times is split into n equal parallel
# units, and "~" mirrors a unit. "=NAME" is a dummy of NAME's unit with every
# terminal on its bulk.
ROWS = ["t", "q2", "q1", "c", "p2", "p1"]
PMOS_ROWS = {"p1", "p2"}

GM_CELL = {
    "p1": "XMKA XMLA XMLB~ XMKB~",
    "p2": "XLSP.XMPA XLSP.XMPB XMPD XM7PA XM7PB XLSN.XMPB~ XLSN.XMPA~",
    "c":  "XMTQ XMTR XMTS XMTW XLSP.XMCA XLSP.XMCB XLSP.XMDA XLSP.XMDB XMCA XMCB~ XLSN.XMDB~ XLSN.XMDA~ XLSN.XMCB~ XLSN.XMCA~ XMTT XMTU XMTV",
    "q1": "XMTA XMTB XMTC XMTD XM5A XM1A XM3A XM2A XM4A XM3B XM1B XM6A~ XMTE XMTF XMTG XMTH",
    "q2": "XMTI XMTJ XMTK XMTL XM5B XM2B XM4B XM1C XM3C XM4C XM2C XM6B~ XMTM XMTN XMTO XMTP",
    "t":  "XLSP.XMSA XLSP.XMSB XMN2A XMN2B XMN2C XMBA XMBB XMBC XMBD XMBE XMBF XMN2D XMN2E XMN2F XM7 XLSN.XMSB~ XLSN.XMSA~",
}
#   q1 and q2 hold the quad units as a common-centroid array between tail
#   units

CMFB = {
    "p1": "XMPT XMT XMCD",
    "p2": "XMA XMR~",
    "c":  "XF1 XF3 XF2~",
    "q1": "XRP",
    "q2": "XRN",
    "t":  "XMB XMN XS1 XS3 XS2~ XNA XNB~ XNX",
}

DUMMY = {"p1": "=XMLA", "q1": "=XM1A", "q2": "=XM1A"}

SLICES = ["XCM1", "DUMMY", "XG1", "XG2", "XG3A", "XG3B", "DUMMY", "XCM2"]

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
MAX_FINGER_W   = 10.0    # keeps every diffusion within 6 um of a row tap
MAX_SEGMENT_L  = 45.0    # poly resistor segment
GRID           = 0.005
DEVICE_GAP     = 1.0
SLICE_MARGIN   = 1.0
TAP_HEIGHT     = 0.41
TAP_GAP        = 0.6
TRACK_WIDTH    = 0.3
TRACK_PITCH    = 0.6
TRACK_GAP      = 0.5
STUB_WIDTH     = 0.33
LANE_PITCH     = 0.7
CHANNEL_MARGIN = 0.5

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "m2_label": (69, 5),
}

MAGIC_TYPES = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__res_high_po": "sky130_fd_pr__res_high_po_1p41",
}
RESISTOR_WIDTH = 1.41


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_subcircuits():
    subcircuits = {}
    for name in CIRCUITS:
        lines = []
        for raw in (ROOT / "circuit" / f"{name}.sp").read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                params = dict(w.split("=") for w in words[1:] if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                current["elements"].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def flatten(subcircuits, cell, nets, prefix):
    """Devices of one instance as (local name, model, nets, params)."""
    devices = []
    for name, pins, model, params in subcircuits[cell]["elements"]:
        mapped = [nets.get(pin, f"{prefix}/{pin}") for pin in pins]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            for sub in flatten(subcircuits, model, inner, f"{prefix}/{name}"):
                devices.append((f"{name}.{sub[0]}",) + sub[1:])
        elif model in MAGIC_TYPES:
            devices.append((name, model, mapped, params))
        else:
            sys.exit(f"gm_core.py: {cell} uses {model}, which the layout does not draw")
    return devices


def number(text):
    return float(re.sub(r"u$", "", text))


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def width_bins(model, length):
    """(wmin, wmax) in um of the kit's model bins that hold this length."""
    path = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/spice"
            / f"{model}__tt.pm3.spice")
    bins = set()
    for block in re.split(r"\.model\s", path.read_text())[1:]:
        limits = {key: 1e6 * float(value) for key, value in
                  re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", block)}
        if limits["lmin"] - 1e-6 <= length < limits["lmax"] - 1e-6:
            bins.add((limits["wmin"], limits["wmax"]))
    return bins


def same_bin(bins, first, second):
    return any(low - 1e-6 <= first < high - 1e-6 and low - 1e-6 <= second < high - 1e-6
               for low, high in bins)


def unit_cell(model, params, count):
    """Magic cell name and generator parameters of one unit."""
    length = number(params["l"])
    if model == "sky130_fd_pr__res_high_po":
        if abs(number(params["w"]) - RESISTOR_WIDTH) > 1e-6:
            sys.exit(f"gm_core.py: res_high_po w={params['w']}, the layout draws w={RESISTOR_WIDTH}")
        # An odd count puts the two ends on opposite sides, so their stubs
        # never share a column.
        segments = max(1, math.ceil(length / MAX_SEGMENT_L))
        segments += 1 - segments % 2
        while not on_grid(length / segments):
            segments += 2
        segment = round(length / segments, 3)
        name = f"rhpo_l{segment:g}_x{segments}".replace(".", "p")
        return name, {"l": segment, "nx": segments, "guard": 0}

    # The kit's models are binned by width, and a finger in another bin than
    # the schematic's device can carry 5 to 20% more or less current, so the
    # fingers stay in the device's own bin wherever the split allows.
    whole = number(params["w"])
    width = whole / count
    bins = width_bins(model, length)
    choices = [n for n in range(max(1, int(params.get("nf", 1))), 65)
               if width / n <= MAX_FINGER_W and width / n >= 0.42 and on_grid(width / n)]
    fingers = next((n for n in choices if same_bin(bins, whole, width / n)), choices[0])
    finger = round(width / fingers, 3)
    kind = model.replace("sky130_fd_pr__", "")
    name = f"{kind}_w{finger:g}_l{length:g}_f{fingers}".replace(".", "p")
    return name, {"w": finger, "l": length, "nf": fingers, "guard": 0, "topc": 1, "botc": 0}


def plan():
    """Slices as lists of rows, each a list of placed units."""
    subcircuits = read_subcircuits()
    core = subcircuits["gm_core"]
    ports = core["ports"]
    instances = {name: (pins, model) for name, pins, model, _ in core["elements"]}
    cells = {}
    slices = []
    gm_units = None
    for slice_name in SLICES:
        if slice_name == "DUMMY":
            slices.append(("DUMMY", DUMMY))
            continue
        pins, model = instances[slice_name]
        nets = dict(zip(subcircuits[model]["ports"], pins))
        devices = {d[0]: d for d in flatten(subcircuits, model, nets, slice_name)}
        rows = {"gm_cell": GM_CELL, "cmfb": CMFB}[model]
        placed = [word.rstrip("~") for row in rows.values() for word in row.split()]
        missing = set(devices) - set(placed)
        unknown = set(placed) - set(devices)
        if missing or unknown:
            sys.exit(f"gm_core.py: {slice_name} ({model}) does not match the row plan: "
                     f"unplaced {sorted(missing)}, unknown {sorted(unknown)}")
        units = {}
        for name, (_, device_model, device_nets, params) in devices.items():
            cell, generator = unit_cell(device_model, params, placed.count(name))
            cells[cell] = (MAGIC_TYPES[device_model], generator)
            units[name] = (cell, device_model, device_nets)
        if model == "gm_cell":
            gm_units = units
        slices.append((slice_name, rows, units))

    placed_slices = []
    for entry in slices:
        if entry[0] == "DUMMY":
            rows, units = entry[1], {}
            for row in rows.values():
                for word in row.split():
                    cell, device_model, device_nets = gm_units[word[1:]]
                    bulk = device_nets[3]
                    units[word] = (cell, device_model, [bulk] * 4)
            placed_slices.append(("DUMMY", rows, units))
        else:
            placed_slices.append(entry)
    return ports, cells, placed_slices


# ----------------------------------------------------------------------------
# Device generation script
# ----------------------------------------------------------------------------
# The generator's draw procedure runs in a cell named here, not through
# gencell_create, whose cell names carry a hash that the placement could not
# predict.
def write_magic_script(path):
    _, cells, _ = plan()
    folder = Path(path).parent / "devices"
    lines = ["proc generate {name type params} {",
             "    load $name -silent",
             "    box values 0 0 0 0",
             "    set p [dict merge [sky130::${type}_defaults] $params]",
             "    set p [sky130::${type}_check $p]",
             "    sky130::${type}_draw $p",
             f"    gds write {folder.resolve()}/$name.gds",
             "}", ""]
    for name, (kind, generator) in sorted(cells.items()):
        values = " ".join(f"{key} {value}" for key, value in generator.items())
        lines.append(f"generate {name} {kind} {{{values}}}")
    lines.append("quit -noprompt")
    folder.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Shapes of the top cell, in um, on the 5 nm grid."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        dbu = lambda value: 5 * int(round(value * 200))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("m3", x, y, STUB_WIDTH)

    def via_stack(self, x, y):
        self.square("m1", x, y, 0.32)
        self.square("via1", x, y, 0.15)
        self.square("m2", x, y, 0.37)
        self.via2(x, y)

    def m3_line(self, x, y1, y2):
        x = snap(x)
        self.box("m3", x - STUB_WIDTH / 2, min(y1, y2) - STUB_WIDTH / 2,
                 x + STUB_WIDTH / 2, max(y1, y2) + STUB_WIDTH / 2)

    def tap_strip(self, x1, x2, y, well):
        self.box("tap", x1, y, x2, y + TAP_HEIGHT)
        self.box("nsdm" if well else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + TAP_HEIGHT + 0.125)
        self.box("li", x1, y + 0.04, x2, y + TAP_HEIGHT - 0.04)
        self.box("m1", x1, y + 0.03, x2, y + TAP_HEIGHT - 0.03)
        x = x1 + 0.2
        while x + 0.37 < x2:
            self.box("licon", x, y + 0.12, x + 0.17, y + 0.29)
            self.box("mcon", x, y + 0.12, x + 0.17, y + 0.29)
            x += 0.51

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["m2_label"])).insert(
            db.Text(text, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


class Unit:
    """A generated device with its terminals in its own coordinates.

    MOS stripes alternate drain and source from the left, and each finger has
    its own gate bar on top. Resistors are turned on their side, and their
    segments are chained here, top to top and bottom to bottom.
    """

    def __init__(self, cell, resistor):
        self.cell = cell
        boxes = [shape.dbbox() for shape in cell.shapes(cell.layout().layer(*LAYERS["m1"])).each()]
        self.jumpers = []
        if resistor:
            self.roles = ["r0", "r1", "b"]
            self.turn = db.DCplxTrans(1, 90, False, 0, 0)
            pads = sorted(boxes, key=lambda b: (b.center().x, b.center().y))
            pairs = [pads[i:i + 2] for i in range(0, len(pads), 2)]
            for index in range(len(pairs) - 1):
                side = 1 - index % 2
                self.jumpers.append(pairs[index][side] + pairs[index + 1][side])
            self.terminals = [("r0", pairs[0][0].center()), ("r1", pairs[-1][1].center())]
        else:
            self.roles = ["d", "g", "s", "b"]
            self.turn = db.DCplxTrans()
            stripes = sorted((b for b in boxes if b.height() > b.width()), key=lambda b: b.left)
            gates = sorted((b for b in boxes if b.width() >= b.height()), key=lambda b: b.left)
            self.terminals = [("ds"[i % 2], b.center()) for i, b in enumerate(stripes)]
            self.terminals += [("g", b.center()) for b in gates]
        outline = cell.dbbox().transformed(self.turn)
        self.width, self.height = outline.width(), outline.height()

    def placement(self, left, centre, mirror):
        """Transformation that puts the unit's left edge at left, centred on centre."""
        turn = self.turn * db.DCplxTrans(1, 180, True, 0, 0) if mirror else self.turn
        outline = self.cell.dbbox().transformed(turn)
        return db.DCplxTrans(snap(left - outline.left), snap(centre - outline.center().y)) * turn

    def pins(self, placement, nets):
        """(net, x, y) of every terminal once placed."""
        for role, point in self.terminals:
            point = placement * point
            yield nets[self.roles.index(role)], point.x, point.y


def pack(spans):
    """Left-edge track assignment: net to (track, left, right)."""
    ends, tracks = [], {}
    for left, right, net in sorted(spans):
        for number, end in enumerate(ends):
            if end + TRACK_GAP <= left:
                break
        else:
            number = len(ends)
            ends.append(None)
        ends[number] = right
        tracks[net] = (number, left, right)
    return tracks, len(ends)


def draw(device_folder, out_path):
    ports, cells, slices = plan()
    layout = db.Layout()
    layout.dbu = 0.001
    units = {}
    for name, (kind, _) in cells.items():
        layout.read(str(Path(device_folder) / f"{name}.gds"))
        units[name] = Unit(layout.cell(name), kind.startswith("sky130_fd_pr__res"))
    top = layout.create_cell("gm_core")
    canvas = Canvas(layout, top)

    # rows of each slice, centred in the slice
    contents = []
    for _, rows, slice_units in slices:
        placed = {}
        for row in ROWS:
            entries = [slice_units[word.rstrip("~")] + (word.endswith("~"),)
                       for word in rows.get(row, "").split()]
            placed[row] = [(units[cell], nets, mirror) for cell, _, nets, mirror in entries]
        widths = {row: sum(unit.width + DEVICE_GAP for unit, _, _ in entries) - DEVICE_GAP
                  for row, entries in placed.items()}
        width = max(widths.values()) + 2 * SLICE_MARGIN
        for row, entries in placed.items():
            x = (width - widths[row]) / 2
            for number, (unit, nets, mirror) in enumerate(entries):
                entries[number] = (x, unit, nets, mirror)
                x += unit.width + DEVICE_GAP
        contents.append((placed, width))
    heights = {row: max(unit.height for placed, _ in contents for _, unit, _, _ in placed[row])
               for row in ROWS}

    # risers: every net in more than one row gets one, in the lane nearest
    # its terminals, and the supplies get one in every lane
    rows_of, where = {}, {}
    for index, (placed, width) in enumerate(contents):
        for row in ROWS:
            for x, unit, nets, mirror in placed[row]:
                for net, px, _ in unit.pins(unit.placement(x, 0, mirror), nets):
                    rows_of.setdefault(net, set()).add(row)
                    where.setdefault(net, []).append(index + px / width)
    lanes = [["vss", "vdd"] for _ in range(len(contents) + 1)]
    for net in sorted(rows_of):
        if net not in ("vss", "vdd") and len(rows_of[net]) > 1:
            lanes[int(sum(where[net]) / len(where[net]) + 0.5)].append(net)

    x = 0.0
    slice_left, risers = [], {}
    for index, lane in enumerate(lanes):
        for slot, net in enumerate(lane):
            risers.setdefault(net, []).append(snap(x + 0.3 + (slot + 0.5) * LANE_PITCH))
        x += len(lane) * LANE_PITCH + 0.6
        if index < len(contents):
            slice_left.append(x)
            x += contents[index][1]
    core_width = x

    # rows from the bottom, each with taps on both sides and its channel above
    y = 0.0
    channels, taps = [], []
    for row in ROWS:
        well = row in PMOS_ROWS
        supply = "vdd" if well else "vss"
        centre = y + TAP_HEIGHT + TAP_GAP + heights[row] / 2
        top_tap = centre + heights[row] / 2 + TAP_GAP
        for tap in (y, top_tap):
            canvas.tap_strip(0, core_width, tap, well)
            taps.append((supply, tap + TAP_HEIGHT / 2))
        if well:
            canvas.box("nwell", -0.3, y - 0.3, core_width + 0.3, top_tap + TAP_HEIGHT + 0.3)

        pins = []
        for (placed, _), left in zip(contents, slice_left):
            for x, unit, nets, mirror in placed[row]:
                placement = unit.placement(left + x, centre, mirror)
                top.insert(db.DCellInstArray(unit.cell.cell_index(), placement))
                for jumper in unit.jumpers:
                    box = jumper.transformed(placement)
                    canvas.box("m1", box.left, box.bottom, box.right, box.top)
                pins += unit.pins(placement, nets)

        spans = {}
        for net, px, _ in pins:
            spans.setdefault(net, []).extend([px] + risers.get(net, []))
        tracks, count = pack([(min(xs) - 0.3, max(xs) + 0.3, net) for net, xs in spans.items()])
        base = top_tap + TAP_HEIGHT + CHANNEL_MARGIN
        channel = {}
        for net, (number, left, right) in tracks.items():
            track_y = snap(base + (number + 0.5) * TRACK_PITCH)
            canvas.box("m2", left, track_y - TRACK_WIDTH / 2, right, track_y + TRACK_WIDTH / 2)
            channel[net] = (track_y, left)
        for net, px, py in pins:
            canvas.via_stack(px, py)
            canvas.m3_line(px, py, channel[net][0])
            canvas.via2(px, channel[net][0])
        channels.append(channel)
        y = base + count * TRACK_PITCH + CHANNEL_MARGIN

    # risers
    for net, xs in risers.items():
        levels = [channel[net][0] for channel in channels if net in channel]
        tapped = [tap_y for supply, tap_y in taps if supply == net]
        for x in xs:
            canvas.m3_line(x, min(levels + tapped), max(levels + tapped))
            for level in levels:
                canvas.via2(x, level)
            for tap_y in tapped:
                canvas.via_stack(x, tap_y)

    # port labels on their first track
    for port in ports:
        found = [channel[port] for channel in channels if port in channel]
        if not found:
            sys.exit(f"gm_core.py: port {port} has no track")
        track_y, left = found[0]
        canvas.label(port, snap(left + 0.2), track_y)

    layout.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "devices":
        write_magic_script(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "layout":
        draw(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
