import os
import re
import statistics

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
OUT = os.path.join(ROOT, "build", "gds", "cotar_core.gds")
TOP = "cotar_core"

# LAYERS
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL4, VIA3, METAL5, VIA4, TOPVIA1, TOPMETAL1 = (50, 0), (49, 0), (67, 0), (66, 0), (125, 0), (126, 0)
NWELL = (31, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}

# RULES AND PITCHES (nm)
UNIT_GAP = 400
RES_GAP = 1000
GROUP_GAP = 2000
GROUP_MARGIN = 1500
TAP_INSET = 300
STUB_X = 800
ROW_GAP = 1000
SIDE_GAP = 2000
SPACE = 400                 # between tracks and between trunks
FAR = 3000                  # between an input trunk and an output trunk
NARROW, MAIN_WIDTH, RAIL_WIDTH = 300, 500, 1000
PAD = 310                   # Metal1 landing under Via1
CUT = 190
RAILS = {"vdd", "vss"}
MAIN = {"tail", "foldn", "foldp", "srcn", "srcp", "outn", "outp"}
PROBED = ["foldn", "foldp", "srcn", "srcp", "gaten", "gatep", "hgaten", "hgatep",
          "driven", "drivep", "hdriven", "hdrivep", "tail"]


# NETLISTS

