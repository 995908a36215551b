# Rows, channels and trunks on SG13_dev PCells
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "TEXT": (63, 0),
}
LABEL_DATATYPE = 25
PIN_DATATYPE = 2

VIA = 0.19
PAD = 0.29
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.8
TRUNK_SPREAD = 1.5
MIN_TRACK = 0.3
CONT = 0.16
CONT_PITCH = 0.36
UNIT_GAP = 1.0
CHANNEL_GAP = 0.4
ROW_GAP = 0.6
RING_WIDTH = 0.5
RING_MARGIN = 1.0
WELL_BEYOND_RING = 1.12
STRAP_BOTTOM = 0.18
STRAP_TOP = 0.62
STRAP_METAL = (0.25, 0.51)
CONTACT_ROW = (0.30, 0.46)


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

    @property
    def width(self):
        return self.activ.width()

    @property
    def height(self):
        return self.activ.height()

    def column_nets(self):
        return [self.nets["S"] if index % 2 == 0 else self.nets["D"] for index in range(len(self.columns))]


class Row:
    def __init__(self, units):
        self.units = units
        self.gate_nets = list(dict.fromkeys(unit.nets["G"] for unit in units))


class Region:
    """Rows inside one guard ring: ptap on VSS or ntap in an n-well."""

    def __init__(self, name, tap, net, rows):
        self.name, self.tap, self.net, self.rows = name, tap, net, rows


def interleave(nets, moving):
    """Track order with the moving nets kept apart by steady ones where there are enough."""
    busy = [net for net in nets if net in moving]
    steady = [net for net in nets if net not in moving]
    order = []
    while busy or steady:
        if busy:
            order.append(busy.pop(0))
        if steady:
            order.append(steady.pop(0))
    return order


