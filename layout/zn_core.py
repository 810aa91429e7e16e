# zn_core layout
import math
import os
import sys

import klayout.db as db

# drawn devices in um: width, length, fingers
# Copies that share every terminal are drawn as the fingers of one device (XHP for XHP1 to XHP4, XFS, XHN,
# XFK), and no finger is wider than 8 um; LVS merges parallel devices.
SIZE = {
    "XMN1": (2.4, 2.8, 1), "XKN": (3, 1, 1), "XAC": (32, 2, 4), "XMA1": (16, 8, 2), "XMA2": (16, 8, 2),
    "XMD": (8, 2, 2), "XMS": (32, 4, 4), "XMP1": (3.75, 1, 1), "XKP": (2.5, 1, 1),
    "XMN2": (2.7, 1.5, 1), "XMP2": (8, 1, 2),
    "XCP": (21, 0.5, 3), "XHP": (16, 2, 2), "XHPC": (28, 1, 4), "XFP": (48, 0.5, 6), "XFS": (32, 2, 4),
    "XCN": (10, 1, 2), "XHN": (16, 2, 2), "XHNC": (24, 0.5, 3), "XFN": (64, 0.5, 8), "XFK": (48, 2, 6),
    "XBP": (1, 7, 1), "XBPS": (4, 2, 1), "XBN": (1, 3, 1), "XBI": (0.5, 16, 1), "XBNS": (1, 7, 1),
    "XBA": (5, 0.5, 1), "XBB": (40, 1, 4), "XBAS": (8, 2, 1), "XVK": (16, 2, 2), "XVC1": (16, 8, 2),
    "XVC2": (16, 4, 2),
    "unit_p": (0.8, 3.2, 1), "unit_n": (1.5, 4.5, 1),
    "XSP0": (0.5, 0.5, 1), "XSP1": (0.5, 0.5, 1), "XSP2": (1, 0.5, 1), "XSP3": (2, 0.5, 1), "XSP4": (4, 0.5, 1),
    "XSN0": (0.5, 0.5, 1), "XSN1": (0.5, 0.5, 1), "XSN2": (1, 0.5, 1), "XSN3": (2, 0.5, 1), "XSN4": (4, 0.5, 1),
    "XCP0": (5, 0.5, 1), "XCP1": (10, 0.5, 2), "XCP2": (20, 0.5, 4), "XCP3": (40, 0.5, 8), "XCP4": (80, 0.5, 16),
    "XCN0": (5, 0.5, 1), "XCN1": (10, 0.5, 2), "XCN2": (20, 0.5, 4), "XCN3": (40, 0.5, 8), "XCN4": (80, 0.5, 16),
    "XCHP": (14, 14), "XCHN": (18, 18),
}
for bit in range(5):
    SIZE[f"XTP{bit}"] = SIZE[f"XTN{bit}"] = (0.5, 0.5, 1)
for clamp in range(1, 12):
    SIZE[f"XZ{clamp}"] = (0.5, 0.5, 1)

# bit resistors, rhigh 0.5 um wide: length in um
RESISTOR = {
    "XRG0": 18.66, "XRG1": 13.25, "XRG2": 8.49, "XRG3": 4.72, "XRG4": 2.3,
    "XRH0": 14.58, "XRH1": 9.49, "XRH2": 5.73, "XRH3": 3.11, "XRH4": 1.52,
}
SEGMENT_MAX = 19.0   # longest straight segment
LEFT_RESISTORS = (1, 3)   # drawn mirrored, left of the clamps; the others stand right of them
SEGMENT_PITCH = "1.5u"

