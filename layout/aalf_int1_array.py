import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, dbu  # noqa: E402

drawing = Drawing("aalf_int1_array")
layout = drawing.layout

# unit grid
unit = 11.5
pitch = 14.0
columns, rows = 18, 13
centre_row = rows // 2

# topmetal1 of the kit's cmim, inside its mim
top_plate_low, top_plate_high = 0.08, 11.42


def mim_x(column):
    return (column + 1) * pitch


def mim_y(row):
    return (row + 1) * pitch


# side n is drawn as the mirror image of side p about the array's vertical centre line
centre_x = (mim_x(0) + mim_x(columns - 1) + unit) / 2
twin = {"sump": "sumn", "bp": "bn", "ainp": "ainn", "afbp": "afbn", "vfp": "vfn", "v2n": "v2p", "v1p": "v1n"}
twin.update({second: first for first, second in list(twin.items())})


def mirror_x(x):
    return 2 * centre_x - x


def rect(layer, x1, y1, x2, y2, mirrored=False):
    drawing.rect(layer, x1, y1, x2, y2)
    if mirrored:
        drawing.rect(layer, mirror_x(x1), y1, mirror_x(x2), y2)


def square(layer, x, y, size, mirrored=False):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirrored)


label = drawing.label


def place(name, x, y, mirrored=False, **params):
    cell = drawing.pcell(name, pya.Trans(dbu(x), dbu(y)), **params)
    if mirrored:
        drawing.pcell(name, pya.Trans(dbu(mirror_x(x)), dbu(y)) * pya.Trans.M90, **params)
    return cell


# every row but the centre row is half side p and half side n, left half p in rows marked p
# the halves alternate from row to row, so both sides have the same row centroid and the array stays
# a mirror image of itself with p and n swapped
# the centre row puts 7 units of side p left of cin and cfb and 7 of side n right of them, which moves
# the two ca centroids apart by 0.67 of a pitch along the rows
left_side = {}
for r in range(centre_row):
    left_side[r] = "p" if r % 2 == 0 else "n"
    left_side[rows - 1 - r] = "n" if r % 2 == 0 else "p"
half_columns = columns // 2

# centre row: cfbp cinp cinn cfbn in the middle, ca of side p to the left and side n to the right
special = {7: ("afbp", "bp"), 8: ("ainp", "bp"), 9: ("ainn", "bn"), 10: ("afbn", "bn")}


def unit_nets(column, row):
    if row == centre_row:
        if column in special:
            bottom, top_plate = special[column]
            return top_plate, bottom
        side = "p" if column < 7 else "n"
    else:
        side = left_side[row]
        if column >= half_columns:
            side = "n" if side == "p" else "p"
    return "sum" + side, "v1" + side


# units, dummies included
for column in range(-1, columns + 1):
    for row in range(-1, rows + 1):
        place("cmim", mim_x(column), mim_y(row), w="11.5u", l="11.5u")


def halves(first, last):
    if first < half_columns <= last:
        return [(first, half_columns - 1), (half_columns, last)]
    return [(first, last)]


# active rows: merged bottom plates and top-plate bridges by segment
for row in range(rows):
    segments = [(0, 6), (7, 8), (9, 10), (11, 17)] if row == centre_row else [(0, columns - 1)]
    y = mim_y(row)
    for first, last in segments:
        if not (row == centre_row and first in (7, 9)):
            for start, stop in halves(first, last):
                rect("Metal5", mim_x(start) - 0.6, y - 0.6, mim_x(stop) + unit + 0.6, y + unit + 0.6)
        for start, stop in halves(first, last):
            for column in range(start, stop):
                x = mim_x(column)
                rect("TopMetal1", x + top_plate_high - 0.5, y + unit / 2 - 1.5, x + pitch + top_plate_low + 0.5, y + unit / 2 + 1.5)

# dummy ring: one merged bottom plate a side, bridged top plates, and a tie between them in every gap
low, high = mim_x(-1), mim_x(columns)
bottom_y, top_y = mim_y(-1), mim_y(rows)
for y in (bottom_y, top_y):
    rect("Metal5", low - 0.6, y - 0.6, high + unit + 0.6, y + unit + 0.6)
    for column in range(-1, columns):
        x = mim_x(column) + unit + (pitch - unit) / 2
        rect("TopMetal1", x - 1.83, y + unit / 2 - 1.5, x + 1.83, y + unit / 2 + 1.5)
        square("TopVia1", x, y + unit / 2, 0.42)
