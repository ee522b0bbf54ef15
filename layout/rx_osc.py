import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
FILES = ["rx_osc", "rx_dac", "rx_ring", "rx_replica", "rx_tring"]
TOP = "rx_osc"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"m3": (70, 5), "m4": (71, 5)}

# RULES AND PITCHES (nm)
CONT = 170
SD = 310                # contact region beside a gate
POLY_END = 130
IMPLANT = 125
WELL = 180
TAP = 420
TRACK = 380             # m3 track width, as tall as a via3 pad
TRACK_PITCH = 700
SPINE = 400             # m4 spine width
SPINE_PITCH = 800
M2_PITCH = 480          # n-row risers in m2
M4_PITCH = 700          # p-row droppers in m4
ROW_GAP = 1500


# SCHEMATIC
def subcircuits():
    cells = {}
    for name in FILES:
        current = None
        for line in (CIRCUITS / f"{name}.sp").read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                cells[current][1].append(words)
            elif current:
                raise ValueError(f"{name}.sp: unread line {line!r}")
    return cells


def flatten(cells, name=TOP, prefix="", nets=None):
    """Devices of a cell with the nets seen from the top, internal ones named path/net."""
    ports, body = cells[name]
    mapping = dict(zip(ports, nets or ports))
    devices = {}
    for words in body:
        path = prefix + words[0]
        if words[-1] in cells:
            inner = [mapping.get(net, prefix + net) for net in words[1:-1]]
            devices.update(flatten(cells, words[-1], path + "/", inner))
            continue
        drain, gate, source, body_net = (mapping.get(net, prefix + net) for net in words[1:5])
        values = dict(word.split("=") for word in words[6:])
        model = words[5].replace("sky130_fd_pr__", "")
        devices[path] = {
            "d": drain, "g": gate, "s": source, "b": body_net, "model": model,
            "w": round(float(values["w"]) * 1000), "l": round(float(values["l"]) * 1000),
            "m": int(values.get("m", 1)),
        }
    return devices


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: layout.layer(*number) for name, number in LABELS.items()}
        self.trans = db.Trans()

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (5 * ((value + 2) // 5) for value in (x1, y1, x2, y2))
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(shape.transformed(self.trans))

    def point(self, x, y):
        moved = self.trans * db.Point(x, y)
        return moved.x, moved.y

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(x, y)))

    # VIAS
    def via1(self, x, y):
        self.square("via", x, y, 150)
        self.box("m1", x - 130, y - 160, x + 130, y + 160)
        self.box("m2", x - 130, y - 160, x + 130, y + 160)

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.box("m2", x - 140, y - 185, x + 140, y + 185)
        self.box("m3", x - 165, y - 165, x + 165, y + 165)

    def via3(self, x, y):
        self.square("via3", x, y, 200)
        self.box("m3", x - 160, y - 190, x + 160, y + 190)
        self.box("m4", x - 165, y - 165, x + 165, y + 165)

    # DEVICES
    def contacts(self, x1, y1, x2, y2):
        """A licon column on diffusion, li over it and mcons to m1."""
        xc = (x1 + x2) // 2
        count = max(1, (y2 - y1 - 120 + 170) // 340)
        span = (count - 1) * 340
        y0 = (y1 + y2) // 2 - span // 2
        for k in range(count):
            self.square("licon", xc, y0 + k * 340, CONT)
        self.box("li", xc - 85, y0 - 85 - 80, xc + 85, y0 + span + 85 + 80)
        mcount = max(1, (span + 170 + 190) // 360)
        mspan = (mcount - 1) * 360
        for k in range(mcount):
            self.square("mcon", xc, (y1 + y2) // 2 - mspan // 2 + k * 360, CONT)
        return xc

    def fet(self, model, x, y, w, l, nf, pad="left", drain_strap=True):
        """Upright fingers on a horizontal diffusion with its lower left corner at (x, y).
        Sources fall to an m1 strap below. The gates join in a poly bar above the diffusion,
        contacted at one end, and the drains rise over it to a strap above, so gate and drain
        meet the tracks on the short side. A MOS capacitor has no drain strap."""
        length = nf * l + (nf + 1) * SD
        self.box("diff", x, y, x + length, y + w)
        pfet = model.startswith("pfet")
        self.box("psdm" if pfet else "nsdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
        if model.endswith("lvt"):
            self.box("lvtn", x - 180, y - 180, x + length + 180, y + w + 180)
        s_top = y - 200
        s_bottom = s_top - 300
        bar_bottom = y + w + POLY_END
        bar_top = bar_bottom + 270
        d_bottom = bar_top + 200
        d_top = d_bottom + 300
        for i in range(nf):
            gx = x + SD + i * (SD + l)
            self.box("poly", gx, y - POLY_END, gx + l, bar_top)
        first, last = x + SD, x + SD + (nf - 1) * (SD + l) + l
        px = x - 600 if pad == "left" else x + length + 600
        yc = (bar_top + bar_bottom) // 2
        self.box("poly", min(px - 165, first), bar_bottom, max(px + 165, last), bar_top)
        self.square("licon", px, yc, CONT)
        self.box("npc", px - 185, yc - 185, px + 185, yc + 185)
        self.box("li", px - 165, yc - 85, px + 165, yc + 85)
        self.square("mcon", px, yc, CONT)
        self.box("m1", px - 145, yc - 145, px + 145, yc + 145)
        for i in range(nf + 1):
            xc = self.contacts(x + i * (SD + l), y, x + i * (SD + l) + SD, y + w)
            if i % 2 == 0 or not drain_strap:
                self.box("m1", xc - 115, s_bottom, xc + 115, y + w - 60)
            else:
                self.box("m1", xc - 115, y + 60, xc + 115, d_top)
        s_x = x + 140
        d_x = max(x + length - 140, s_x + M4_PITCH)
        self.box("m1", x, s_bottom, x + length, s_top)
        strap = None
        if drain_strap:
            strap = (x, d_bottom, d_x + 145, d_top)
            self.box("m1", *strap)
        right = max(x + length, d_x + 145 if drain_strap else 0, px + 185)
        return {
            "g": (px, yc), "pad": (px - 145, yc - 160, px + 145, yc + 160), "pad_side": pad,
            "s": (s_x, (s_bottom + s_top) // 2), "d": (d_x, (d_bottom + d_top) // 2), "strap": strap,
            "bar": (max(px + 165, last), bar_bottom, bar_top),
            "x": x, "right": right, "diff_right": x + length, "top": d_top, "bottom": s_bottom,
        }

    def tap(self, kind, x1, y1, x2, y2, inset=0):
        """A tap strip with licons, li and an m1 strap along its length, contacts kept inset
        from its ends where it crosses another strip."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        along = x2 - x1 >= y2 - y1
        a1, a2, b1, b2 = (x1, x2, y1, y2) if along else (y1, y2, x1, x2)
        bc = (b1 + b2) // 2
        room = a2 - a1 - 2 * inset
        # contacts start from the strip's left end, so rows of different lengths share their grid
        count = (room - 240 + 170) // 340
        start = a1 + inset + 205
        mcount = (room - 60 + 190) // 360
        mstart = a1 + inset + 115

        def flip(a, b):
            return (a, b) if along else (b, a)

        for k in range(count):
            self.square("licon", *flip(start + k * 340, bc), CONT)
        for k in range(mcount):
            self.square("mcon", *flip(mstart + k * 360, bc), CONT)
        self.box("li", *flip(a1, bc - 85), *flip(a2, bc + 85))
        self.box("m1", *flip(a1, bc - 145), *flip(a2, bc + 145))


# ROWS
def parse_row(text, devices):
    """'xdac/xref*12 xdac/xm | ...' -> groups of (device, fingers), a bare name taking all its
    fingers. Groups of the two rows of a band start at the same x."""
    groups = []
    for part in text.split("|"):
        segments = []
        for word in part.split():
            name, _, count = word.partition("*")
            if name not in devices:
                raise KeyError(f"no device {name} in the schematic")
            segments.append((name, int(count) if count else devices[name]["m"]))
        groups.append(segments)
    return groups


def overlaps(a, b, space=140):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def link(canvas, before, after, net_before, net_after):
    """m1 between two neighbours' terminals on one net: a drain strap or a gate pad on each side.
    Returns False where the wire would pass too near another net's pad."""
    kind_before, t = before
    kind_after, u = after
    if kind_before == "d" and kind_after == "d":
        if t["strap"][1] != u["strap"][1]:
            return False
        boxes = [(t["strap"][2] - 10, t["strap"][1], u["strap"][0] + 10, t["strap"][3])]
    elif kind_before == "d" and kind_after == "g":
        strap, pad = t["strap"], u["pad"]
        boxes = [(strap[2] - 10, strap[1], pad[2], strap[3]),
                 (pad[0], min(pad[1], strap[1]), pad[2], max(pad[3], strap[3]))]
    elif kind_before == "g" and kind_after == "g" and t["pad_side"] == "left":
        # the gate bar runs on in poly to the next pad
        if t["bar"][1] != u["bar"][1] or u["g"][0] - t["bar"][0] > 3000:
            return False
        canvas.box("poly", t["bar"][0] - 10, t["bar"][1], u["g"][0], t["bar"][2])
        return True
    elif kind_before == "g" and kind_after == "g":
        first, second = t["pad"], u["pad"]
        boxes = [(first[0], min(first[1], second[1]), second[2], max(first[3], second[3]))]
    else:
        pad, strap = t["pad"], u["strap"]
        boxes = [(pad[0], min(pad[1], strap[1]), strap[0] + 10, max(pad[3], strap[3]))]
    if kind_after == "d" and u["pad_side"] == "left" and any(overlaps(b, u["pad"]) for b in boxes):
        return False
    if kind_before == "g" and t["pad_side"] == "left" and kind_after != "g":
        return False
    for b in boxes:
        canvas.box("m1", *b)
    return True


def draw_row(canvas, devices, groups, kind, x0, starts):
    """Devices of one row in local coordinates, ring of taps around them. Returns the
    terminals that need a riser as (net, x, y), the row's height and where each group ends.
    Neighbours that share a net are joined in m1 and rise once."""
    segments = [segment for group in groups for segment in group]
    if not segments:
        return [], 0, list(starts)
    w_max = max(devices[name]["w"] for name, _ in segments)
    y = TAP + 300 + 300 + 200
    placed = []
    ends = []
    previous = None
    for group, start in zip(groups, starts):
        for name, fingers in group:
            device = devices[name]
            if device["model"].split("_")[0] != kind + "fet":
                raise ValueError(f"{name} is not an {kind}fet")
            capacitor = device["d"] == device["s"] == device["b"]
            x = start
            if previous is not None:
                x = max(x, previous["diff_right"] + 1100, previous["d"][0] + 1300, previous["right"] + 1100)
                if previous["pad_side"] == "right":
                    x = max(x, previous["g"][0] + 1400)
            t = canvas.fet(device["model"], x, y, device["w"], device["l"], fingers,
                           pad="right" if capacitor else "left", drain_strap=not capacitor)
            placed.append((device, t))
            previous = t
        ends.append(previous["right"] if previous else start)
    right = previous["right"] + 600
    top = y + w_max + POLY_END + 270 + 200 + 300 + 300

    # body-net terminals go straight to the guard ring in m1
    for device, t in placed:
        if device["s"] == device["b"]:
            canvas.box("m1", t["x"], TAP // 2, t["diff_right"], t["bottom"] + 10)
        if device["d"] == device["b"] and t["strap"]:
            canvas.box("m1", t["x"], t["top"] - 10, t["diff_right"], top + TAP // 2)
        if device["g"] == device["b"]:
            canvas.box("m1", t["g"][0] - 145, TAP // 2, t["g"][0] + 145, t["g"][1])

    # neighbours on one net, then one riser for each joined group
    group = {}
    for k, (device, t) in enumerate(placed):
        for terminal in "gsd":
            if device[terminal] != device["b"] and (terminal != "d" or t["strap"]):
                group[(k, terminal)] = (k, terminal)

    def root(key):
        while group[key] != key:
            key = group[key]
        return key

    for k in range(1, len(placed)):
        before, after = placed[k - 1], placed[k]
        for a in "dg":
            for b in "dg":
                if (k - 1, a) in group and (k, b) in group and before[0][a] == after[0][b]:
                    if root((k - 1, a)) != root((k, b)) and link(canvas, (a, before[1]), (b, after[1]),
                                                                   before[0][a], after[0][b]):
                        group[root((k, b))] = root((k - 1, a))
    terminals = []
    for key in group:
        if root(key) == key:
            k, terminal = key
            device, t = placed[k]
            terminals.append((device[terminal], *canvas.point(*t[terminal])))

    # guard ring, its inner m1 joined to the body net at the left
    well_kind = "n" if kind == "p" else "p"
    canvas.tap(well_kind, x0, 0, right + TAP, TAP)
    canvas.tap(well_kind, x0, top, right + TAP, top + TAP)
    canvas.tap(well_kind, x0, 0, x0 + TAP, top + TAP, inset=TAP + 300)
    canvas.tap(well_kind, right, 0, right + TAP, top + TAP, inset=TAP + 300)
    body = placed[0][0]["b"]
    terminals.append((body, *canvas.point(x0 + TAP + 300, top + TAP // 2)))
    canvas.box("m1", x0, top, x0 + TAP + 450, top + TAP)
    if kind == "p":
        canvas.box("nwell", x0 - WELL, -WELL, right + TAP + WELL, top + TAP + WELL)
    return terminals, top + TAP, ends


def pack(intervals, fixed=None, count=0):
    """Left-edge track assignment: intervals that do not overlap share a track. Nets in fixed keep
    their tracks, and the others fit around them."""
    fixed = fixed or {}
    tracks = dict(fixed)
    used = {}
    for net, track in fixed.items():
        used.setdefault(track, []).append(intervals[net])
    free = {net: span for net, span in intervals.items() if net not in fixed}
    for net, (left, right) in sorted(free.items(), key=lambda item: item[1]):
        track = 0
        while any(left < end + 1000 and start < right + 1000 for start, end in used.get(track, [])):
            track += 1
        tracks[net] = track
        used.setdefault(track, []).append((left, right))
    return tracks, max([count] + [track + 1 for track in used])


def plan(n_text, p_text, devices, x0, spine_x):
    """Where a band's groups start, and the span of each net's track, before anything is drawn."""
    n_segments, p_segments = parse_row(n_text, devices), parse_row(p_text, devices)
    if len(n_segments) != len(p_segments):
        raise ValueError(f"the rows of a band have {len(n_segments)} and {len(p_segments)} groups")
    scratch = db.Layout()
    probe = Canvas(scratch, scratch.create_cell("probe"))
    starts = [x0 + TAP + 1700] * len(n_segments)
    for _ in range(len(starts)):
        _, _, n_ends = draw_row(probe, devices, n_segments, "n", x0, starts)
        _, _, p_ends = draw_row(probe, devices, p_segments, "p", x0, starts)
        starts = starts[:1] + [max(a, b) + 1100 for a, b in zip(n_ends[:-1], p_ends[:-1])]
    n_probe, _, _ = draw_row(probe, devices, n_segments, "n", x0, starts)
    p_probe, p_height, _ = draw_row(probe, devices, p_segments, "p", x0, starts)
    intervals = {}
    for net, x, _ in n_probe + p_probe:
        left, right = intervals.get(net, (x, x))
        intervals[net] = (min(left, x), max(right, x))
    for net in intervals:
        if net in spine_x:
            intervals[net] = (spine_x[net], intervals[net][1])
    return {"n": n_segments, "p": p_segments, "starts": starts, "p_height": p_height,
            "intervals": intervals, "fixed": {}, "count": 0}


def match(first, second, devices, prefixes):
    """Gives the copy's nets in the second band the same tracks as the original's in the first.

    Each net of the original's devices answers to the net on the same terminal of the copy's
    devices. The rings' own nets and ck run over the union of their spans in both bands, so the
    two rings see the same wiring and ck the same route to its load. The nets that reach the
    rings from outside (gate, enable, the starving bias and the rails) keep their tracks but each
    its own span, because a stub the length of the copy's route on gate_n slowed the release.
    """
    original, copy = prefixes
    pairs = {}
    for name, device in devices.items():
        if not name.startswith(original):
            continue
        twin = devices.get(copy + name[len(original):])
        if twin is None:
            raise ValueError(f"{name} has no copy under {copy}")
        for terminal in "dgsb":
            net, other = device[terminal], twin[terminal]
            if pairs.setdefault(net, other) != other or list(pairs.values()).count(other) > 1:
                raise ValueError(f"{net} of the original answers to more than one net of the copy")
    spans = {}
    for net, other in pairs.items():
        if net in first["intervals"] and other in second["intervals"]:
            a, b = first["intervals"][net], second["intervals"][other]
            spans[net] = (min(a[0], b[0]), max(a[1], b[1]))
    tracks, count = pack(spans)
    for band, name in ((first, lambda net: net), (second, lambda net: pairs[net])):
        for net, span in spans.items():
            if net.startswith(original) or net in DRIVEN:
                band["intervals"][name(net)] = span
            band["fixed"][name(net)] = tracks[net]
        band["ports"] = {name(net): tracks[net] for net in spans
                         if not net.startswith(original) and net not in DRIVEN}
    for band in (first, second):
        band["count"] = max(count, pack(band["intervals"], band["fixed"])[1])
    first["count"] = second["count"] = max(first["count"], second["count"])


def build(rows, spine_nets, ports, devices):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)

    spine_x = {net: k * SPINE_PITCH + SPINE // 2 for k, net in enumerate(spine_nets)}
    x0 = len(spine_nets) * SPINE_PITCH + 2000
    plans = [plan(n_text, p_text, devices, x0, spine_x) for n_text, p_text in rows]
    for first, second, prefixes in COPIES:
        match(plans[first], plans[second], devices, prefixes)

    placed = {}
    spans = {}
    y = 0
    for band in plans:
        n_segments, p_segments, starts = band["n"], band["p"], band["starts"]
        for name, fingers in [item for group in n_segments + p_segments for item in group]:
            placed[name] = placed.get(name, 0) + fingers

        canvas.trans = db.Trans(0, y)
        n_terminals, n_height, _ = draw_row(canvas, devices, n_segments, "n", x0, starts)
        band["y"] = y

        # tracks of the band between the rows
        intervals = band["intervals"]
        tracks, count = pack(intervals, band["fixed"], band["count"])
        band_bottom = y + n_height + 300
        band["track_base"] = band_bottom
        track_y = {net: band_bottom + TRACK_PITCH // 2 + k * TRACK_PITCH for net, k in tracks.items()}
        band_top = band_bottom + count * TRACK_PITCH + 300
        p_top = band_top + band["p_height"]
        canvas.trans = db.Trans(db.Trans.M0, 0, p_top)
        p_terminals, _, _ = draw_row(canvas, devices, p_segments, "p", x0, starts)
        canvas.trans = db.Trans()

        for net, (left, right) in intervals.items():
            ty = track_y[net]
            if right - left < 600:
                right = left + 600
            canvas.box("m3", left - TRACK // 2, ty - TRACK // 2, right + TRACK // 2, ty + TRACK // 2)
            if net in spine_x:
                canvas.via3(spine_x[net], ty)
                low, high = spans.get(net, (ty, ty))
                spans[net] = (min(low, ty), max(high, ty))
            if net in ports and net not in spine_x:
                canvas.label("m3", (left + right) // 2, ty, net)
        check_risers([(x, ty, track_y[net]) for net, x, ty in n_terminals], M2_PITCH)
        check_risers([(x, track_y[net], ty) for net, x, ty in p_terminals], M4_PITCH)
        for net, x, ty in n_terminals:
            canvas.via1(x, ty)
            canvas.box("m2", x - 140, ty, x + 140, track_y[net])
            canvas.via2(x, track_y[net])
        for net, x, ty in p_terminals:
            canvas.via1(x, ty)
            canvas.via2(x, ty)
            canvas.box("m3", x - 200, ty - 300, x + 200, ty + 300)
            canvas.via3(x, ty)
            canvas.box("m4", x - 165, track_y[net], x + 165, ty)
            canvas.via3(x, track_y[net])
        band["top"] = p_top
        y = p_top + ROW_GAP

    missing = {name: device["m"] - placed.get(name, 0) for name, device in devices.items()
               if placed.get(name, 0) != device["m"]}
    if missing:
        raise ValueError(f"fingers left over or missing: {missing}")

    for net, x in spine_x.items():
        if net not in spans:
            raise ValueError(f"spine {net} reaches no row")
        low, high = spans[net]
        canvas.box("m4", x - SPINE // 2, low - 300, x + SPINE // 2, high + 300)
        if net in ports:
            canvas.label("m4", x, (low + high) // 2, net)
    layout.plans = plans
    return layout


def check_risers(risers, pitch):
    """Two risers closer than their pitch must not overlap in y."""
    ordered = sorted(risers)
    for k, (x, a, b) in enumerate(ordered):
        for x2, a2, b2 in ordered[k + 1:]:
            if x2 - x >= pitch:
                break
            if min(a, b) - 400 < max(a2, b2) and min(a2, b2) - 400 < max(a, b):
                raise ValueError(f"risers at x {x} and {x2} nm collide")


# PLACEMENT
# Each entry is one band: a row of nfets below its tracks and a row of pfets above them.
RING_N = ("xns2 xne2 xne3 xns3 | xn1x xn1g xbn | xnw2 xnk2 xcn2 | xna2 xnb2 | "
          "xnw3 xnk3 xcn3 | xna3 xnb3 | xenn")
RING_P = "| xp1x xp1g xbp | xpr2 xpk2 | xpa2 xpb2 | xpr3 xpk3 | xpa3 xpb3 | xenp"
RING_GROUPS = RING_N.count("|") + 1
REPLICA_N = "xns2 xne2 xne3 xns3 | | xnw2 xnk2 xcn2 | xna2 xnb2 | xnw3 xnk3 xcn3 | xna3 | xenn"
REPLICA_P = "| | xpr2 xpk2 | xpa2 xpb2 | xpr3 xpk3 | xpa3 | xenp"


def under(prefix, names):
    return " ".join(name if name == "|" else f"{prefix}/{name}" for name in names.split())


def dac(names):
    return under("xdac", names)


ROWS = [
    # tracking ring, a copy of the gated ring's band with its loads and divider in place of the replica
    (under("xtrack/xring", RING_N) + " | xdac/xtdw xdac/xtd xdac/xofftd xdac/xetn | " +
     under("xtrack", "xlt xk1n xk2n xon xq2 xq1 xc4n xc3n xb4n xb3n xa3n xc2n xc1n xb2n xb1n xa1n"),
     under("xtrack/xring", RING_P) + " | xdac/xetp | " +
     under("xtrack", "xlr xk1p xk2p xop xc3p xb3p xa4p xa3p xc1p xb1p xa2p xa1p")),

    # DAC: mirrors of nb and pc, interleaved
    (dac("xbd*8 xbo*8 xbx*6 xbo*8 xbd*8"),
     dac("xcd*3 xco*3 xcx*3 xto*3 xtx*3 xtx*3 xto*3 xcx*3 xco*3 xcd*3")),
    (dac("xbd*8 xbo*8 xbx*7 xbo*8 xbd*8"),
     dac("xcd*3 xco*3 xcx*3 xto*3 xtx*3 xcd*1 xco*1 xto*1 xcx*1 xtx*1 xto*1 xco*1 xcd*1 "
         "xtx*3 xto*3 xcx*3 xco*3 xcd*3")),
    (dac("xbd*8 xbo*8 xbx*6 xbo*8 xbd*8"),
     dac("xcd*3 xco*3 xcx*3 xto*3 xtx*3 xtx*3 xto*3 xcx*3 xco*3 xcd*3")),

    # DAC: mirrors of iref and pa, interleaved, with the pfet cascodes and switches
    (dac("xref*6 xm*11 xm3*1 xm2*1 xbps*1 xm3*1 xm*11 xref*6"),
     dac("xad*3 xao*3 xad*3 xax*2 xao*3 xad*3 xao*3 xad*2 xao*2")),
    (dac("xref*6 xm*11 xm3*1 xm1*1 xm2*1 xm0 xm3*1 xm*11 xref*6"),
     dac("xadc xaoc xaxc xcdc xcoc")),
    (dac("xref*6 xm*11 xm3*1 xm1*1 xm2*1 xbps*2 xm3*1 xm*11 xref*6"),
     dac("xcxc xtoc xtxc")),
    (dac("xref*7 xm*11 xm3*1 xm2*1 xbps*2 xm3*1 xm*11 xref*7"),
     dac("xadw xaow xaxw xcdw xcow xcxw xtow xtxw xenp xoffa xoffc xoffbp xi4p xi6p xbp xbns")),

    # DAC: cascodes, switches, logic and decoupling, and the tracking ring's gate and enable
    (dac("xrefc*25 xmc*44"), ""),
    (dac("xrefc*25 xmc*44"), ""),
    (dac("xm0c xm1c xm2c xm3c xbxc xbdc*24"), ""),
    (dac("xbdc*24 xboc"), ""),
    (dac("xrefw xmw xm0w xm1w xm2w xm3w xbpw xbdw xbow xbxw"), ""),
    (dac("xenn xoffg xoffb xoffn xofft xoffbn xi4n xi6n xbn xcn xtc") + " xtrack/xgn xtrack/xen",
     under("xtrack", "xgp xep")),

    # gated ring and its replica side by side, same order, the DAC's output diode between them
    (under("xring", RING_N) + " | xdac/xndw xdac/xnd xdac/xoffd xdac/xevn | " + under("xreplica", REPLICA_N),
     under("xring", RING_P) + " | xdac/xevp | " + under("xreplica", REPLICA_P)),
]

# The tracking ring's band copies the gated ring's, track for track (band indices and device prefixes).
# ck runs the tracking ring's route to its load in both bands, which stands for the gated ring's
# route towards the sampler and the demux.
COPIES = [(len(ROWS) - 1, 0, ("xring/", "xtrack/xring/"))]
DRIVEN = {"ck"}


# PICTURE
COLOURS = [((64, 20), 0xc8c8ff, 1), ((65, 20), 0x2ca02c, 0), ((65, 44), 0x8c564b, 0), ((66, 20), 0xd62728, 0),
           ((68, 20), 0x1f77b4, 0), ((69, 20), 0x9467bd, 0), ((70, 20), 0x17becf, 0), ((71, 20), 0xff7f0e, 0)]


def picture(gds, png, width=640, height=820):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, dither in COLOURS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def spines(devices):
    """Nets in more than one band, which run on m4 spines at the left, in order of first use."""
    bands = []
    for n_text, p_text in ROWS:
        nets = set()
        for name, _ in [item for group in parse_row(n_text, devices) + parse_row(p_text, devices) for item in group]:
            nets |= {devices[name][t] for t in "dgs"} | {devices[name]["b"]}
        bands.append(nets)
    order = []
    for nets in bands:
        order += sorted(net for net in nets if net not in order and sum(net in b for b in bands) > 1)
    return order


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = ROOT / "build" / "layout" / "rx_osc.gds"
    if argv and argv[0] == "--png":
        picture(out, argv[1])
        return
    cells = subcircuits()
    devices = flatten(cells)
    ports = set(cells[TOP][0])

    layout = build(ROWS, spines(devices), ports, devices)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = layout.top_cell().dbbox()
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices")


if __name__ == "__main__":
    main()