def to_um(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckts(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "devices": []}
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["devices"].append({"name": words[0], "model": nets[-1], "nets": nets[:-1], "params": params})
    return subckts


def flat_devices():
    subckts = {}
    for name in ("cotar_core", "cotar_auxn", "cotar_auxp"):
        subckts.update(read_subckts(os.path.join(CELLS, name + ".spice")))
    core, devices = subckts[TOP], {}
    for device in core["devices"]:
        if device["model"] in subckts:
            inner = subckts[device["model"]]
            mapping = dict(zip(inner["ports"], device["nets"]))
            for part in inner["devices"]:
                nets = [mapping.get(net, device["name"] + "/" + net) for net in part["nets"]]
                devices[device["name"] + "." + part["name"]] = dict(part, nets=nets)
        else:
            devices[device["name"]] = device
    for device in devices.values():
        params = device["params"]
        device["w"], device["l"] = to_um(params["w"]), to_um(params["l"])
        device["ng"] = int(params.get("ng", "1"))
    return core["ports"], devices


PORTS, DEVICES = flat_devices()


# UNIT PATTERNS

def unit(name, ng=None):
    return {"dev": name, "ng": ng or DEVICES[name]["ng"]}


def dummy(like):
    return {"dev": None, "like": like, "ng": 1}


def unit_size(name, rows):
    """Two fingers a unit where the count splits evenly over the rows, else one."""
    ng = DEVICES[name]["ng"]
    return 2 if ng % (2 * rows) == 0 else 1


def spread(counts):
    """Units of several devices in one line, with each device spread evenly (a pair comes out ABBA)."""
    total = sum(counts.values())
    keyed = []
    for index, (name, count) in enumerate(counts.items()):
        for k in range(count):
            keyed.append(((k + 0.5) * total / count, (index + k) % len(counts), name))
    return [name for _, _, name in sorted(keyed)]


def one_row(names):
    sizes = {name: unit_size(name, 1) for name in names}
    order = spread({name: DEVICES[name]["ng"] // sizes[name] for name in names})
    return [unit(name, sizes[name]) for name in order]


def two_rows(names):
    """Common centroid over two rows: the second row is the first one reversed."""
    sizes = {name: unit_size(name, 2) for name in names}
    counts = {name: DEVICES[name]["ng"] // sizes[name] for name in names}
    first = spread({name: (count + 1) // 2 for name, count in counts.items()})
    second = list(reversed(spread({name: count // 2 for name, count in counts.items()})))
    return [unit(name, sizes[name]) for name in first], [unit(name, sizes[name]) for name in second]


def aux(instance, names, mirror=False):
    units = [unit(instance + "." + name) for name in names]
    return list(reversed(units)) if mirror else units


# FLOORPLAN
# Rows run from the bottom up, and each row is a list of groups. Every group has its own
# tap strip, and an n-well when it holds PMOS. Side n is placed on the left, side p on the right.

AUXN_NMOS = ["xcl", "xcc", "xtl", "xk1", "xp1", "xp2", "xk2"]
AUXN_PMOS = ["xsw", "xl1", "xl2", "xm1", "xm2", "xcs1", "xcs2"]
AUXP_NMOS = ["xsw", "xl1", "xl2", "xcs1", "xfs", "xfr", "xcs2"]
AUXP_PMOS = ["xcl", "xtl", "xp1", "xp2"]

sinks = two_rows(["xsk1", "xsk2", "xsc1", "xsc2"])
pair = two_rows(["xin1", "xin2"])

ROWS = [
    [sinks[0]],
    [sinks[1]],
    [aux("xan1", AUXN_NMOS), [unit("xrg1")] + one_row(["xcn1", "xcn2"]) + [unit("xrg2")],
     aux("xan2", AUXN_NMOS, True)],
    [aux("xan1", AUXN_PMOS), aux("xan1", ["xcm"]), aux("xan1", ["xfs"]), aux("xan1", ["xfr"]),
     [dummy("xin1")] + pair[0] + [dummy("xin1")],
     aux("xan2", ["xfr"]), aux("xan2", ["xfs"]), aux("xan2", ["xcm"]), aux("xan2", AUXN_PMOS, True)],
    [[dummy("xin1")] + pair[1] + [dummy("xin1")]],
    [aux("xap1", AUXP_NMOS), [unit("xrg3")], one_row(["xtail"]), [unit("xrg4")], aux("xap2", AUXP_NMOS, True)],
    [aux("xap1", AUXP_PMOS), one_row(["xcp1", "xcp2"]), aux("xap2", AUXP_PMOS, True)],
    [one_row(["xsr1", "xsr2"])],
]

# The long rppd resistors of each auxn stand upright beside the widest row, with the lower
# head on the gate channel of the given row. They add width but no height.
SIDE = [{"dev": "xan1.xrc", "side": -1, "row": 2}, {"dev": "xan2.xrc", "side": 1, "row": 2},
        {"dev": "xan1.xrm", "side": -1, "row": 3}, {"dev": "xan2.xrm", "side": 1, "row": 3}]

# The output load capacitors sit above the devices, between Metal5 and TopMetal1, one over
# each half of the cell.
CAPS = [{"dev": "xco1", "side": -1}, {"dev": "xco2", "side": 1}]

placed = {spec["dev"]: 1 for spec in SIDE + CAPS}
for row_spec in ROWS:
    for units in row_spec:
        for spec in units:
            if spec["dev"]:
                placed[spec["dev"]] = placed.get(spec["dev"], 0) + spec["ng"]
assert placed == {name: device["ng"] for name, device in DEVICES.items()}, "a device is missing or drawn twice"


# GEOMETRY HELPERS

def nm(um):
    return int(round(um * 200)) * 5


def text_um(value_nm):
    return f"{value_nm / 1000:g}u"


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
layers = {}


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(*spec)
    return layers[spec]


def rect(spec, left, bottom, right, top_edge):
    top.shapes(layer(spec)).insert(pya.Box(left, bottom, right, top_edge))


def square(spec, x, y, size):
    rect(spec, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def boxes(cell, spec):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return sorted(region.merged().each(), key=lambda polygon: polygon.bbox().left)


# DEVICES

pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def build_unit(spec):
    """Make the unit's PCell and read its drawn geometry, origin at the bottom left of the diffusion."""
    if spec["dev"] is None:
        model = DEVICES[spec["like"]]
        finger = nm(model["w"] / model["ng"])
        body = model["nets"][3]
        spec.update(kind=model["model"].split("_")[-1], nets=[body] * 4, finger=finger, l=nm(model["l"]), body=body)
    else:
        device = DEVICES[spec["dev"]]
        if device["model"] == "rsil":
            spec.update(kind="rsil", nets=device["nets"])
            spec["cell"] = pcell("rsil", {"w": text_um(nm(device["w"])), "l": text_um(nm(device["l"]))})
            heads = sorted((polygon.bbox() for polygon in boxes(spec["cell"], METAL1)), key=lambda box: box.bottom)
            spec["bottom_pins"] = [(device["nets"][0], heads[0].center().x, heads[0].bottom + 100)]
            spec["top_pins"] = [(device["nets"][1], heads[-1].center().x, heads[-1].top - 100)]
            spec["height"], spec["body"] = 0, None
            return spec
        finger = nm(device["w"] / device["ng"])
        if finger < 300 and finger % 10:
            raise ValueError(f"{spec['dev']}: the PCell puts no contacts on a {finger} nm finger")
        spec.update(kind=device["model"].split("_")[-1], nets=device["nets"], finger=finger, l=nm(device["l"]), body=device["nets"][3])
    spec["cell"] = pcell(spec["kind"], {"w": text_um(spec["finger"] * spec["ng"]), "l": text_um(spec["l"]), "ng": str(spec["ng"])})
    drain, gate, source = spec["nets"][:3]
    columns = [polygon.bbox() for polygon in boxes(spec["cell"], METAL1)]
    spec["bottom_pins"] = [(source if k % 2 == 0 else drain, box.center().x, 0) for k, box in enumerate(columns)]
    spec["fingers"] = [polygon.bbox() for polygon in boxes(spec["cell"], POLY)]
    spec["height"] = spec["finger"]
    spec["top_pins"] = [(gate, (spec["fingers"][0].left + spec["fingers"][-1].right) // 2, None)]
    return spec


def draw_gate(spec, x0, y0):
    """Strap the unit's poly fingers above the diffusion and bring the gate up on Metal1."""
    fingers = [box.moved(x0, y0) for box in spec["fingers"]]
    top_edge = y0 + spec["height"]
    centre = spec["top_pins"][0][1] + x0
    left = min(fingers[0].left, centre - 180)
    right = max(fingers[-1].right, centre + 180)
    for box in fingers:
        rect(POLY, box.left, top_edge, box.right, top_edge + 610)
    rect(POLY, left, top_edge + 250, right, top_edge + 610)
    square(CONT, centre, top_edge + 430, 160)
    return top_edge + 300


# PLACEMENT IN X

def group_of(units):
    group = {"units": [build_unit(spec) for spec in units]}
    bodies = {spec["body"] for spec in group["units"] if spec["kind"] == "pmos"}
    assert len(bodies) <= 1, bodies
    assert all(spec["body"] == "vss" for spec in group["units"] if spec["kind"] == "nmos")
    group["well"] = bodies.pop() if bodies else None
    if group["well"]:
        assert all(spec["kind"] == "pmos" for spec in group["units"])
    x = GROUP_MARGIN
    for spec in group["units"]:
        gap = RES_GAP if spec["kind"] == "rsil" else 0
        box = spec["cell"].bbox()
        x += gap
        spec["x"] = x - box.left
        x += box.width() + gap + UNIT_GAP
    group["width"] = x - UNIT_GAP + GROUP_MARGIN
    return group


rows = []
for row_spec in ROWS:
    groups = [group_of(units) for units in row_spec]
    width = sum(group["width"] for group in groups) + GROUP_GAP * (len(groups) - 1)
    x = -width // 2 // 5 * 5
    for group in groups:
        group["x"] = x
        for spec in group["units"]:
            spec["x"] += x
        x += group["width"] + GROUP_GAP
    height = max(spec["height"] for group in groups for spec in group["units"])
    rows.append({"groups": groups, "height": height})


# SIDE RESISTORS

outer = {}
for spec in SIDE:
    device = DEVICES[spec["dev"]]
    spec["nets"] = device["nets"]
    spec["cell"] = pcell("rppd", {"w": text_um(nm(device["w"])), "l": text_um(nm(device["l"])), "b": device["params"]["b"]})
    heads = sorted((polygon.bbox() for polygon in boxes(spec["cell"], METAL1)), key=lambda box: box.bottom)
    spec["heads"] = [head.center() for head in heads]
    box = spec["cell"].bbox()
    edges = [group["x"] + (group["width"] if spec["side"] > 0 else 0) for row in rows for group in row["groups"]]
    if spec["side"] < 0:
        spec["x"] = outer.get(-1, min(edges)) - SIDE_GAP - box.right
        outer[-1] = spec["x"] + box.left
    else:
        spec["x"] = outer.get(1, max(edges)) + SIDE_GAP - box.left
        outer[1] = spec["x"] + box.right
    spec["lower"], spec["upper"] = 2 * spec["row"] + 1, None


def width_of(net):
    return RAIL_WIDTH if net in RAILS else MAIN_WIDTH if net in MAIN else NARROW


# CHANNEL PINS
# Channel 2 r is under row r (sources and drains), channel 2 r + 1 above it (gates).

def collect_pins():
    found = {}

    def add_pin(channel, net, x):
        found.setdefault(channel, {}).setdefault(net, []).append(x)

    for r, row in enumerate(rows):
        for group in row["groups"]:
            group["tap_net"] = group["well"] or "vss"
            add_pin(2 * r, group["tap_net"], group["x"] + STUB_X)
            for spec in group["units"]:
                for net, x, y in spec["bottom_pins"]:
                    add_pin(2 * r, net, spec["x"] + x)
                for net, x, y in spec["top_pins"]:
                    add_pin(2 * r + 1, net, spec["x"] + x)
    for spec in SIDE:
        x = spec["x"] + spec["heads"][0].x
        add_pin(spec["lower"], spec["nets"][0], x)
        if spec["upper"] is not None:
            add_pin(spec["upper"], spec["nets"][1], x)
    return found


# TRUNKS ON METAL3
# An input trunk beside an output trunk couples about 2 fF over the cell's height, which
# adds to Cf on one side only and raises the stage gain by 0.15%, so they are kept apart.

APART = {frozenset((a, b)) for a in ("inp", "inn") for b in ("outp", "outn")}


def place_trunks():
    placed_trunks = {}
    for net in sorted((net for net in channels_of if len(channels_of[net]) > 1),
                      key=lambda net: (width_of(net) == NARROW, -len(channels_of[net]), net)):
        span = (min(channels_of[net]), max(channels_of[net]))
        xs = [x for channel in channels_of[net] for x in pins[channel][net]]
        wanted = int(statistics.median(xs)) // 50 * 50
        for step in range(4000):
            x = wanted + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
            if all(abs(x - other["x"]) >= (width_of(net) + width_of(name)) // 2 + SPACE
                   + FAR * (frozenset((net, name)) in APART)
                   for name, other in placed_trunks.items()
                   if other["span"][0] <= span[1] and span[0] <= other["span"][1]):
                break
        placed_trunks[net] = {"x": x, "span": span}
    return placed_trunks


# TRACKS ON METAL2

def assign_tracks(channel):
    spans = []
    for net, xs in pins.get(channel, {}).items():
        xs = xs + ([trunks[net]["x"]] if net in trunks else [])
        left, right = min(xs) - 200, max(xs) + 200
        if right - left < 1000:
            left, right = (left + right) // 2 - 500, (left + right) // 2 + 500
        spans.append((left, right, net))
    tracks = []
    for left, right, net in sorted(spans):
        for track in tracks:
            if track["right"] + SPACE <= left:
                break
        else:
            track = {"right": None, "nets": []}
            tracks.append(track)
        track["right"] = right
        track["nets"].append((left, right, net))
    return tracks


def stack_rows():
    y = 0
    for r, row in enumerate(rows):
        row["bottom_tracks"], row["top_tracks"] = assign_tracks(2 * r), assign_tracks(2 * r + 1)
        edge = -700
        for track in row["bottom_tracks"]:
            size = max(width_of(net) for _, _, net in track["nets"])
            track["y"] = edge - size // 2
            edge -= size + SPACE
        row["tap_top"] = edge - 100
        tap_height = 1000 if any(group["well"] for group in row["groups"]) else 600
        row["low"] = row["tap_top"] - tap_height - 500
        edge = row["height"] + 800
        for track in row["top_tracks"]:
            size = max(width_of(net) for _, _, net in track["nets"])
            track["y"] = edge + size // 2
            edge += size + SPACE
        row["high"] = edge
        row["base"] = y - row["low"]
        y = row["base"] + row["high"] + ROW_GAP
        for track in row["bottom_tracks"] + row["top_tracks"]:
            track["y"] += row["base"]
    found = {}
    for r, row in enumerate(rows):
        for channel, tracks in ((2 * r, row["bottom_tracks"]), (2 * r + 1, row["top_tracks"])):
            for track in tracks:
                for left, right, net in track["nets"]:
                    found[channel, net] = (track["y"], left, right)
    return found


# Each side resistor's upper head goes to the first channel above it. Adding that pin can
# only move the channels above further up, and the search settles in a pass or two.
for attempt in range(10):
    pins = collect_pins()
    channels_of = {}
    for channel, nets in pins.items():
        for net in nets:
            channels_of.setdefault(net, set()).add(channel)
    trunks = place_trunks()
    track_y = stack_rows()
    lowest = {}
    for (channel, net), (y_track, _, _) in track_y.items():
        lowest[channel] = min(y_track, lowest.get(channel, y_track))
    settled = True
    for spec in SIDE:
        spec["y"] = track_y[spec["lower"], spec["nets"][0]][0] - spec["heads"][0].y
        reach = spec["y"] + spec["heads"][1].y + PAD
        upper = min(channel for channel, y_track in lowest.items() if channel > spec["lower"] and y_track >= reach)
        if spec["upper"] != upper or track_y.get((upper, spec["nets"][1]), (0,))[0] < reach:
            spec["upper"], settled = upper, False
    if settled:
        break
else:
    raise RuntimeError("no channel above a side resistor settled")


# DRAWING

for (channel, net), (y_track, left, right) in track_y.items():
    half = width_of(net) // 2
    rect(METAL2, left, y_track - half, right, y_track + half)


def via1(x, y):
    square(METAL1, x, y, PAD)
    square(VIA1, x, y, CUT)


for r, row in enumerate(rows):
    base = row["base"]
    for group in row["groups"]:
        for spec in group["units"]:
            top.insert(pya.CellInstArray(spec["cell"].cell_index(), pya.Trans(spec["x"], base)))
            if spec["kind"] != "rsil":
                stub_from = draw_gate(spec, spec["x"], base)
                net = spec["nets"][1]
                y_track = track_y[2 * r + 1, net][0]
                x = spec["x"] + spec["top_pins"][0][1]
                rect(METAL1, x - 130, stub_from, x + 130, y_track + PAD // 2)
                via1(x, y_track)
            else:
                net, x, y_head = spec["top_pins"][0]
                y_track = track_y[2 * r + 1, net][0]
                rect(METAL1, spec["x"] + x - 80, base + y_head, spec["x"] + x + 80, y_track + PAD // 2)
                via1(spec["x"] + x, y_track)
            for net, x, y_from in spec["bottom_pins"]:
                y_track = track_y[2 * r, net][0]
                rect(METAL1, spec["x"] + x - 80, y_track - PAD // 2, spec["x"] + x + 80, base + y_from)
                via1(spec["x"] + x, y_track)

        # TAPS AND WELLS
        tap_width = group["width"] - 2 * TAP_INSET
        tap_x = group["x"] + TAP_INSET
        if group["well"]:
            tap = pcell("ntap1", {"w": text_um(tap_width), "l": "1u"})
            tap_bottom = base + row["tap_top"] - 1000
            rect(NWELL, group["x"], tap_bottom - 500, group["x"] + group["width"], base + row["height"] + 500)
        else:
            tap = pcell("ptap1", {"w": text_um(tap_width), "l": "0.6u"})
            tap_bottom = base + row["tap_top"] - 600
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(tap_x, tap_bottom)))
        y_track = track_y[2 * r, group["tap_net"]][0]
        x = group["x"] + STUB_X
        rect(METAL1, x - 80, tap_bottom + 300, x + 80, y_track + PAD // 2)
        via1(x, y_track)

for spec in SIDE:
    top.insert(pya.CellInstArray(spec["cell"].cell_index(), pya.Trans(spec["x"], spec["y"])))
    x = spec["x"] + spec["heads"][0].x
    low_head, high_head = (spec["y"] + head.y for head in spec["heads"])
    via1(x, low_head)
    y_track = track_y[spec["upper"], spec["nets"][1]][0]
    rect(METAL1, x - 150, high_head, x + 150, y_track + PAD // 2)
    via1(x, y_track)

trunk_ends = {}
for net, trunk in trunks.items():
    ys = [track_y[channel, net][0] for channel in channels_of[net]]
    half = width_of(net) // 2
    rect(METAL3, trunk["x"] - half, min(ys) - 300, trunk["x"] + half, max(ys) + 300)
    for y_via in ys:
        square(VIA2, trunk["x"], y_via, CUT)
    trunk_ends[net] = (min(ys), max(ys))


# OUTPUT LOAD CAPACITORS
# The Metal5 plate goes to the vss trunk and the TopMetal1 plate, through a Metal5 pad above
# the plate, to the output trunk, each by a Metal4 strap. The two output straps run at
# different heights, so they can never cross.

for index, spec in enumerate(CAPS):
    device = DEVICES[spec["dev"]]
    out_net, plate_net = device["nets"]
    cell = pcell("cmim", {"w": text_um(nm(device["w"])), "l": text_um(nm(device["l"]))})
    plate = [polygon.bbox() for polygon in boxes(cell, METAL5)][0]
    top_plate = [polygon.bbox() for polygon in boxes(cell, TOPMETAL1)][0]
    low, high = trunk_ends[out_net]
    x0 = spec["side"] * 30000 - plate.center().x
    y0 = (low + high) // 2 // 5 * 5 - plate.center().y - 8000
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, y0)))
    plate = plate.moved(x0, y0)
    top_plate = top_plate.moved(x0, y0)

    # top plate
    pad_y = plate.top + 3000 + 1500 + 3000 * index
    pad_x = plate.center().x
    assert pad_y + 1500 < high, "the output pad lies above the output trunk"
    rect(METAL5, pad_x - 1500, pad_y - 1500, pad_x + 1500, pad_y + 1500)
    rect(TOPMETAL1, pad_x - 1500, top_plate.top - 1500, pad_x + 1500, pad_y + 1500)
    square(TOPVIA1, pad_x - 700, pad_y, 420)
    square(VIA4, pad_x + 700, pad_y, CUT)
    trunk_x = trunks[out_net]["x"]
    rect(METAL4, min(pad_x + 700, trunk_x) - 250, pad_y - 250, max(pad_x + 700, trunk_x) + 250, pad_y + 250)
    square(VIA3, trunk_x, pad_y, CUT)

    # bottom plate
    strap_y = plate.bottom + 2000
    vss_x = trunks[plate_net]["x"]
    via_x = min(max(vss_x, plate.left + 1000), plate.right - 1000)
    assert trunk_ends[plate_net][0] < strap_y < trunk_ends[plate_net][1]
    square(VIA4, via_x, strap_y, CUT)
    rect(METAL4, min(via_x, vss_x) - 250, strap_y - 250, max(via_x, vss_x) + 250, strap_y + 250)
    square(VIA3, vss_x, strap_y, CUT)


# LABELS

for net in PORTS + PROBED:
    if net in trunks:
        low, high = trunk_ends[net]
        spot, spec = pya.Point(trunks[net]["x"], (low + high) // 2 // 5 * 5), LABEL[METAL3]
    else:
        (channel,) = channels_of[net]
        y_track, left, right = track_y[channel, net]
        spot, spec = pya.Point((left + right) // 2 // 5 * 5, y_track), LABEL[METAL2]
    top.shapes(layer(spec)).insert(pya.Text(net, pya.Trans(spot)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"{TOP}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