class Block:
    def __init__(self, name, supplies, moving=()):
        self.moving = set(moving)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.supplies = supplies
        self.tracks = {}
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

    # place the regions and their rows, listed from the top down
    def place(self, regions, region_gaps):
        for region in regions:
            for row in region.rows:
                for unit in row.units:
                    if unit.nets["B"] != region.net:
                        raise LayoutError(f"{unit.device}: body on {unit.nets['B']}, its region is tied to {region.net}")
                    unit.build(self.layout)
        self.regions = regions
        cursor = 0.0
        for index, region in enumerate(reversed(regions)):
            if index:
                cursor += region_gaps[-index]
            ring_bottom = cursor
            cursor += RING_WIDTH + RING_MARGIN
            right = 0.0
            for row in reversed(region.rows):
                cursor, row_right = self.place_row(row, cursor)
                right = max(right, row_right)
            cursor += RING_MARGIN - ROW_GAP
            region.ring = pya.DBox(0, ring_bottom, snap(right + RING_MARGIN + RING_WIDTH), snap(cursor + RING_WIDTH))
            cursor += RING_WIDTH
        self.height = cursor
        self.ring_right = max(region.ring.right for region in regions)

    def place_row(self, row, cursor):
        row.drain_nets = []
        for unit in row.units:
            for net in unit.column_nets():
                if net not in row.drain_nets:
                    row.drain_nets.append(net)
        row.drain_tracks = {net: snap(cursor + PAD / 2 + index * TRACK_PITCH)
                            for index, net in enumerate(interleave(row.drain_nets, self.moving))}
        cursor += (len(row.drain_nets) - 1) * TRACK_PITCH + PAD + CHANNEL_GAP
        row.bottom = snap(cursor)
        x = RING_WIDTH + RING_MARGIN
        for unit in row.units:
            unit.x, unit.y = snap(x), row.bottom
            x += unit.width + UNIT_GAP
        tallest = max(unit.height for unit in row.units)
        cursor = row.bottom + tallest + STRAP_TOP + CHANNEL_GAP
        row.gate_tracks = {net: snap(cursor + PAD / 2 + index * TRACK_PITCH)
                           for index, net in enumerate(interleave(row.gate_nets, self.moving))}
        cursor += (len(row.gate_nets) - 1) * TRACK_PITCH + PAD + ROW_GAP
        return snap(cursor), x - UNIT_GAP

    # draw the devices, their straps and the stubs down and up to the tracks
    def draw_units(self):
        for region in self.regions:
            for row in region.rows:
                for unit in row.units:
                    self.draw_unit(region, row, unit)

    def draw_unit(self, region, row, unit):
        self.top.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(pya.DVector(unit.x, unit.y))))
        self.text("TEXT", unit.tag, unit.x + unit.width / 2, unit.y + unit.height / 2, datatype=0)
        for column, net in zip(unit.columns, unit.column_nets()):
            centre = unit.x + column.center().x
            track = row.drain_tracks[net]
            self.box("Metal1", centre - CONT / 2, track - PAD / 2, centre + CONT / 2, unit.y + column.top)
            self.via("Via1", centre, track)
            self.claim(region, net, track, centre)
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
        self.box("Metal1", contacts[0] - CONT / 2 - 0.05, top + STRAP_METAL[0],
                 contacts[-1] + CONT / 2 + 0.05, top + STRAP_METAL[1])
        stub = snap((contacts[0] + contacts[-1]) / 2)
        track = row.gate_tracks[unit.nets["G"]]
        self.box("Metal1", stub - PAD / 2, top + STRAP_METAL[0], stub + PAD / 2, track + PAD / 2)
        self.via("Via1", stub, track)
        self.claim(region, unit.nets["G"], track, stub)

    def claim(self, region, net, y, x):
        self.tracks.setdefault((region.name, net, y), []).append(x)

    # draw the tracks and the trunks
    def draw_routing(self, ports, trunk_order=()):
        trunk_nets = set(ports) - set(self.supplies)
        regions = {region.name: region for region in self.regions}
        seen = {}
        for (region_name, net, y) in self.tracks:
            region = regions[region_name]
            if net in self.supplies and net != region.net:
                trunk_nets.add(net)
            if net not in self.supplies:
                seen.setdefault(net, set()).add(y)
        trunk_nets |= {net for net, ys in seen.items() if len(ys) > 1}
        order = [net for net in trunk_order if net in trunk_nets]
        order += sorted(trunk_nets - set(order))
        # spread the trunks over the devices, since Metal3 crosses nothing but tracks
        x0 = RING_WIDTH + RING_MARGIN + PAD / 2
        room = self.ring_right - RING_WIDTH - RING_MARGIN - PAD / 2 - x0
        pitch = max(TRUNK_PITCH, min(TRUNK_SPREAD, room / max(1, len(order) - 1)))
        self.trunks = {net: snap(x0 + index * pitch) for index, net in enumerate(order)}
        spans = {}
        for (region_name, net, y), xs in self.tracks.items():
            region = regions[region_name]
            left, right = min(xs), max(xs)
            if net == region.net:
                ring_x = region.ring.left + RING_WIDTH / 2
                left = ring_x
                self.via("Via1", ring_x, y)
            if net in self.trunks:
                trunk = self.trunks[net]
                left, right = min(left, trunk), max(right, trunk)
                self.via("Via2", trunk, y)
                spans.setdefault(net, []).append(y)
            # keep a short track above the Metal2 area rule (M2.d)
            if right - left < MIN_TRACK:
                right = left + MIN_TRACK
            self.box("Metal2", left - PAD / 2, y - PAD / 2, right + PAD / 2, y + PAD / 2)
        for net, x in self.trunks.items():
            if net not in spans:
                raise LayoutError(f"port {net} connects to no device")
            low, high = min(spans[net]), max(spans[net])
            high = max(high, low + 1.0)
            self.box("Metal3", x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
            if net in ports:
                self.label("Metal3", net, pya.DBox(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2))
        self.width = max(self.ring_right, max(self.trunks.values(), default=0) + PAD / 2)

    def label(self, metal, net, box):
        self.top.shapes(self.layer(metal, PIN_DATATYPE)).insert(box)
        centre = box.center()
        self.text(metal, net, centre.x, centre.y)
        self.labels.append((metal, net))

    def draw_rings(self):
        for region in self.regions:
            outer = region.ring
            inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
            ring = pya.Region(outer.to_itype(self.layout.dbu)) - pya.Region(inner.to_itype(self.layout.dbu))
            for name in ("Activ", "Metal1"):
                self.top.shapes(self.layer(name)).insert(ring)
            if region.tap == "ptap":
                self.top.shapes(self.layer("pSD")).insert(ring.sized(100))
            else:
                self.box("NWell", *self.grown(outer, WELL_BEYOND_RING))
            self.ring_contacts(outer)
            self.label("Metal1", region.net, pya.DBox(outer.left, inner.bottom, inner.left, inner.top))

    def grown(self, box, amount):
        return box.left - amount, box.bottom - amount, box.right + amount, box.top + amount

    def ring_contacts(self, outer):
        middle = outer.enlarged(-RING_WIDTH / 2, -RING_WIDTH / 2)
        for y in (middle.bottom, middle.top):
            self.contact_line(middle.left + 0.4, middle.right - 0.4, y, horizontal=True)
        for x in (middle.left, middle.right):
            self.contact_line(middle.bottom + 0.4, middle.top - 0.4, x, horizontal=False)

    def contact_line(self, start, end, at, horizontal):
        count = int((end - start - CONT) / CONT_PITCH) + 1
        first = start + (end - start - CONT - (count - 1) * CONT_PITCH) / 2 + CONT / 2
        for index in range(count):
            along = first + index * CONT_PITCH
            x, y = (along, at) if horizontal else (at, along)
            self.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    def finish(self):
        self.box("ThickGateOx", -WELL_BEYOND_RING, -WELL_BEYOND_RING, self.width + WELL_BEYOND_RING,
                 self.height + WELL_BEYOND_RING)
