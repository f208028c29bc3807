# Preamplifier layout
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Devices as drawn, one PCell each, sizes in um
# A schematic device drawn in several pieces repeats its name with a suffix,
# and LVS merges the parallel pieces back. Dummies have every terminal on one
# net. A resistor gives its segment length and segment count in l and ng, and
# a capacitor names its top plate first.
# A resistor in series with a source is one more rhigh line, with the device's
# source renamed to the node between them, and its name beside the device in
# ROWS. Between PMOS devices it splits the well. Keep its segments under 7 um
# in the MOS rows, so the row does not grow. MN and MP list IN as their drain,
# which puts it on the strip away from the gate strap.
#   name    kind   w     l     ng  d/top  g      s/bottom
DEVICES = """
MB       nmos   16    8     2   IBIAS  IBIAS  VSS
MB1      nmos   16    8     2   vbpd   vbn    VSS
MPB      pmos   16    2     2   vbpd   vbpd   VDD
MB3      pmos   8     2     1   vcn2   vbp    VDD
MNCB     nmos   0.7   10    1   vcn    vcn    VSS
MSGA     nmos   4     8     1   vcp    vbn    VSS
MAA      pmos   0.3   10    1   vcp    vcp    VDD
MT       pmos   192   2     24  tail   vbp    VDD
DUMA     pmos   5     0.5   1   tail   tail   tail
M2.a     pmos   5     0.5   1   fb     IN     tail
M1.a     pmos   5     0.5   1   fa     VREF   tail
M1.b     pmos   5     0.5   1   fa     VREF   tail
M2.b     pmos   5     0.5   1   fb     IN     tail
DUMB     pmos   5     0.5   1   tail   tail   tail
MSA.a    nmos   40    8     5   fa     vbn    VSS
MSB.a    nmos   40    8     5   fb     vbn    VSS
MSB.b    nmos   40    8     5   fb     vbn    VSS
MSA.b    nmos   40    8     5   fa     vbn    VSS
MSB.c    nmos   40    8     5   fb     vbn    VSS
MSA.c    nmos   40    8     5   fa     vbn    VSS
MSA.d    nmos   40    8     5   fa     vbn    VSS
MSB.d    nmos   40    8     5   fb     vbn    VSS
MCA      nmos   10    1     2   first  vcn    fa
MCB      nmos   10    1     2   dbm    vcn    fb
MCB2     nmos   10    1     2   db     vcn2   dbm
MLCA     pmos   8     1     2   first  vcp    pa
MLA      pmos   4     3     1   pa     db     VDD
MLB      pmos   4     3     1   pb     db     VDD
MLCB     pmos   8     1     2   db     vcp    pb
MO       nmos   4     2     1   OUT    first  VSS
MOP      pmos   136   2     17  OUT    vbp    VDD
MN       nmos   0.15  0.5   1   IN     gn     x
MP       pmos   0.15  0.5   1   IN     gp     x
INV1P    pmos   0.6   0.13  1   rb     RESET  VDD
INV1N    nmos   0.3   0.13  1   rb     RESET  VSS
INV2P    pmos   0.6   0.13  1   rd     rb     VDD
INV2N    nmos   0.3   0.13  1   rd     rb     VSS
INV3P    pmos   0.6   0.13  1   gp     rd     VDD
INV3N    nmos   0.3   0.13  1   gp     rd     VSS
MPU      pmos   0.3   0.13  1   gn     rb     VDD
MPD      nmos   0.3   1     1   gn     rb     vlow
MF2      nmos   0.25  1     1   VDD    IWEAK  vlow
MS2      nmos   1     8     1   vlow   IBIAS  VSS
MR.a     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.b     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.c     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.d     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.e     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.f     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.g     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MR.h     nmos   7.5   0.5   50  IWEAK  vweak  VREFB
MF       nmos   1     1     1   VDD    IWEAK  vweak
MS       nmos   2     4     1   vweak  IBIAS  VSS
MBP      pmos   2     0.13  1   vbpd   bypass_n  vbp
INVB2P   pmos   0.6   0.13  1   bypass_d  bypass_n  VDD
INVB1P   pmos   0.6   0.13  1   bypass_n  BYPASS  VDD
MBN      nmos   0.5   0.13  1   IBIAS  bypass_d  vbn
INVB2N   nmos   0.3   0.13  1   bypass_d  bypass_n  VSS
INVB1N   nmos   0.3   0.13  1   bypass_n  BYPASS  VSS
RN       rhigh  0.5   34    20  IBIAS  -      vbn
RP       rhigh  0.5   34    20  vbpd   -      vbp
RZ       rhigh  0.5   5     4   cz     -      first
R        rhigh  0.5   47    10  x      -      OUT
RCN      rhigh  0.5   45    1   vcn2   -      vcn
CN       cmim   51    51    1   vbn    -      VSS
CP       cmim   72    72    1   vbp    -      VDD
CV       cmim   25.6  25.6  1   vcn    -      VSS
CD       cmim   18    18    1   IWEAK  -      VSS
CC       cmim   10    10    1   OUT    -      cz
CGA      cmim   11.5  11.5  1   vcp    -      VDD
CG       cmim   8.1   8.1   1   gn     -      VSS
CF       cmim   5.72  5.72  1   IN     -      OUT
"""

