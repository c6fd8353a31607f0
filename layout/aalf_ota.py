import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, dbu  # noqa: E402

drawing = Drawing("aalf_ota")
layout = drawing.layout
rect = drawing.rect
label = drawing.label

# side p is drawn left of the centre line as the mirror image of side n
twin = {"foldn": "foldp", "topn": "topp", "outn": "outp", "casgaten": "casgatep", "boostn": "boostp",
        "auxtailn": "auxtailp", "auxmirn": "auxmirp"}


def side_net(net, mirrored):
    return twin.get(net, net) if mirrored else net


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# pads of 0.3 by 0.5 meet the minimum metal areas where a via stands alone
def pad(layer, x, y):
    rect(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def via1(x, y):
    square("Via1", x, y, 0.19)
    rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    pad("Metal2", x, y)


def via2(x, y):
    square("Via2", x, y, 0.19)
    pad("Metal2", x, y)
    pad("Metal3", x, y)


def via3(x, y):
    square("Via3", x, y, 0.19)
    pad("Metal3", x, y)
    pad("Metal4", x, y)


def stack(x, y, high="Metal3"):
    via1(x, y)
    via2(x, y)
    if high == "Metal4":
        via3(x, y)


def poly_contact(x, y):
    square("Cont", x, y, 0.16)
    square("Metal1", x, y, 0.26)


def pcell(name, x, y, mirrored=False, **params):
    trans = pya.Trans(dbu(-x if mirrored else x), dbu(y))
    return drawing.pcell(name, trans * pya.Trans.M90 if mirrored else trans, **params)


class Row:
    """One multi-finger PCell: gate net of each finger, net of each source or drain column."""

    def __init__(self, kind, x0, y0, length, finger, gates, columns, mirrored=False):
        if len(columns) != len(gates) + 1:
            raise SystemExit("error: a row needs one column more than it has fingers")
        self.kind, self.y0, self.length, self.finger = kind, y0, length, finger
        self.x0, self.mirrored = x0, mirrored
        self.gates = [side_net(net, mirrored) for net in gates]
        self.columns = [side_net(net, mirrored) for net in columns]
        self.pitch = length + 0.38
        self.width = 0.68 + len(gates) * length + (len(gates) - 1) * 0.38
        self.top = y0 + finger
        cell = pcell("pmos" if kind == "p" else "nmos", x0, y0, mirrored, w=f"{finger * len(gates):g}u",
                     l=f"{length:g}u", ng=len(gates))
        if cell.bbox_per_layer(layout.layer(6, 0)).empty():
            raise SystemExit(f"error: {kind}mos with {finger} um fingers has no contacts")

    def x(self, local):
        return -(self.x0 + local) if self.mirrored else self.x0 + local

    def column_x(self, k):
        return self.x(0.15 + k * self.pitch)

    def gate_span(self, k):
        start = self.x(0.34 + k * self.pitch)
        end = self.x(0.34 + k * self.pitch + self.length)
        return min(start, end), max(start, end)

    def gate_x(self, k):
        return sum(self.gate_span(k)) / 2

    def ends(self):
        return sorted((self.x(0), self.x(self.width)))


def reach(row, k, y):
    """Extend a column's metal1 strip out of the active area to height y."""
    x = row.column_x(k)
    if y > row.top - 0.1:
        rect("Metal1", x - 0.08, row.top - 0.2, x + 0.08, y + 0.13)
    elif y < row.y0 + 0.1:
        rect("Metal1", x - 0.08, y - 0.13, x + 0.08, row.y0 + 0.2)


def bus(row, net, y, reach_to=(), width=0.4):
    """Metal2 bus at height y joining every column of net, drawn out to the x positions in reach_to."""
    xs = []
    for k, column in enumerate(row.columns):
        if column == net:
            reach(row, k, y)
            via1(row.column_x(k), y)
            xs.append(row.column_x(k))
    if not xs:
        raise SystemExit(f"error: no column of {net} in the row at y = {row.y0}")
    xs += list(reach_to)
    rect("Metal2", min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)


def strap(rows, fingers, line_reach=()):
    """Poly strap over the gate ends of the given fingers, with a metal1 line along it.

    rows holds one row (strap on the side given) or two rows facing each other across a gap.
    """
    if len(rows) == 2:
        (upper, lower), side = rows, None
        y1, y2 = lower.top + 0.12, upper.y0 - 0.12
    else:
        (row, side), = rows
        if side == "top":
            y1, y2 = row.top + 0.12, row.top + 0.52
        else:
            y1, y2 = row.y0 - 0.52, row.y0 - 0.12
    y = (y1 + y2) / 2
    xs = []
    for row in ([upper, lower] if side is None else [rows[0][0]]):
        spans = [row.gate_span(k) for k in fingers]
        rect("GatPoly", min(s[0] for s in spans), y1, max(s[1] for s in spans), y2)
        for k in fingers:
            poly_contact(row.gate_x(k), y)
            xs.append(row.gate_x(k))
    xs += list(line_reach)
    rect("Metal1", min(xs) - 0.13, y - 0.13, max(xs) + 0.13, y + 0.13)
    return y


def head(row, k, side):
    """Poly head with a contact at a gate's end; returns the contact's height."""
    x1, x2 = row.gate_span(k)
    if side == "top":
        y1, y2 = row.top + 0.1, row.top + 0.5
    else:
        y1, y2 = row.y0 - 0.5, row.y0 - 0.1
    rect("GatPoly", x1, y1, x2, y2)
    return (y1 + y2) / 2


def dummy(row, k, side):
    """Tie a dummy finger's gate to the net of its neighbouring column."""
    y = head(row, k, side)
    x = row.gate_x(k)
    poly_contact(x, y)
    column = k if row.columns[k] == row.gates[k] else k + 1
    if row.columns[column] != row.gates[k]:
        raise SystemExit("error: a dummy gate has no column of its net beside it")
    reach(row, column, y)
    xc = row.column_x(column)
    rect("Metal1", min(x, xc) - 0.13, y - 0.13, max(x, xc) + 0.13, y + 0.13)


def ring(kind, x1, y1, x2, y2, width=0.8):
    """Substrate (p) or well (n) tie ring, activ, contacts and metal1, with its inner edges given."""
    bars = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
            (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    for k, (bx1, by1, bx2, by2) in enumerate(bars):
        rect("Activ", bx1, by1, bx2, by2)
        rect("Metal1", bx1, by1, bx2, by2)
        horizontal = k < 2
        start, stop = (bx1 + width, bx2 - width) if horizontal else (by1, by2)
        count = int((stop - start - 0.36) // 0.36) + 1
        first = (start + stop) / 2 - (count - 1) * 0.18
        for n in range(count):
            along = first + n * 0.36
            if horizontal:
                square("Cont", along, (by1 + by2) / 2, 0.16)
            else:
                square("Cont", (bx1 + bx2) / 2, along, 0.16)
        if kind == "p":
            rect("pSD", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
            rect("Substrate", bx1, by1, bx2, by2)
    if kind == "n":
        rect("NWell", x1 - width - 0.3, y1 - width - 0.3, x2 + width + 0.3, y2 + width + 0.3)


def lane(x, y1, y2, layer="Metal3"):
    rect(layer, x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def units(pattern, dummy_net, source, drains):
    """Gates and columns of a row of two-finger units sharing their drain, with a dummy at each end."""
    gates = [dummy_net]
    columns = [dummy_net, source]
    for unit in pattern:
        gate, drain = drains[unit]
        gates += [gate, gate]
        columns += [drain, source]
    gates.append(dummy_net)
    columns.append(dummy_net)
    return gates, columns


# metal3 lanes from block to block, x of side n
fold_lane = 1.2
out_lane = 6.0
topn_lane = 10.0
vbp_lane = 20.0

# top sources and cascodes: pmos in a well tied to vdd
# two rows of eight two-finger units, ABBA ABBA over BAAB BAAB, so both halves share one centroid
top_units = {"A": ("cmfb", "topp"), "B": ("cmfb", "topn")}
top_width = 0.68 + 18 * 2 + 17 * 0.38
row_t1 = Row("p", -top_width / 2, 0.0, 2, 4, *units("ABBAABBA", "vdd", "vdd", top_units))
row_t2 = Row("p", -top_width / 2, -4.86, 2, 4, *units("BAABBAAB", "vdd", "vdd", top_units))

# tail, twelve fingers a row
tail_units = {"T": ("vbp", "tail")}
tail_width = 0.68 + 14 * 2 + 13 * 0.38
row_t3 = Row("p", -tail_width / 2, -10.16, 2, 4, *units("TTTTTT", "vdd", "vdd", tail_units))
row_t4 = Row("p", -tail_width / 2, -15.02, 2, 4, *units("TTTTTT", "vdd", "vdd", tail_units))

# pmos cascodes, one a side
cascode_columns = ["topn", "outn"] * 4 + ["topn"]
row_t5 = [Row("p", 0.5, -18.42, 2, 2, ["vbpc"] * 8, cascode_columns, mirrored) for mirrored in (False, True)]

for row in (row_t1, row_t2, row_t3, row_t4):
    dummy(row, 0, "top" if row in (row_t1, row_t3) else "bottom")
    dummy(row, len(row.gates) - 1, "top" if row in (row_t1, row_t3) else "bottom")

# one pSD over both rows of a shared strap, where the rows' own would leave a gap under the minimum
for upper, lower in ((row_t1, row_t2), (row_t3, row_t4)):
    x1, x2 = upper.ends()
    rect("pSD", x1 - 0.18, lower.top, x2 + 0.18, upper.y0)

well_t = (-top_width / 2 - 1.5, row_t5[0].y0 - 1.0, top_width / 2 + 1.5, row_t1.top + 1.2)
ring("n", *well_t)
label("Metal1", "vdd", well_t[0] - 0.4, 0.0)

# vdd buses run on to the ring
for row in (row_t1, row_t2, row_t3, row_t4):
    y = row.y0 + (2.0 if row in (row_t1, row_t2) else 3.0)
    bus(row, "vdd", y, (well_t[0] - 0.4, well_t[2] + 0.4))
    for x in (well_t[0] - 0.4, well_t[2] + 0.4):
        via1(x, y)

# top-source drains to the cascode sources
for row in (row_t1, row_t2):
    for net, dy, x in (("topp", 0.7, -topn_lane), ("topn", 3.3, topn_lane)):
        bus(row, net, row.y0 + dy, (x,))
        via2(x, row.y0 + dy)
for row in row_t5:
    x = -topn_lane if row.mirrored else topn_lane
    source = row.columns[0]
    bus(row, source, row.y0 + 0.55, (x,), width=0.3)
    via2(x, row.y0 + 0.55)
    lane(x, row.y0 + 0.55, row_t1.y0 + 0.7 if row.mirrored else row_t1.y0 + 3.3)
    label("Metal3", source, x, row.top + 1.0)

# common-mode control on the gates of the top sources
cmfb_lane = -top_width / 2 - 0.8
y_cmfb = strap([row_t1, row_t2], range(1, 17), (cmfb_lane,))
stack(cmfb_lane, y_cmfb)
# the outer substrate ring's top bar, where the pins of the gate lines end
top_edge = well_t[3] + 0.8 + 0.3 + 0.6 + 0.8
lane(cmfb_lane, y_cmfb, top_edge - 0.15)
label("Metal3", "cmfb", cmfb_lane, top_edge - 0.4)

# tail gates, on to both boost amplifiers
y_vbp = strap([row_t3, row_t4], range(1, 13), (-vbp_lane, vbp_lane))
for x in (-vbp_lane, vbp_lane):
    stack(x, y_vbp)

# cascode gates
vbpc_lane = top_width / 2 + 0.8
y_vbpc = strap([(row_t5[0], "top")], range(8), (-row_t5[0].ends()[1], vbpc_lane))
strap([(row_t5[1], "top")], range(8))
stack(vbpc_lane, y_vbpc)
lane(vbpc_lane, y_vbpc, top_edge - 0.15)
label("Metal3", "vbpc", vbpc_lane, top_edge - 0.4)

# input pair: pmos in its own well tied to tail
# A is the inp device (drain foldn) and B the inn device (drain foldp), ABBA over BAAB
input_units = {"A": ("inp", "foldn"), "B": ("inn", "foldp")}
input_width = 0.68 + 10 * 2 + 9 * 0.38
input_top = well_t[1] - 0.8 - 0.3 - 1.8 - 0.3 - 0.8 - 1.2
row_i1 = Row("p", -input_width / 2, input_top - 5, 2, 5, *units("ABBA", "tail", "tail", input_units))
row_i2 = Row("p", -input_width / 2, input_top - 12.6, 2, 5, *units("BAAB", "tail", "tail", input_units))
dummy(row_i1, 0, "top")
dummy(row_i1, 9, "top")
dummy(row_i2, 0, "bottom")
dummy(row_i2, 9, "bottom")

# gate taps in the channel between the rows, row i1 on the left of each gate and row i2 on the right
input_bus = {"inp": row_i1.y0 - 0.95, "inn": row_i1.y0 - 1.65}
input_pin_x = input_width / 2 + 3.4
for row, side, offset in ((row_i1, "bottom", 0.6), (row_i2, "top", 1.4)):
    for k in range(1, 9):
        y = head(row, k, side)
        x = row.gate_span(k)[0] + offset
        poly_contact(x, y)
        y_bus = input_bus[row.gates[k]]
        rect("Metal1", x - 0.1, min(y, y_bus) - 0.13, x + 0.1, max(y, y_bus) + 0.13)
        via1(x, y_bus)
for net, x in (("inp", -input_pin_x), ("inn", input_pin_x)):
    y = input_bus[net]
    rect("Metal2", -input_width / 2, y - 0.2, input_width / 2, y + 0.2)
    rect("Metal2", min(0, x), y - 0.2, max(0, x), y + 0.2)
    via2(x, y)
    lane(x, y, y + 1.0)
    label("Metal3", net, x, y + 0.5)

# source and drain buses of both input rows, above each row's bottom edge
input_rows_buses = {"tail": 0.9, "foldp": 2.5, "foldn": 4.1}

well_i = (-input_width / 2 - 1.5, row_i2.y0 - 1.2, input_width / 2 + 1.5, row_i1.top + 1.2)
ring("n", *well_i)

# tail from the tail rows to the input pair and its well ring
for row in (row_i1, row_i2):
    for net, dy in input_rows_buses.items():
        bus(row, net, row.y0 + dy, (-fold_lane, fold_lane) if net != "tail" else (0.0,))
for row in (row_t3, row_t4):
    bus(row, "tail", row.y0 + 1.0, (0.0,))
    via2(0.0, row.y0 + 1.0)
for row in (row_i1, row_i2):
    via2(0.0, row.y0 + input_rows_buses["tail"])
for y in (well_i[1] - 0.4, well_i[3] + 0.4):
    stack(0.0, y)
lane(0.0, row_t3.y0 + 1.0, well_i[1] - 0.4)
label("Metal3", "tail", 0.0, well_i[3] + 0.4)

# cascode and boost band below the input pair, then the folding sinks
band_top = well_i[1] - 0.8 - 0.3 - 1.8
boost_centre = 19.0
boost_rows = {}
for mirrored in (False, True):
    sign = -1 if mirrored else 1

    def net(name):
        return side_net(name, mirrored)

    # boost amplifier: its pmos in a well tied to vdd, its nmos below
    x0 = boost_centre - 2.53
    well_top = band_top - 0.3 - 0.8
    tail_row = Row("p", x0, well_top - 1.2 - 4, 2, 4, ["vbp", "vbp"], ["vdd", "auxtailn", "vdd"], mirrored)
    pair_row = Row("p", x0, tail_row.y0 - 1.2 - 1, 2, 1, ["foldn", "vbnc"], ["boostn", "auxtailn", "auxmirn"],
                   mirrored)
    well_bottom = pair_row.y0 - 1.6
    inner, outer_x = sorted((sign * (boost_centre - 3.73), sign * (boost_centre + 3.73)))
    ring("n", inner, well_bottom, outer_x, well_top)
    mirror_row = Row("n", x0, well_bottom - 0.8 - 0.3 - 1.2 - 1, 2, 1, ["auxmirn", "auxmirn"],
                     ["boostn", "vss", "auxmirn"], mirrored)
    boost_rows[mirrored] = (tail_row, pair_row, mirror_row)

    # vdd from the ring of the top sources
    vdd_x = sign * (boost_centre - 1.5)
    stack(vdd_x, well_t[1] - 0.4)
    stack(vdd_x, well_top + 0.4)
    lane(vdd_x, well_t[1] - 0.4, well_top + 0.4)

    # aux tail: vdd to its ring, auxtail down to the pair
    ring_x = sign * (boost_centre + 3.73 + 0.4)
    bus(tail_row, "vdd", tail_row.y0 + 3.0, (ring_x,))
    via1(ring_x, tail_row.y0 + 3.0)
    bus(tail_row, net("auxtailn"), tail_row.y0 + 1.0)
    y_link = tail_row.y0 - 0.6
    reach(pair_row, 1, y_link)
    via1(pair_row.column_x(1), y_link)
    rect("Metal2", pair_row.column_x(1) - 0.15, y_link, pair_row.column_x(1) + 0.15, tail_row.y0 + 1.0)
    label("Metal2", net("auxtailn"), pair_row.column_x(1), y_link)
    strap([(tail_row, "top")], [0, 1], (sign * vbp_lane,))
    y_tail_strap = tail_row.top + 0.32
    stack(sign * vbp_lane, y_tail_strap)
    lane(sign * vbp_lane, y_tail_strap, y_vbp)

    # boost inputs: the folding node and vbnc, taken up to metal4
    y_taps = head(pair_row, 0, "bottom")
    head(pair_row, 1, "bottom")
    for k in (0, 1):
        poly_contact(pair_row.gate_x(k), y_taps)
        stack(pair_row.gate_x(k), y_taps, "Metal4")
    fold_x = sign * fold_lane
    rect("Metal4", fold_x, y_taps - 0.15, pair_row.gate_x(0), y_taps + 0.15)
    via3(fold_x, y_taps)
    vbnc_y = y_taps - 0.8
    lane(pair_row.gate_x(1), y_taps, vbnc_y)
    via3(pair_row.gate_x(1), vbnc_y)

    # boost output and mirror node down to the nmos across the well ring
    y_down = pair_row.y0 - 0.9
    for k in (0, 2):
        reach(pair_row, k, y_down)
        via1(pair_row.column_x(k), y_down)
    boost_x = pair_row.column_x(0)
    mirror_x = pair_row.column_x(2)
    y_mirror_strap = strap([(mirror_row, "top")], [0, 1], (pair_row.column_x(2),))
    reach(mirror_row, 2, y_mirror_strap)
    rect("Metal2", mirror_x - 0.15, y_mirror_strap, mirror_x + 0.15, y_down)
    via1(mirror_x, y_mirror_strap)
    via1(boost_x, mirror_row.y0 + 0.5)
    rect("Metal2", boost_x - 0.15, mirror_row.y0 + 0.5, boost_x + 0.15, y_down)
    label("Metal2", net("boostn"), boost_x, mirror_row.y0 + 0.5)
    label("Metal2", net("auxmirn"), mirror_x, (y_mirror_strap + y_down) / 2)

    # nmos cascode of this side
    cascode = Row("n", 0.8, band_top - 7.0, 1, 2, ["casgaten"] * 8, ["foldn", "outn"] * 4 + ["foldn"], mirrored)
    boost_rows[mirrored] += (cascode,)
    bus(cascode, net("foldn"), cascode.y0 + 0.5, (fold_x,), width=0.3)
    via2(fold_x, cascode.y0 + 0.5)
    out_x = sign * out_lane
    bus(cascode, net("outn"), cascode.y0 + 1.5, (out_x,), width=0.3)
    via2(out_x, cascode.y0 + 1.5)
    drain_row = row_t5[1] if mirrored else row_t5[0]
    bus(drain_row, net("outn"), drain_row.y0 + 1.45, (out_x,), width=0.3)
    via2(out_x, drain_row.y0 + 1.45)
    lane(out_x, cascode.y0 + 1.5, drain_row.y0 + 1.45)
    label("Metal3", net("outn"), out_x, cascode.y0 + 2.5)
    gate_x = sign * 13.0
    y_cascode_strap = strap([(cascode, "bottom")], range(8), (gate_x,))
    via1(gate_x, y_cascode_strap)
    label("Metal2", net("casgaten"), gate_x, y_cascode_strap)

# substrate tie between the nmos cascodes, tied down to the sinks' middle vss column
# without it the middle of the cascodes and sink rows lies over 20 um from a tie (LU.b)
cascode = boost_rows[False][3]
rect("Activ", -0.39, cascode.y0, 0.39, cascode.top)
rect("pSD", -0.42, cascode.y0 - 0.03, 0.42, cascode.top + 0.03)
rect("Substrate", -0.39, cascode.y0, 0.39, cascode.top)
for k in range(5):
    square("Cont", 0.0, cascode.y0 + 0.28 + k * 0.36, 0.16)

# vbnc joins both boost amplifiers on metal4
vbnc_y = boost_rows[False][1].y0 - 0.3 - 0.8
rect("Metal4", boost_rows[True][1].gate_x(1), vbnc_y - 0.15, boost_rows[False][1].gate_x(1), vbnc_y + 0.15)
label("Metal4", "vbnc", 0.0, vbnc_y)
label("Metal3", "vbp", vbp_lane, y_vbp - 2.0)

# folding sinks, nmos: ten rows of two two-finger units between end dummies
# rows facing each other across a strap share its vbn line; rows facing each other across a channel
# have the same order, so their drains meet the same bus
fold_units = {"A": ("vbn", "foldp"), "B": ("vbn", "foldn")}
fold_width = 0.68 + 6 * 7 + 5 * 0.38
orders = ["AB", "BA", "BA", "AB", "AB", "BA", "BA", "AB", "AB", "BA"]
channel = 2.2


# vss between foldp and foldn, which swap sides from channel to channel
def channel_buses(y_low, index):
    lower, upper = ("foldp", "foldn") if index % 2 == 0 else ("foldn", "foldp")
    return {lower: y_low + 0.45, "vss": y_low + 1.1, upper: y_low + 1.75}

fold_top = boost_rows[False][2].y0 - 1.4 - channel
fold_rows = []
y = fold_top
for k, order in enumerate(orders):
    y -= 1.0
    fold_rows.append(Row("n", -fold_width / 2, y, 7, 1, *units(order, "vss", "vss", fold_units)))
    y -= 0.86 if k % 2 == 0 else channel

vbn_lane = -fold_width / 2 - 1.0
for k in range(0, 10, 2):
    upper, lower = fold_rows[k], fold_rows[k + 1]
    y_strap = strap([upper, lower], range(1, 5), (vbn_lane,))
    stack(vbn_lane, y_strap)
lane(vbn_lane, fold_rows[0].y0 - 0.43, fold_rows[9].top + 0.43)
label("Metal3", "vbn", vbn_lane, fold_rows[4].y0)

outer = (-top_width / 2 - 1.5 - 0.8 - 0.3 - 0.9, fold_rows[9].y0 - channel - 1.0,
         top_width / 2 + 1.5 + 0.8 + 0.3 + 0.9, top_edge - 0.8)

# channels: above row 0, between row pairs, below row 9
channels = [(None, fold_rows[0])] + [(fold_rows[k], fold_rows[k + 1]) for k in range(1, 9, 2)] + [(fold_rows[9], None)]
for index, (upper, lower) in enumerate(channels):
    y = channel_buses(lower.top if lower else upper.y0 - channel, index)
    for row in (upper, lower):
        if row is None:
            continue
        side = "bottom" if row is upper else "top"
        dummy(row, 0, side)
        dummy(row, 5, side)
        bus(row, "vss", y["vss"], (outer[0] - 0.4, outer[2] + 0.4), width=0.3)
        bus(row, "foldp", y["foldp"], (-fold_lane,), width=0.3)
        bus(row, "foldn", y["foldn"], (fold_lane,), width=0.3)
    for x in (outer[0] - 0.4, outer[2] + 0.4):
        via1(x, y["vss"])
    via2(-fold_lane, y["foldp"])
    via2(fold_lane, y["foldn"])

rect("Metal1", -0.25, fold_rows[0].top - 0.2, 0.25, cascode.top)

# boost nmos sources down to the first channel's vss bus
for mirrored in (False, True):
    mirror_row = boost_rows[mirrored][2]
    y_vss = channel_buses(fold_rows[0].top, 0)["vss"]
    reach(mirror_row, 1, y_vss)
    via1(mirror_row.column_x(1), y_vss)

# folding nodes from the input pair down through the cascodes to the sinks
for x, net in ((-fold_lane, "foldp"), (fold_lane, "foldn")):
    for row in (row_i1, row_i2):
        via2(x, row.y0 + input_rows_buses[net])
    lane(x, row_i1.y0 + input_rows_buses[net], channel_buses(fold_rows[9].y0 - channel, len(channels) - 1)[net])
    label("Metal3", net, x, row_i2.y0 - 1.0)

ring("p", *outer)
label("Metal1", "vss", outer[0] - 0.4, fold_rows[5].y0)

drawing.write()