for x in (low, high):
    rect("Metal5", x - 0.6, bottom_y - 0.6, x + unit + 0.6, top_y + unit + 0.6)
    for row in range(-1, rows):
        y = mim_y(row) + unit + (pitch - unit) / 2
        rect("TopMetal1", x + unit / 2 - 1.5, y - 1.83, x + unit / 2 + 1.5, y + 1.83)
        square("TopVia1", x + unit / 2, y, 0.42)

# wiring tracks below the array, metal3
# a pair holds a net of side p in the left half and its twin in the right half
# the summing nodes sit nearest the array and swap halves at the centre line, and fixed levels separate
# the floating plates from every switched net, because coupling between them moves charge onto the
# capacitors
track_levels = [("sump", "sumn"), ("sumn", "sump"), ("bp", "bn"), "vcmi", ("ainp", "ainn"), "vss",
                ("afbp", "afbn"), "vcmo", ("vfp", "vfn"), ("v2n", "v2p"),
                "p1", "p1b", "p2", "p2b", "p1e", "p2e", "rst"]
track_pitch = 1.0
shields = ("vcmi", "vss", "vcmo")
track_heights = {}
for k, level in enumerate(track_levels):
    y = bottom_y - 3.5 - k * track_pitch
    for half, net in enumerate(level if isinstance(level, tuple) else (level, level)):
        track_heights[net, half] = y
track_base = min(track_heights.values())
track_taps = {}


def track_y(net, x):
    return track_heights[net, 0 if x < centre_x else 1]


def tap(net, x, mirrored=False):
    track_taps.setdefault((net, track_y(net, x)), []).append(x)
    if mirrored:
        tap(twin.get(net, net), mirror_x(x))


def top_metal2_line(net, x, y_high, rows_joined, mirrored=True):
    rect("TopMetal2", x - 1.0, track_y(net, x) - 1.0, x + 1.0, y_high, mirrored)
    place("via_stack", x, track_y(net, x), mirrored, b_layer="Metal3", t_layer="TopMetal2", vn_columns=2, vn_rows=2)
    tap(net, x, mirrored)
    for row in rows_joined:
        square("TopVia2", x, mim_y(row) + unit / 2, 0.9, mirrored)


# summing nodes on topmetal2 over the outer columns, both halves
top_row_centre = mim_y(rows - 1) + unit / 2 + 1.0
for side, offset in (("p", 2.5), ("n", 9.0)):
    joined = [row for row in range(rows) if unit_nets(0, row)[0] == "sum" + side]
    top_metal2_line("sum" + side, mim_x(0) + offset, top_row_centre, joined)
    label("TopMetal2", "sum" + side, mim_x(0) + offset, top_row_centre - 1.0)

# crossing of a twin pair at the centre line
# the net from the upper left to the lower right stays on its layer, and its twin bridges it on another
bridge_reach = 0.755


def crossing(y_upper, y_lower, layer, bridge, via):
    rect(layer, centre_x - 0.2, y_lower - 0.2, centre_x + 0.2, y_upper + 0.2)
    rect(bridge, centre_x - 1.1, y_lower - 0.2, centre_x + 0.2, y_lower + 0.2)
    rect(bridge, centre_x - 0.2, y_lower - 0.2, centre_x + 0.2, y_upper + 0.2)
    rect(bridge, centre_x - 0.2, y_upper - 0.2, centre_x + 1.1, y_upper + 0.2)
    square(via, centre_x - 0.9, y_lower, 0.19)
    square(via, centre_x + 0.9, y_upper, 0.19)


# integrator outputs on metal4 in the gaps beside the outer columns, joined above the array
# the outer strap of each half reaches the upper line, and v1p and v1n swap lines at the centre line
v1_upper = top_y + unit + 2.5
v1_lower = v1_upper - 1.0
v1_ends = {"v1p": (centre_x + 0.2, centre_x - 0.2), "v1n": (centre_x - bridge_reach, centre_x + bridge_reach)}
for gap_column, side, y_line in ((0, "p", v1_upper), (1, "n", v1_lower)):
    net = "v1" + side
    x = mim_x(gap_column) + unit + (pitch - unit) / 2
    rect("Metal4", x - 0.2, mim_y(0), x + 0.2, y_line + 0.2, True)
    for row in range(rows):
        if unit_nets(gap_column, row)[1] == net and unit_nets(gap_column + 1, row)[1] == net:
            for dy in (-0.25, 0.25):
                square("Via4", x, mim_y(row) + unit / 2 + dy, 0.19, True)
    rect("Metal4", x - 0.2, y_line - 0.2, v1_ends[net][0], y_line + 0.2)
    rect("Metal4", v1_ends[twin[net]][1], y_line - 0.2, mirror_x(x) + 0.2, y_line + 0.2)
    label("Metal4", net, x, y_line)