# Rows from top to bottom, each with its well tap net and its devices left to right
# Every row has its wiring channel above it.
ROWS = [
    ("load", "VDD", "MP MOP MLCA MLA MLB MLCB MAA MT MPB MB3"),
    ("pair", "tail", "CF DUMA M2.a M1.a M1.b M2.b DUMB"),
    ("cascode", "VSS", "MN MR.a MR.b MR.c MR.d MO RZ CC MCA MCB MCB2"),
    ("replica", "VSS", "MR.e MR.f MR.g MR.h MF MS MNCB"),
    ("sink_a", "VSS", "MSA.a MSB.a MSB.b MSA.b MSGA"),
    ("sink_b", "VSS", "MSB.c MSA.c MSA.d MSB.d MB MB1 MS2"),
    ("logic_p", "VDD", "MPU INV1P INV2P INV3P"),
    ("logic_n", "VSS", "INV1N INV2N INV3N MPD MF2"),
    ("resistor", None, "R RN RP RCN"),
    ("capacitor", None, "CG CGA CD CV CP CN"),
    ("bypass_p", "VDD", "MBP INVB2P INVB1P"),
    ("bypass_n", "VSS", "MBN INVB2N INVB1N"),
]

# Spine columns from the left; a net listed twice gets two columns
# The high-impedance node first stands between two VSS columns, and the bias
# lines are grouped, the NMOS ones beside VSS and the PMOS ones with db beside VDD.
# The bypass drive sits in its own rows under the capacitors, with its columns
# at the far left, so it runs beside none of IN, x, first, gn and gp.
SPINE = ["BYPASS", "bypass_n", "bypass_d",
         "VSS", "IN", "VSS", "x", "OUT", "VREF", "tail", "fa", "fb", "VSS", "first", "VSS",
         "vbn", "vcn", "vcn2", "VSS", "VDD", "vbp", "vbpd", "vcp", "db", "VDD"]

# Put the NMOS gate line last, next to the rows, with an empty slot (None)
# before it. Beside the gp column it took a 60 mV kick from the release edge
# and held the feedback gate open into the hit, which cost gain at slow_cold.
SPINE_END = [None, "gn"]
SHIELDED = {"IN": "VSS"}

# Keep the NMOS bias lines beside VSS and the PMOS ones beside VDD, in the
# spine and in every channel. Side by side, a PMOS line that follows VDD
# pulls an NMOS line with it, and the sinks pass that on to the output.
REFERENCE = {"vbn": "VSS", "vcn": "VSS", "vcn2": "VSS",
             "vbp": "VDD", "vbpd": "VDD", "vcp": "VDD", "db": "VDD", "pa": "VDD", "pb": "VDD"}

# Run the feedback gate's x track just above the IN shield and its gate
# lines below it, so the x strap does not climb the channel beside the gn or
# gp strap. A long x strap beside gn coupled 1.7 fF, and the ramp current
# through it and the series rhigh was left on Cf at every release.
FOOT = ["x"]
BELOW_SHIELD = ["gn", "gp"]

# Draw the feedback gate against the top of its row. At the foot of a tall
# row its IN and x straps ran side by side up to the channel for 14 um.
RAISED = {"MN", "MP"}
PORTS = ["IN", "OUT", "VREF", "VREFB", "IWEAK", "IBIAS", "RESET", "BYPASS", "VDD", "VSS"]

