import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "analog", "rrbuf.spice")
OUT = globals().get("out") or os.path.join(ROOT, "build", "rrbuf.gds")
PORTS = ["inp", "inn", "out", "ib", "avdd", "avss"]
# supplies and bias lines: they carry no signal, so tracks and spines of signal nets are kept apart by them
QUIET = {"avdd", "avss", "ib", "nb", "vbp2", "vbn2", "vabn", "vabp", "xn", "xp", "nz", "nzr", "xr"}

# placement: rows from the bottom, each a list of groups in one guard ring
# A unit is DEVICE:FINGERS; D:DEVICE is a one-finger dummy of that device's finger, tied to the group's body.
# Passive rows take whole devices; in a lying row the resistors are turned to lie along the row.
ROWS = [
    ("nmos", [
        ("avss", "D:XMN5 XMN5:2 XMN6:2 XMN6:2 XMN5:2 XMN5:2 XMN6:2 XMN6:2 XMN5:2 D:XMN5"),
        ("avss", "D:XMN7 XMN7:2 XMN8:2 XMN8:2 XMN7:2 D:XMN7"),
        ("avss", "XMNO:12 XMNO:12"),
        ("avss", "XMFN:1 XMABN:1 XMND2:1 XMND1:3 XMN12:1 XMNB:1 XMN9:1 XMNC:1"),
    ]),
    ("nmos", [
        ("avss", "D:XMZN XMZN:1 XMS:1 XMNRA:1 XMNRB:1 XMS:1 XMZN:1 XMNRB:1 XMNRA:1 XMS:1 XMZN:1 D:XMZN"),
        ("avss", "XMNT:6"),
        ("avss", "D:XM1 XM1:2 XM2:2 XM2:2 XM1:2 XM1:2 XM2:2 XM2:2 XM1:2 XM1:2 XM2:2 D:XM1"),
    ]),
    ("lying", [
        (None, "XRS XRS2 XRR"),
    ]),
    ("pmos", [
        ("ps", "XMSH:1 XMZP:3 "
               "D:XM3 XM3:2 XM4:2 XM4:2 XM3:2 XM3:2 XM4:2 XM4:2 XM3:2 XM3:2 XM4:2 XM4:2 XM3:2 D:XM3"),
        ("avdd", "XMR:1 XMPT:8 XMPT:8 XMPT:8 XMPT:8"),
    ]),
    ("pmos", [
        ("avdd", "D:XMP5 XMP5:4 XMP6:4 XMP6:4 XMP5:4 XMP5:4 XMP6:4 XMP6:4 XMP5:4 D:XMP5 "
                 "XMPR1:2 XMPR2:2 XMPR1:2 XMPR2:2 XMPR:2 XMPR2:2 XMPR1:2 XMPR2:2 XMPR1:2"),
    ]),
    ("pmos", [
        ("f1", "XMP7:8"),
        ("f2", "XMP8:8"),
        ("avdd", "XMPO:16 XMPO:16 XMPO:16 XMABP:1 XMFP:1 XMPD2:1 XMPD1:6 XMPC:2 XMP9:4 XMPB:4 XMP10:4 XMP11:4"),
    ]),
    ("passive", [
        (None, "XCCA XRZA XRZB XCCB"),
    ]),
]

# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "M4text": (50, 25), "M5pin": (67, 2),
}
METALS = ["M1", "M2", "M3", "M4", "M5"]

# geometry (um)
WIRE = 0.30             # every routing wire: under the wide-line rules' 0.39 um
PITCH = 0.60            # least stub pitch
TRACK_PITCH = 0.90      # tracks; two signal tracks are never neighbours
SPINE_PITCH = 1.20      # spine slots; a signal spine has no signal spine in the next slot
VIA = 0.19
PAD = 0.29              # via plus 0.05 on every side
UNIT_GAP = 1.2          # Activ to Activ inside a group; bars reach 0.3 um past each device
BAR_OVERHANG = 0.3
RING_MARGIN = 0.8       # bars to the inner edge of the guard ring
RING = 0.5
WELL_OVER_RING = 0.62   # NWell over an N+ tie in thick oxide
GROUP_GAP = 1.5
WELL_GAP = 1.9          # between NWells of different nets, 1.8 um of PWell
ROW_GAP = 1.5


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return pya.Box(um(x0), um(y0), um(x1), um(y1))


