import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds_path = os.path.join(root, "build", "gds", "aalf_int1_array.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("aalf_int1_array")

layers = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0),
}
pins = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal2": (134, 25)}


def dbu(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*layers[layer])
    top.shapes(index).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    index = layout.layer(*pins[layer])
    top.shapes(index).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


variants = {}


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", dict(params))
        if cell is None:
            raise SystemExit(f"error: SG13_dev has no PCell {name}")
        variants[key] = cell
    top.insert(pya.CellInstArray(variants[key].cell_index(), pya.Trans(dbu(x), dbu(y))))
    return variants[key]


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


# ca rows in mirrored pairs about the centre row, so each side's centroid sits on the centre row
# the centre row puts 7 units of side p left of cin and cfb and 7 of side n right of them, which moves
# the two ca centroids apart by 0.67 of a pitch along the rows
pair_side = ["p", "n", "n", "p", "p", "n"]
row_side = {}
for r in range(centre_row):
    row_side[r] = row_side[rows - 1 - r] = pair_side[r]

# centre row: cfbp cinp cinn cfbn in the middle, ca of side p to the left and side n to the right
special = {7: ("afbp", "bp"), 8: ("ainp", "bp"), 9: ("ainn", "bn"), 10: ("afbn", "bn")}


def unit_nets(column, row):
    if row == centre_row:
        if column in special:
            bottom, top_plate = special[column]
            return top_plate, bottom
        side = "p" if column < 7 else "n"
    else:
        side = row_side[row]
    return "sum" + side, "v1" + side


# units, dummies included
for column in range(-1, columns + 1):
    for row in range(-1, rows + 1):
        place("cmim", mim_x(column), mim_y(row), w="11.5u", l="11.5u")

# active rows: merged bottom plates and top-plate bridges by segment
for row in range(rows):
    segments = [(0, 6), (7, 8), (9, 10), (11, 17)] if row == centre_row else [(0, columns - 1)]
    y = mim_y(row)
    for first, last in segments:
        if not (row == centre_row and first in (7, 9)):
            rect("Metal5", mim_x(first) - 0.6, y - 0.6, mim_x(last) + unit + 0.6, y + unit + 0.6)
        for column in range(first, last):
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

# wiring tracks below the array, metal3, one net each
# the summing-side nets sit nearest the array, and fixed levels separate the floating input plates
# from every switched net, because coupling between them moves charge onto the capacitors
track_nets = ["rst", "p2e", "p1e", "p2b", "p2", "p1b", "p1", "v2n", "v2p", "vfn", "vfp", "vcmo",
              "afbn", "afbp", "vss", "ainn", "ainp", "vcmi", "bn", "bp", "sumn", "sump"]
track_pitch = 1.0
track_base = bottom_y - 3.5 - track_pitch * (len(track_nets) - 1)
track_y = {net: track_base + k * track_pitch for k, net in enumerate(track_nets)}
track_taps = {net: [] for net in track_nets}


def top_metal2_line(net, x, y_high, rows_joined, to_track=True):
    if to_track:
        rect("TopMetal2", x - 1.0, track_y[net] - 1.0, x + 1.0, y_high)
        place("via_stack", x, track_y[net], b_layer="Metal3", t_layer="TopMetal2", vn_columns=2, vn_rows=2)
        track_taps[net].append(x)
    else:
        rect("TopMetal2", x - 1.0, mim_y(0) + unit / 2 - 1.0, x + 1.0, y_high)
    for row in rows_joined:
        square("TopVia2", x, mim_y(row) + unit / 2, 0.9)


def metal4_line(x, y_low, y_high, via_ys):
    rect("Metal4", x - 0.2, y_low, x + 0.2, y_high)
    for y in via_ys:
        square("Via4", x, y - 0.25, 0.19)
        square("Via4", x, y + 0.25, 0.19)


# summing nodes on topmetal2 over the outer active columns
# the right-hand pair joins through the full rows and stays out of the channel
top_row_centre = mim_y(rows - 1) + unit / 2 + 1.0
for column, offsets in ((0, (2.5, 9.0)), (columns - 1, (9.0, 2.5))):
    for side, offset in zip("pn", offsets):
        joined = [row for row in range(rows) if unit_nets(column, row)[0] == "sum" + side]
        top_metal2_line("sum" + side, mim_x(column) + offset, top_row_centre, joined, to_track=column == 0)
        if column == 0:
            label("TopMetal2", "sum" + side, mim_x(column) + offset, top_row_centre - 1.0)

# integrator outputs on metal4 in the gaps beside the outer columns, both sides
for gap_column, side in ((0, "p"), (1, "n"), (columns - 3, "p"), (columns - 2, "n")):
    x = mim_x(gap_column) + unit + (pitch - unit) / 2
    via_ys = [mim_y(row) + unit / 2 for row in range(rows)
              if unit_nets(gap_column, row)[1] == "v1" + side and unit_nets(gap_column + 1, row)[1] == "v1" + side]
    metal4_line(x, mim_y(0), mim_y(rows - 1) + unit, via_ys)
    label("Metal4", "v1" + side, x, mim_y(rows - 1) + unit - 0.5)

# input and feedback capacitors: top plates up on topmetal2, bottom plates down on metal4
centre_y = mim_y(centre_row)
top_metal2_line("bp", mim_x(7) + 2.5, centre_y + unit / 2 + 1.0, [centre_row])
top_metal2_line("bn", mim_x(10) + 9.0, centre_y + unit / 2 + 1.0, [centre_row])
for column, (bottom, _) in special.items():
    x = mim_x(column) + unit / 2
    rect("Metal4", x - 0.6, centre_y - 0.55, x + 0.6, centre_y - 0.05)
    rect("Metal4", x - 0.2, track_y[bottom] - 0.15, x + 0.2, centre_y - 0.05)
    square("Via3", x, track_y[bottom], 0.19)
    track_taps[bottom].append(x)
    for dx in (-0.3, 0.3):
        square("Via4", x + dx, centre_y - 0.3, 0.19)