# Pitches in um
DEVICE_GAP = 2.5
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
COLUMN_PITCH = 1.0
ROW_GAP = 3.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def read_devices(text):
    devices = {}
    for line in text.strip().splitlines():
        name, kind, w, l, ng, a, g, b = line.split()
        devices[name] = dict(kind=kind, w=float(w), l=float(l), ng=int(ng), a=a, g=g, b=b)
    return devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("preamp")
        self.cell = self.top
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, x, y, bottom, top):
        # Stack vias from one metal up to another, with pads on every metal between
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.square(VIAS[level], x, y, 0.095)
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, 0.2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(found)


def um(value):
    return f"{value:g}u"


# Pins are (net, x, y, layer): a vertical strap on that layer runs from (x, y) up to the net's track.
def draw_mos(drawing, device, x, y):
    kind = device["kind"]
    cell = drawing.pcell(kind, dict(w=um(device["w"]), l=um(device["l"]), ng=str(device["ng"])))
    drawing.place(cell, x, y)
    strips = [box for box in drawing.shapes_of(cell, "Metal1")]
    strips = sorted({box for box in strips if box[3] - box[1] > 0.1}, key=lambda box: box[0])
    fingers = sorted(set(drawing.shapes_of(cell, "GatPoly")), key=lambda box: box[0])
    pins = []

    # Pad each diffusion strip for a via
    top = 0.0
    for number, (x0, y0, x1, y1) in enumerate(strips):
        xc, yc = x + (x0 + x1) / 2, y + (y0 + y1) / 2
        drawing.box("Metal1", xc - 0.125, yc - 0.19, xc + 0.125, yc + 0.19)
        drawing.square("Via1", xc, yc, 0.095)
        pins.append((device["b"] if number % 2 == 0 else device["a"], xc, yc - 0.145, "Metal2"))
        top = max(top, y1, (y0 + y1) / 2 + 0.19)

    # Join the gate fingers with a poly bar and contact it left of the device
    gate_y = y + top + 0.4
    gate_x = x - 0.55
    for x0, y0, x1, y1 in fingers:
        drawing.box("GatPoly", x + x0, y + y1 - 0.05, x + x1, gate_y + 0.2)
    drawing.box("GatPoly", gate_x - 0.2, gate_y - 0.2, x + fingers[-1][2], gate_y + 0.2)
    drawing.square("Cont", gate_x, gate_y, 0.08)
    drawing.square("Metal1", gate_x, gate_y, 0.18)
    drawing.via(gate_x, gate_y, "Metal1", "Metal2")
    pins.append((device["g"], gate_x, gate_y - 0.145, "Metal2"))

    right = x + cell.dbbox().right
    return pins, right, gate_y + 0.2


def draw_rhigh(drawing, device, x, y):
    segments, length, pitch = device["ng"], device["l"], 2.5
    cell = drawing.pcell("rhigh", dict(w=um(device["w"]), l=um(length)))
    pads = {}
    for number in range(segments):
        left = x + number * pitch
        drawing.place(cell, left, y + 0.61)
        pads[number, "bottom"] = (left + 0.25, y + 0.61 - 0.28)
        pads[number, "top"] = (left + 0.25, y + 0.61 + length + 0.28)

    # Chain the segments in series, alternately at the top and the bottom
    for number in range(segments - 1):
        end = "top" if number % 2 == 0 else "bottom"
        (xa, ya), (xb, _) = pads[number, end], pads[number + 1, end]
        drawing.box("Metal1", xa - 0.23, ya - 0.13, xb + 0.23, ya + 0.13)
    last = segments - 1
    free = "bottom" if last % 2 == 1 else "top"

    # Move a single segment's lower via out to its left, so the strap from it
    # does not run over the upper via.
    start = pads[0, "bottom"]
    if segments == 1:
        drawing.box("Metal1", start[0] - 0.9, start[1] - 0.13, start[0] + 0.23, start[1] + 0.13)
        start = (start[0] - 0.7, start[1])

    pins = []
    for net, (xc, yc) in ((device["a"], start), (device["b"], pads[last, free])):
        drawing.via(xc, yc, "Metal1", "Metal2")
        pins.append((net, xc, yc - 0.145, "Metal2"))
    return pins, x + last * pitch + 0.7, y + 0.61 + length + 0.61


