import sys

import gdstk

# layer numbers from the sky130A Magic technology file, calma section
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
}
TEXT = {"met2": (69, 5), "met3": (70, 5)}

GRID = 0.005

# rule values from the SKY130 PDK documentation, section Periphery Rules, and the sky130A Magic technology file
CONTACT = 0.17  # licon.1, ct.1
SOURCE_DRAIN = 0.34  # licon.11 0.055 to the gate on both sides of a contact, poly.7 0.25
ENDCAP = 0.13  # poly.8
PAD_LOW, PAD_HIGH = -0.625, -0.275  # poly contact below the diffusion, licon.14 and licon.9 0.235 to pdiff
PAD_WIDTH = 0.27  # licon.8 0.05 around the contact
STUB = 0.29  # met1 around mcon (m1.5 0.06) and via (via.4a 0.055)
SEGMENT_GAP = 0.5  # difftap.3 0.27

RING = 0.37  # tap ring width
RING_GAP = 0.4  # diffusion and poly to the ring, room for both implants

TRACK = 0.3  # met2, via2.4 0.04 and m2.4 0.055
TRACK_PITCH = 0.45  # m2.2 0.14
CHANNEL_EDGE = 0.55  # ring edge to the first track centre
TRUNK = 0.4  # met3, m3.4 0.065 and via2.5 0.085
TRUNK_PITCH = 0.75  # m3.2 0.3
ROW_GAP = 0.8  # ring to ring, implants apart
GROUP_GAP = 0.8
UPPER_START = 0.3


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    def __init__(self):
        self.cell = gdstk.Cell("charge_pump")
        self.terminals = []

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)


