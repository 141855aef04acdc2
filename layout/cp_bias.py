import itertools
import sys

import gdstk

# layer numbers from the SkyWater SKY130 PDK documentation, section GDS layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

GRID = 0.005

# spacings that the routing check below holds, from the SkyWater SKY130 PDK
# periphery rules (li.3, m1.2, m2.2) with a margin
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14}

# device geometry, from the SkyWater SKY130 PDK periphery rules: licon 0.17 (licon.1),
# licon to gate 0.055 (licon.11), diffusion past gate 0.25 (poly.7), poly endcap 0.13 (poly.8),
# poly around licon 0.05 and 0.08 (licon.8, licon.8a), npc around licon 0.1 (licon.15)
STRIP = 0.29
CUT = 0.17
CUT_PITCH = 0.34
ISLAND_GAP = 0.34
PAD_RISE = 0.3  # diffusion edge to gate licon, clear of the strip li
TAP = 0.41  # ring tap, licon with 0.12 of tap on both sides
RING_SIDE = 0.5
RING_BOTTOM = 0.5
RING_TOP = 0.85
STAGGER = 0.65
IMPLANT = 0.125

# routing
TRACK = 0.26
TRACK_PITCH = 0.46
CHANNEL_MARGIN = 0.4
COLUMN_PITCH = 0.46
TIER_GAP = 0.7

# poly resistor heads follow the xpc rules of the Magic technology file for sky130A:
# one 0.19 by 2.0 um slot per 0.52 um of width with a 0.08 um border, the head
# reaching 2.16 um past the body, and l taken as the length of the poly.res marker
HEAD = 2.08
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
RES_GAP = 0.5
RES_CLEAR = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.shapes.append((layer, box, net))

    def cut(self, layer, xc, yc, size=CUT):
        half = size / 2
        self.rect(layer, xc - half, yc - half, xc + half, yc + half)

    def check(self):
        for layer, space in SPACING.items():
            by_net = {}
            for name, box, net in self.shapes:
                if name == layer:
                    by_net.setdefault(net, []).append(gdstk.rectangle(box[:2], box[2:]))
            pieces = []
            for net, rectangles in by_net.items():
                for polygon in gdstk.boolean(rectangles, [], "or"):
                    pieces.append((net, polygon, polygon.bounding_box()))
            for index, (first_net, first, first_box) in enumerate(pieces):
                for second_net, second, second_box in pieces[index + 1:]:
                    gap_x = max(first_box[0][0] - second_box[1][0], second_box[0][0] - first_box[1][0])
                    gap_y = max(first_box[0][1] - second_box[1][1], second_box[0][1] - first_box[1][1])
                    if gap_x >= space - 1e-6 or gap_y >= space - 1e-6:
                        continue
                    grown = gdstk.offset(first, space - 1e-3, join="round")
                    if gdstk.boolean(grown, second, "and"):
                        raise RuntimeError(f"{layer} of {first_net} near {first_box} too close to {second_net} near {second_box}")

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell("cp_bias")
        for layer, box, _ in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        for text, x, y in self.labels:
            number, datatype = LAYERS["met2_label"]
            cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        library.write_gds(path)
        return cell


# one diffusion with vertical gates, its strips and gates named by net
class Island:

    def __init__(self, strips, gates, width, length, lvt=False):
        if len(strips) != len(gates) + 1:
            raise ValueError("an island needs one strip more than gates")
        self.strips = strips
        self.gates = gates
        self.width = width
        self.length = length
        self.lvt = lvt
        self.size = STRIP * len(strips) + length * len(gates)
        # short gates sit too close for side by side pads, so every second pad is raised
        self.stagger = STAGGER if len(gates) > 1 and length < 0.35 else 0.0


def dummy(rail, width, length):
    return Island([rail, rail], [rail], width, length)


