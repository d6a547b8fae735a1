import math

import gdstk

import devices as dv
from devices import rect, snap

# ARRAY GRID
UNIT = 4.03
PLATE_INSET = 0.125  # TopMetal1 plate inside the MIM, as the PCell draws it
BOTTOM_MARGIN = 0.6  # Metal5 around the MIM (MIM.c)
COLUMN_PITCH = 5.23
ROW_PITCH = 8.70
BRIDGE = COLUMN_PITCH - UNIT + 2 * PLATE_INSET  # TopMetal1 between two plates of one row
LINE_OFFSET = 5.545  # VSS TopMetal1 line above a row's MIM bottom, 1.64 um from both plates
TM1_LINE = 1.64
ROW_BASE = 6.0  # MIM bottom of the lowest ring row

# A dummy next to the end of a strip moves out by 0.25 um, so its plate stays 1.70 um from
# the strip (TM1.b) while the units keep the 5.23 um pitch.
DUMMY_SHIFT = 0.25

# One sub-group a row. Taps 4 and 8 have the same coordinate sums (row 1 and row 7 leave
# their far column to a dummy), and the 1-unit taps sit at the spine end of the ring rows.
ROWS = {-1: ("0", 1), 0: ("8", 6), 1: ("4", 5), 2: ("4", 6), 3: ("8", 6), 4: ("8", 6), 5: ("4", 6),
        6: ("4", 6), 7: ("8", 5), 8: ("4", 6), 9: ("8", 6), 10: ("12", 1)}
RING_ROWS = (-2, 11)

# Taps 0 and 12 carry a whole row's stub on one unit, so their MIM is trimmed until the unit with its
# stub weighs what a unit of taps 4 and 8 weighs with its share of wiring. Set from the extraction.
TRIM = {"0": 3.875, "12": 3.875}
COLUMNS = 7  # six array columns and the dummy column
HALF = {"0": "A", "4": "A", "8": "B", "12": "B"}

# SPINE TRACKS
# Metal5 tracks from the centre out, over the Metal3 VSS sheet with Metal4 left empty between.
# P1 and P2 share the centre, GP0 and GP12 one track. The buses keep 2 um and the tap 4 and 8
# gate lines 1.5 um to their shields, because sidewall capacitance dominates at these lengths.
WIDE = 1.5
BUS = 2.0
# VINX is the other side's input, for the off fingers.
TRACKS = [("CENTRE", 0.6, 0.0), ("VSS", 0.2, 0.3), ("G0_12", 0.3, 0.3), ("VSS", 0.2, 0.3), ("VIN", 0.8, 0.3),
          ("VSS", 0.2, 0.3), ("VINX", 0.8, 0.3), ("VSS", 0.2, 0.3), ("G4", 0.2, WIDE), ("VSS", 0.2, WIDE),
          ("G8", 0.2, WIDE), ("VSS", 0.2, WIDE), ("A", 0.2, BUS), ("VSS", 0.2, BUS), ("B", 0.2, BUS),
          ("VSS", 0.2, BUS)]
DEVICE_COLUMN = 4.4  # from the first Activ of the switches to the outer VSS track
OFF_DROP = 3.8  # off finger below its row's centre, between the bus jog and the VINX jog
VINX_DROP = 4.6
HOLE = 0.445  # half size of a Metal3 sheet opening around a Metal3 landing pad


def track_layout():
    """Centre x and width of every track of the drawn half (negative x), VSS tracks as a list."""
    centre, vss = {}, []
    edge = 0.3
    centre["CENTRE"] = (0.0, 0.6)
    for name, width, space in TRACKS[1:]:
        middle = snap(-(edge + space + width / 2))
        edge += space + width
        if name == "VSS":
            vss.append((middle, width))
        else:
            centre[name] = (middle, width)
    return centre, vss, snap(-edge)


TRACK, VSS_TRACKS, OUTER = track_layout()
FIRST_ACTIV = snap(OUTER - DEVICE_COLUMN)  # spine-side end of every row's switch Activ
ARRAY_EDGE = snap(FIRST_ACTIV - 0.91)  # Metal5 edge of the array on the spine side
SPINE_BAR = snap(OUTER + 0.99)  # east edge of the VSS TopMetal1 bar, short of the outer bus
TOP = snap(ROW_BASE + (RING_ROWS[1] - RING_ROWS[0]) * ROW_PITCH + 6.365)

