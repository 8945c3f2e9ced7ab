"""Layout of the channel's leaf cells, written to build/gds/{cell}.gds."""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# rules, um
GRID = 0.005
CONTACT = 0.17  # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
GATE_LICON = 0.06  # licon.11 asks 0.055, and the same 0.06 ends the diffusion (licon.5c)
LI_LICON = 0.08  # li.5
POLY_LICON = 0.05  # licon.8
POLY_LICON_END = 0.08  # licon.8a
POLY_CONTACT_DIFF = 0.235  # licon.9 with psdm.5a
NPC_LICON = 0.1
ENDCAP = 0.13  # poly.8
MET1_MCON = 0.06  # m1.5
IMPLANT_DIFF = 0.125
NWELL_DIFF = 0.18  # difftap.8 and difftap.10
NWELL_SPACE = 1.27  # nwell.2a, between wells on different nets
LVTN_DIFF = 0.18
METAL_AREA = {MET3: 0.24}  # m3.6
MIM_MET3 = 0.14  # capm.3
MIM_VIA3 = 0.14  # capm.4
VIA3_SPACE = 0.2
VIAS = {  # cut layer and size, lower metal and pad, upper metal and pad
    1: (VIA1, 0.15, MET1, 0.32, MET2, 0.32),
    2: (VIA2, 0.2, MET2, 0.37, MET3, 0.33),
    3: (VIA3, 0.2, MET3, 0.38, MET4, 0.33),
}

# drawing choices
STRIP = 0.26  # met1 over each contact column
STRIP_GAP = 0.2
TRACK = 0.32  # met2 buses above and below a device
TRACK_PITCH = 0.5
TRACK_START = 0.6
TAP_WIDTH = 0.32
RING_CLEAR = 0.4
RING_GAP = 0.34  # n-wells of neighbouring ntap rings merge, and a ptap ring stays 0.13 clear of them
CHANNEL_PITCH = 0.46
DEVICE_GAP = 0.4

# ota placement
BAR_CLEAR = 0.3
LOAD_GAP = 0.3
NMOS_GAP = 1.55
CASCODE_FINGERS = 8
TAIL_COLUMN = 2.145
SN_COLUMN = 4.145
OUT_COLUMN = 5.0
SP_COLUMN = 3.0
INPUT_COLUMN = 12.435


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def snap(value, up=False):
    steps = value / GRID
    return round((math.ceil(steps - 1e-9) if up else round(steps)) * GRID, 3)