class Band:
    def __init__(self, name, kind, rail, islands, gaps=None):
        self.name = name
        self.kind = kind
        self.rail = rail
        self.islands = islands
        self.gaps = gaps or {}
        self.height_inner = max(island.width for island in islands)
        row = sum(island.size for island in islands)
        row += sum(self.gaps.get(index, ISLAND_GAP) for index in range(len(islands) - 1))
        self.width = 2 * (TAP + RING_SIDE) + row
        self.top_clear = RING_TOP + max(island.stagger for island in islands)
        self.height = 2 * TAP + RING_BOTTOM + self.top_clear + self.height_inner
        self.down = []
        self.up = []

    def place(self, drawing, x0, y0):
        self.x0, self.y0 = x0, y0
        x1, y1 = x0 + self.width, y0 + self.height
        tap_implant, device_implant = ("psdm", "nsdm") if self.kind == "n" else ("nsdm", "psdm")

        # guard ring, contacts on the two sides only so that li crosses the top and bottom
        drawing.rect("tap", x0, y0, x1, y0 + TAP, self.rail)
        drawing.rect("tap", x0, y1 - TAP, x1, y1, self.rail)
        drawing.rect("tap", x0, y0, x0 + TAP, y1, self.rail)
        drawing.rect("tap", x1 - TAP, y0, x1, y1, self.rail)
        drawing.rect(tap_implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + TAP + IMPLANT)
        drawing.rect(tap_implant, x0 - IMPLANT, y1 - TAP - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        drawing.rect(tap_implant, x0 - IMPLANT, y0 - IMPLANT, x0 + TAP + IMPLANT, y1 + IMPLANT)
        drawing.rect(tap_implant, x1 - TAP - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        drawing.rect(device_implant, x0 + TAP + IMPLANT, y0 + TAP + IMPLANT, x1 - TAP - IMPLANT, y1 - TAP - IMPLANT)
        for side in (x0 + TAP / 2, x1 - TAP / 2):
            cuts = int((self.height - 2 * 0.2 - CUT) / CUT_PITCH) + 1
            start = y0 + (self.height - (cuts - 1) * CUT_PITCH) / 2
            for index in range(cuts):
                drawing.cut("licon", side, start + index * CUT_PITCH, CUT)
        drawing.rect("li", x0 + TAP / 2 - CUT / 2, y0 + 0.12, x0 + TAP / 2 + CUT / 2, y1 - 0.12, self.rail)
        drawing.rect("li", x1 - TAP / 2 - CUT / 2, y0 + 0.12, x1 - TAP / 2 + CUT / 2, y1 - 0.12, self.rail)
        self.down.append((self.rail, x0 + TAP / 2, y0 + 0.12))

        if self.kind == "p":
            drawing.rect("lvtn", x0 + TAP + 0.25, y0 + TAP + 0.25, x1 - TAP - 0.25, y1 - TAP - 0.25)

        # device row
        x = x0 + TAP + RING_SIDE
        bottom = y0 + TAP + RING_BOTTOM
        for index, island in enumerate(self.islands):
            self.island(drawing, island, x, bottom)
            x += island.size + self.gaps.get(index, ISLAND_GAP)

    def island(self, drawing, island, x0, y0):
        width, length = island.width, island.length
        drawing.rect("diff", x0, y0, x0 + island.size, y0 + width)
        cuts = int((width - 0.12 - CUT) / CUT_PITCH) + 1
        first = y0 + (width - (cuts - 1) * CUT_PITCH) / 2
        last = first + (cuts - 1) * CUT_PITCH
        x = x0
        for index, net in enumerate(island.strips):
            centre = x + STRIP / 2
            for row in range(cuts):
                drawing.cut("licon", centre, first + row * CUT_PITCH, CUT)
            top = last + CUT / 2 + 0.08
            drawing.rect("li", centre - CUT / 2, first - CUT / 2 - 0.08, centre + CUT / 2, top, net)
            self.down.append((net, centre, first - CUT / 2 - 0.08))
            x += STRIP
            if index == len(island.gates):
                break
            gate = island.gates[index]
            centre = x + length / 2
            pad = y0 + width + PAD_RISE + CUT / 2 + (island.stagger if index % 2 else 0.0)
            half = max(length / 2, CUT / 2 + 0.05)
            drawing.rect("poly", x, y0 - 0.13, x + length, pad)
            drawing.rect("poly", centre - half, pad - CUT / 2 - 0.08, centre + half, pad + CUT / 2 + 0.08)
            drawing.cut("licon", centre, pad, CUT)
            drawing.cut("npc", centre, pad, CUT + 0.2)
            drawing.rect("li", centre - CUT / 2, pad - CUT / 2 - 0.08, centre + CUT / 2, pad + CUT / 2 + 0.08, gate)
            self.up.append((gate, centre, pad + CUT / 2 + 0.08))
            x += length
        if island.lvt:
            drawing.rect("lvtn", x0 - 0.18, y0 - 0.31, x0 + island.size + 0.18, y0 + width + PAD_RISE + CUT + 0.26)


# bands side by side that share the channels above and below
class Tier:

    def __init__(self, *bands):
        self.bands = bands
        self.height = max(band.height for band in bands)
        self.width = sum(band.width for band in bands) + TIER_GAP * (len(bands) - 1)

    @property
    def down(self):
        return [pin for band in self.bands for pin in band.down]

    @property
    def up(self):
        return [pin for band in self.bands for pin in band.up]

    def reset(self):
        for band in self.bands:
            band.down, band.up = [], []

    def place(self, drawing, x0, y0):
        x = x0
        for band in self.bands:
            band.place(drawing, x, y0)
            x += band.width + TIER_GAP


# straight high-resistance poly strips in one implant window, joined head to head
class Resistors:

    def __init__(self, strips):
        self.strips = strips
        self.down = []
        self.width = 2 * (TAP + RES_CLEAR) + sum(strip[0] for strip in strips) + RES_GAP * (len(strips) - 1)
        self.height = 2 * (TAP + RES_CLEAR + HEAD) + max(strip[1] for strip in strips)

    def place(self, drawing, x0, y0):
        inner_x = x0 + TAP + RES_CLEAR
        bottom = y0 + TAP + RES_CLEAR
        x = inner_x
        tallest = 0
        heads = []
        for width, length, low, high in self.strips:
            centre = x + width / 2
            top = bottom + 2 * HEAD + length
            tallest = max(tallest, top)
            drawing.rect("poly", x, bottom, x + width, top)
            drawing.rect("polyres", x, bottom + HEAD, x + width, bottom + HEAD + length)
            slots = [0.0] if width < 1.0 else [-0.355, 0.355]
            for slot_bottom, net in ((bottom + HEAD - SLOT_LENGTH, low), (top - HEAD, high)):
                for offset in slots:
                    drawing.rect("licon", centre + offset - SLOT_WIDTH / 2, slot_bottom,
                                 centre + offset + SLOT_WIDTH / 2, slot_bottom + SLOT_LENGTH)
                span = abs(slots[0]) + SLOT_WIDTH / 2 + 0.08
                box = (centre - span, slot_bottom - 0.08, centre + span, slot_bottom + SLOT_LENGTH + 0.08)
                drawing.rect("li", *box, net)
                heads.append((net, centre, box))
            x += width + RES_GAP
        right = x0 + self.width
        top = y0 + self.height

        # links on li between the two heads of an inner node
        self.heads = {}
        for net, centre, box in heads:
            self.heads.setdefault(net, []).append((centre, box))
        for net, items in self.heads.items():
            if len(items) == 1:
                centre, box = items[0]
                if box[1] > bottom + HEAD:
                    raise ValueError(f"{net} ends on a top head, which has no route")
                self.down.append((net, centre, box[1]))
                continue
            (first, box), (second, other) = items
            if abs(box[1] - other[1]) > 1e-6:
                raise ValueError(f"heads of {net} are not at one end")
            drawing.rect("li", first, box[1], second, box[3], net)

        # implant window
        margin = 0.3
        for layer in ("rpm", "psdm", "npc"):
            drawing.rect(layer, inner_x - margin, bottom - margin, x - RES_GAP + margin, tallest + margin)

        # substrate ring
        drawing.rect("tap", x0, y0, right, y0 + TAP, "vss")
        drawing.rect("tap", x0, top - TAP, right, top, "vss")
        drawing.rect("tap", x0, y0, x0 + TAP, top, "vss")
        drawing.rect("tap", right - TAP, y0, right, top, "vss")
        drawing.rect("psdm", x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + TAP + IMPLANT)
        drawing.rect("psdm", x0 - IMPLANT, top - TAP - IMPLANT, right + IMPLANT, top + IMPLANT)
        drawing.rect("psdm", x0 - IMPLANT, y0 - IMPLANT, x0 + TAP + IMPLANT, top + IMPLANT)
        drawing.rect("psdm", right - TAP - IMPLANT, y0 - IMPLANT, right + IMPLANT, top + IMPLANT)
        for side in (x0 + TAP / 2, right - TAP / 2):
            cuts = int((self.height - 2 * 0.2 - CUT) / CUT_PITCH) + 1
            start = y0 + (self.height - (cuts - 1) * CUT_PITCH) / 2
            for index in range(cuts):
                drawing.cut("licon", side, start + index * CUT_PITCH, CUT)
            drawing.rect("li", side - CUT / 2, y0 + 0.12, side + CUT / 2, top - 0.12, "vss")
        self.down.append(("vss", x0 + TAP / 2, y0 + 0.12))


def bands():
    n_mirror = [
        dummy("vss", 2, 1),
        Island(["left", "vss", "right"], ["left", "right"], 2, 1),
        Island(["turn", "vss", "drive"], ["right", "left"], 2, 1),
        Island(["nbias", "vss"], ["nbias"], 2, 1),
        dummy("vss", 2, 1),
        Island(["vss", "start"], ["nbias"], 1, 1),
    ]
    n_switch = [
        dummy("vss", 1, 0.15),
        Island(["nbias", "vss", "drive"], ["enb", "enb"], 1, 0.15),
        dummy("vss", 1, 0.15),
        Island(["start", "vss", "enb"], ["enb", "en"], 0.5, 0.15),
        Island(["foot", "vss"], ["en"], 2, 0.15),
        Island(["pbias", "vss"], ["start"], 0.42, 2),
    ]
    n_cap = [
        Island(["vss", "vss"], ["drive"], 10, 10),
        Island(["vss", "vss"], ["nbias"], 10, 10),
        Island(["force", "pbias", "force"], ["drive", "drive"], 10, 0.5, lvt=True),
    ]
    p_mirror = [
        dummy("vreg", 4, 1),
        Island(["tail", "vreg", "pbias"], ["pbias", "pbias"], 4, 1),
        Island(["vreg", "nbias"], ["pbias"], 4, 1),
        dummy("vreg", 4, 1),
        dummy("vreg", 2, 1),
        Island(["turn", "vreg", "drive"], ["turn", "turn"], 2, 1),
        dummy("vreg", 2, 1),
    ]
    p_pair = [
        dummy("vreg", 4, 0.5),
        Island(["left", "tail", "right"], ["tap", "force"], 4, 0.5),
        dummy("vreg", 4, 0.5),
        dummy("vreg", 1, 0.35),
        Island(["enb", "vreg", "pbias"], ["en", "en"], 1, 0.35),
        dummy("vreg", 1, 0.35),
    ]
    p_cap = [Island(["vreg", "vreg"], ["pbias"], 10, 10)]
    p_start = [Island(["vreg", "start"], ["enb"], 0.42, 20)]
    return [
        Tier(Band("n_cap", "n", "vss", n_cap, gaps={1: 0.8})),
        Tier(Band("n_mirror", "n", "vss", n_mirror), Band("n_switch", "n", "vss", n_switch)),
        Tier(Band("p_mirror", "p", "vreg", p_mirror), Band("p_pair", "p", "vreg", p_pair)),
        Tier(Band("p_cap", "p", "vreg", p_cap)),
        Tier(Band("p_start", "p", "vreg", p_start)),
    ]


def resistors():
    divider = ["vreg"] + [f"top{index}" for index in range(1, 9)] + ["tap"]
    divider += [f"bot{index}" for index in range(1, 5)] + ["foot"]
    strips = []
    for index in range(14):
        low, high = divider[index], divider[index + 1]
        if index % 2:
            low, high = high, low
        strips.append((0.69, 41.3, low, high))
    rb = ["force", "rb1", "rb2", "rb3", "vss"]
    for index in range(4):
        low, high = rb[index], rb[index + 1]
        if index % 2:
            low, high = high, low
        strips.append((1.41, 53.0, low, high))
    return Resistors(strips)


def channels(stack, array):
    # nets of the tier above take the upper tracks, so that li stubs from above and below never meet
    scratch = Drawing()
    for tier in stack:
        tier.place(scratch, 0, 0)
    array.place(scratch, 0, 0)
    orders = []
    for index in range(len(stack) + 1):
        upper = list(stack[index].down) if index < len(stack) else []
        if index == 0:
            upper = list(array.down) + upper
        lower = list(stack[index - 1].up) if index > 0 else []
        upper_nets = list(dict.fromkeys(pin[0] for pin in upper))
        lower_nets = list(dict.fromkeys(pin[0] for pin in lower))
        top = [net for net in upper_nets if net not in lower_nets]
        shared = [net for net in upper_nets if net in lower_nets]
        bottom = [net for net in lower_nets if net not in upper_nets]
        # a net on both sides shares one track where some order keeps the stubs apart,
        # else it gets a track on each side, joined through its column
        for middle in itertools.permutations(shared):
            order = top + list(middle) + bottom
            rank = {net: len(order) - position for position, net in enumerate(order)}
            if not any(a != b and abs(xa - xb) < 2 * CUT and rank[b] >= rank[a]
                       for a, xa, _ in upper for b, xb, _ in lower):
                order = [(net, "ul" if net in shared else ("u" if net in top else "l")) for net in order]
                break
        else:
            order = [(net, "u") for net in top + shared] + [(net, "l") for net in shared + bottom]
        orders.append(order)
    for tier in stack:
        tier.reset()
    array.down = []
    return orders


def channel_height(order):
    return 2 * CHANNEL_MARGIN + TRACK + TRACK_PITCH * (len(order) - 1)


def build():
    drawing = Drawing()
    stack = bands()
    array = resistors()
    orders = channels(stack, array)

    nets_per_channel = {}
    for order in orders:
        for net, _ in order:
            nets_per_channel[net] = nets_per_channel.get(net, 0) + 1
    ports = ["vreg", "en", "nbias", "pbias", "vss"]
    columns = ["tap"] + [net for net in nets_per_channel if nets_per_channel[net] > 1 or net in ports]
    columns = list(dict.fromkeys(columns))
    spine = array.width + 0.6
    column_x = {net: spine + index * COLUMN_PITCH for index, net in enumerate(columns)}
    stack_x = spine + len(columns) * COLUMN_PITCH + 0.4

    # vertical placement
    y = 0.0
    track_y = []
    for index, order in enumerate(orders):
        height = channel_height(order)
        tracks = {}
        for rank, (net, sides) in enumerate(reversed(order)):
            for side in sides:
                tracks[net, side] = y + CHANNEL_MARGIN + TRACK / 2 + rank * TRACK_PITCH
        track_y.append(tracks)
        y += height
        if index == 0:
            base = y
        if index < len(stack):
            stack[index].place(drawing, stack_x, y)
            y += stack[index].height
    array.place(drawing, 0, base)

    # nwell over the pmos bands
    pmos = [band for tier in stack for band in tier.bands if band.kind == "p"]
    drawing.rect("nwell", min(band.x0 for band in pmos) - 0.3, min(band.y0 for band in pmos) - 0.3,
                 max(band.x0 + band.width for band in pmos) + 0.3, max(band.y0 + band.height for band in pmos) + 0.3)

    # li stubs into the channels
    reach = {}
    for index in range(len(orders)):
        stubs = []
        if index < len(stack):
            stubs += [(net, x, y_pin, -1) for net, x, y_pin in stack[index].down]
        if index == 0:
            stubs += [(net, x, y_pin, -1) for net, x, y_pin in array.down]
        if index > 0:
            stubs += [(net, x, y_pin, 1) for net, x, y_pin in stack[index - 1].up]
        for net, x, y_pin, direction in stubs:
            side = "u" if direction < 0 else "l"
            y_track = track_y[index][net, side]
            end = y_track + direction * CUT / 2
            drawing.rect("li", x - CUT / 2, y_pin, x + CUT / 2, end, net)
            reach.setdefault((index, y_track, net), []).append(x)

    # one mcon per stub, neighbours closer than the mcon spacing share one
    for (index, y_track, net), xs in reach.items():
        last = None
        for x in sorted(xs):
            if last is not None and x - last < 0.36:
                drawing.rect("li", last, y_track - CUT / 2, x, y_track + CUT / 2, net)
                continue
            drawing.cut("mcon", x, y_track)
            last = x

    # tap leaves the top heads on met1 to its column
    (first, box), (second, _) = array.heads["tap"]
    tap_y = (box[1] + box[3]) / 2
    drawing.cut("mcon", (first + second) / 2, tap_y)
    drawing.rect("met1", (first + second) / 2 - 0.2, tap_y - TRACK / 2, column_x["tap"] + 0.17, tap_y + TRACK / 2, "tap")
    drawing.cut("via", column_x["tap"], tap_y, 0.15)
    column_span = {"tap": [tap_y]}

    # met1 tracks
    for (index, y_track, net), xs in reach.items():
        if net in column_x:
            xs = xs + [column_x[net]]
            drawing.cut("via", column_x[net], y_track, 0.15)
            column_span.setdefault(net, []).append(y_track)
        drawing.rect("met1", min(xs) - 0.17, y_track - TRACK / 2, max(xs) + 0.17, y_track + TRACK / 2, net)

    # met2 columns and port labels
    for net, x in column_x.items():
        span = column_span.get(net, [])
        if len(span) < 2 and net not in ports:
            raise RuntimeError(f"column {net} joins fewer than two places")
        drawing.rect("met2", x - TRACK / 2, min(span) - 0.16, x + TRACK / 2, max(span) + 0.16, net)
        if net in ports:
            drawing.labels.append((net, x, (min(span) + max(span)) / 2))

    drawing.check()
    return drawing


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cp_bias.py OUTPUT.gds")
    drawing = build()
    cell = drawing.write(sys.argv[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cp_bias {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
