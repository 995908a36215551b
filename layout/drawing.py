# Rows, tracks and trunks on SG13_dev PCells
import statistics

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "TEXT": (63, 0),
}
LABEL_DATATYPE = 25
PIN_DATATYPE = 2

# vias, contacts and wires
VIA = 0.19
PAD = 0.29
CONT = 0.16
CONT_PITCH = 0.36
METAL_SPACE = 0.18
POLY_SPACE = 0.18
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.5
MIN_TRACK = 0.3
MIN_TRUNK = 1.0

# units, rows and gate straps
UNIT_GAP = 0.34
STRAP_BOTTOM = 0.18
STRAP_TOP = 0.41
STRAP_METAL = (0.18, 0.34)
GATE_RISE = METAL_SPACE + PAD / 2
CONTACT_ROW = (0.18, 0.34)

# rings, wells and thick oxide
RING_WIDTH = 0.4
RING_MARGIN = 0.5
PTAP_IMPLANT = 0.05
WELL_ENCLOSURE = 0.62
WELL_SPACE = 1.8
TIE_SPACE = 0.62
OXIDE_ENCLOSURE = 0.27


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / 0.005) * 0.005


class Unit:
    """One PCell instance: part or all of a schematic device."""

    def __init__(self, device, kind, w, l, ng, nets, tag=None):
        self.device = device
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        self.nets = nets
        self.tag = tag or device
        self.cell = None
        self.x = self.y = 0.0

    def build(self, layout):
        if self.cell is not None:
            return
        params = {"w": f"{self.w:.4g}u", "l": f"{self.l:.4g}u", "ng": self.ng}
        self.cell = layout.create_cell(self.kind, "SG13_dev", params)
        if self.cell is None:
            raise LayoutError(f"{self.device}: the kit has no PCell {self.kind}")
        activ = layout.layer(*LAYERS["Activ"])
        boxes = [shape.dbbox() for shape in self.cell.shapes(activ).each()]
        self.activ = max(boxes, key=lambda box: box.area())
        metal = layout.layer(*LAYERS["Metal1"])
        self.columns = sorted((shape.dbbox() for shape in self.cell.shapes(metal).each()),
                              key=lambda box: box.left)
        poly = layout.layer(*LAYERS["GatPoly"])
        self.polys = sorted((shape.dbbox() for shape in self.cell.shapes(poly).each()),
                            key=lambda box: box.left)
        if len(self.columns) != self.ng + 1 or len(self.polys) != self.ng:
            raise LayoutError(f"{self.device}: the {self.kind} PCell drew {len(self.columns)} columns "
                              f"and {len(self.polys)} gates for ng={self.ng}")
        implant = layout.layer(*LAYERS["pSD"])
        self.implant = pya.DBox()
        for shape in self.cell.shapes(implant).each():
            self.implant += shape.dbbox()
        self.overhang = self.activ.bottom - min(box.bottom for box in self.polys)

        # check room for a gate stub
        half_pitch = (self.columns[1].center().x - self.columns[0].center().x) / 2
        if half_pitch < PAD / 2 + CONT / 2 + METAL_SPACE:
            raise LayoutError(f"{self.device}: l={self.l:g} um leaves no room for a gate stub between "
                              f"the contact columns")

    @property
    def width(self):
        return self.activ.width()

    @property
    def height(self):
        return self.activ.height()

    def column_nets(self):
        return [self.nets["S"] if index % 2 == 0 else self.nets["D"] for index in range(len(self.columns))]

    def gate_x(self):
        return self.polys[len(self.polys) // 2].center().x


class Row:
    """Units side by side on one base. An indented row starts right of a region in the corner."""

    def __init__(self, units, indent=False):
        if not units:
            raise LayoutError("a row holds no device")
        self.units = units
        self.indent = indent
        self.line, self.side, self.fixed = self, None, {}


class Region:
    """Rows inside one guard ring: ptap on VSS or ntap in an n-well."""

    def __init__(self, name, tap, net, rows):
        self.name, self.tap, self.net, self.rows = name, tap, net, rows

    @property
    def enclosure(self):
        return WELL_ENCLOSURE if self.tap == "ntap" else 0.0


def region_gap(upper, lower):
    """Ring to ring: the n-wells beyond their rings, and the space between well and well or tie."""
    if upper.tap == "ntap" and lower.tap == "ntap":
        space = 0.0 if upper.net == lower.net else WELL_SPACE
    else:
        space = TIE_SPACE
    return upper.enclosure + space + lower.enclosure


def priority(nets, moving):
    """Moving nets kept apart by steady ones where there are enough."""
    busy = [net for net in nets if net in moving]
    steady = [net for net in nets if net not in moving]
    order = []
    while busy or steady:
        if busy:
            order.append(busy.pop(0))
        if steady:
            order.append(steady.pop(0))
    return order


def match(nets, allowed, slots):
    """One slot a net from its allowed slots, lowest first, or None."""
    owner = {}

    def seat(net, seen):
        for slot in slots:
            if slot in seen or not allowed(net, slot):
                continue
            seen.add(slot)
            if slot not in owner or seat(owner[slot], seen):
                owner[slot] = net
                return True
        return False

    for net in nets:
        if not seat(net, set()):
            return None
    return {net: slot for slot, net in owner.items()}


def pack(units, width):
    """Units in rows no wider than width, each in the first row with room for it."""
    rows = []
    for unit in units:
        fit(rows, unit, width)
    return rows


def fit(rows, unit, width, first=0):
    """Add unit to the first row from index first on with room for it, or start a row."""
    for row in rows[first:] + rows[:first]:
        if row_width(row + [unit]) <= width + 1e-6:
            row.append(unit)
            return
    rows.append([unit])


def row_width(units):
    return sum(unit.width for unit in units) + UNIT_GAP * (len(units) - 1)


class Block:
    def __init__(self, name, supplies, moving=()):
        self.moving = set(moving)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.supplies = supplies
        self.vias = {}
        self.trunks = {}
        self.labels = []

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def via(self, name, x, y):
        below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[name]
        half = VIA / 2
        self.box(name, x - half, y - half, x + half, y + half)
        for metal in (below, above):
            self.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def text(self, layer, string, x, y, datatype=LABEL_DATATYPE):
        self.top.shapes(self.layer(layer, datatype)).insert(pya.DText(string, snap(x), snap(y)))

    # build the PCells, then stack the regions and their rows, both listed from the top down
    def place(self, regions, corner=None):
        """Stack the regions. corner, if given, sits at the bottom left beside the indented rows of the lowest."""
        for region in regions + ([corner] if corner else []):
            for row in region.rows:
                for unit in row.units:
                    if unit.nets["B"] != region.net:
                        raise LayoutError(f"{unit.device}: body on {unit.nets['B']}, its region is tied to {region.net}")
                    unit.build(self.layout)
        self.regions = regions + ([corner] if corner else [])
        self.crossing, self.split = set(), None
        indent = clear = None
        if corner is not None:
            host = regions[-1]
            indented = [row for row in host.rows if row.indent]
            if len(corner.rows) != 1 or indented != host.rows[-1:]:
                raise LayoutError(f"the corner region {corner.name} needs one row, beside the one indented row "
                                  f"at the bottom of {host.name}")
            self.place_region(corner, 0.0)
            gap = region_gap(corner, host)
            indent = corner.box.right + gap
            clear = corner.box.top + gap
            self.split = (corner.box.right + indent) / 2

            # Put the corner row and the notch row on one track grid. A net used on both sides then
            # runs straight across the gap on one track.
            beside, notch = corner.rows[0], indented[0]
            beside.line, beside.side, notch.side = notch, "left", "right"
            self.crossing = set(beside.slots) & {net for unit in notch.units
                                                 for net in unit.column_nets() + [unit.nets["G"]]}
            notch.fixed = {net: beside.slots[net] for net in self.crossing}
        elif any(row.indent for region in regions for row in region.rows):
            raise LayoutError("indented rows with no region in the corner")
        cursor = 0.0
        below = None
        for region in reversed(regions):
            if below is not None:
                cursor += region_gap(region, below)
            self.place_region(region, cursor, indent, clear)
            if indent is not None and abs(corner.rows[0].base - region.rows[-1].base) > 1e-6:
                raise LayoutError(f"the row beside {corner.name} does not share its base")
            cursor = region.box.top
            indent = clear = None
            below = region

    def place_region(self, region, bottom, indent=None, clear=None):
        inner = RING_WIDTH + RING_MARGIN
        base = bottom + inner
        top = None
        for row in reversed(region.rows):
            self.assign_tracks(row, row.fixed)
            if top is not None:
                overhang = max(unit.overhang for unit in row.units)
                base = max(top + STRAP_METAL[1] + METAL_SPACE,
                           top + STRAP_TOP + POLY_SPACE + overhang - row.lift)
                if clear is not None and not row.indent:
                    base = max(base, clear + inner)
            left = indent + inner if row.indent else inner
            top = self.place_row(row, base, left)
            row.left = left
        right = max(row.right for row in region.rows) + RING_MARGIN

        # trace the ring around the rows
        dbu = self.layout.dbu
        space = pya.Region()
        ceiling = region.rows[0].top + STRAP_TOP + RING_MARGIN
        for row in region.rows:
            row.ring_x = snap(row.left - RING_MARGIN - RING_WIDTH / 2)
            space.insert(pya.DBox(row.left - RING_MARGIN, row.base - RING_MARGIN, right, ceiling).to_itype(dbu))
            ceiling = row.base - RING_MARGIN
        space.merge()
        region.inside = space
        region.outside = space.sized(round(RING_WIDTH / dbu))
        region.box = region.outside.bbox().to_dtype(dbu)

    def assign_tracks(self, row, fixed=None):
        """One track a net over the row, as little above the row's base as the units allow.

        Heights are taken from the base, with the units standing on it after the lift. A column
        reaches a track below its top. A gate reaches one below its unit's top down over a finger,
        or one above its strap if a taller unit in the row carries the track. fixed holds the slots
        of nets that continue from a row beside this one, and no other net may take those.
        """
        fixed = fixed or {}
        tallest = max(unit.height for unit in row.units)
        below, above = {}, {}
        for unit in row.units:
            for net in unit.column_nets():
                below[net] = min(below.get(net, unit.height), unit.height)
            gate = unit.nets["G"]
            below.setdefault(gate, tallest)
            above.setdefault(gate, [])
            above[gate].append(unit.height)
        columns = {net for unit in row.units for net in unit.column_nets()}
        nets = []
        for height in sorted(set(below.values())):
            nets += priority([net for net in below if below[net] == height], self.moving)

        def allowed(lift):
            def check(net, slot):
                if net in fixed and slot != fixed[net] or net not in fixed and slot in fixed.values():
                    return False
                y = PAD / 2 + slot * TRACK_PITCH
                if y > lift + tallest - PAD / 2:
                    return False
                if net in columns and y > lift + below[net] - PAD / 2:
                    return False
                for height in above.get(net, []):
                    if lift + height - PAD / 2 < y < lift + height + GATE_RISE:
                        return False
                return True
            return check

        heights = {unit.height for unit in row.units}
        lifts = sorted({0.0} | {snap(PAD + slot * TRACK_PITCH - height) for height in heights
                                for slot in range(len(nets) + max(fixed.values(), default=0) + 1)
                                if PAD + slot * TRACK_PITCH - height > 0})
        for lift in lifts:
            slots = range(int((lift + tallest - PAD) / TRACK_PITCH + 1e-6) + 1)
            check = allowed(lift)
            if match(nets, check, slots) is None:
                continue

            # seat nets lowest first
            row.lift, row.slots = lift, {}
            for net in nets:
                for slot in slots:
                    if slot in row.slots.values() or not check(net, slot):
                        continue
                    rest = [other for other in nets if other not in row.slots and other != net]
                    free = [other for other in slots if other not in row.slots.values() and other != slot]
                    if match(rest, check, free) is not None:
                        row.slots[net] = slot
                        break
            return
        raise LayoutError(f"no track order fits the row of {', '.join(unit.tag for unit in row.units)}")

    def place_row(self, row, base, left):
        row.base = snap(base)
        row.bottom = snap(base + row.lift)
        row.tracks = {net: snap(row.base + PAD / 2 + slot * TRACK_PITCH) for net, slot in row.slots.items()}
        x = left
        for unit in row.units:
            unit.x, unit.y = snap(x), row.bottom
            x += unit.width + UNIT_GAP
        row.right = x - UNIT_GAP
        row.top = row.bottom + max(unit.height for unit in row.units)
        return row.top

    # draw the devices, their straps, and the stubs down to the tracks
    def draw_units(self):
        for region in self.regions:
            for row in region.rows:
                for unit in row.units:
                    self.draw_unit(region, row, unit)
            if region.tap == "ntap":
                self.draw_implant(region)
        self.join_pads()

    def draw_unit(self, region, row, unit):
        self.top.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(pya.DVector(unit.x, unit.y))))
        self.text("TEXT", unit.tag, unit.x + unit.width / 2, unit.y + unit.height / 2, datatype=0)
        for column, net in zip(unit.columns, unit.column_nets()):
            centre = unit.x + column.center().x
            track = row.tracks[net]
            self.box("Metal1", centre - CONT / 2, min(track - PAD / 2, unit.y + column.bottom),
                     centre + CONT / 2, unit.y + column.top)
            self.claim(region, row, net, centre, track)
        top = unit.y + unit.height
        left = unit.x + unit.polys[0].left
        right = unit.x + unit.polys[-1].right
        self.box("GatPoly", left, top + STRAP_BOTTOM, right, top + STRAP_TOP)
        contacts = []
        for poly in unit.polys:
            count = max(1, min(4, int((poly.width() - 0.14 + 0.2) / CONT_PITCH)))
            start = unit.x + poly.center().x - (count - 1) * CONT_PITCH / 2
            contacts += [start + index * CONT_PITCH for index in range(count)]
        for x in contacts:
            self.box("Cont", x - CONT / 2, top + CONTACT_ROW[0], x + CONT / 2, top + CONTACT_ROW[1])
        # Run the strap metal over the whole poly to keep a lone strap above the Metal1 area rule (M1.d).
        self.box("Metal1", min(contacts[0] - CONT / 2 - 0.05, left), top + STRAP_METAL[0],
                 max(contacts[-1] + CONT / 2 + 0.05, right), top + STRAP_METAL[1])

        # route the gate to its track
        stub = snap(unit.x + unit.gate_x())
        track = row.tracks[unit.nets["G"]]
        if track < top:
            self.box("Metal1", stub - CONT / 2, track - PAD / 2, stub + CONT / 2, top + STRAP_METAL[0] + CONT)
        else:
            # Draw the rising stub as wide as its pad to leave no Metal1 notch under the strap.
            self.box("Metal1", stub - PAD / 2, top + STRAP_METAL[0], stub + PAD / 2, track + PAD / 2)
        self.claim(region, row, unit.nets["G"], stub, track)

    def claim(self, region, row, net, x, y):
        self.via("Via1", x, y)
        owner = row.line if net in self.crossing else row
        self.vias.setdefault((id(row.line), net), (region, owner, net, []))[3].append(x)

    def join_pads(self):
        """Bridge two pads of one net on one track where they would stand closer than the metal space."""
        for _, row, net, xs in self.vias.values():
            ordered = sorted(xs)
            for left, right in zip(ordered, ordered[1:]):
                if 0 < right - left < PAD + METAL_SPACE:
                    y = row.tracks[net]
                    self.box("Metal1", left, y - PAD / 2, right, y + PAD / 2)

    def draw_implant(self, region):
        """One pSD box over the PMOS units of a region, so that no slot of implant is left between rows."""
        cover = pya.DBox()
        for row in region.rows:
            for unit in row.units:
                if not unit.implant.empty():
                    cover += unit.implant.moved(unit.x, unit.y)
        if not cover.empty():
            self.box("pSD", cover.left, cover.bottom, cover.right, cover.top)

    # draw the tracks and the trunks
    def draw_routing(self, ports):
        rows_of = {}
        for region, row, net, xs in self.vias.values():
            rows_of.setdefault(net, []).append((region, row))
        trunk_nets = {net for net in ports if net not in self.supplies}
        for net, places in rows_of.items():
            if net in self.supplies:
                if any(region.net != net for region, _ in places):
                    trunk_nets.add(net)
            elif len(places) > 1:
                trunk_nets.add(net)
        for net in trunk_nets:
            if net not in rows_of:
                raise LayoutError(f"port {net} connects to no device")
        self.place_trunks(trunk_nets)

        for region, row, net, xs in self.vias.values():
            y = row.tracks[net]
            left, right = min(xs), max(xs)
            if net == region.net:
                left = row.ring_x
                self.via("Via1", row.ring_x, y)
            if net in self.trunks:
                trunk = self.trunks[net]
                left, right = min(left, trunk), max(right, trunk)
                self.via("Via2", trunk, y)
            # keep a short track above the Metal2 area rule (M2.d)
            if right - left < MIN_TRACK:
                right = left + MIN_TRACK
            self.box("Metal2", left - PAD / 2, y - PAD / 2, right + PAD / 2, y + PAD / 2)

        for net, x in self.trunks.items():
            ys = [row.tracks[net] for _, row in rows_of[net]]
            low, high = min(ys), max(ys)
            high = max(high, low + MIN_TRUNK)
            trunk = pya.DBox(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
            self.box("Metal3", trunk.left, trunk.bottom, trunk.right, trunk.top)
            if net in ports:
                self.label("Metal3", net, trunk)

    def place_trunks(self, nets):
        """Each trunk near the middle of its vias, pushed apart to the trunk pitch within the rings.

        Beside the corner region a track of a net that does not cross the gap stays on its own side
        of the gap's middle, because the other side may use the same height.
        """
        low = RING_WIDTH + PAD / 2
        high = max(region.box.right for region in self.regions) - RING_WIDTH - PAD / 2
        bounds, wanted = {}, {}
        for net in nets:
            xs, left, right = [], low, high
            for region, row, name, found in self.vias.values():
                if name != net:
                    continue
                xs += found
                if row.side == "left" and net not in self.crossing:
                    right = min(right, self.split - (METAL_SPACE + PAD) / 2)
                if row.side == "right" and net not in self.crossing:
                    left = max(left, self.split + (METAL_SPACE + PAD) / 2)
            if left > right:
                raise LayoutError(f"no room for the trunk of {net}")
            bounds[net] = (left, right)
            wanted[net] = min(max(statistics.median(xs), left), right)
        order = sorted(nets, key=lambda net: (wanted[net], net))

        # Keep two moving trunks a pitch further apart to cut their coupling.
        def pitch(index):
            pair = {order[index - 1], order[index]}
            return 2 * TRUNK_PITCH if pair <= self.moving else TRUNK_PITCH

        xs = []
        for index, net in enumerate(order):
            xs.append(max(wanted[net], xs[-1] + pitch(index)) if xs else wanted[net])
        for index in reversed(range(len(xs))):
            limit = bounds[order[index]][1] if index == len(xs) - 1 else xs[index + 1] - pitch(index + 1)
            xs[index] = min(xs[index], limit, bounds[order[index]][1])
        for index, (net, x) in enumerate(zip(order, xs)):
            inside = bounds[net][0] - 1e-6 <= x <= bounds[net][1] + 1e-6
            if not inside or index and x - xs[index - 1] < TRUNK_PITCH - 1e-6:
                raise LayoutError(f"{len(order)} trunks do not fit across the block")
        self.trunks = {net: snap(x) for net, x in zip(order, xs)}

    def label(self, metal, net, box):
        self.top.shapes(self.layer(metal, PIN_DATATYPE)).insert(box)
        centre = box.center()
        self.text(metal, net, centre.x, centre.y)
        self.labels.append((metal, net))

    def draw_rings(self):
        dbu = self.layout.dbu
        for region in self.regions:
            ring = region.outside - region.inside
            for name in ("Activ", "Metal1"):
                self.top.shapes(self.layer(name)).insert(ring)
            if region.tap == "ptap":
                self.top.shapes(self.layer("pSD")).insert(ring.sized(round(PTAP_IMPLANT / dbu)))
            else:
                self.top.shapes(self.layer("NWell")).insert(region.outside.sized(round(WELL_ENCLOSURE / dbu)))
            self.ring_contacts(region.inside.sized(round(RING_WIDTH / 2 / dbu)))
            top_row = region.rows[0]
            self.label("Metal1", region.net, pya.DBox(top_row.ring_x - RING_WIDTH / 2, top_row.base,
                                                      top_row.ring_x + RING_WIDTH / 2, top_row.top))

    def ring_contacts(self, middle):
        """A line of contacts along each side of the ring, kept clear of its corners."""
        dbu = self.layout.dbu
        for polygon in middle.each():
            for edge in polygon.each_edge():
                edge = edge.to_dtype(dbu)
                length = edge.length()
                if length < 0.8 + CONT:
                    continue
                count = int((length - 0.8 - CONT) / CONT_PITCH) + 1
                first = (length - (count - 1) * CONT_PITCH) / 2
                dx, dy = (edge.p2.x - edge.p1.x) / length, (edge.p2.y - edge.p1.y) / length
                for index in range(count):
                    along = first + index * CONT_PITCH
                    x, y = edge.p1.x + dx * along, edge.p1.y + dy * along
                    self.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    def finish(self):
        """Thick oxide over the wells and the ptap rings, which sets the bounding box."""
        cover = pya.DBox()
        for region in self.regions:
            reach = max(region.enclosure, OXIDE_ENCLOSURE)
            cover += region.box.enlarged(reach, reach)
        self.box("ThickGateOx", cover.left, cover.bottom, cover.right, cover.top)
        self.outline = self.top.dbbox()