def draw_cmim(drawing, device, x, y):
    width, length = device["w"], device["l"]
    cell = drawing.pcell("cmim", dict(w=um(width), l=um(length)))
    drawing.place(cell, x + 0.6, y + 0.6)
    left, bottom = x + 0.6, y + 0.6
    plate = drawing.shapes_of(cell, "TopMetal1")[0]
    pins = [
        (device["a"], left + plate[2] - 0.82, bottom + plate[3] - 1.0, "TopMetal1"),
        (device["b"], left + 0.5, bottom + length, "Metal5"),
    ]
    return pins, x + width + 1.2, y + length + 1.2


DRAWERS = {"nmos": draw_mos, "pmos": draw_mos, "rhigh": draw_rhigh, "cmim": draw_cmim}


def strap_to_track(drawing, net, x, y, layer, track_y):
    if layer == "Metal2":
        drawing.box("Metal2", x - 0.1, y, x + 0.1, track_y + 0.145)
        drawing.via(x, track_y, "Metal2", "Metal3")
    elif layer == "Metal5":
        drawing.box("Metal5", x - 0.5, y, x + 0.5, track_y + 0.5)
        drawing.via(x, track_y, "Metal3", "Metal5")
    else:
        drawing.box("TopMetal1", x - 0.82, y, x + 0.82, track_y + 0.82)
        drawing.square("TopVia1", x, track_y, 0.21)
        drawing.square("Metal5", x, track_y, 0.5)
        drawing.via(x, track_y, "Metal3", "Metal5")


# Put a shielded net at the foot of its channel, so its straps stay short
# and no other strap runs beside them across the channel.
def track_order(nets):
    shielded = []
    for net in nets:
        if net in SHIELDED and net not in shielded:
            shielded = [SHIELDED[net], net, SHIELDED[net] + "#shield"] + shielded
    foot = [net for net in FOOT if net in nets]
    below = [net for net in BELOW_SHIELD if net in nets]
    rest = [net for net in nets if net not in shielded + foot + below]

    # Put the PMOS lines and VDD at the top and the NMOS lines and VSS below,
    # with a VSS track across the spine between the two groups where no VDD
    # track parts them
    high = [net for net in rest if REFERENCE.get(net) == "VDD"] + [net for net in rest if net == "VDD"]
    low = [net for net in rest if net == "VSS"] + [net for net in rest if REFERENCE.get(net) == "VSS"]
    middle = [net for net in rest if net not in high and net not in low]
    if high and (middle or low) and "VDD" not in high:
        high.append("VSS#split")
    return high + middle + low + foot + shielded + below


def draw_rows(drawing, devices):
    rows = []
    for name, tap, members in ROWS:
        # Measure the row once in a scratch cell, to find the top for raised devices
        drawing.cell = drawing.layout.create_cell("scratch")
        tops = {}
        x = 1.0
        for member in members.split():
            device = devices[member]
            _, right, tops[member] = DRAWERS[device["kind"]](drawing, device, x, 0.0)
            x = right + DEVICE_GAP
        drawing.layout.delete_cell(drawing.cell.cell_index())
        ceiling = max(tops.values())

        drawing.cell = drawing.layout.create_cell("row_" + name)
        x, height, pins, wells, previous = 1.0, 0.0, [], [], None
        for member in members.split():
            device = devices[member]
            lift = ceiling - tops[member] if member in RAISED else 0.0
            found, right, top = DRAWERS[device["kind"]](drawing, device, x, lift)
            pins += found
            if device["kind"] == "pmos":
                if wells and wells[-1][2] == previous:
                    wells[-1] = (wells[-1][0], right + 0.3, member)
                else:
                    wells.append((x - 1.0, right + 0.3, member))
            previous = member
            height = max(height, top)
            x = right + DEVICE_GAP
        rows.append(dict(name=name, tap=tap, cell=drawing.cell, pins=pins, wells=wells,
                         height=height, width=x))
    drawing.cell = drawing.top
    return rows