# terminals: drain gate source bulk, or a resistor's foot and head
NETS = {
    "XMN1": "KN Y A A", "XKN": "PIN B KN VSS", "XAC": "A VCN AS VSS",
    "XMA1": "AS NRX VSS VSS", "XMA2": "AS NRX VSS VSS",
    "XMD": "PIN PIN VDD VDD", "XMS": "B PVC VDD VDD", "XMP1": "KP Y B B", "XKP": "VSS A KP KP",
    "XMN2": "FP B X X", "XMP2": "FN A X X",
    "XCP": "HP VCP FP VDD", "XHP": "HPS NRX VSS VSS", "XHPC": "HP VCN HPS VSS", "XFP": "VSS HP GP GP",
    "XFS": "GP PIN VDD VDD",
    "XCN": "HN VCA FN VSS", "XHN": "HNS PIN VDD VDD", "XHNC": "HN VCP HNS VDD", "XFN": "VDD HN GN GN", "XFK": "GN NRX VSS VSS",
    "XBP": "VCP VCP VDD VDD", "XBPS": "VCP NRX VSS VSS", "XBN": "VCN VCN VSS VSS", "XBI": "VCN PD VDD VDD", "XBNS": "VCN VCP VDD VDD",
    "XBA": "VCA VCA VM VSS", "XBB": "VM VM VSS VSS", "XBAS": "VCA PVC VDD VDD", "XVK": "PVC VCN VK VSS", "XVC1": "VK NRX VSS VSS", "XVC2": "PVC PVC VDD VDD",
    "XZ1": "PIN PDB VDD VDD", "XZ10": "PVC PDB VDD VDD", "XZ2": "A PDB VDD VDD", "XZ3": "HP PDB VDD VDD",
    "XZ4": "GP PDB VDD VDD", "XZ5": "VCP PDB VDD VDD",
    "XZ6": "B PD VSS VSS", "XZ7": "HN PD VSS VSS", "XZ8": "GN PD VSS VSS", "XZ9": "VCN PD VSS VSS",
    "XZ11": "VCA PD VSS VSS",
    "dummy_p": "VDD VDD VDD VDD", "dummy_n": "VSS VSS VSS VSS",
    "XCHP": "HP VDD", "XCHN": "HN VSS",
}
for bit in range(5):
    NETS[f"XSP{bit}"] = f"SP{bit} ONB{bit} GP VDD"
    NETS[f"XTP{bit}"] = f"GP{bit} ON{bit} VDD VDD"
    NETS[f"XRG{bit}"] = f"GP{bit} SP{bit}"
    NETS[f"XSN{bit}"] = f"SN{bit} ON{bit} GN VSS"
    NETS[f"XTN{bit}"] = f"GN{bit} ONB{bit} VSS VSS"
    NETS[f"XRH{bit}"] = f"GN{bit} SN{bit}"
    NETS[f"XCP{bit}"] = f"OUT VCP UP{bit} VDD"
    NETS[f"XCN{bit}"] = f"OUT VCA UN{bit} VSS"

BIT_LINES = {f"{line}{bit}" for line in ("GP", "GN") for bit in range(5)}

PMOS = {"XBI", "XMD", "XMS", "XMP1", "XKP", "XMP2", "XFP", "XFS", "XHN", "XHNC", "XBP", "XBNS", "XBAS", "XVC2",
        "XZ1", "XZ10", "XZ2", "XZ3", "XZ4", "XZ5"}

PORTS = ["VDD", "VSS", "Y", "X", "NRX", "OUT", "PD", "PDB", "ON4", "ON3", "ON2", "ON1", "ON0",
         "ONB4", "ONB3", "ONB2", "ONB1", "ONB0", "GP", "GN", "A", "B", "KP"]

# common-centroid plan of each array: R the reference, 0 to 4 the bit; the last row is the first reversed
# The reference and bits 0 to 3 share the middle columns, so that the gate lines behind the bit resistors
# stay short; bit 4, which only the all-pass codes use, takes the outer columns.
CENTROID = ["4443R32R3R444", "44R3210123R44"]
TAPS_BEFORE = (4, 9)

# trunks nearest the rows, to keep the array path's lines short
NEAR_TRUNKS = (["GN", "GP", "FN", "FP"] + [f"{line}{bit}" for bit in (3, 2, 1, 0, 4) for line in ("GN", "GP")]
               + ["X", "A", "B", "HP", "HN"])

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0), (44, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0)]

# spacing in nm
GAP = 700            # Activ to Activ inside a segment
# Activ to Activ between segments of different wells, or to the outer edge of an isolation ring
SEGMENT_GAP = {
    ("nwell", "sub"): 1600,   # NWell over P+ 0.62 and to N+ 0.62 (NW.c1, NW.d1)
    ("nwell", "nwell"): 3100, # NWell of another net 1.8 (NW.b1)
    ("iso", "sub"): 1200,     # nBuLay to N+ 1.0 (NBL.e)
    ("iso", "nwell"): 2900,   # nBuLay to NWell of another net 2.2 (NBL.d)
    ("iso", "iso"): 3200,     # nBuLay of another net 3.2 (NBL.c)
}
TRACK = 800          # routing track pitch, wide to keep coupling between lines down
QUIET_TRACK = 1600   # track pitch beside a bit gate line, whose every femtofarad adds delay behind its resistor
PAD = 290            # via landing: 0.19 um via with 0.05 um all round
TRUNK = 1000         # Metal3 trunk pitch
ROW_CLEAR = 2600     # least space between the wells and diffusions of two rows
RING = 1640          # n-well ring of an isolated p-well, its tie enclosed by 0.62 um (NW.e1)
RING_CLEAR = 650     # ring to the island's NMOS (NW.d1)
TAP_CLEAR = 650      # ring to the island's P+ tap (NW.f1)
ISLAND_GAP = 400     # the island's tap to its NMOS, pSD kept 0.4 um from the gate (pSD.j1)
ISLAND_TAP = 500     # an island's tap, no taller than its smallest device