# P1 runs on Metal4 beside the switch column, between the Metal3 and Metal5 VSS sheets, and joins the
# centre track at the top. Jogs across the whole spine had made it 125 fF.
P1_X = snap(OUTER - 0.6)
P1_JOIN = snap(TOP - 0.8)


def mim_bottom(row):
    return snap(ROW_BASE + (row - RING_ROWS[0]) * ROW_PITCH)


def row_centre(row):
    return snap(mim_bottom(row) + UNIT / 2)


def mim_east(column, shifted):
    return snap(ARRAY_EDGE - BOTTOM_MARGIN - column * COLUMN_PITCH - (DUMMY_SHIFT if shifted else 0))


def plate(column, shifted):
    """x range of one TopMetal1 plate."""
    east = mim_east(column, shifted)
    return snap(east - UNIT + PLATE_INSET), snap(east - PLATE_INSET)


def trimmed_plate(tap, east, y0):
    """TopMetal1 plate of a trimmed unit, as the PCell draws it, with the MIM's spine edge at east."""
    side = TRIM[tap]
    device = dv.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    (x0, y_low), (x1, y_high) = dv.shapes(device, "TopMetal1")[0]
    left, bottom = east - side, y0 + (UNIT - side) / 2
    return snap(left + x0), snap(bottom + y_low), snap(left + x1), snap(bottom + y_high)