def build(output):
    devices = read_devices(DEVICES)
    drawing = Drawing()
    rows = draw_rows(drawing, devices)

    # Give a spine column to every net that leaves its channel
    spine = list(SPINE)
    seen = {}
    for row in rows:
        for net in {pin[0] for pin in row["pins"]}:
            seen[net] = seen.get(net, 0) + 1
        if row["tap"]:
            seen[row["tap"]] = seen.get(row["tap"], 0) + 2
    spine += sorted(net for net, count in seen.items()
                    if count > 1 and net not in spine and net not in SPINE_END)
    spine += SPINE_END
    left = -(len(spine) * COLUMN_PITCH + 1.0)
    columns = {}
    for number, net in enumerate(spine):
        if net:
            columns.setdefault(net, []).append(left + 0.5 + number * COLUMN_PITCH)
    reach = {net: [] for net in columns}

    # Stack the rows downwards, each under its own channel
    y = 0.0
    tracks = {}
    for row in rows:
        nets = []
        for pin in row["pins"]:
            if pin[0] not in nets:
                nets.append(pin[0])
        order = track_order(nets)
        print(f"preamp: {row['name']} channel " + " ".join(order))
        channel_bottom = y - 0.8 - len(order) * TRACK_PITCH
        origin = channel_bottom - 1.2 - row["height"]
        drawing.place(row["cell"], 0.0, origin)

        # Run one track per net and strap every pin up to it
        for number, entry in enumerate(order):
            net = entry.split("#")[0]
            track_y = y - 0.8 - number * TRACK_PITCH
            xs = [pin[1] for pin in row["pins"] if pin[0] == entry]
            if entry.endswith("#split"):
                xs = []
            elif not xs:
                xs = [pin[1] for pin in row["pins"] if pin[0] in SHIELDED]
            xs += columns.get(net, [])
            drawing.box("Metal3", min(xs) - 0.3, track_y - TRACK_WIDTH / 2,
                        max(xs) + 0.3, track_y + TRACK_WIDTH / 2)
            for column in columns.get(net, []):
                drawing.via(column, track_y, "Metal3", "Metal4")
                reach[net].append(track_y)
            tracks.setdefault(net, (min(xs), track_y))
        for net, x, pin_y, layer in row["pins"]:
            track_y = y - 0.8 - order.index(net) * TRACK_PITCH
            strap_to_track(drawing, net, x, origin + pin_y, layer, track_y)

        # Tap the well or substrate along the row and feed it from the spine
        # Each run of PMOS devices gets its own well, so a resistor between
        # two runs stays on the substrate.
        bottom = origin - 0.4
        if row["tap"]:
            kind = "ptap1" if row["tap"] == "VSS" else "ntap1"
            tap_y = origin - 2.5
            spans = [(1.0, row["width"] - DEVICE_GAP)]
            if row["wells"]:
                spans = [(start + 0.5, end - 0.5) for start, end, _ in row["wells"]]
            for start, end in spans:
                width = round(end - start, 2)
                drawing.place(drawing.pcell(kind, dict(w=um(width), l="1u")), start, tap_y)
                if kind == "ntap1":
                    drawing.box("NWell", start - 0.5, tap_y - 0.6, end + 0.5, origin + row["height"] + 0.4)
            column = columns[row["tap"]][0]
            drawing.box("Metal1", column - 0.2, tap_y + 0.2, spans[-1][0] + 1.0, tap_y + 0.8)
            drawing.via(column, tap_y + 0.5, "Metal1", "Metal4")
            reach[row["tap"]].append(tap_y + 0.5)
            bottom = tap_y - 0.6
        y = bottom - ROW_GAP

    # Run each spine column over every track and tap of its net
    for net, xs in columns.items():
        for x in xs:
            drawing.box("Metal4", x - 0.15, min(reach[net]) - 0.2, x + 0.15, max(reach[net]) + 0.2)

    # Label the ports on their first track
    for port in PORTS:
        x, track_y = tracks[port]
        drawing.box("Metal3.pin", x - 0.3, track_y - TRACK_WIDTH / 2, x + 0.7, track_y + TRACK_WIDTH / 2)
        drawing.top.shapes(drawing.index["Metal3.text"]).insert(db.DText(port, db.DTrans(x + 0.2, track_y)))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print(f"preamp: {box.width():.1f} x {box.height():.1f} um written to {output}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp.gds")