def parse_value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([unp]?)", text)
    if not match:
        raise ValueError("bad size " + text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_schematic(path):
    devices = {}
    inside = False
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == "rrbuf":
            inside = True
            continue
        if words[0] == ".ends":
            inside = False
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        device = {"model": model, "nets": nodes,
                  "w": parse_value(params["w"]), "l": parse_value(params["l"]), "ng": int(params.get("ng", 1))}
        devices[words[0]] = device
    return devices


class Drawing:
    def __init__(self):
        self.dy = 0.0
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rrbuf")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = y0 + self.dy, y1 + self.dy
        self.top.shapes(self.index[layer]).insert(box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(pya.Text(text, pya.Trans(pya.Point(um(x), um(y + self.dy)))))

    def pcell(self, name, params, x, y, quarters=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("no PCell " + name)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(quarters, False, um(x), um(y + self.dy))))
        return cell

    def pad(self, layer, x, y):
        """A via landing; above Metal1 it is long enough in y for the least area of 0.144 um2."""
        if layer == "M1":
            self.square(layer, x, y, PAD)
        else:
            self.rect(layer, x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)

    def shapes_of(self, cell, layer):
        found = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def via_stack(self, x, y, lower, upper):
        """Vias and pads from metal lower up to metal upper at one point."""
        order = METALS + ["TM1"]
        cuts = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
        low, high = order.index(lower), order.index(upper)
        for level in range(low, high):
            metal = order[level]
            if metal == "M5" and order[level + 1] == "TM1":
                self.square("M5", x, y, 0.62)
                self.square("TV1", x, y, 0.42)
                self.square("TM1", x, y, 1.64)
                continue
            self.pad(metal, x, y)
            self.square(cuts[metal], x, y, VIA)
            self.pad(order[level + 1], x, y)


class Terminal:
    def __init__(self, net, layer, x0, x1, y, prefer=None):
        self.net, self.layer, self.x0, self.x1, self.y = net, layer, x0, x1, y
        self.prefer = x0 if prefer is None else prefer
        self.x = None


def unit_list(text, devices):
    units = []
    for word in text.split():
        if word.startswith("D:"):
            units.append((devices[word[2:]], 1, True))
        elif ":" in word:
            name, fingers = word.split(":")
            units.append((devices[name], int(fingers), False))
        else:
            units.append((devices[word], None, False))
    return units


def check_drawn(devices):
    """Every transistor's fingers and every other device once, as the schematic has them."""
    drawn = {name: 0 for name in devices}
    for kind, groups in ROWS:
        for _, text in groups:
            for word in text.split():
                if word.startswith("D:"):
                    continue
                name, _, fingers = word.partition(":")
                if name not in drawn:
                    raise SystemExit("%s is not in the schematic" % name)
                drawn[name] += int(fingers or 1)
    wanted = {name: d["ng"] if d["model"].startswith("sg13_hv") else 1 for name, d in devices.items()}
    wrong = {n: (drawn[n], wanted[n]) for n in drawn if drawn[n] != wanted[n]}
    if wrong:
        raise SystemExit("drawn against the schematic (drawn, wanted): %s" % wrong)


def draw_transistor(drawing, device, fingers, dummy, body, x, terminals):
    finger_width = device["w"] / device["ng"]
    kind = "nmosHV" if device["model"] == "sg13_hv_nmos" else "pmosHV"
    params = {"w": "%.4fu" % (finger_width * fingers), "l": "%.4fu" % device["l"], "ng": fingers}
    cell = drawing.pcell(kind, params, x, 0.0)
    activ = max(drawing.shapes_of(cell, "Activ"), key=lambda b: b.width() * b.height())
    strips = [b.moved(pya.DVector(x, 0)) for b in drawing.shapes_of(cell, "M1")]
    gates = [b.moved(pya.DVector(x, 0)) for b in drawing.shapes_of(cell, "GatPoly")]
    left, right = x + activ.left, x + activ.right
    top = activ.top
    bar_left, bar_right = left - BAR_OVERHANG, right + BAR_OVERHANG
    drain, gate, source = (body, body, body) if dummy else device["nets"][:3]

    # gate: poly bar with a contact over each finger, and a Metal1 bar
    drawing.rect("GatPoly", gates[0].left, top + 0.10, gates[-1].right, top + 0.48)
    for g in gates:
        drawing.square("Cont", g.center().x, top + 0.33, 0.16)
    drawing.rect("M1", bar_left, top + 0.20, bar_right, top + 0.50)
    terminals.append(Terminal(gate, "M1", bar_left + 0.15, bar_right - 0.15, top + 0.35, bar_left + 0.15))

    # source: even strips down to a Metal1 bar under the device
    for s in strips[0::2]:
        drawing.rect("M1", s.left, -0.45, s.right, s.bottom + 0.01)
    drawing.rect("M1", bar_left, -0.60, bar_right, -0.30)
    terminals.append(Terminal(source, "M1", bar_left + 0.15, bar_right - 0.15, -0.45, bar_right - 0.15))

    # drain: odd strips up to a Metal2 strap across the middle
    middle = top / 2
    for d in strips[1::2]:
        drawing.square("M1", d.center().x, middle, PAD)
        drawing.square("V1", d.center().x, middle, VIA)
    drawing.rect("M2", bar_left, middle - WIRE / 2, bar_right, middle + WIRE / 2)
    terminals.append(Terminal(drain, "M2", bar_left + 0.15, bar_right - 0.15, middle, (bar_left + bar_right) / 2))
    return bar_left, bar_right, -0.60, top + 0.50


def draw_ring(drawing, kind, net, x0, y0, x1, y1, terminals):
    """A tie ring whose inner edge is the given box; N+ in a well for pmos, P+ in the substrate for nmos."""
    a0, b0, a1, b1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    for sx0, sy0, sx1, sy1 in [(a0, b0, a1, y0), (a0, y1, a1, b1), (a0, y0, x0, y1), (x1, y0, a1, y1)]:
        drawing.rect("Activ", sx0, sy0, sx1, sy1)
        drawing.rect("M1", sx0 + 0.1, sy0 + 0.1, sx1 - 0.1, sy1 - 0.1)
    step = 0.34
    for yc in (b0 + RING / 2, y1 + RING / 2):
        n = int((a1 - a0 - 0.4) / step)
        start = (a0 + a1) / 2 - (n - 1) * step / 2
        for i in range(n):
            drawing.square("Cont", start + i * step, yc, 0.16)
    for xc in (a0 + RING / 2, x1 + RING / 2):
        n = int((y1 - y0 - 0.4) / step)
        start = (y0 + y1) / 2 - (n - 1) * step / 2
        for i in range(n):
            drawing.square("Cont", xc, start + i * step, 0.16)
    if kind == "nmos":
        for sx0, sy0, sx1, sy1 in [(a0, b0, a1, y0), (a0, y1, a1, b1), (a0, y0, x0, y1), (x1, y0, a1, y1)]:
            drawing.rect("pSD", sx0 - 0.2, sy0 - 0.2, sx1 + 0.2, sy1 + 0.2)
    else:
        drawing.rect("NWell", a0 - WELL_OVER_RING, b0 - WELL_OVER_RING, a1 + WELL_OVER_RING, b1 + WELL_OVER_RING)
    terminals.append(Terminal(net, "M1", a0 + 0.3, a1 - 0.3, b0 + RING / 2))
    return a0, b0, a1, b1


def draw_cap(drawing, device, x, terminals):
    side = device["w"]
    drawing.pcell("cmim", {"w": "%.3fu" % side, "l": "%.3fu" % device["l"]}, x, 0.0)
    top_net, bottom_net = device["nets"][:2]

    # bottom plate: a Metal5 tab below the plate
    tab = x + 4.0
    drawing.rect("M5", tab - 0.31, -2.6, tab + 0.31, -0.6)
    terminals.append(Terminal(bottom_net, "M5", tab, tab, -2.2))

    # top plate: a TopMetal1 strap out past the plate's lower edge
    strap = x + side - 4.0
    drawing.rect("TM1", strap - 0.82, -3.0, strap + 0.82, 0.27 + 1.64)
    terminals.append(Terminal(top_net, "TM1", strap, strap, -2.2))
    return x - 0.6, x + side + 0.6, -3.0, side + 0.6


def draw_resistor(drawing, device, left, terminals, lying=False):
    """A resistor from the kit's PCell with its outline's left edge at left, standing on 0 or lying above it.

    A standing resistor has its first net at the foot; the head's stub runs down beside the foot's, 0.6 um to its
    right. A lying one has its first net at the left end."""
    params = {"w": "%.3fu" % device["w"], "l": "%.3fu" % device["l"]}
    quarters = 3 if lying else 0
    cell = drawing.layout.create_cell(device["model"], "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell " + device["model"])
    outline = cell.dbbox().transformed(pya.DTrans(quarters, False, 0, 0))
    x, y = left - outline.left, -outline.bottom if lying else 0.0
    drawing.pcell(device["model"], params, x, y, quarters)
    place = pya.DTrans(quarters, False, x, y)
    heads = [b.transformed(place) for b in drawing.shapes_of(cell, "M1")]
    first, second = device["nets"][:2]
    if lying:
        low, high = sorted(heads, key=lambda b: b.left)
        terminals.append(Terminal(first, "M1", low.center().x, low.center().x, low.center().y))
        terminals.append(Terminal(second, "M1", high.center().x, high.center().x, high.center().y))
    else:
        low, high = sorted(heads, key=lambda b: b.bottom)
        terminals.append(Terminal(first, "M1", low.left + 0.145, low.left + 0.145, low.center().y))
        terminals.append(Terminal(second, "M1", low.left + 0.745, low.left + 0.745, high.center().y))
    outline = outline.moved(pya.DVector(x, y))
    return outline.left, outline.right, outline.bottom, outline.top


def draw_row(drawing, kind, groups, devices):
    """Draws one row with its origin at the devices' lower Activ edge; returns its terminals and extent."""
    terminals = []
    x = 0.0
    previous_body = None
    bottom, top = 0.0, 0.0
    for body, text in groups:
        if kind in ("passive", "lying"):
            for device, _, _ in unit_list(text, devices):
                if device["model"] == "cap_cmim":
                    extent = draw_cap(drawing, device, x + 0.6, terminals)
                else:
                    extent = draw_resistor(drawing, device, x + 1.8, terminals, kind == "lying")
                x = extent[1] + 2.0
                bottom, top = min(bottom, extent[2]), max(top, extent[3])
            continue

        if previous_body is not None:
            x += WELL_GAP if kind == "pmos" and body != previous_body else GROUP_GAP
        start = x + WELL_OVER_RING + RING + RING_MARGIN + BAR_OVERHANG
        cursor = start
        low, high = 0.0, 0.0
        right = cursor
        for device, fingers, dummy in unit_list(text, devices):
            extent = draw_transistor(drawing, device, fingers, dummy, body, cursor, terminals)
            low, high = min(low, extent[2]), max(high, extent[3])
            right = extent[1]
            cursor = extent[1] - BAR_OVERHANG + UNIT_GAP
        ring = draw_ring(drawing, kind, body, start - BAR_OVERHANG - RING_MARGIN, low - RING_MARGIN,
                         right + RING_MARGIN, high + RING_MARGIN, terminals)
        outer = WELL_OVER_RING if kind == "pmos" else 0.2
        bottom, top = min(bottom, ring[1] - outer), max(top, ring[3] + outer)
        x = ring[2] + outer
        previous_body = body
    return terminals, x, bottom, top


def allocate(terminals):
    """Gives every terminal its own stub position, PITCH apart, inside its bar and near its preferred place.

    A gate's stub sits at the left end of its device, a source's at the right end and a drain's in the middle, so
    that neighbouring devices' drains do not run side by side."""
    taken = []
    for t in sorted(terminals, key=lambda t: (t.prefer, t.x0)):
        x = t.prefer if not taken else max(t.prefer, taken[-1] + PITCH)
        if x > t.x1 + 1e-9:
            raise SystemExit("no room for a stub of %s at %.2f" % (t.net, t.x0))
        t.x = x
        taken.append(x)


def route(drawing, terminals, origin, track_y):
    """A via stack from each terminal to Metal3, and a Metal3 stub down to its net's track."""
    for t in terminals:
        ty = origin + t.y
        y = track_y[t.net]
        if t.layer in ("M1", "M2"):
            drawing.via_stack(t.x, ty, t.layer, "M3")
        else:
            drawing.via_stack(t.x, ty, "M3", t.layer)
        drawing.rect("M3", t.x - WIRE / 2, y - WIRE / 2, t.x + WIRE / 2, ty + WIRE / 2)
        drawing.square("V3", t.x, y, VIA)
        drawing.square("M4", t.x, y, PAD)


def track_order(nets):
    """Track slots in a channel: signal nets alternate with quiet ones, and an empty slot parts two signal nets."""
    signals = [n for n in nets if n not in QUIET]
    quiet = [n for n in nets if n in QUIET]
    slots = {}
    slot = 0
    previous_signal = False
    while signals or quiet:
        if signals and (not previous_signal or not quiet):
            if previous_signal:
                slot += 1
            slots[signals.pop(0)] = slot
            previous_signal = True
        else:
            slots[quiet.pop(0)] = slot
            previous_signal = False
        slot += 1
    return slots


def place_spines(nets, stubs):
    """Each spine in the free slot nearest the median of its net's stubs."""
    taken = {}
    placed = {}
    for net in sorted(nets, key=lambda n: (n in QUIET, -len(stubs[n]), n)):
        xs = sorted(stubs[net])
        want = int(round(xs[len(xs) // 2] / SPINE_PITCH))
        for step in range(0, 1000):
            for slot in (want - step, want + step):
                if slot < 0 or slot in taken:
                    continue
                if net not in QUIET and any(taken.get(slot + d) not in (None, *QUIET) for d in (-1, 1)):
                    continue
                taken[slot] = net
                placed[net] = slot * SPINE_PITCH
                break
            if net in placed:
                break
    return placed


def main():
    devices = read_schematic(SCHEMATIC)
    check_drawn(devices)

    # a first pass in a scratch layout gives each row's nets and height
    plans = []
    for kind, groups in ROWS:
        scratch = Drawing()
        terminals, _, bottom, top = draw_row(scratch, kind, groups, devices)
        plans.append((sorted({t.net for t in terminals}), bottom, top))

    # rows, each above its own channel of Metal4 tracks
    drawing = Drawing()
    y = 0.0
    channels = []
    width = 0.0
    device_span = [None, None]
    for (kind, groups), (nets, bottom, top) in zip(ROWS, plans):
        track_y = {net: y + 0.5 + WIRE / 2 + TRACK_PITCH * i for net, i in track_order(nets).items()}
        origin = max(track_y.values()) + WIRE / 2 + ROW_GAP - bottom
        drawing.dy = origin
        terminals, row_width, _, _ = draw_row(drawing, kind, groups, devices)
        drawing.dy = 0.0
        allocate(terminals)
        route(drawing, terminals, origin, track_y)
        channels.append((track_y, terminals))
        width = max(width, row_width)
        if kind != "passive":
            device_span[0] = origin + bottom if device_span[0] is None else device_span[0]
            device_span[1] = origin + top
        y = origin + top + ROW_GAP
    drawing.rect("ThickGateOx", -1.0, device_span[0] - 1.0, width + 1.0, device_span[1] + 1.0)

    # Metal5 spines join a net's tracks in different channels; every port has one
    used = {}
    for track_y, _ in channels:
        for net in track_y:
            used[net] = used.get(net, 0) + 1
    spine_nets = sorted(n for n in used if used[n] > 1 or n in PORTS)
    missing = [p for p in PORTS if p not in used]
    if missing:
        raise SystemExit("ports without a device: %s" % missing)
    stubs = {}
    for _, terminals in channels:
        for t in terminals:
            stubs.setdefault(t.net, []).append(t.x)
    spine_x = place_spines(spine_nets, stubs)

    # tracks, and a label on the first track of each net inside the core
    spine_ends = {}
    labelled = set(PORTS)
    for track_y, terminals in channels:
        for net, ty in track_y.items():
            xs = [t.x for t in terminals if t.net == net]
            if net not in labelled:
                drawing.label("M4text", net, min(xs), ty)
                labelled.add(net)
            if net in spine_x:
                xs.append(spine_x[net])
                drawing.square("V4", spine_x[net], ty, VIA)
                drawing.square("M5", spine_x[net], ty, PAD)
                low, high = spine_ends.get(net, (ty, ty))
                spine_ends[net] = (min(low, ty), max(high, ty))
            drawing.rect("M4", min(xs) - WIRE / 2, ty - WIRE / 2, max(xs) + WIRE / 2, ty + WIRE / 2)

    # spines, and each port's pin at its spine's upper end
    for net, x in spine_x.items():
        low, high = spine_ends[net]
        high = max(high, low + 1.0)
        drawing.rect("M5", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
        if net in PORTS:
            drawing.rect("M5pin", x - WIRE / 2, high - 1.0, x + WIRE / 2, high + WIRE / 2)
            drawing.label("M5pin", net, x, high - 0.5)

    unlabelled = {net for device in devices.values() for net in device["nets"]} - labelled
    if unlabelled:
        raise SystemExit("nets without a label: %s" % sorted(unlabelled))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    drawing.layout.write(OUT)
    bbox = drawing.top.dbbox()
    print("rrbuf: %.1f x %.1f um, %d spines, written to %s" % (bbox.width(), bbox.height(), len(spine_x), OUT))


main()