class Spine:
    """Metal2 jogs that land on Metal4 tracks through openings in the Metal3 VSS sheet."""

    def __init__(self, cell):
        self.cell = cell
        self.holes = []
        self.reach = {}

    def p1(self, x0, y):
        """Short jog onto the P1 track, which is Metal4 under the Metal5 sheet, so no Via4."""
        x = P1_X
        rect(self.cell, "Metal2", x0, y - 0.145, x + 0.195, y + 0.145)
        rect(self.cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(self.cell, "Metal3", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        rect(self.cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(self.cell, "Metal4", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        self.holes.append((x - HOLE, y - HOLE, x + HOLE, y + HOLE))
        self.reach.setdefault("P1", []).append(y)

    def land(self, track, y):
        x = TRACK[track][0]
        rect(self.cell, "Metal2", x - 0.195, y - 0.145, x + 0.195, y + 0.145)
        rect(self.cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(self.cell, "Metal3", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        rect(self.cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(self.cell, "Metal4", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        rect(self.cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.holes.append((x - HOLE, y - HOLE, x + HOLE, y + HOLE))
        self.reach.setdefault(track, []).append(y)

    def jog(self, track, x0, y, width=0.2):
        if track == "P1":
            self.p1(x0, y)
            return
        x = TRACK[track][0]
        rect(self.cell, "Metal2", x0, y - width / 2, x, y + width / 2)
        self.land(track, y)
        # A bus jog in the spine runs with no sheet over it: the Metal3 above was most of its capacitance.
        if track in ("A", "B"):
            self.holes.append((snap(OUTER + 0.3), snap(y - 0.4), snap(x), snap(y + 0.4)))


def stack(cell, x, y, bottom, top, size=0.39):
    return dv.via_stack(cell, (snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2)),
                        bottom, top)


def tie(cell, x, y, length, top):
    """ptap1 with its Activ corner at (x, y), tied up to a VSS sheet on top (Metal3 or Metal5)."""
    dv.tap(cell, "ptap1", x, y, length)
    stack(cell, x + 0.5, y + 0.39, "Metal1", top)


# ROW SWITCHES
def switch_pair(cell, spine, row, width, tap):
    """Sampling and sharing finger of one row on a shared top-plate diffusion.

    The ng=2 PCell is turned a quarter so that its fingers run along the row: the top column is VIN,
    the middle one the top plate, the bottom one the half bus. The gates are kept apart, the upper on the
    tap's gate line and the lower on P1. Every row is its own top-plate node with the same stub, and the
    rows of a tap meet only at VIN and the half bus: a line joining them added about one unit to the tap.
    """
    yc = row_centre(row)
    device = dv.pcell("nmos", w=f"{2 * width:g}u", l="0.13u", ng=2)
    east = snap(FIRST_ACTIV + width)
    cell.add(gdstk.Reference(device, (east, snap(yc - 0.66)), rotation=math.pi / 2))

    # top plate: Metal1 tail past the array end of the Activ, stacked up to TopMetal1
    via_x = snap(FIRST_ACTIV - 0.3)
    rect(cell, "Metal1", FIRST_ACTIV - 0.445, yc - 0.105, FIRST_ACTIV + 0.05, yc + 0.105)
    rect(cell, "Via1", via_x - 0.095, yc - 0.095, via_x + 0.095, yc + 0.095)
    for layer in ("Metal2", "Metal3", "Metal4"):
        rect(cell, layer, via_x - 0.195, yc - 0.195, via_x + 0.195, yc + 0.195)
    for layer in ("Via2", "Via3", "Via4"):
        rect(cell, layer, via_x - 0.095, yc - 0.095, via_x + 0.095, yc + 0.095)
    rect(cell, "Metal5", via_x - 0.31, yc - 0.31, via_x + 0.31, yc + 0.31)
    rect(cell, "TopVia1", via_x - 0.21, yc - 0.21, via_x + 0.21, yc + 0.21)
    openings = {"Metal5": (via_x - 0.61, yc - 0.61, via_x + 0.61, yc + 0.61),
                "Metal3": (via_x - 0.495, yc - 0.495, via_x + 0.495, yc + 0.495)}

    # Gates at the spine end, VIN above and the half bus below. The jogs fan out, because parallel
    # Metal2 runs at minimum space coupled the gate lines to P1 and VIN and the buses to P1.
    for sign, track, reach in ((1, f"G{tap}" if tap in ("4", "8") else "G0_12", 1.2), (-1, "P1", 0.6)):
        y = snap(yc + sign * 0.255)
        rect(cell, "GatPoly", east, y - 0.065, east + 0.52, y + 0.065)
        rect(cell, "GatPoly", east + 0.22, y - 0.15, east + 0.52, y + 0.15)
        rect(cell, "Cont", east + 0.29, y - 0.08, east + 0.45, y + 0.08)
        rect(cell, "Metal1", east + 0.22, y - 0.15, east + 0.52, y + 0.15)
        rect(cell, "Via1", east + 0.275, y - 0.095, east + 0.465, y + 0.095)
        turn = snap(yc + sign * reach)
        rect(cell, "Metal2", east + 0.225, y - sign * 0.145, east + 0.515, turn + sign * 0.1)
        spine.jog(track, east + 0.225, turn)

    for sign, track, width_jog, reach in ((1, "VIN", 0.3, 2.6), (-1, HALF[tap], 0.2, 2.8)):
        column = yc + sign * 0.51
        rect(cell, "Metal1", east - 0.34, column - 0.105, east - 0.05, column + 0.105)
        rect(cell, "Via1", east - 0.29, column - 0.095, east - 0.10, column + 0.095)
        turn = snap(yc + sign * reach)
        rect(cell, "Metal2", east - 0.34, column - sign * 0.15, east - 0.05, turn + sign * width_jog / 2)
        spine.jog(track, east - 0.34, turn, width_jog)

    tie(cell, snap(FIRST_ACTIV - 0.8), snap(yc + 1.5), 2.0, "Metal5")
    return {layer: tuple(snap(v) for v in box) for layer, box in openings.items()}


def off_finger(cell, spine, row, width, probes):
    """Off finger from the other side's input onto the row's top plate, gate on VSS.

    It is the sampling finger's copy (same width, strips and end columns), so a held top plate follows
    both inputs alike and the input coupling cancels in the difference. It sits below the bus jog, and
    its gate's Metal2 runs on as a VSS shield between that jog and the VINX jog below.
    """
    yc = row_centre(row)
    y = snap(yc - OFF_DROP)
    device = dv.pcell("nmos", w=f"{width:g}u", l="0.13u", ng=1)
    east = snap(FIRST_ACTIV + width)
    cell.add(gdstk.Reference(device, (east, snap(y - 0.405)), rotation=math.pi / 2))
    top_plate, other_input = snap(y + 0.255), snap(y - 0.255)

    # top plate: Metal1 tail at the array end, Metal2 up to the row's top-plate via
    via_x = snap(FIRST_ACTIV - 0.3)
    rect(cell, "Metal1", FIRST_ACTIV - 0.445, top_plate - 0.105, FIRST_ACTIV + 0.05, top_plate + 0.105)
    rect(cell, "Via1", via_x - 0.095, top_plate - 0.095, via_x + 0.095, top_plate + 0.095)
    rect(cell, "Metal2", via_x - 0.145, top_plate - 0.145, via_x + 0.145, yc)

    # other input: end column down to its jog, as the sampling finger's VIN goes up
    rect(cell, "Metal1", east - 0.34, other_input - 0.105, east - 0.05, other_input + 0.105)
    rect(cell, "Via1", east - 0.29, other_input - 0.095, east - 0.10, other_input + 0.095)
    turn = snap(yc - VINX_DROP)
    rect(cell, "Metal2", east - 0.34, other_input + 0.15, east - 0.05, turn - 0.15)
    spine.jog("VINX", east - 0.34, turn, 0.3)

    # gate contact, its shield above the VINX jog, and a second shield below it
    rect(cell, "GatPoly", east, y - 0.065, east + 0.52, y + 0.065)
    rect(cell, "GatPoly", east + 0.22, y - 0.15, east + 0.52, y + 0.15)
    rect(cell, "Cont", east + 0.29, y - 0.08, east + 0.45, y + 0.08)
    rect(cell, "Metal1", east + 0.22, y - 0.15, east + 0.52, y + 0.15)
    rect(cell, "Via1", east + 0.275, y - 0.095, east + 0.465, y + 0.095)
    shield(cell, spine, east + 0.225, snap(TRACK["A"][0] + 1.0), y, 0.3, probes)
    shield(cell, spine, east - 0.34, snap(TRACK["VINX"][0] + 0.6), snap(turn - 0.7), 0.2, probes)
    probes.append(("off finger gate", "GatPoly", snap(east + 0.37), y))


def shield(cell, spine, start, end, y, width, probes):
    """Metal2 VSS line in the spine, tied up to the Metal3 sheet about every micron."""
    rect(cell, "Metal2", start, y - width / 2, end, y + width / 2)
    x = snap(start + 0.5)
    while x < end - 0.3:
        if not any(hole[0] - 0.2 < x < hole[2] + 0.2 and hole[1] - 0.2 < y < hole[3] + 0.2 for hole in spine.holes):
            rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        x = snap(x + 1.0)
    probes.append(("VSS shield", "Metal2", snap(end - 0.2), y))


# GATE LOAD DUMMIES AND BRIDGE
def gate_load(cell, spine, w, ng, x, y, track):
    """Gate-load dummy: every source and drain on VIN, gates on one tap line; returns its top."""
    device = dv.mos(cell, "nmos", w, 0.13, ng, x, y, gate="top")
    band = (snap(y + device.finger_width / 2 - 0.25), snap(y + device.finger_width / 2 + 0.25))
    for terminal in ("S", "D"):
        device.strap(cell, terminal, *band, reach=TRACK["VIN"][0])
    spine.land("VIN", snap(sum(band) / 2))
    gate_jog(cell, spine, device, track)
    return device.gate_bar[3]


def gate_jog(cell, spine, device, track):
    bar = device.gate_bar
    y = snap((bar[1] + bar[3]) / 2)
    end = snap(max(x1 for _, x1 in device.columns) + 0.45)
    rect(cell, "Metal1", bar[0], bar[1], end + 0.145, bar[3])
    rect(cell, "Via1", end - 0.095, y - 0.095, end + 0.095, y + 0.095)
    rect(cell, "Metal2", end - 0.145, y - 0.145, end + 0.145, y + 0.145)
    spine.jog(track, end, y)


def bridge(cell, spine, probes):
    """Half bridge: A on the drains, B on the sources, gates on P2 at the centre track."""
    # under the bus tracks, so that its straps stay short
    device = dv.mos(cell, "nmos", 20, 0.13, 10, snap(TRACK["B"][0] - 0.5), 0.9, gate="top")
    device.strap(cell, "D", 1.0, 1.45, reach=TRACK["A"][0])
    spine.land("A", 1.225)
    device.strap(cell, "S", 2.35, 2.8, reach=TRACK["B"][0])
    spine.land("B", 2.575)
    gate_jog(cell, spine, device, "CENTRE")
    tie(cell, snap(FIRST_ACTIV + 0.5), 1.51, 2.0, "Metal3")
    # the lowest gate-load dummy's VIN strap runs 2.4 um above the B strap
    shield(cell, spine, snap(TRACK["B"][0] - 1.1), snap(TRACK["A"][0] + 1.0), 4.3, 0.2, probes)


# HALF
def array(cell, probes):
    """Units, dummies and TopMetal1 of one side; returns unit centres by tap and the strip rectangles."""
    centres, strips = {}, {}
    unit = dv.pcell("cmim", w="4.03u", l="4.03u")
    y_plate = lambda row: (snap(mim_bottom(row) + PLATE_INSET), snap(mim_bottom(row) + UNIT - PLATE_INSET))

    for row in range(RING_ROWS[0], RING_ROWS[1] + 1):
        tap, count = ROWS.get(row, (None, 0))
        y0 = mim_bottom(row)
        for column in range(COLUMNS):
            shifted = column >= count and (tap is not None or column == COLUMNS - 1)
            east = mim_east(column, shifted)
            if tap in TRIM and column == 0:
                side = TRIM[tap]
                dv.place(cell, dv.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), east - side, y0 + (UNIT - side) / 2)
            else:
                dv.place(cell, unit, east - UNIT, y0)
            if column < count:
                centres.setdefault(tap, []).append((column, row, east - UNIT / 2, y0 + UNIT / 2))
            else:
                probes.append(("dummy top plate", "TopMetal1", snap(east - UNIT / 2), snap(y0 + UNIT / 2)))

        bottom, top = y_plate(row)
        if tap is not None:
            # per unit: its plate and the bridge towards the spine; then the fixed run to the via
            pieces = []
            for column in range(count):
                west, east = plate(column, False)
                if tap in TRIM:
                    west = trimmed_plate(tap, mim_east(column, False), y0)[0]
                pieces.append(rect(cell, "TopMetal1", west, bottom, east + BRIDGE, top))
            start = plate(0, False)[1] + BRIDGE
            fixed = rect(cell, "TopMetal1", start, bottom, FIRST_ACTIV + 0.33, top)
            strips[row] = (tap, pieces, fixed)
        # dummies of the row joined to the dummy column
        first = count
        if first < COLUMNS:
            west = plate(COLUMNS - 1, True)[0]
            shifted = tap is not None or first == COLUMNS - 1
            rect(cell, "TopMetal1", west, bottom, plate(first, shifted)[1], top)

    # Dummy column, VSS lines between the rows and a VSS bar at the spine end. The lines stop
    # there, so that no TopMetal1 crosses the spine tracks.
    west, east = plate(COLUMNS - 1, True)
    low, high = y_plate(RING_ROWS[0])[0], y_plate(RING_ROWS[1])[1]
    rect(cell, "TopMetal1", west, low, east, high)
    rect(cell, "TopMetal1", SPINE_BAR - TM1_LINE, low, SPINE_BAR, high)
    probes.append(("dummy column", "TopMetal1", snap((west + east) / 2), snap((low + high) / 2)))
    probes.append(("TopMetal1 spine bar", "TopMetal1", snap(SPINE_BAR - TM1_LINE / 2), snap((low + high) / 2)))
    for row in range(RING_ROWS[0], RING_ROWS[1]):
        y = snap(mim_bottom(row) + LINE_OFFSET)
        rect(cell, "TopMetal1", west, y, SPINE_BAR, y + TM1_LINE)
        probes.append(("TopMetal1 VSS line", "TopMetal1", snap(west + 1.0), snap(y + TM1_LINE / 2)))
        middle = y + TM1_LINE / 2
        spots = [mim_east(column, column == COLUMNS - 1) - UNIT / 2 for column in range(COLUMNS)]
        spots.append(FIRST_ACTIV - 0.3)
        for x in spots:
            rect(cell, "TopVia1", x - 0.21, middle - 0.21, x + 0.21, middle + 0.21)
    return centres, strips


def half():
    cell = gdstk.Cell("pfb_slice0_side")
    spine = Spine(cell)
    probes = []
    centres, strips = array(cell, probes)

    holes = []
    for row, (tap, count) in ROWS.items():
        holes.append(switch_pair(cell, spine, row, 0.5 * count, tap))
        off_finger(cell, spine, row, 0.5 * count, probes)

    # gate-load dummies in the ring rows: 0 and 8 below, 12 and 4 above
    for row, pairs in ((RING_ROWS[0], (("8", 5.5, 2), ("0", 19.5, 10))), (RING_ROWS[1], (("4", 5.5, 2), ("12", 19.5, 10)))):
        y = snap(mim_bottom(row) - 2.335 + 0.4)
        tie(cell, snap(OUTER + 0.2), y, 2.0, "Metal3")
        for tap, w, ng in pairs:
            track = f"G{tap}" if tap in ("4", "8") else "G0_12"
            top = gate_load(cell, spine, w, ng, FIRST_ACTIV, y, track)
            y = snap(top + 0.5)

    bridge(cell, spine, probes)

    # VSS sheets: Metal5 over the array and the switches, Metal3 under the switches and tracks
    sheet_west = snap(plate(COLUMNS - 1, True)[0] - PLATE_INSET - BOTTOM_MARGIN)
    # The Metal3 sheet stops 0.45 um short of the centre, so neither half is 30 um wide (Slt.c).
    sheets = {"Metal5": ((sheet_west, mim_bottom(RING_ROWS[0]) - BOTTOM_MARGIN),
                         (OUTER + 0.2, mim_bottom(RING_ROWS[1]) + UNIT + BOTTOM_MARGIN), []),
              "Metal3": ((FIRST_ACTIV - 0.5, 0), (-0.45, TOP), spine.holes)}
    for layer, (corner, opposite, more) in sheets.items():
        sheet = gdstk.rectangle(tuple(map(snap, corner)), tuple(map(snap, opposite)))
        openings = [gdstk.rectangle(box[:2], box[2:]) for box in [hole[layer] for hole in holes if layer in hole] + more]
        for polygon in gdstk.boolean(sheet, openings, "not", layer=dv.LAYERS[layer][0], datatype=0):
            cell.add(polygon)

    # P1 track and its join to the centre track
    low = snap(min(spine.reach["P1"]) - 0.195)
    rect(cell, "Metal4", P1_X - 0.15, low, P1_X + 0.15, P1_JOIN + 0.15)
    rect(cell, "Metal4", P1_X - 0.15, P1_JOIN - 0.15, 0.195, P1_JOIN + 0.15)
    rect(cell, "Metal4", -0.195, P1_JOIN - 0.195, 0.195, P1_JOIN + 0.195)
    rect(cell, "Via4", -0.095, P1_JOIN - 0.095, 0.095, P1_JOIN + 0.095)
    spine.reach["CENTRE"].append(P1_JOIN)
    keep_out = (P1_X, snap(P1_JOIN - 0.6), 0.0, snap(P1_JOIN + 0.6))

    # Metal5 tracks
    x_vss = [x for x, _ in VSS_TRACKS]
    for x, width in VSS_TRACKS:
        rect(cell, "Metal5", x - width / 2, 0, x + width / 2, TOP)
    ends = {"CENTRE": None, "G0_12": None, "G4": "top", "G8": "bottom", "VIN": "both", "VINX": "both", "A": "bottom",
            "B": "bottom"}
    for track, where in ends.items():
        x, width = TRACK[track]
        ys = sorted(spine.reach[track])
        if where is None:
            # two lines share the track: the lower one leaves at the bottom, the upper one at the top
            middle = mim_bottom(RING_ROWS[0]) if track == "CENTRE" else TOP / 2
            split = [y for y in ys if y < middle], [y for y in ys if y > middle]
            rect(cell, "Metal5", x - width / 2, 0, x + width / 2, max(split[0]) + 0.3)
            rect(cell, "Metal5", x - width / 2, min(split[1]) - 0.3, x + width / 2, TOP)
            continue
        low = 0 if where in ("bottom", "both") else ys[0] - 0.3
        high = TOP if where in ("top", "both") else ys[-1] + 0.3
        rect(cell, "Metal5", x - width / 2, low, x + width / 2, high)

    # VSS tracks tied to the Metal3 sheet wherever no opening is near
    step = 1.0
    for x in x_vss:
        for index in range(int(TOP / step)):
            y = snap(0.6 + index * step)
            if y > TOP - 0.6:
                break
            clear = all(not (hole[0] - 0.4 < x < hole[2] + 0.4 and hole[1] - 0.4 < y < hole[3] + 0.4)
                        for hole in spine.holes + [keep_out])
            if clear and x < -0.5:
                rect(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                rect(cell, "Metal4", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
                rect(cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    probes.append(("Metal5 sheet", "Metal5", snap(sheet_west + 0.3), snap(mim_bottom(RING_ROWS[0]) - 0.3)))
    probes.append(("Metal3 sheet", "Metal3", -0.6, snap(TOP - 0.3)))
    probes.extend(("VSS track", "Metal5", x, 0.1) for x in x_vss)
    return cell, centres, strips, probes


def report(centres, strips):
    for tap in ("4", "8"):
        units = centres[tap]
        sums = (sum(u[0] for u in units), sum(u[1] for u in units))
        x = sum(u[2] for u in units) / len(units)
        y = sum(u[3] for u in units) / len(units)
        print(f"tap {tap}: {len(units)} units, column sum {sums[0]}, row sum {sums[1]}, centroid ({x:.4f}, {y:.4f}) um")
    runs = {}
    for row, (tap, pieces, fixed) in strips.items():
        runs.setdefault(tap, []).append(fixed[2] - fixed[0])
    for tap, lengths in runs.items():
        print(f"tap {tap}: {len(lengths)} rows, fixed TopMetal1 run {lengths[0]:.3f} um a row, {sum(lengths):.3f} um in all")
    for tap, side in TRIM.items():
        print(f"tap {tap}: MIM trimmed to {side:g} um square")


def draw():
    """The slice, and the points that must be on the labelled VSS net in metal."""
    side, centres, strips, side_probes = half()
    report(centres, strips)
    top = gdstk.Cell("pfb_slice0")
    top.add(gdstk.Reference(side, (0, 0)))
    top.add(gdstk.Reference(side, (0, 0), rotation=math.pi, x_reflection=True))
    probes = [(what, layer, sign * x, y) for what, layer, x, y in side_probes for sign in (1, -1)]

    # VSS BRIDGES
    # Short Metal3 joins of the two halves' sheets across the centre, clear of the centre track's landings
    for row in ROWS:
        y = snap(row_centre(row) + 3.0)
        rect(top, "Metal3", -0.6, y, 0.6, y + 1.0)
        probes.append(("VSS bridge", "Metal3", 0.0, snap(y + 0.5)))

    # INPUT JOINS
    # The drawn half is N, so its VINX track carries VINP and the mirrored one's VINN. They join their
    # own side's VIN beyond the other tracks' ends, VINP above and VINN below.
    x_own, width = TRACK["VIN"]
    x_other = TRACK["VINX"][0]
    for first, second, low, high in ((-x_own, x_other, TOP, TOP + 1.1), (x_own, -x_other, -1.1, 0)):
        for x in (first, second):
            rect(top, "Metal5", x - width / 2, low, x + width / 2, high)
        bar = (snap(high - 0.8), high) if low == TOP else (low, snap(low + 0.8))
        rect(top, "Metal5", min(first, second) - width / 2, bar[0], max(first, second) + width / 2, bar[1])

    # PORT LABELS
    names = {"VIN": "VIN{}", "A": "A{}", "B": "B{}"}
    for sign, side_name in ((-1, "P"), (1, "N")):
        for track, name in names.items():
            dv.label(top, name.format(side_name), sign * TRACK[track][0], TOP - 0.2 if track == "VIN" else 0.2, "Metal5")
        dv.label(top, f"G{side_name}4", sign * TRACK["G4"][0], TOP - 0.2, "Metal5")
        dv.label(top, f"G{side_name}8", sign * TRACK["G8"][0], 0.2, "Metal5")
        dv.label(top, f"G{side_name}0", sign * TRACK["G0_12"][0], 0.2, "Metal5")
        dv.label(top, f"G{side_name}12", sign * TRACK["G0_12"][0], TOP - 0.2, "Metal5")
    dv.label(top, "P1", 0, TOP - 0.2, "Metal5")
    dv.label(top, "P2", 0, 0.2, "Metal5")
    dv.label(top, "VSS", SPINE_BAR - TM1_LINE / 2, TOP / 2, "TopMetal1")
    return top, probes