# dummy ring to vss
tie_x = low + unit / 2
rect("Metal5", tie_x - 0.5, track_y["vss"] - 0.35, tie_x + 0.5, bottom_y)
place("via_stack", tie_x, track_y["vss"], b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
track_taps["vss"].append(tie_x)

# switches
# drain, gate, source, kind and width, as in the schematic
switches = [
    ("ainp", "p1", "vfp", "n", 2), ("ainn", "p1", "vfn", "n", 2), ("ainp", "p2", "ainn", "n", 2),
    ("afbp", "p1", "v2n", "n", 2), ("afbn", "p1", "v2p", "n", 2),
    ("afbp", "p2", "vcmo", "n", 2), ("afbn", "p2", "vcmo", "n", 2),
    ("bp", "p1e", "vcmi", "n", 1), ("bn", "p1e", "vcmi", "n", 1),
    ("bp", "p2e", "sump", "n", 1), ("bn", "p2e", "sumn", "n", 1),
    ("sump", "rst", "vcmi", "n", 1), ("sumn", "rst", "vcmi", "n", 1),
    ("ainp", "p1b", "vfp", "p", 4), ("ainn", "p1b", "vfn", "p", 4), ("ainp", "p2b", "ainn", "p", 4),
    ("afbp", "p1b", "v2n", "p", 4), ("afbn", "p1b", "v2p", "p", 4),
    ("afbp", "p2b", "vcmo", "p", 4), ("afbn", "p2b", "vcmo", "p", 4),
]
device_pitch = 6.0
device_y = track_base - 9.0
nmos_x0 = low + 20.0
pmos_x0 = nmos_x0 + 13 * device_pitch + 12.0


def up(net, x, y):
    rect("Metal2", x - 0.13, y, x + 0.13, track_y[net] + 0.15)
    square("Via2", x, track_y[net], 0.19)
    track_taps[net].append(x)


def source_drain(net, x, y):
    rect("Metal1", x - 0.155, y - 0.2, x + 0.155, y + 0.2)
    square("Via1", x, y, 0.19)
    up(net, x, y - 0.2)


nmos_count = pmos_count = 0
for drain, gate, source, kind, width in switches:
    if kind == "n":
        x = nmos_x0 + nmos_count * device_pitch
        nmos_count += 1
    else:
        x = pmos_x0 + pmos_count * device_pitch
        pmos_count += 1
    y = device_y
    cell = place("nmos" if kind == "n" else "pmos", x, y, w=f"{width}u", l="0.13u", ng=1)
    contacts = cell.bbox_per_layer(layout.layer(6, 0))
    if contacts.empty():
        raise SystemExit(f"error: {kind}mos w={width}u has no contacts")

    source_drain(source, x + 0.15, y + width / 2)
    source_drain(drain, x + 0.66, y + width / 2)

    # gate contact above the channel, taken out to the left on metal1
    rect("GatPoly", x + 0.34, y + width + 0.1, x + 0.47, y + width + 0.35)
    place("via_stack", x + 0.405, y + width + 0.45, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    rect("Metal1", x - 1.35, y + width + 0.35, x + 0.535, y + width + 0.55)
    rect("Metal1", x - 1.35, y + width + 0.25, x - 1.05, y + width + 0.65)
    square("Via1", x - 1.2, y + width + 0.45, 0.19)
    up(gate, x - 1.2, y + width + 0.25)

# substrate ties and the vss rail under the nmos row
rail_y = device_y - 1.6
rect("Metal1", nmos_x0 - 6.0, rail_y - 0.3, pmos_x0 - 6.0, rail_y + 0.3)
label("Metal1", "vss", nmos_x0 - 5.5, rail_y)
for k in range(13):
    place("ptap1", nmos_x0 + k * device_pitch - 0.39 + 0.4, rail_y - 0.39, w="0.78u", l="0.78u")
vss_x = nmos_x0 - 4.0
rect("Metal1", vss_x - 0.155, rail_y - 0.3, vss_x + 0.155, rail_y + 0.3)
square("Via1", vss_x, rail_y, 0.19)
up("vss", vss_x, rail_y - 0.2)

# nwell, its ties and the vdd rail under the pmos row
rect("NWell", pmos_x0 - 2.5, rail_y - 1.0, pmos_x0 + 6 * device_pitch + 2.0, device_y + 4.0 + 0.8)
rect("Metal1", pmos_x0 - 2.0, rail_y - 0.3, pmos_x0 + 6 * device_pitch + 1.5, rail_y + 0.3)
label("Metal1", "vdd", pmos_x0 - 1.5, rail_y)
for k in range(7):
    place("ntap1", pmos_x0 + k * device_pitch - 0.39 + 0.4, rail_y - 0.39, w="0.78u", l="0.78u")

# tracks span their own taps only, and the fixed levels span them all as shields
every_tap = [x for taps in track_taps.values() for x in taps]
for net, taps in track_taps.items():
    y = track_y[net]
    if net in ("vcmi", "vss", "vcmo"):
        taps = every_tap
    rect("Metal3", min(taps) - 0.5, y - 0.2, max(taps) + 0.5, y + 0.2)
    if net not in ("ainp", "ainn", "afbp", "afbn", "bp", "bn"):
        label("Metal3", net, min(taps), y)

os.makedirs(os.path.dirname(gds_path), exist_ok=True)
layout.write(gds_path)
box = top.dbbox()
print(f"wrote {os.path.relpath(gds_path, root)}: {box.width():.2f} x {box.height():.2f} um")
