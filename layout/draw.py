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
    nets = {}
    for tracks in (mirror, tail, pair):
        for net, rows in tracks.items():
            nets.setdefault(net, []).extend(rows)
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
        x0, y0, x1, y1 = nets[net][0]
        label(top, net, MET2, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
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
    nets = {}
    for tracks in (tails, pair_n, pair_p, diodes):
        for net, rows in tracks.items():
            nets.setdefault(net, []).extend(rows)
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
        x0, y0, x1, y1 = tracks[net][0]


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
    nets = {}
    for tracks in (pair, tail, mirror):
        for net, rows in tracks.items():
            nets.setdefault(net, []).extend(rows)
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
        x0, y0, x1, y1 = nets[net][0]
        label(top, net, MET2, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    return top


LEAVES = {"booster_p": booster_p, "booster_n": booster_n, "cmfb": cmfb}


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