def contact_column(low, high, pitch):
    count = max(1, int((high - low - CONTACT) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch + CONTACT
    start = snap(low + (high - low - span) / 2)
    return [start + CONTACT / 2 + index * pitch for index in range(count)]


def draw_segment(block, row, x0, segment):
    width, length, diffusions, gates = segment["w"], segment["l"], segment["d"], segment["g"]
    fingers = len(gates)
    assert len(diffusions) == fingers + 1
    pitch = SOURCE_DRAIN + length
    x1 = x0 + fingers * length + (fingers + 1) * SOURCE_DRAIN
    block.rect("diff", x0, 0, x1, width)

    # source and drain contacts
    for index, net in enumerate(diffusions):
        xc = x0 + SOURCE_DRAIN / 2 + index * pitch
        rows_y = contact_column(0.06, width - 0.06, 0.34)
        for y in rows_y:
            block.square("licon", xc, y, CONTACT)
        li_low = min(rows_y) - CONTACT / 2 - 0.08
        li_high = max(max(rows_y) + CONTACT / 2 + 0.08, li_low + 0.36)
        block.rect("li", xc - CONTACT / 2, li_low, xc + CONTACT / 2, li_high)
        mcon_y = contact_column(li_low, li_high, 0.36)
        for y in mcon_y:
            block.square("mcon", xc, y, CONTACT)
        block.terminals.append([row, "upper", net, xc, min(mcon_y) - 0.145, max(mcon_y) + 0.145])

    # gate contacts: long gates take theirs above the diffusion, where the stub clears the
    # source and drain stubs, short gates below it
    for index, net in enumerate(gates):
        left = x0 + SOURCE_DRAIN + index * pitch
        xc = left + length / 2
        pad = max(length, PAD_WIDTH)
        if top_gates(segment):
            low, high = width - PAD_HIGH, width - PAD_LOW
            block.rect("poly", left, -ENDCAP, left + length, low)
            channel = "upper"
            block.rect("npc", xc - 0.2, low - 0.01, xc + 0.2, high + 0.01)
        else:
            low, high = PAD_LOW, PAD_HIGH
            block.rect("poly", left, high, left + length, width + ENDCAP)
            channel = "lower"
        block.rect("poly", xc - pad / 2, low, xc + pad / 2, high)
        yc = (low + high) / 2
        block.square("licon", xc, yc, CONTACT)
        block.rect("li", xc - CONTACT / 2, low, xc + CONTACT / 2, high)
        block.square("mcon", xc, yc, CONTACT)
        block.terminals.append([row, channel, net, xc, yc - 0.145, yc + 0.145])
    return x1


def top_gates(segment):
    return segment["l"] >= 1


def extent(segments):
    low = PAD_LOW if any(not top_gates(s) for s in segments) else -ENDCAP
    high = max(s["w"] - PAD_LOW if top_gates(s) else s["w"] + ENDCAP for s in segments)
    return low, high


def draw_ring(block, x0, y0, x1, y1, net, row):
    # tap ring with contacts all round, met1 on the left side only so that stubs cross the rest
    sides = [
        (x0, y0, x1, y0 + RING),
        (x0, y1 - RING, x1, y1),
        (x0, y0, x0 + RING, y1),
        (x1 - RING, y0, x1, y1),
    ]
    for side in sides:
        block.rect("tap", *side)
        block.rect("li", *side)
    for y in (y0 + RING / 2, y1 - RING / 2):
        for x in contact_column(x0 + 0.12, x1 - 0.12, 0.34):
            block.square("licon", x, y, CONTACT)
    for x in (x0 + RING / 2, x1 - RING / 2):
        for y in contact_column(y0 + RING + 0.1, y1 - RING - 0.1, 0.34):
            block.square("licon", x, y, CONTACT)
    xc = x0 + RING / 2
    mcon_y = contact_column(y0 + 0.1, y1 - 0.1, 0.36)
    for y in mcon_y:
        block.square("mcon", xc, y, CONTACT)
    block.terminals.append([row, "upper", net, xc, min(mcon_y) - 0.145, max(mcon_y) + 0.145])
    return sides


def draw_group(block, index, x, segments, kind, low, high):
    rail = "vss" if kind == "n" else "vreg"
    x_start = x
    first_terminal = len(block.terminals)
    for segment in segments:
        x = draw_segment(block, index, x, segment) + SEGMENT_GAP
    x_end = x - SEGMENT_GAP
    height = max(segment["w"] for segment in segments)

    # implants and threshold adjust over the devices
    device_implant, ring_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    block.rect(device_implant, x_start - 0.15, -0.15, x_end + 0.15, height + 0.15)
    if kind == "p" or any(segment.get("lvt") for segment in segments):
        block.rect("lvtn", x_start - 0.2, -0.2, x_end + 0.2, height + 0.2)

    # poly contact nitride cut, one band for the short gates
    gate_x = [t[3] for t in block.terminals[first_terminal:] if t[1] == "lower"]
    if gate_x:
        block.rect("npc", min(gate_x) - 0.2, PAD_LOW - 0.01, max(gate_x) + 0.2, PAD_HIGH + 0.01)

    # guard ring
    ring = (x_start - RING_GAP - RING, low - RING_GAP - RING, x_end + RING_GAP + RING, high + RING_GAP + RING)
    for x0, y0, x1, y1 in draw_ring(block, *ring, rail, index):
        block.rect(ring_implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    return ring


def draw_row(block, index, y, groups, kind):
    start = len(block.cell.polygons)
    terminals_start = len(block.terminals)
    low, high = extent([s for group in groups for s in group])
    x = RING_GAP + RING
    rings = []
    for group in groups:
        rings.append(draw_group(block, index, x, group, kind, low, high))
        x = rings[-1][2] + GROUP_GAP + RING_GAP + RING
    ring = (rings[0][0], rings[0][1], rings[-1][2], rings[0][3])
    if kind == "p":
        block.rect("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)

    # move the row into place
    for polygon in block.cell.polygons[start:]:
        polygon.translate(0, y)
    for terminal in block.terminals[terminals_start:]:
        terminal[4] = snap(terminal[4] + y)
        terminal[5] = snap(terminal[5] + y)
    return {"y": y, "ring": (ring[0], ring[1] + y, ring[2], ring[3] + y), "kind": kind}


def strip(w, l, diffusions, gates, lvt=False):
    return {"w": w, "l": l, "d": diffusions.split(), "g": gates.split(), "lvt": lvt}


def spread(counts):
    # each drain's pairs at evenly spaced positions along the sequence, so that the weights share one centroid
    entries = []
    for drain, count in counts:
        for index in range(count):
            entries.append(((index + 0.5) / count, drain))
    return [drain for _, drain in sorted(entries)]


def mirror_rows(kind, width, gate, units, split):
    rail = "vss" if kind == "n" else "vreg"
    pairs = spread([(drain, count // 2) for drain, count in units if count >= 2])
    singles = [drain for drain, count in units if count % 2]
    rows = []
    position = 0
    for count in split:
        chunk = pairs[position:position + count]
        position += count
        diffusions = [rail, rail]
        gates = [rail]
        for drain in chunk:
            gates += [gate, gate]
            diffusions += [drain, rail]
        gates.append(rail)
        diffusions.append(rail)
        rows.append([strip(width, 2, " ".join(diffusions), " ".join(gates))])
    assert position == len(pairs) and len(singles) == 3

    # odd fingers: two share a source, the third sits beside a shorted dummy
    rows[0].append(strip(width, 2, f"{singles[0]} {rail} {singles[1]}", f"{gate} {gate}"))
    rows[-1].insert(0, strip(width, 2, f"{rail} {rail} {singles[2]}", f"{rail} {gate}"))
    return rows


def rows_of_block():
    n, p = "n", "p"
    sink = mirror_rows(n, 0.84, "ngate", [("ngate", 8), ("nsum", 23), ("nseg0", 2), ("nseg1", 5), ("nrep", 7)], [7, 7, 7])
    source = mirror_rows(p, 1, "pgate", [("pgate", 8), ("psum", 23), ("pseg0", 2), ("pseg1", 5), ("prep", 7)], [7, 7, 7])

    analog_nmos = [
        strip(2, 1, "nturn vss", "nbias"),
        strip(2, 1, "aleft vss aright", "aleft aright"),
        strip(4, 1, "pgate vss", "aleft"),
        strip(4, 1, "bleft vss vrep", "bleft bleft"),
        strip(5, 10, "vss vss", "ngate"),
    ]
    switches = [
        strip(0.5, 0.15, "enb vss band0b", "en band0"),
        strip(0.5, 0.15, "band1b vss ngate", "band1 enb"),
        strip(1, 0.15, "pturn nturn", "en"),
        strip(1, 0.15, "nseg0 nsum nseg1", "band0b band1b"),
    ]
    # steering and replica switches, nfet_01v8_lvt in a ring of their own (lvt=True: lvtn over the whole group)
    lvt_switches = [
        strip(3.2, 0.15, "vctrl nsum vrep", "up upb", lvt=True),
        strip(1.6, 0.15, "vctrl vctrl vctrl", "upb dnb", lvt=True),
        strip(3.2, 0.15, "vctrl psum vrep", "dn dnb", lvt=True),
        strip(0.84, 0.15, "prep match nrep", "en en", lvt=True),
    ]
    analog_pmos = [
        strip(4, 1, "pturn vreg", "pturn"),
        strip(5, 1, "vreg atail", "pbias"),
        strip(4.32, 1, "vreg ngate", "pturn"),
        strip(8, 1, "vreg btail vreg", "pbias pbias"),
        strip(8, 0.5, "aleft atail aright", "match vctrl"),
        strip(8, 0.5, "bleft btail vrep", "vctrl vrep"),
        strip(1, 0.35, "enb vreg band0b", "en band0"),
        strip(1, 0.35, "band1b vreg pgate", "band1 en"),
        strip(1, 0.35, "pseg0 psum pseg1", "band0 band1"),
    ]
    capacitors = [
        strip(22, 10, "vreg vreg", "match"),
        strip(10, 10, "vreg vreg", "vrep"),
    ]
    return (
        [(n, [analog_nmos, switches, lvt_switches])]
        + [(n, [row]) for row in sink]
        + [(p, [row]) for row in source]
        + [(p, [analog_pmos + capacitors])]
    )


def build(path):
    block = Block()
    rows = rows_of_block()

    # rows stacked, each with a channel of short-gate tracks below its ring and a channel over
    # the devices and above the ring for everything else
    y = 0.0
    placed = []
    tracks = {}
    previous = None
    for index, (kind, groups) in enumerate(rows):
        segments = [s for group in groups for s in group]
        lower_nets = sorted({net for s in segments if not top_gates(s) for net in s["g"]})
        upper_nets = sorted(
            {net for s in segments for net in s["d"]}
            | {net for s in segments if top_gates(s) for net in s["g"]}
            | {"vss" if kind == "n" else "vreg"}
        )
        low, _ = extent(segments)
        ring_low = low - RING_GAP - RING
        lower_depth = CHANNEL_EDGE + (len(lower_nets) - 1) * TRACK_PITCH + TRACK / 2 if lower_nets else 0
        base = y
        if previous is not None:
            base = max(y, previous["ring"][3] + ROW_GAP - lower_depth)
        info = draw_row(block, index, base + lower_depth - ring_low, groups, kind)
        ring_bottom, ring_top = info["ring"][1], info["ring"][3]
        for order, net in enumerate(lower_nets):
            tracks[(index, "lower", net)] = snap(ring_bottom - CHANNEL_EDGE - order * TRACK_PITCH)
        origin = info["y"]
        for order, net in enumerate(upper_nets):
            tracks[(index, "upper", net)] = snap(origin + UPPER_START + order * TRACK_PITCH)
        last = max(tracks[(index, "upper", net)] for net in upper_nets)
        y = max(last + 0.35, ring_top)
        if previous is not None and previous["kind"] == kind == "p":
            # one well for neighbouring pmos rows, so that nwell.2a never applies between them
            block.rect("nwell", min(previous["ring"][0], info["ring"][0]) - 0.2, previous["ring"][3],
                       max(previous["ring"][2], info["ring"][2]) + 0.2, ring_bottom)
        previous = info
        placed.append(info)

    # met1 stubs from every terminal to its track, via1 on the track
    spans = {}
    for row, channel, net, x, low, high in block.terminals:
        track_y = tracks[(row, channel, net)]
        block.rect("met1", x - STUB / 2, min(low, track_y - 0.16), x + STUB / 2, max(high, track_y + 0.16))
        block.square("via", x, track_y, 0.15)
        spans.setdefault((row, channel, net), []).append(x)

    # met3 trunks for nets on more than one track, spread over the block width
    net_tracks = {}
    for key in tracks:
        net_tracks.setdefault(key[2], []).append(key)
    trunk_nets = sorted(
        (net for net, keys in net_tracks.items() if len(keys) > 1),
        key=lambda net: sum(x for key in net_tracks[net] for x in spans[key]) / sum(len(spans[key]) for key in net_tracks[net]),
    )
    left = min(info["ring"][0] for info in placed)
    right = max(info["ring"][2] for info in placed)
    slots = int((right - left - 1.0) / TRUNK_PITCH) + 1
    assert slots >= len(trunk_nets), (slots, len(trunk_nets))
    first = left + 0.5 + ((slots - len(trunk_nets)) * TRUNK_PITCH) / 2
    trunk_x = {net: snap(first + order * TRUNK_PITCH) for order, net in enumerate(trunk_nets)}

    for key, xs in spans.items():
        net = key[2]
        ty = tracks[key]
        xs = list(xs)
        if net in trunk_x:
            xs.append(trunk_x[net])
            block.square("via2", trunk_x[net], ty, 0.2)
        low, high = min(xs) - 0.25, max(xs) + 0.25
        if high - low < 0.5:
            high = low + 0.5
        block.rect("met2", low, ty - TRACK / 2, high, ty + TRACK / 2)

    for net, x in trunk_x.items():
        ys = [tracks[key] for key in net_tracks[net]]
        block.rect("met3", x - TRUNK / 2, min(ys) - 0.25, x + TRUNK / 2, max(ys) + 0.25)

    # port labels, on the trunk where there is one
    for port in "vreg up upb dn dnb en band0 band1 nbias pbias vctrl vss".split():
        if port in trunk_x:
            ys = [tracks[key] for key in net_tracks[port]]
            layer, datatype = TEXT["met3"]
            position = (trunk_x[port], snap((min(ys) + max(ys)) / 2))
        else:
            key = net_tracks[port][0]
            layer, datatype = TEXT["met2"]
            position = (snap(sum(spans[key]) / len(spans[key])), tracks[key])
        block.cell.add(gdstk.Label(port, position, layer=layer, texttype=datatype))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell)
    library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