def spread(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    count = max(1, int((stop - start + space) / (size + space) + 1e-9))
    first = start + snap((stop - start - count * size - (count - 1) * space) / 2)
    return [round(first + i * (size + space), 3) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, space):
    for x in spread(x0, x1, CONTACT, space):
        for y in spread(y0, y1, CONTACT, space):
            rect(cell, layer, x, y, x + CONTACT, y + CONTACT)


def via(cell, level, x, y):
    cut, size, lower, lower_pad, upper, upper_pad = VIAS[level]
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    rect(cell, lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
    rect(cell, upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)


def stack(cell, x, y, levels):
    """Vias of the given levels, one over another at (x, y)."""
    for level in levels:
        via(cell, level, x, y)

    # a metal met only between two cuts still needs its minimum area
    for level in levels[:-1]:
        metal = VIAS[level][4]
        side = snap(math.sqrt(METAL_AREA.get(metal, 0)), up=True)
        if side > VIAS[level][5]:
            rect(cell, metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def mim(cell, x, y, w, l):
    """A cap_mim_m3_1 with its capm corner at (x, y): met4 top plate, met3 bottom plate.

    Returns the capm box; the bottom plate is that box grown by MIM_MET3.
    """
    rect(cell, CAPM, x, y, x + w, y + l)
    rect(cell, MET3, x - MIM_MET3, y - MIM_MET3, x + w + MIM_MET3, y + l + MIM_MET3)
    rect(cell, MET4, x, y, x + w, y + l)
    size = VIAS[3][1]
    for cx in spread(x + MIM_VIA3, x + w - MIM_VIA3, size, VIA3_SPACE):
        for cy in spread(y + MIM_VIA3, y + l - MIM_VIA3, size, VIA3_SPACE):
            rect(cell, VIA3, cx, cy, cx + size, cy + size)
    return x, y, x + w, y + l


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def netlist(cell):
    """Instance name to (nodes, model, w, l), from the cell's own subcircuit."""
    devices = {}
    inside = False
    for line in (ROOT / "ip" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            split = words.index(model)
            params = dict(word.split("=") for word in words[split + 1:] if "=" in word)
            devices[words[0]] = (words[1:split], model.removeprefix("sky130_fd_pr__"),
                                 float(params["w"]), float(params["l"]))
    return devices


def mos(name, pattern, members):
    """One diffusion strip with a finger for each letter of pattern.

    members maps each letter to a netlist device; all of them share model, w and l, and each
    is split into as many fingers as it has letters. Drains leave upwards and sources downwards
    on met1 to met2 tracks, one track per net; the first gate net is contacted above the strip
    and left on a met1 strip at the left end, the second below and at the right end.
    Returns the cell and the tracks, net to rectangles.
    """
    (model, w, l), = {device[1:] for device in members.values()}
    fingers = len(pattern)
    width = snap(w / pattern.count(pattern[0]))
    assert all(abs(width * pattern.count(letter) - w) < 1e-6 for letter in members), name
    drain, gate, source = ({letter: device[0][index] for letter, device in members.items()}
                           for index in range(3))
    cell = gdstk.Cell(name)
    nmos = model.startswith("nfet")

    # source and drain columns, starting on a drain where the pattern needs it
    for first in "SD":
        kinds = [first if i % 2 == 0 else "SD"[first == "S"] for i in range(fingers + 1)]
        nets = []
        for i, kind in enumerate(kinds):
            sides = {(drain if kind == "D" else source)[pattern[j]] for j in (i - 1, i) if 0 <= j < fingers}
            nets.append(sides.pop() if len(sides) == 1 else None)
        if None not in nets:
            break
    else:
        raise ValueError(f"{name}: no source and drain order fits {pattern}")

    gates = list(dict.fromkeys(gate[letter] for letter in pattern))
    assert len(gates) <= 2, name

    # diffusion, implant, wells
    column = 2 * GATE_LICON + CONTACT
    pitch = column + l
    length = fingers * pitch + column
    rect(cell, DIFF, 0, 0, length, width)
    margin = IMPLANT_DIFF
    rect(cell, NSDM if nmos else PSDM, -margin, -margin, length + margin, width + margin)
    if not nmos:
        rect(cell, NWELL, -NWELL_DIFF, -NWELL_DIFF, length + NWELL_DIFF, width + NWELL_DIFF)
    if model.endswith("lvt"):
        rect(cell, LVTN, -LVTN_DIFF, -LVTN_DIFF, length + LVTN_DIFF, width + LVTN_DIFF)

    # contact columns
    centres = [i * pitch + column / 2 for i in range(fingers + 1)]
    for x in centres:
        x0 = x - CONTACT / 2
        cuts(cell, LICON, x0, LI_LICON, x0 + CONTACT, width - LI_LICON, LICON_SPACE)
        rect(cell, LI1, x0, 0, x0 + CONTACT, width)
        cuts(cell, MCON, x0, 0, x0 + CONTACT, width, MCON_SPACE)

    # gate fingers, with contact heads above for the first gate net and below for the second
    heads = [(1, width + POLY_CONTACT_DIFF), (-1, -POLY_CONTACT_DIFF - CONTACT)]
    side = {net: heads[index] for index, net in enumerate(gates)}
    for j, letter in enumerate(pattern):
        x0 = j * pitch + column
        up, licon = side[gate[letter]]
        head = licon + CONTACT + POLY_LICON_END if up > 0 else licon - POLY_LICON_END
        rect(cell, POLY, x0, -ENDCAP if up > 0 else head, x0 + l, head if up > 0 else width + ENDCAP)
    gate_strips = {}
    for index, net in enumerate(gates):
        up, licon = heads[index]
        own = [j for j, letter in enumerate(pattern) if gate[letter] == net]
        runs = []
        for j in own:
            if runs and runs[-1][1] == j - 1:
                runs[-1][1] = j
            else:
                runs.append([j, j])
        lows, highs = [], []
        for first_finger, last_finger in runs:
            widen = snap(max(0, CONTACT + 2 * POLY_LICON - l) / 2, up=True)
            x0 = first_finger * pitch + column - widen
            x1 = last_finger * pitch + column + l + widen
            rect(cell, POLY, x0, licon - POLY_LICON_END, x1, licon + CONTACT + POLY_LICON_END)
            span = spread(x0 + POLY_LICON, x1 - POLY_LICON, CONTACT, LICON_SPACE)
            for x in span:
                rect(cell, LICON, x, licon, x + CONTACT, licon + CONTACT)
            lows.append(span[0])
            highs.append(span[-1] + CONTACT)
        rect(cell, NPC, min(lows) - NPC_LICON, licon - NPC_LICON,
             max(highs) + NPC_LICON, licon + CONTACT + NPC_LICON)
        x = centres[0] - STRIP - STRIP_GAP if index == 0 else centres[-1] + STRIP + STRIP_GAP
        rect(cell, LI1, min(lows[0] - LI_LICON, x - CONTACT / 2), licon,
             max(highs[-1] + LI_LICON, x + CONTACT / 2), licon + CONTACT)
        rect(cell, MCON, x - CONTACT / 2, licon, x + CONTACT / 2, licon + CONTACT)
        gate_strips[x] = (net, up, licon + CONTACT + MET1_MCON if up < 0 else licon - MET1_MCON)

    # met1 strips up to drain and gate tracks, down to source tracks
    strips = dict(gate_strips)
    for x, kind, net in zip(centres, kinds, nets):
        mcons = spread(0, width, CONTACT, MCON_SPACE)
        strips[x] = (net, 1, mcons[0] - MET1_MCON) if kind == "D" else (net, -1, mcons[-1] + CONTACT + MET1_MCON)
    rows = {1: [], -1: []}
    for x in sorted(strips):
        net, up, _ = strips[x]
        if net not in rows[up]:
            rows[up].append(net)
    pad = VIAS[1][3] / 2
    tracks = {}
    for up, names in rows.items():
        for k, net in enumerate(names):
            near = width + TRACK_START + k * TRACK_PITCH if up > 0 else -TRACK_START - k * TRACK_PITCH
            y0, y1 = sorted((near, near + up * TRACK))
            own = [x for x, (strip_net, strip_up, _) in strips.items() if (strip_net, strip_up) == (net, up)]
            rect(cell, MET2, min(own) - pad, y0, max(own) + pad, y1)
            tracks.setdefault(net, []).append((min(own) - pad, y0, max(own) + pad, y1))
            for x in own:
                rect(cell, MET1, x - STRIP / 2, strips[x][2], x + STRIP / 2, y1 if up > 0 else y0)
                via(cell, 1, x, (y0 + y1) / 2)
    return cell, tracks


def ring(cell, kind, x0, y0, x1, y1):
    """Tap ring around the box, contacted up to met1; returns the outer box."""
    t = TAP_WIDTH
    outer = (x0 - t, y0 - t, x1 + t, y1 + t)
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for layer in (TAP, LI1, MET1):
        for side in sides:
            rect(cell, layer, *side)
    # implants of neighbouring rings abut, so they never stand closer than nsdm.1 allows
    implant = NSDM if kind == "ntap" else PSDM
    for a0, b0, a1, b1 in sides:
        rect(cell, implant, a0 - RING_GAP / 2, b0 - RING_GAP / 2, a1 + RING_GAP / 2, b1 + RING_GAP / 2)
    if kind == "ntap":
        rect(cell, NWELL, outer[0] - NWELL_DIFF, outer[1] - NWELL_DIFF, outer[2] + NWELL_DIFF, outer[3] + NWELL_DIFF)

    # cuts clear of the corners, where two sides meet
    for a0, b0, a1, b1 in sides[:2]:
        middle = (b0 + b1) / 2 - CONTACT / 2
        cuts(cell, LICON, a0 + t, middle, a1 - t, middle + CONTACT, LICON_SPACE)
        cuts(cell, MCON, a0 + t, middle, a1 - t, middle + CONTACT, MCON_SPACE)
    for a0, b0, a1, b1 in sides[2:]:
        middle = (a0 + a1) / 2 - CONTACT / 2
        cuts(cell, LICON, middle, b0 + LICON_SPACE, middle + CONTACT, b1 - LICON_SPACE, LICON_SPACE)
        cuts(cell, MCON, middle, b0 + MCON_SPACE, middle + CONTACT, b1 - MCON_SPACE, MCON_SPACE)
    return outer


def crossbar(cell, kind, outer, y):
    """Tap strip across a ring (its outer box) with its lower edge at y, merged with both sides."""
    t = TAP_WIDTH
    x0, x1 = outer[0], outer[2]
    for layer in (TAP, LI1, MET1):
        rect(cell, layer, x0, y, x1, y + t)
    implant = NSDM if kind == "ntap" else PSDM
    rect(cell, implant, x0 - RING_GAP / 2, y - RING_GAP / 2, x1 + RING_GAP / 2, y + t + RING_GAP / 2)

    # cuts clear of the sides, which hold their own
    middle = y + t / 2 - CONTACT / 2
    cuts(cell, LICON, x0 + t + RING_CLEAR, middle, x1 - t - RING_CLEAR, middle + CONTACT, LICON_SPACE)
    cuts(cell, MCON, x0 + t + RING_CLEAR, middle, x1 - t - RING_CLEAR, middle + CONTACT, MCON_SPACE)


def join(cell, tracks, x):
    """Tie met2 tracks to a met1 riser at x, each track running out to it."""
    heights = []
    for x0, y0, x1, y1 in tracks:
        rect(cell, MET2, x, y0, x0 if x < x0 else x1, y1)
        via(cell, 1, x, (y0 + y1) / 2)
        heights.append((y0 + y1) / 2)
    pad = VIAS[1][3] / 2
    rect(cell, MET1, x - STRIP / 2, min(heights) - pad, x + STRIP / 2, max(heights) + pad)


def grow(box, margin):
    return box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin


def place(top, device, x, y):
    """Puts the device's lower left corner at (x, y); returns its box and moved tracks."""
    cell, tracks = device
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    dx, dy = x - bx0, y - by0
    top.add(gdstk.Reference(cell, (dx, dy)))
    moved = {net: [(a0 + dx, b0 + dy, a1 + dx, b1 + dy) for a0, b0, a1, b1 in rows]
             for net, rows in tracks.items()}
    return (x, y, bx1 + dx, by1 + dy), moved


def merged(*devices):
    """The tracks of several placed devices, net to rectangles."""
    nets = {}
    for tracks in devices:
        for net, rows in tracks.items():
            nets.setdefault(net, []).extend(rows)
    return nets


def label_track(top, net, track, layer=MET2):
    x0, y0, x1, y1 = track
    label(top, net, layer, snap((x0 + x1) / 2), snap((y0 + y1) / 2))

def put(top, device, x, y, mirror=""):
    """Puts the device's own origin at (x, y), mirrored in x, y or both; returns its box and moved tracks."""
    cell, tracks = device
    sx = -1 if "x" in mirror else 1
    sy = -1 if "y" in mirror else 1
    reference = gdstk.Reference(cell, (x, y), rotation=math.pi if sx < 0 else 0, x_reflection=sx != sy)
    top.add(reference)
    (bx0, by0), (bx1, by1) = reference.bounding_box()
    moved = {}
    for net, rows in tracks.items():
        moved[net] = []
        for a0, b0, a1, b1 in rows:
            xs = sorted((round(x + sx * a0, 3), round(x + sx * a1, 3)))
            ys = sorted((round(y + sy * b0, 3), round(y + sy * b1, 3)))
            moved[net].append((xs[0], ys[0], xs[1], ys[1]))
    return (round(bx0, 3), round(by0, 3), round(bx1, 3), round(by1, 3)), moved


def lift(cell, tracks, x, width=None):
    """Tie met2 tracks to a met3 column at x through via2, running each track out to x first."""
    _, _, _, lower_pad, _, upper_pad = VIAS[2]
    width = width or upper_pad
    heights = []
    for x0, y0, x1, y1 in tracks:
        if x - lower_pad / 2 < x0 or x + lower_pad / 2 > x1:
            rect(cell, MET2, min(x0, x - lower_pad / 2), y0, max(x1, x + lower_pad / 2), y1)
        via(cell, 2, x, (y0 + y1) / 2)
        heights.append((y0 + y1) / 2)
    column = (x - width / 2, min(heights) - upper_pad / 2, x + width / 2, max(heights) + upper_pad / 2)
    rect(cell, MET3, *column)
    return column


def dummy(name, model, w, l, head=1):
    """One finger on a diffusion of its own, with its gate and both sides shorted on li1.

    The gate is contacted above the strip for head=1 and below it for head=-1. Returns the cell
    and no tracks, and the outer li1 columns under "ties" for the level above to run to a tap.
    The name must hold "dummy", which tells the layout tests to leave the finger out.
    """
    assert "dummy" in name, name
    cell = gdstk.Cell(name)
    nmos = model.startswith("nfet")
    column = 2 * GATE_LICON + CONTACT
    length = 2 * column + l
    rect(cell, DIFF, 0, 0, length, w)
    margin = IMPLANT_DIFF
    rect(cell, NSDM if nmos else PSDM, -margin, -margin, length + margin, w + margin)
    if not nmos:
        rect(cell, NWELL, -NWELL_DIFF, -NWELL_DIFF, length + NWELL_DIFF, w + NWELL_DIFF)
    if model.endswith("lvt"):
        rect(cell, LVTN, -LVTN_DIFF, -LVTN_DIFF, length + LVTN_DIFF, w + LVTN_DIFF)

    # gate head
    licon = w + POLY_CONTACT_DIFF if head > 0 else -POLY_CONTACT_DIFF - CONTACT
    top = licon + CONTACT + POLY_LICON_END if head > 0 else w + ENDCAP
    bottom = -ENDCAP if head > 0 else licon - POLY_LICON_END
    rect(cell, POLY, column, bottom, column + l, top)
    widen = snap(max(0, CONTACT + 2 * POLY_LICON - l) / 2, up=True)
    x0, x1 = column - widen, column + l + widen
    rect(cell, POLY, x0, licon - POLY_LICON_END, x1, licon + CONTACT + POLY_LICON_END)
    span = spread(x0 + POLY_LICON, x1 - POLY_LICON, CONTACT, LICON_SPACE)
    for x in span:
        rect(cell, LICON, x, licon, x + CONTACT, licon + CONTACT)
    rect(cell, NPC, span[0] - NPC_LICON, licon - NPC_LICON, span[-1] + CONTACT + NPC_LICON,
         licon + CONTACT + NPC_LICON)

    # both columns up or down to the head on li1
    ties = []
    for x in (column / 2, length - column / 2):
        x0 = x - CONTACT / 2
        cuts(cell, LICON, x0, LI_LICON, x0 + CONTACT, w - LI_LICON, LICON_SPACE)
        rect(cell, LI1, x0, min(0, licon), x0 + CONTACT, max(w, licon + CONTACT))
        ties.append((x0, 0, x0 + CONTACT, w))
    rect(cell, LI1, ties[0][0], licon, ties[1][2], licon + CONTACT)
    return cell, {"ties": ties}


def flanked(name, device, members, space=0.27):
    """A mos() strip with a dummy finger of its own size at each end, on diffusions of their own.

    The dummies' outer li1 columns are returned under "ties"; the level above runs them to a tap
    of the net that the dummies belong to.
    """
    strip, tracks = device
    (model, w, l), = {member[1:] for member in members.values()}
    diffusion = [polygon for polygon in strip.polygons if (polygon.layer, polygon.datatype) == DIFF]
    (_, _), (length, _) = diffusion[0].bounding_box()
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(strip))

    # the strip's gate strips leave above at the left end and below at the right end
    left, left_tracks = dummy(f"{name}_dummy_left", model, w, l, head=-1)
    right, right_tracks = dummy(f"{name}_dummy_right", model, w, l, head=1)
    (_, _), (dummy_length, _) = [polygon for polygon in left.polygons
                                 if (polygon.layer, polygon.datatype) == DIFF][0].bounding_box()
    x_left = -space - dummy_length
    x_right = length + space
    cell.add(gdstk.Reference(left, (x_left, 0)), gdstk.Reference(right, (x_right, 0)))
    ties = [left_tracks["ties"][0], right_tracks["ties"][1]]
    ties = [(ties[0][0] + x_left, ties[0][1], ties[0][2] + x_left, ties[0][3]),
            (ties[1][0] + x_right, ties[1][1], ties[1][2] + x_right, ties[1][3])]

    # one implant over the gaps, which are narrower than the implant spacing
    margin = IMPLANT_DIFF
    implant = NSDM if model.startswith("nfet") else PSDM
    rect(cell, implant, x_left - margin, -margin, x_right + dummy_length + margin, w + margin)
    return cell, {**tracks, "ties": ties}


def booster_p():
    devices = netlist("booster_p")
    top = gdstk.Cell("booster_p")
    mirror = mos("mirror", "AB", {"A": devices["XMD"], "B": devices["XMO"]})
    tail = mos("tail", "AAAA", {"A": devices["XMT"]})
    pair = mos("pair", "ABBAABBAABBAABBA", {"A": devices["XMREF"], "B": devices["XMSENSE"]})
    assert {"XMD", "XMO", "XMT", "XMREF", "XMSENSE"} == set(devices)

    # NMOS mirror and tail side by side in their own rings, the pair above both
    clear = RING_CLEAR + TAP_WIDTH
    mirror_box, mirror = place(top, mirror, clear, clear)
    substrate = ring(top, "ptap", *grow(mirror_box, RING_CLEAR))
    tail_box, tail = place(top, tail, substrate[2] + RING_GAP + clear, clear)
    tail_well = ring(top, "ntap", *grow(tail_box, RING_CLEAR))

    # the pair's well sits on its common source, so it stays a well spacing clear of the tail's
    floor = max(substrate[3] + RING_GAP, tail_well[3] + 2 * NWELL_DIFF + NWELL_SPACE)
    pair_box, pair = place(top, pair, clear, floor + clear)
    pair_well = ring(top, "ntap", *grow(pair_box, RING_CLEAR))

    # supplies onto their rings, shared nets onto risers beside the rings
    nets = merged(mirror, tail, pair)
    join(top, nets.pop("vss"), substrate[0] + TAP_WIDTH / 2)
    join(top, nets.pop("vdd"), tail_well[0] + TAP_WIDTH / 2)
    label(top, "vss", MET1, substrate[0] + TAP_WIDTH / 2, substrate[1] + TAP_WIDTH / 2)
    label(top, "vdd", MET1, tail_well[0] + TAP_WIDTH / 2, tail_well[1] + TAP_WIDTH / 2)
    left = min(substrate[0], pair_well[0]) - NWELL_DIFF - CHANNEL_PITCH
    right = max(tail_well[2], pair_well[2]) + NWELL_DIFF + CHANNEL_PITCH
    for net, x in (("mirror", left), ("out", left - CHANNEL_PITCH), ("tail", right)):
        join(top, nets[net], x)

    # the pair's ring onto the tail riser, level with the pair's source track
    x0, y0, x1, y1 = max(nets["tail"], key=lambda track: track[1])
    rect(top, MET1, pair_well[2] - TAP_WIDTH, y0, right, y1)

    for net in ("sense", "ref", "out", "vbias"):
        label_track(top, net, nets[net][0])
    return top


def cmfb():
    devices = netlist("cmfb")
    top = gdstk.Cell("cmfb")
    tails = mos("tails", "AB", {"A": devices["XMTP"], "B": devices["XMTN"]})
    pair_n = mos("pair_n", "ABBA", {"A": devices["XMON"], "B": devices["XMRN"]})
    pair_p = mos("pair_p", "ABBA", {"A": devices["XMOP"], "B": devices["XMRP"]})
    diodes = mos("diodes", "AB", {"A": devices["XMDS"], "B": devices["XMDC"]})
    assert {"XMTP", "XMTN", "XMON", "XMRN", "XMOP", "XMRP", "XMDS", "XMDC"} == set(devices)

    def width(device):
        (x0, _), (x1, _) = device[0].bounding_box()
        return x1 - x0

    # tails, then the n pair and the p pair in one substrate ring, the diodes above in their well
    clear = RING_CLEAR + TAP_WIDTH
    span = max(width(pair_n), width(pair_p))
    tails_box, tails = place(top, tails, clear + snap((span - width(tails)) / 2), clear)
    pair_n_box, pair_n = place(top, pair_n, clear, tails_box[3] + DEVICE_GAP)
    pair_p_box, pair_p = place(top, pair_p, clear, pair_n_box[3] + DEVICE_GAP)
    group = (clear, clear, clear + span, pair_p_box[3])
    substrate = ring(top, "ptap", *grow(group, RING_CLEAR))
    diodes_box, diodes = place(top, diodes, clear + snap((span - width(diodes)) / 2),
                               substrate[3] + RING_GAP + clear)
    well = ring(top, "ntap", *grow(diodes_box, RING_CLEAR))

    # supplies onto their rings, shared nets onto risers beside the rings
    nets = merged(tails, pair_n, pair_p, diodes)
    join(top, nets.pop("vss"), substrate[0] + TAP_WIDTH / 2)
    join(top, nets.pop("vdd"), well[0] + TAP_WIDTH / 2)
    label(top, "vss", MET1, substrate[0] + TAP_WIDTH / 2, substrate[1] + TAP_WIDTH / 2)
    label(top, "vdd", MET1, well[0] + TAP_WIDTH / 2, well[3] - TAP_WIDTH / 2)
    left = substrate[0] - NWELL_DIFF - CHANNEL_PITCH
    right = substrate[2] + NWELL_DIFF + CHANNEL_PITCH
    risers = (("sensed", left), ("tail_p", left - CHANNEL_PITCH),
              ("vcmfb", right), ("vcm", right + CHANNEL_PITCH), ("tail_n", right + 2 * CHANNEL_PITCH))
    for net, x in risers:
        join(top, nets[net], x)
    for net, tracks in (("out_p", pair_p), ("out_n", pair_n), ("vcm", pair_p), ("vbias", tails),
                        ("vcmfb", diodes)):
        label_track(top, net, tracks[net][0])
    return top


def booster_n():
    devices = netlist("booster_n")
    top = gdstk.Cell("booster_n")
    pair = mos("pair", "ABBA", {"A": devices["XMREF"], "B": devices["XMSENSE"]})
    tail = mos("tail", "A", {"A": devices["XMT"]})
    mirror = mos("mirror", "AB", {"A": devices["XMD"], "B": devices["XMO"]})
    assert {"XMT", "XMREF", "XMSENSE", "XMD", "XMO", "XCC"} == set(devices)

    # the long pair along the bottom, the tail and the PMOS mirror stacked above its left end
    clear = RING_CLEAR + TAP_WIDTH
    pair_box, pair = place(top, pair, clear, clear)
    pair_ring = ring(top, "ptap", *grow(pair_box, RING_CLEAR))
    tail_box, tail = place(top, tail, clear, pair_ring[3] + RING_GAP + clear)
    tail_ring = ring(top, "ptap", *grow(tail_box, RING_CLEAR))
    mirror_box, mirror = place(top, mirror, clear, tail_ring[3] + RING_GAP + clear)
    mirror_well = ring(top, "ntap", *grow(mirror_box, RING_CLEAR))
    rect(top, MET1, tail_ring[0], pair_ring[3] - TAP_WIDTH, tail_ring[2], tail_ring[1] + TAP_WIDTH)

    # compensation capacitor beside the stack: top plate on out, bottom plate on vdd
    _, model, w, l = devices["XCC"]
    assert model == "cap_mim_m3_1" and devices["XCC"][0] == ["out", "vdd"]
    corner = snap(max(tail_ring[2], mirror_well[2]) + NWELL_DIFF + 1.0), pair_ring[3] + RING_GAP + MIM_MET3
    cap = mim(top, *corner, w, l)
    middle = snap((mirror_well[1] + mirror_well[3]) / 2)
    x = mirror_well[2] - TAP_WIDTH / 2
    rect(top, MET3, x - VIAS[2][5] / 2, middle - VIAS[2][5] / 2, cap[0], middle + VIAS[2][5] / 2)
    stack(top, x, middle, (1, 2))

    # supplies onto their rings, shared nets onto risers left of the rings
    nets = merged(pair, tail, mirror)
    join(top, nets.pop("vss"), tail_ring[0] + TAP_WIDTH / 2)
    join(top, nets.pop("vdd"), mirror_well[0] + TAP_WIDTH / 2)
    label(top, "vss", MET1, pair_ring[0] + TAP_WIDTH / 2, pair_ring[1] + TAP_WIDTH / 2)
    label(top, "vdd", MET1, mirror_well[0] + TAP_WIDTH / 2, mirror_well[3] - TAP_WIDTH / 2)
    left = pair_ring[0] - NWELL_DIFF - CHANNEL_PITCH
    risers = {"tail": left, "mirror": left - CHANNEL_PITCH, "out": left - 2 * CHANNEL_PITCH}
    for net, x in risers.items():
        join(top, nets[net], x)

    # top plate over to the out riser on met4, down to it through a via stack
    x = risers["out"]
    y = snap(cap[3] - VIAS[3][5])
    highest = max((y0 + y1) / 2 for _, y0, _, y1 in nets["out"])
    rect(top, MET1, x - STRIP / 2, highest, x + STRIP / 2, y)
    stack(top, x, y, (1, 2, 3))
    rect(top, MET4, x - VIAS[3][5] / 2, y - VIAS[3][5] / 2, cap[0], y + VIAS[3][5] / 2)

    for net in ("sense", "ref", "out", "vbias"):
        label_track(top, net, nets[net][0])
    return top


def ota():
    devices = netlist("ota")
    top = gdstk.Cell("ota")

    def units(prefix, count):
        return [devices[f"{prefix}{i}"] for i in range(1, count + 1)]

    def lettered(*members):
        return {chr(ord("a") + i): member for i, member in enumerate(members)}

    def length(device):
        """Length of a mos() strip's diffusion, which starts at its origin."""
        diffusion = [p for p in device[0].polygons if (p.layer, p.datatype) == DIFF]
        return diffusion[0].bounding_box()[1][0]

    def reach(device, mirror=""):
        """How far the (mirrored) cell reaches below and above its origin."""
        (_, y0), (_, y1) = device[0].bounding_box()
        return (-y0, y1) if "y" not in mirror else (y1, -y0)

    def union(*boxes):
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def bridge(lower, upper):
        rect(top, MET1, max(lower[0], upper[0]), lower[3] - TAP_WIDTH, min(lower[2], upper[2]),
             upper[1] + TAP_WIDTH)

    def tie(ring_box, rows):
        for x0, y0, x1, y1 in rows:
            middle = (y0 + y1) / 2
            left = x0 < (ring_box[0] + ring_box[2]) / 2
            side = ring_box[0] + TAP_WIDTH / 2 if left else ring_box[2] - TAP_WIDTH / 2
            rect(top, LI1, min(x0, side), middle - TAP_WIDTH / 2, max(x1, side), middle + TAP_WIDTH / 2)

    clear = RING_CLEAR + TAP_WIDTH
    well_step = NWELL_SPACE + 2 * NWELL_DIFF

    # tail ten units in a row
    tail = mos("tail", "abcdefghij", lettered(*units("XMT", 10)))
    tail_box, tail = put(top, tail, -length(tail) / 2, 0)
    tail_ring = ring(top, "ptap", *grow(tail_box, RING_CLEAR))

    # input pair ABBA over BAAB, each finger its own instance, dummies at the row ends; the upper
    # row is turned about both axes, so the drains of both rows face each other and each input
    # crosses one row
    low_members = lettered(devices["XMIN1"], devices["XMIP1"], devices["XMIP2"], devices["XMIN2"])
    high_members = lettered(devices["XMIP3"], devices["XMIN3"], devices["XMIN4"], devices["XMIP4"])
    low = mos("pair_low_strip", "abcd", low_members)
    high = mos("pair_high_strip", "abcd", high_members)
    half = length(low) / 2
    low, high = flanked("pair_low", low, low_members), flanked("pair_high", high, high_members)
    y = tail_ring[3] + RING_GAP + clear + reach(low)[0]
    low_box, low = put(top, low, -half, y)
    y = low_box[3] + 2 * BAR_CLEAR + TAP_WIDTH + reach(high, "xy")[0]
    high_box, high = put(top, high, half, y, "xy")
    pair_ring = ring(top, "ptap", *grow(union(low_box, high_box), RING_CLEAR))

    # a substrate strip between the rows keeps every finger within the 15 um of LU.2
    crossbar(top, "ptap", pair_ring, low_box[3] + BAR_CLEAR)
    tie(pair_ring, low.pop("ties") + high.pop("ties"))
    bridge(tail_ring, pair_ring)

    # NMOS cascodes mirrored about the centre line
    cascode_np = mos("cascode_np", "A" * CASCODE_FINGERS, {"A": devices["XMNCP"]})
    cascode_nn = mos("cascode_nn", "A" * CASCODE_FINGERS, {"A": devices["XMNCN"]})
    y = pair_ring[3] + RING_GAP + clear + reach(cascode_np)[0]
    np_box, cascode_np = put(top, cascode_np, -NMOS_GAP / 2 - length(cascode_np), y)
    nn_box, cascode_nn = put(top, cascode_nn, NMOS_GAP / 2 + length(cascode_nn), y, "x")
    nmos_ring = ring(top, "ptap", *grow(union(np_box, nn_box), RING_CLEAR))
    bridge(pair_ring, nmos_ring)

    # PMOS cascodes mirrored likewise and turned over, sources up, each in a well of its own
    cascode_pp = mos("cascode_pp", "A" * CASCODE_FINGERS, {"A": devices["XMPCP"]})
    cascode_pn = mos("cascode_pn", "A" * CASCODE_FINGERS, {"A": devices["XMPCN"]})
    y = nmos_ring[3] + RING_GAP + clear + reach(cascode_pp, "y")[0]
    (_, _), (overhang, _) = cascode_pp[0].bounding_box()
    middle = NWELL_SPACE / 2 + NWELL_DIFF + clear + overhang - length(cascode_pp)
    pp_box, cascode_pp = put(top, cascode_pp, -middle - length(cascode_pp), y, "y")
    pn_box, cascode_pn = put(top, cascode_pn, middle + length(cascode_pn), y, "xy")
    well_p = ring(top, "ntap", *grow(pp_box, RING_CLEAR))
    well_n = ring(top, "ntap", *grow(pn_box, RING_CLEAR))
    assert well_n[0] - well_p[2] >= well_step - 1e-6

    # fixed loads ABBAABBA with dummies, the CMFB-driven parts side by side above them,
    # all turned over so that the drains face the cascodes
    load_members = lettered(*[devices[name] for name in (
        "XMLFP1", "XMLFN1", "XMLFN2", "XMLFP2", "XMLFP3", "XMLFN3", "XMLFN4", "XMLFP4")])
    loads = mos("loads_strip", "abcdefgh", load_members)
    half = length(loads) / 2
    loads = flanked("loads", loads, load_members)
    driven = mos("driven", "AB", {"A": devices["XMLCP"], "B": devices["XMLCN"]})
    y = max(well_p[3], well_n[3]) + well_step + clear + reach(loads, "y")[0]
    loads_box, loads = put(top, loads, -half, y, "y")
    y = loads_box[3] + LOAD_GAP + reach(driven, "y")[0]
    driven_box, driven = put(top, driven, -length(driven) / 2, y, "y")
    load_well = ring(top, "ntap", *grow(union(loads_box, driven_box), RING_CLEAR))
    tie(load_well, loads.pop("ties"))
    assert len(devices) == 10 + 8 + 2 + 2 + 8 + 2

    # supplies and wells
    join(top, tail["vss"], tail_ring[0] + TAP_WIDTH / 2)
    join(top, loads["vdd"] + driven["vdd"], load_well[0] + TAP_WIDTH / 2)
    join(top, cascode_pp["sp_p"], well_p[0] + TAP_WIDTH / 2)
    join(top, cascode_pn["sp_n"], well_n[2] - TAP_WIDTH / 2)

    # met3 columns, each side's a mirror of the other's
    columns = {}
    for net, x, rows in (
            ("tail", -TAIL_COLUMN, tail["tail"] + low["tail"] + high["tail"]),
            ("tail", TAIL_COLUMN, tail["tail"] + low["tail"] + high["tail"]),
            ("in_n", -INPUT_COLUMN, low["in_n"] + high["in_n"]),
            ("in_p", INPUT_COLUMN, low["in_p"] + high["in_p"]),
            ("sn_p", -SN_COLUMN, low["sn_p"] + high["sn_p"] + cascode_np["sn_p"]),
            ("sn_n", SN_COLUMN, low["sn_n"] + high["sn_n"] + cascode_nn["sn_n"]),
            ("out_p", -OUT_COLUMN, cascode_np["out_p"] + cascode_pp["out_p"]),
            ("out_n", OUT_COLUMN, cascode_nn["out_n"] + cascode_pn["out_n"]),
            ("sp_p", -SP_COLUMN, cascode_pp["sp_p"] + loads["sp_p"] + driven["sp_p"]),
            ("sp_n", SP_COLUMN, cascode_pn["sp_n"] + loads["sp_n"] + driven["sp_n"])):
        columns[net] = lift(top, rows, x)

    # ports
    for net, column in columns.items():
        if net != "tail":
            label_track(top, net, column, MET3)
    for net, tracks in (("gn_p", cascode_np), ("gn_n", cascode_nn), ("gp_p", cascode_pp),
                        ("gp_n", cascode_pn), ("vload", loads), ("vcmfb", driven), ("vtail", tail)):
        label_track(top, net, tracks[net][0])
    label(top, "vss", MET1, tail_ring[0] + TAP_WIDTH / 2, tail_ring[1] + TAP_WIDTH / 2)
    label(top, "vdd", MET1, load_well[0] + TAP_WIDTH / 2, load_well[3] - TAP_WIDTH / 2)
    return top


LEAVES = {"ota": ota, "booster_p": booster_p, "booster_n": booster_n, "cmfb": cmfb}


def main(cells):
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for name in cells or LEAVES:
        top = LEAVES[name]().flatten()
        library = gdstk.Library(name)
        library.add(top)
        library.write_gds(folder / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