crossing(v1_upper, v1_lower, "Metal4", "Metal3", "Via3")

# input and feedback capacitors: top plates down on topmetal2, bottom plates down on metal4
centre_y = mim_y(centre_row)
top_metal2_line("bp", mim_x(7) + 2.5, centre_y + unit / 2 + 1.0, [centre_row])
for column in (7, 8):
    bottom = special[column][0]
    x = mim_x(column) + unit / 2
    rect("Metal4", x - 0.6, centre_y - 0.55, x + 0.6, centre_y - 0.05, True)
    rect("Metal4", x - 0.2, track_y(bottom, x) - 0.15, x + 0.2, centre_y - 0.05, True)
    square("Via3", x, track_y(bottom, x), 0.19, True)
    tap(bottom, x, True)
    for dx in (-0.3, 0.3):
        square("Via4", x + dx, centre_y - 0.3, 0.19, True)

# dummy ring to vss on both sides
tie_x = low + unit / 2
rect("Metal5", tie_x - 0.5, track_y("vss", tie_x) - 0.35, tie_x + 0.5, bottom_y, True)
place("via_stack", tie_x, track_y("vss", tie_x), True, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
tap("vss", tie_x, True)

# switches of side p, left of the centre line in order from it, and mirrored for side n
# left contact, gate, right contact, width
nmos_switches = [
    ("vfp", "p1", "ainp", 2), ("v2n", "p1", "afbp", 2), ("vcmo", "p2", "afbp", 2),
    ("vcmi", "p1e", "bp", 1), ("sump", "p2e", "bp", 1), ("vcmi", "rst", "sump", 1),
]
pmos_switches = [("vfp", "p1b", "ainp", 4), ("v2n", "p1b", "afbp", 4), ("vcmo", "p2b", "afbp", 4)]
device_pitch = 6.0
device_y = track_base - 9.0
rail_y = device_y - 1.6
pmos_y = rail_y - 8.5
pmos_rail_y = pmos_y - 1.6
gate_offset = 0.405
contact_offset = 0.255


def up(net, x, y, mirrored=True):
    y_track = track_y(net, x)
    rect("Metal2", x - 0.13, y, x + 0.13, y_track + 0.15, mirrored)
    square("Via2", x, y_track, 0.19, mirrored)
    tap(net, x, mirrored)


def contact(net, x, y, mirrored=True):
    rect("Metal1", x - 0.155, y - 0.2, x + 0.155, y + 0.2, mirrored)
    square("Via1", x, y, 0.19, mirrored)
    up(net, x, y - 0.2, mirrored)


def device(kind, centre, y, width, mirrored):
    cell = place("nmos" if kind == "n" else "pmos", centre - gate_offset, y, mirrored, w=f"{width}u", l="0.13u", ng=1)
    if cell.bbox_per_layer(layout.layer(6, 0)).empty():
        raise SystemExit(f"error: {kind}mos w={width}u has no contacts")
    rect("GatPoly", centre - 0.065, y + width + 0.1, centre + 0.065, y + width + 0.35, mirrored)
    place("via_stack", centre, y + width + 0.45, mirrored, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def side_switch(kind, centre, y, left, gate, right, width):
    device(kind, centre, y, width, True)
    contact(left, centre - contact_offset, y + width / 2)
    contact(right, centre + contact_offset, y + width / 2)

    # gate taken out to the left on metal1
    rect("Metal1", centre - 1.755, y + width + 0.35, centre + 0.13, y + width + 0.55, True)
    rect("Metal1", centre - 1.755, y + width + 0.25, centre - 1.455, y + width + 0.65, True)
    square("Via1", centre - 1.605, y + width + 0.45, 0.19, True)
    up(gate, centre - 1.605, y + width + 0.25)


# the shorting switch straddles the centre line, its contacts jog out on metal1 and its gate is
# taken out on both sides, so ainp and ainn see the same wiring
def centre_switch(kind, y, gate, width, jog, reach):
    device(kind, centre_x, y, width, False)
    for side, net in ((-1, "ainp"), (1, "ainn")):
        x = centre_x + side * contact_offset
        rect("Metal1", x, y + width / 2 - 0.2, centre_x + side * (jog + 0.155), y + width / 2 + 0.2)
        square("Via1", centre_x + side * jog, y + width / 2, 0.19)
        up(net, centre_x + side * jog, y + width / 2 - 0.2, False)
        rect("Metal1", centre_x + side * (reach - 0.15), y + width + 0.25, centre_x + side * (reach + 0.15), y + width + 0.65)
        square("Via1", centre_x + side * reach, y + width + 0.45, 0.19)
        up(gate, centre_x + side * reach, y + width + 0.25, False)
    rect("Metal1", centre_x - reach - 0.15, y + width + 0.35, centre_x + reach + 0.15, y + width + 0.55)


for k, (left, gate, right, width) in enumerate(nmos_switches):
    side_switch("n", centre_x - (k + 1) * device_pitch, device_y, left, gate, right, width)
centre_switch("n", device_y, "p2", 2, 1.0, 1.8)

# pmos sit half a pitch off the nmos, so their lines pass up between the nmos
for k, (left, gate, right, width) in enumerate(pmos_switches):
    side_switch("p", centre_x - (k + 1.5) * device_pitch, pmos_y, left, gate, right, width)
centre_switch("p", pmos_y, "p2b", 4, 2.6, 3.4)

# substrate ties and the vss rail under the nmos row
rail_reach = (len(nmos_switches) + 0.7) * device_pitch
rect("Metal1", centre_x - rail_reach, rail_y - 0.3, centre_x + rail_reach, rail_y + 0.3)
label("Metal1", "vss", centre_x - rail_reach + 0.5, rail_y)
for k in range(len(nmos_switches)):
    place("ptap1", centre_x - (k + 1) * device_pitch - 0.39, rail_y - 0.39, True, w="0.78u", l="0.78u")
place("ptap1", centre_x - 0.39, rail_y - 0.39, w="0.78u", l="0.78u")
vss_x = centre_x - rail_reach + 0.5
rect("Metal1", vss_x - 0.155, rail_y - 0.3, vss_x + 0.155, rail_y + 0.3, True)
square("Via1", vss_x, rail_y, 0.19, True)
up("vss", vss_x, rail_y - 0.2)

# nwell, its ties and the vdd rail under the pmos row
well_reach = (len(pmos_switches) + 1.5) * device_pitch
rect("NWell", centre_x - well_reach, pmos_rail_y - 1.0, centre_x + well_reach, pmos_y + 4.0 + 0.8)
rect("Metal1", centre_x - well_reach + 0.5, pmos_rail_y - 0.3, centre_x + well_reach - 0.5, pmos_rail_y + 0.3)
label("Metal1", "vdd", centre_x - well_reach + 1.0, pmos_rail_y)
for k in range(len(pmos_switches)):
    place("ntap1", centre_x - (k + 1.5) * device_pitch - 0.39, pmos_rail_y - 0.39, True, w="0.78u", l="0.78u")
place("ntap1", centre_x - 0.39, pmos_rail_y - 0.39, w="0.78u", l="0.78u")

# tracks span their own taps only, the fixed levels span them all as shields, and the summing nodes
# run on to their crossing
every_tap = [x for taps in track_taps.values() for x in taps]
sum_ends = {"sump": (centre_x + 0.2, centre_x - 0.2), "sumn": (centre_x - bridge_reach, centre_x + bridge_reach)}
labelled = set()
for (net, y), taps in track_taps.items():
    if net in shields:
        taps = every_tap
    start, end = min(taps) - 0.5, max(taps) + 0.5
    if net in sum_ends:
        if end < centre_x:
            end = sum_ends[net][0]
        else:
            start = sum_ends[net][1]
    rect("Metal3", start, y - 0.2, end, y + 0.2)
    if net not in ("ainp", "ainn", "afbp", "afbn", "bp", "bn") and net not in labelled:
        label("Metal3", net, min(taps), y)
        labelled.add(net)
crossing(track_heights["sump", 0], track_heights["sumn", 0], "Metal3", "Metal4", "Via3")

drawing.write()