def um(value):
    return int(round(value * 1000))


def size_of(name):
    if name in SIZE:
        return SIZE[name]
    if name.startswith(("XRP", "XP", "dummy_p")):
        return SIZE["unit_p"]
    return SIZE["unit_n"]


def is_pmos(name):
    return name in PMOS or name.startswith(("XRP", "XP", "XSP", "XTP", "XCP", "dummy_p"))


def quiet(first, second):
    """A bit gate line beside anything but its own reference gate line, which carries the same signal."""
    pair = {first, second}
    return bool(pair & BIT_LINES) and not pair & {"GP", "GN"}


def offsets(nets):
    """Distance of each track of a channel from its first, and the channel's depth."""
    place, at = [], 0
    for index, net in enumerate(nets):
        if index:
            at += QUIET_TRACK if quiet(net, nets[index - 1]) else TRACK
        place.append(at)
    return place, at + TRACK if nets else 0


def segments(name):
    """Odd count of equal straight segments, so that the resistor has one end at its foot and one at its head."""
    count = 2 * math.ceil((RESISTOR[name] / SEGMENT_MAX - 1) / 2) + 1
    return count, round(RESISTOR[name] / count, 2)


class Chip:
    def __init__(self):
        kit = os.environ["KLAYOUT_PATH"]
        sys.path.append(os.path.join(kit, "python"))
        sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401  registers the kit's PCells
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("zn_core")
        self.cells = {}
        self.mirror = None   # twice the y of the axis a flipped row is drawn about

    def flip(self):
        return db.Trans(db.Trans.M0, 0, self.mirror)

    def layer(self, spec, purpose=0):
        return self.layout.layer(spec[0], spec[1] + purpose)

    def shape(self, spec, shape):
        if self.mirror is not None:
            shape = shape.transformed(self.flip())
        self.top.shapes(self.layer(spec)).insert(shape)

    def box(self, spec, left, bottom, right, top):
        self.shape(spec, db.Box(left, bottom, right, top))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, rotation=db.Trans.R0):
        trans = db.Trans(rotation, x, y)
        if self.mirror is not None:
            trans = self.flip() * trans
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def via(self, level, x, y):
        half, pad = 95, PAD // 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)
        self.box(METAL[level], x - pad, y - pad, x + pad, y + pad)
        self.box(METAL[level + 1], x - pad, y - pad, x + pad, y + pad)

    def label(self, level, net, x, y):
        pad = PAD // 2
        self.top.shapes(self.layer(METAL[level], 2)).insert(db.Box(x - pad, y - pad, x + pad, y + pad))
        self.top.shapes(self.layer(METAL[level], 2)).insert(db.Text(net, db.Trans(x, y)))

    def mos(self, name, x, y):
        """A kit MOS PCell with its fingers joined by a poly bar; its pins."""
        width, length, fingers = size_of(name)
        cell = self.pcell("pmosHV" if is_pmos(name) else "nmosHV",
                          {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        self.place(cell, x, y)
        stripes = sorted((shape.bbox() for shape in cell.shapes(self.layer(METAL[1])).each()),
                         key=lambda box: box.left)
        polys = sorted((shape.bbox() for shape in cell.shapes(self.layer(GATPOLY)).each()),
                       key=lambda box: box.left)
        active = cell.bbox_per_layer(self.layer(ACTIV))
        top = y + active.top

        # join the fingers above the channel and contact the bar
        left, right = polys[0].left + x, polys[-1].right + x
        self.box(GATPOLY, left, top + 180, right, top + 600)
        centre = (left + right) // 2
        self.box(CONT, centre - 80, top + 370, centre + 80, top + 530)
        self.box(METAL[1], centre - 130, top + 320, centre + 130, top + 580)

        drain, gate, source, _ = NETS[name].split()
        pins = [("up", centre, top + 580, gate)]
        for index, stripe in enumerate(stripes):
            pins.append(("down", (stripe.left + stripe.right) // 2 + x, y, source if index % 2 == 0 else drain))
        return x + active.right, pins

    def unit(self, name, x, y):
        """An array unit turned upright, so that its row is short: source below, drain and gate above."""
        width, length, _ = size_of(name)
        cell = self.pcell("pmosHV" if is_pmos(name) else "nmosHV", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})
        active = cell.bbox_per_layer(self.layer(ACTIV))
        self.place(cell, x + active.top, y, db.Trans.R90)
        stripes = sorted((shape.bbox() for shape in cell.shapes(self.layer(METAL[1])).each()),
                         key=lambda box: box.left)
        poly = next(cell.shapes(self.layer(GATPOLY)).each()).bbox()
        right = x + active.top

        # contact the gate on a poly tab beside the channel, clear of the drain contacts
        tab = y + poly.right - 200
        self.box(GATPOLY, right, tab - 400, right + 530, tab)
        self.box(CONT, right + 300, tab - 310, right + 460, tab - 150)
        self.box(METAL[1], right + 250, tab - 360, right + 510, tab - 100)

        drain, gate, source, _ = NETS[name].split()
        middle = x + active.top // 2
        pins = [("down", middle, y + stripes[0].left, source), ("up", middle, y + stripes[-1].right, drain),
                ("up", right + 380, tab - 100, gate)]
        return right + 600, pins

    def resistor(self, name, x, y):
        """A kit rhigh PCell of straight segments in series on the row base: its first segment's foot below,
        its last segment's head above, and the foot at the right where the resistor is drawn mirrored."""
        count, length = segments(name)
        cell = self.pcell("rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": "0", "NumberOfSegments": str(count),
                                    "SegmentConnection": "Serial", "SegmentSpacing": SEGMENT_PITCH})
        outline = cell.bbox()
        metal = [shape.bbox() for shape in cell.shapes(self.layer(METAL[1])).each() if shape.bbox().width() < 600]
        low, high = min(box.bottom for box in metal), max(box.top for box in metal)
        foot = min((box for box in metal if box.bottom == low), key=lambda box: box.left)
        head = max((box for box in metal if box.top == high), key=lambda box: box.right)
        if int(name[-1]) in LEFT_RESISTORS:
            origin_x, rotation, side = x + outline.right, db.Trans.M90, -1
        else:
            origin_x, rotation, side = x - outline.left, db.Trans.R0, 1
        origin_y = y - low
        self.place(cell, origin_x, origin_y, rotation)
        first, second = NETS[name].split()
        pins = [("down", origin_x + side * foot.center().x, y, first),
                ("up", origin_x + side * head.center().x, origin_y + high, second)]
        return x + outline.width(), pins

    def tap(self, substrate, x, y, height, net):
        """A column of contacts on N+ (well tie) or P+ in pSD (substrate tie)."""
        width = 360
        self.box(ACTIV, x, y, x + width, y + height)
        count = max(1, (height - 140 + 180) // 340)
        first = y + (height - (count * 340 - 180)) // 2
        for index in range(count):
            bottom = first + index * 340
            self.box(CONT, x + 100, bottom, x + 260, bottom + 160)
        self.box(METAL[1], x + 80, first - 50, x + 280, first + count * 340 - 180 + 50)
        if substrate:
            self.box(PSD, x - 100, y - 100, x + width + 100, y + height + 100)
        return x + width, [("down", x + 180, first - 50, net)]


class Row:
    """Segments of devices side by side, a source-drain channel below and a gate channel above; a flipped row
    is drawn mirrored about its middle, with the source-drain channel above."""

    def __init__(self, segments, order=None, gate_order=None, upright=False, flip=False, name=""):
        self.segments, self.upright, self.flip, self.name = segments, upright, flip, name
        self.order, self.gate_order = order or [], gate_order or []
        self.wells = []

    def item_height(self, item, well=None):
        if item == "tap":
            return ISLAND_TAP if well == "iso" else 800
        if item in RESISTOR:
            return um(segments(item)[1]) + 1020
        width, length, fingers = size_of(item)
        return um(length) + 680 if self.upright else um(width / fingers)

    def height(self):
        return max(self.item_height(item, well) for (well, _), items in self.segments for item in items)

    def reach(self):
        """Wells below the row base and above it, then channels below and above."""
        isolated = any(well == "iso" for well, _ in self.segments)
        margin = RING + RING_CLEAR if isolated else 620
        height = self.height()
        below, above = self.channels()
        wells = (margin, height + max(margin, 800))
        channels = (1000 + offsets(below)[1], height + 900 + offsets(above)[1])
        if self.flip:
            wells = (wells[1] - height, wells[0] + height)
            channels = (channels[1] - height, channels[0] + height)
        return wells + channels

    def build(self, chip, x, y):
        self.y = y
        self.axis = 2 * y + self.height()
        chip.mirror = self.axis if self.flip else None
        self.pins = []
        previous = None
        for (well, net), items in self.segments:
            if previous:
                x += SEGMENT_GAP[tuple(sorted((previous, well)))]
            previous = well
            start = x
            segment_height = max(self.item_height(item, well) for item in items)
            if well == "iso":
                x += RING + TAP_CLEAR
            for position, item in enumerate(items):
                if position:
                    x += ISLAND_GAP if well == "iso" else GAP
                if item == "tap":
                    height = ISLAND_TAP if well == "iso" else min(segment_height, 2000)
                    x, pins = chip.tap(well in ("sub", "iso"), x, y, height, net)
                elif item in RESISTOR:
                    x, pins = chip.resistor(item, x, y)
                elif self.upright:
                    x, pins = chip.unit(item, x, y)
                else:
                    x, pins = chip.mos(item, x, y)
                self.pins += pins
            if well == "nwell":
                chip.box(NWELL, start - 620, y - 620, x + 620, y + segment_height + 620)
                if net != "VDD":
                    self.wells.append(("n-well", net, db.Box(start - 620, y - 620, x + 620, y + segment_height + 620)))
            if well == "iso":
                x = self.ring(chip, start, x + RING_CLEAR, y, segment_height, net)
        chip.mirror = None
        self.right = x
        return x

    def ring(self, chip, left, inner_right, y, height, net):
        """n-well ring with its N+ tie around an isolated p-well, over nBuLay."""
        bottom, top = y - RING_CLEAR - RING, y + height + RING_CLEAR + RING
        outer = db.Box(left, bottom, inner_right + RING, top)
        inner = outer.enlarged(-RING, -RING)
        self.wells.append(("island", net, inner))
        chip.box(NBULAY, outer.left, outer.bottom, outer.right, outer.top)
        for polygon in (db.Region(outer) - db.Region(inner)).each():
            chip.shape(NWELL, polygon)
        tie = outer.enlarged(-620, -620)
        for polygon in (db.Region(tie) - db.Region(tie.enlarged(-400, -400))).each():
            chip.shape(ACTIV, polygon)
        count = (tie.height() - 400 + 180) // 340
        for side in (tie.left, tie.right - 400):
            for index in range(count):
                bottom_cont = tie.bottom + 200 + index * 340
                chip.box(CONT, side + 120, bottom_cont, side + 280, bottom_cont + 160)
            chip.box(METAL[1], side + 100, tie.bottom + 150, side + 300, tie.bottom + 200 + count * 340 - 130)
            self.pins.append(("down", side + 200, tie.bottom + 150, "VDD"))
        return outer.right

    def channels(self):
        """Nets of the source-drain channel and of the gate channel, in track order."""
        below, above = [], []
        for (well, net), items in self.segments:
            found = []
            for item in items:
                if item == "tap":
                    found.append(("down", net))
                    continue
                if item in RESISTOR:
                    foot, head = NETS[item].split()
                    found += [("down", foot), ("up", head)]
                    continue
                drain, gate, source, _ = NETS[item].split()
                found += [("up", gate), ("down", source), ("up" if self.upright else "down", drain)]
            if well == "iso":
                found.append(("down", "VDD"))
            for side, name in found:
                tracks = below if side == "down" else above
                if name not in tracks:
                    tracks.append(name)
        below = [net for net in self.order if net in below] + [net for net in below if net not in self.order]
        above = [net for net in self.gate_order if net in above] + [net for net in above if net not in self.gate_order]
        return below, above

    def track_y(self):
        below, above = self.channels()
        tracks = {}
        for net, offset in zip(below, offsets(below)[0]):
            tracks[("down", net)] = self.y - 1145 - offset
        base = self.y + self.height() + 1045
        for net, offset in zip(above, offsets(above)[0]):
            tracks[("up", net)] = base + offset
        return tracks

    def route(self, chip):
        """Stubs from every pin to its track, and the tracks' place: y on the chip and extent in x."""
        tracks = self.track_y()
        chip.mirror = self.axis if self.flip else None
        extent = {}
        for side, x, y, net in self.pins:
            track = tracks[(side, net)]
            width = 160 if side == "down" else 200
            chip.box(METAL[1], x - width // 2, min(y, track) - 100, x + width // 2, max(y, track) + 100)
            chip.via(1, x, track)
            low, high = extent.get((side, net), (x, x))
            extent[(side, net)] = (min(low, x), max(high, x))
        chip.mirror = None
        place = {key: self.axis - track if self.flip else track for key, track in tracks.items()}
        return {key: (place[key], low, high) for key, (low, high) in extent.items()}


def array_rows(kind):
    """Dummy row, three unit rows and a dummy row, with well or substrate ties between columns, each tie with a
    dummy on both sides; the NMOS rows are flipped, so that both arrays turn their gate channels towards their
    bit rows. The unit rows share one name, so that the stacking gives them one pitch."""
    reference, unit, dummy = ("XRP", "XP", "dummy_p") if kind == "p" else ("XRN", "XN", "dummy_n")
    well = ("nwell", "VDD") if kind == "p" else ("sub", "VSS")
    plan = [CENTROID[0], CENTROID[1], CENTROID[0][::-1]]
    counts = {}
    rows = []
    gate = ["GP", "GP0", "GP1", "GP2", "GP3", "GP4"] if kind == "p" else ["GN", "GN0", "GN1", "GN2", "GN3", "GN4"]
    common = gate[0]
    quiet = [f"{common}3", common, f"{common}2", f"{common}1", f"{common}0", f"{common}4"]
    drain = (["VDD", "FP"] + [f"UP{bit}" for bit in range(5)]) if kind == "p" else (
        ["VSS", "FN"] + [f"UN{bit}" for bit in range(5)])
    for line in [None] + plan + [None]:
        items = ["tap", dummy]
        for column in range(13):
            if column in TAPS_BEFORE:
                items += [dummy, "tap", dummy]
            if line is None:
                items.append(dummy)
                continue
            symbol = line[column]
            counts[symbol] = counts.get(symbol, 0) + 1
            if symbol == "R":
                name = f"{reference}{counts[symbol]}"
            else:
                name = f"{unit}{symbol}{chr(ord('A') + counts[symbol] - 1)}"
            NETS.setdefault(name, f"{drain[1] if symbol == 'R' else drain[2 + int(symbol)]} "
                                  f"{gate[0] if symbol == 'R' else gate[1 + int(symbol)]} {well[1]} {well[1]}")
            items.append(name)
        items += [dummy, "tap"]
        if line is None:
            rows.append(Row([(well, items)], upright=True, flip=kind == "n"))
        else:
            rows.append(Row([(well, items)], order=drain[:1], gate_order=quiet + drain[1:], upright=True,
                            flip=kind == "n", name=f"units_{kind}"))
    return rows


def bit_row(kind):
    """Bit resistors on both sides of their clamps, each with its gate-line end towards them, and the gate
    lines in the channel that faces the array."""
    resistor, clamp, line = ("XRG", "XTP", "GP") if kind == "p" else ("XRH", "XTN", "GN")
    left = ["tap", f"{resistor}1", f"{resistor}3"]
    middle = ["tap"] + [f"{clamp}{bit}" for bit in (3, 1, 4, 0, 2)]
    right = [f"{resistor}2", f"{resistor}0", f"{resistor}4", "tap"]
    order = [f"{line}3", f"{line}2", f"{line}1", f"{line}0", f"{line}4"]
    if kind == "p":
        return Row([(("sub", "VSS"), left), (("nwell", "VDD"), middle + ["tap"]), (("sub", "VSS"), ["tap"] + right)],
                   order=order)
    return Row([(("sub", "VSS"), left + middle + right)], order=order, flip=True)


def cascode_row(kind):
    """Array cascodes with the bit switches between them."""
    cascode, switch = ("XCP", "XSP") if kind == "p" else ("XCN", "XSN")
    items = (["tap"] + [f"{cascode}{bit}" for bit in range(3)] + [f"{switch}{bit}" for bit in (3, 1, 4)] + ["tap"]
             + [f"{switch}{bit}" for bit in (0, 2)] + [f"{cascode}{bit}" for bit in (3, 4)] + ["tap"])
    if kind == "p":
        return Row([(("nwell", "VDD"), items)])
    return Row([(("sub", "VSS"), items)], flip=True)


def floorplan():
    return (
        [cascode_row("n"), bit_row("n")]
        + array_rows("n")
        + [Row([(("sub", "VSS"), ["tap", "XBB", "XBA", "XBN", "XBPS", "tap", "XVK", "XZ9", "XZ11", "XZ8", "XFK", "tap"]),
                (("iso", "GN"), ["tap", "XFN"]),
                (("sub", "VSS"), ["tap", "XZ7", "XCN", "tap"]),
                (("nwell", "VDD"), ["tap", "XHN", "XHNC", "XBI", "tap"])],
               order=["GN", "FN"], name="loop_n"),
           Row([(("sub", "VSS"), ["tap", "XMA1", "XMA2", "tap", "XVC1", "tap"])], order=["AS", "VK"]),
           Row([(("sub", "VSS"), ["tap", "XKN", "XAC", "tap"]),
                (("iso", "A"), ["tap", "XMN1"]),
                (("nwell", "VDD"), ["tap", "XZ2"]),
                (("nwell", "KP"), ["tap", "XKP"]),
                (("nwell", "X"), ["tap", "XMP2"]),
                (("iso", "X"), ["tap", "XMN2"]),
                (("nwell", "B"), ["tap", "XMP1"]),
                (("nwell", "VDD"), ["tap", "XMS"]),
                (("sub", "VSS"), ["tap", "XZ6", "tap"])],
               order=["A", "B", "KN", "KP", "AS", "X", "FN", "FP", "PIN"],
               gate_order=["A", "B", "NRX", "VCN", "PVC", "PD", "PDB", "Y"]),
           Row([(("nwell", "VDD"), ["tap", "XZ10", "XVC2", "XBAS", "tap", "XBNS", "XBP", "XZ5", "XMD", "XZ1", "tap", "XFS",
                                    "XZ4"]),
                (("nwell", "GP"), ["tap", "XFP"]),
                (("nwell", "VDD"), ["tap", "XZ3", "XCP", "tap"]),
                (("sub", "VSS"), ["tap", "XHP", "XHPC"])],
               order=["GP", "FP"], flip=True, name="loop_p")]
        + array_rows("p")
        + [bit_row("p"), cascode_row("p")]
    )


def stack(chip, x, y, level):
    """Vias from a Metal2 track up to the given metal at one point."""
    for step in range(2, level):
        chip.via(step, x, y)
    for step in range(3, min(level, 5)):
        chip.box(METAL[step], x - PAD // 2, y - 300, x + PAD // 2, y + 300)


def capacitor(chip, name, row, tracks, x):
    """A loop capacitor beside its row, centred on the track of its top plate; the bottom plate comes to the
    rail's track on Metal5."""
    width, length = SIZE[name]
    plate, rail = NETS[name].split()
    top = next(track for track in tracks if track["row"] == row and track["net"] == plate and track["side"] == "down")
    low = next(track for track in tracks if track["row"] == row and track["net"] == rail and track["side"] == "down")
    left, bottom = x + 2000, top["y"] - um(length) // 2
    chip.place(chip.pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}), left, bottom)
    middle = left + um(width) // 2

    # top plate: a TopMetal1 strip from the stack on the plate's track
    stack(chip, x, top["y"], 5)
    chip.box(TOPVIA1, x - 210, top["y"] - 210, x + 210, top["y"] + 210)
    chip.box(METAL[5], x - 310, top["y"] - 310, x + 310, top["y"] + 310)
    chip.box(TOPMETAL1, x - 820, top["y"] - 820, middle, top["y"] + 820)

    # bottom plate: a Metal5 strap beyond the plate's far side down to a stack on the rail's track
    strap = left + um(width) + 300
    chip.box(METAL[5], strap - 300, min(low["y"], top["y"]) - 300, strap + 300, max(low["y"], top["y"]) + 300)
    chip.box(METAL[5], middle, top["y"] - 300, strap + 300, top["y"] + 300)
    stack(chip, strap, low["y"], 5)
    for track, at in ((top, x), (low, strap)):
        track["low"], track["high"] = min(track["low"], at), max(track["high"], at)
    return [(plate, x, top["y"] - 300, top["y"] + 300), (rail, strap, low["y"] - 300, low["y"] + 300)], strap + 600


def free(occupied, net, x, low, high):
    return all(abs(x - other) >= (2 * TRUNK if quiet(net, other_net) else TRUNK)
               or high + TRUNK <= bottom or low - TRUNK >= top
               for other_net, other, bottom, top in occupied)


def report_wells(rows, dbu=0.001):
    """Area and perimeter of every well whose junction the extraction leaves out."""
    for row in rows:
        for kind, net, box in row.wells:
            if row.flip:
                box = box.transformed(db.Trans(db.Trans.M0, 0, row.axis))
            area = box.width() * box.height() * dbu * dbu
            perimeter = 2 * (box.width() + box.height()) * dbu
            print(f"zn_core: {net} {kind} {box.width() * dbu:.2f} by {box.height() * dbu:.2f} um, "
                  f"{area:.2f} um2, {perimeter:.1f} um")


def build(path):
    chip = Chip()
    rows = floorplan()

    # stack the rows with their channels, the unit rows of each array at one pitch
    # Bits 0 to 2 sit in the middle unit row only, so they share the reference centroid only when the
    # rows above and below it are equally far from it.
    steps = []
    for previous, row in zip(rows, rows[1:]):
        _, previous_wells, _, previous_channels = previous.reach()
        well_below, _, channel_below, _ = row.reach()
        steps.append(max(previous_wells + ROW_CLEAR + well_below, previous_channels + 400 + channel_below))
    pitch = {}
    for previous, row, step in zip(rows, rows[1:], steps):
        if row.name.startswith("units") and previous.name == row.name:
            pitch[row.name] = max(pitch.get(row.name, 0), step)
    y = 0
    rows[0].build(chip, 0, y)
    for previous, row, step in zip(rows, rows[1:], steps):
        if row.name.startswith("units") and previous.name == row.name:
            step = pitch[row.name]
        y += step
        row.build(chip, 0, y)

    # route each row's channels
    tracks = []
    for index, row in enumerate(rows):
        for (side, net), (track, low, high) in row.route(chip).items():
            tracks.append({"net": net, "row": index, "side": side, "y": track, "low": low, "high": high})

    # loop capacitors beside their rows, clear of one another
    occupied = []
    for name, row_name in (("XCHN", "loop_n"), ("XCHP", "loop_p")):
        row = next(index for index, row in enumerate(rows) if row.name == row_name)
        columns, _ = capacitor(chip, name, row, tracks, rows[row].right + 3000)
        occupied += columns

    # Metal3 trunks joining the tracks of each net, placed where the tracks overlap and clear of others
    # The code lines run from the top bit row to the bottom one, so they go left of everything to stay off
    # the follower.
    code_edge = min(track["low"] for track in tracks) - 2000 - 10 * TRUNK
    nets = sorted({track["net"] for track in tracks},
                  key=lambda net: (net not in NEAR_TRUNKS, NEAR_TRUNKS.index(net) if net in NEAR_TRUNKS else 0, net))
    trunks = {}
    for net in nets:
        own = [track for track in tracks if track["net"] == net]
        if len(own) < 2:
            continue
        ys = [track["y"] for track in own]
        x = min(max(track["low"] for track in own), min(track["high"] for track in own))
        if net.startswith("ON"):
            x = code_edge
        while not free(occupied, net, x, min(ys) - 300, max(ys) + 300):
            x += TRUNK
        occupied.append((net, x, min(ys) - 300, max(ys) + 300))
        trunks[net] = (x, max(ys))
        for track in own:
            track["low"], track["high"] = min(track["low"], x), max(track["high"], x)
            chip.via(2, x, track["y"])
        chip.box(METAL[3], x - PAD // 2, min(ys) - 300, x + PAD // 2, max(ys) + 300)

    # port labels on the trunk, or on the track of a net with one track
    for net in PORTS:
        if net in trunks:
            chip.label(3, net, *trunks[net])
        else:
            track = next(track for track in tracks if track["net"] == net)
            chip.label(2, net, track["high"], track["y"])

    # the tracks themselves
    for track in tracks:
        high = max(track["high"], track["low"] + 300)
        chip.box(METAL[2], track["low"] - PAD // 2, track["y"] - PAD // 2, high + PAD // 2, track["y"] + PAD // 2)

    # thick gate oxide over every device
    devices = db.Region(chip.top.begin_shapes_rec(chip.layer(ACTIV)))
    box = devices.bbox().enlarged(1000, 1000)
    chip.box(TGO, box.left, box.bottom, box.right, box.top)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    chip.layout.write(path)
    print(f"zn_core: {len(rows)} rows, {len(trunks)} trunks, {chip.top.bbox().width() / 1000:.1f} by "
          f"{chip.top.bbox().height() / 1000:.1f} um, written to {path}")
    report_wells(rows)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/zn_core.gds")
