import math
from dataclasses import dataclass

import klayout.db as db

CELL = "cdac"
TOP_NET = "TOP"
GROUND_NET = "VSSA"
CLEARANCE_UM = 0.05   # added to every derived pitch, so no spacing sits exactly on its rule

# The first and last rows have no top-plate strip beyond them, so they lose the fringe that every
# inner row's plate takes from its neighbour's strip (0.6% of their capacitance, 0.46 LSB of DNL).
# Their strips reach this much further over their own plates; the value comes from the extraction
# sweep in doc/cdac.md.
OUTER_STRIP_EXTENSION_UM = 0.45


def snap_up(value_um, grid_um):
    return math.ceil(round(value_um / grid_um, 6)) * grid_um


# PLACEMENT

def placement(nets, columns):
    """Rows of net names, row 0 at the bottom, in point-symmetric pairs (k, rows-1-k)."""
    nets = [{"name": net["net"], "units": net["units"], "bit": net["bit"]} for net in nets]
    empty = [net["name"] for net in nets if net["units"] < 1]
    if empty:
        raise ValueError(f"nets without units: {', '.join(empty)}")
    total = sum(net["units"] for net in nets)
    if total % (2 * columns):
        raise ValueError(f"{total} units do not fill row pairs of {columns} columns")
    rows = total // columns
    pair_units = 2 * columns
    full = [net for net in nets if net["units"] == pair_units and net["bit"] is not None]
    rest = [net for net in nets if net not in full]
    if sum(net["units"] for net in rest) != pair_units:
        raise ValueError("the nets below one row pair must fill exactly one mixed pair")

    # interleave the MSB groups with the other full pairs, centre outward
    top_bit = max(net["bit"] for net in full)
    msb = [net["name"] for net in full if net["bit"] == top_bit]
    others = [net["name"] for net in sorted(full, key=lambda net: -net["bit"]) if net["bit"] != top_bit]
    order = []
    while msb or others:
        if msb:
            order.append(msb.pop(0))
        if others:
            order.append(others.pop(0))

    # mixed pair: halves of even nets, single units paired across the two rows
    lower, upper_mirror = [], []
    singles = []
    for net in sorted(rest, key=lambda net: -net["units"]):
        lower += [net["name"]] * (net["units"] // 2)
        upper_mirror += [net["name"]] * (net["units"] // 2)
        if net["units"] % 2:
            singles.append(net["name"])
    for first, second in zip(singles[0::2], singles[1::2]):
        lower.append(first)
        upper_mirror.append(second)
    upper = list(reversed(upper_mirror))

    grid = [None] * rows
    pairs = rows // 2
    grid[0], grid[rows - 1] = lower, upper
    for index, name in enumerate(order):
        k = pairs - 1 - index
        if k < 1:
            raise ValueError("more full pairs than rows")
        grid[k] = [name] * columns
        grid[rows - 1 - k] = [name] * columns
    if any(row is None for row in grid):
        raise ValueError("rows left empty")
    return grid


def runs(row):
    """Contiguous runs of one net in a row: (name, first column, last column)."""
    result = []
    start = 0
    for column in range(1, len(row) + 1):
        if column == len(row) or row[column] != row[start]:
            result.append((row[start], start, column - 1))
            start = column
    return result


# GEOMETRY

@dataclass
class Geometry:
    unit_w: float
    unit_l: float
    pitch_x: float
    pitch_y: float
    columns: int
    rows: int

    def mim_left(self, column):
        return column * self.pitch_x

    def mim_bottom(self, row):
        return row * self.pitch_y


def derive_geometry(tech, unit_w_um, unit_l_um, columns, rows):
    grid = tech.rule("grid")
    mim_space = tech.rule("Mim_b")
    m5_enclosure = tech.rule("Mim_c")
    via_enclosure = tech.rule("Mim_d")
    via = tech.rule("TV1_a")
    tm1_enclosure = tech.rule("TV1_d")
    tm1_space = tech.rule("TM1_b")
    tm2_width = tech.rule("TM2_a")
    tm2_space = tech.rule("TM2_b")
    metal_wide_space = tech.rule("Mn_e")
    tm1_width = tech.rule("TM1_a")
    if unit_l_um > tm1_width:
        raise ValueError(f"a unit {unit_l_um} um tall is wider than the TopMetal1 strip this generator draws")

    # the end dummies keep their top-plate metal one TM1 space from the top-plate strip
    tm1_reach = via_enclosure + via + tm1_enclosure
    gap_x = max(mim_space, 2 * m5_enclosure + metal_wide_space,
                tm1_reach + (tm1_enclosure - via_enclosure) + tm1_space - unit_w_um)
    pitch_x = snap_up(unit_w_um + gap_x + CLEARANCE_UM, grid)
    pitch_y = snap_up(tm2_width + tm2_space + CLEARANCE_UM, grid)
    if pitch_y - unit_l_um < mim_space:
        pitch_y = snap_up(unit_l_um + mim_space + CLEARANCE_UM, grid)
    return Geometry(unit_w_um, unit_l_um, pitch_x, pitch_y, columns, rows)


# DRAWING

class Drawer:
    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.indexes = {}

    def index(self, name):
        if name not in self.indexes:
            layer, datatype = self.tech.layer(name)
            self.indexes[name] = self.layout.layer(layer, datatype)
        return self.indexes[name]

    def box(self, name, left, bottom, right, top):
        dbu = self.layout.dbu
        self.cell.shapes(self.index(name)).insert(
            db.Box(round(left / dbu), round(bottom / dbu), round(right / dbu), round(top / dbu)))

    def label(self, metal, text, left, bottom, right, top):
        self.box(f"{metal}.pin", left, bottom, right, top)
        dbu = self.layout.dbu
        x = round((left + right) / 2 / dbu)
        y = round((bottom + top) / 2 / dbu)
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, db.Trans(x, y)))


def plan(record, tech):
    """Array plan for the sizing record: one row pair holds one MSB group."""
    nets = record["bottom_plates"]
    columns = max(net["units"] for net in nets) // 2
    grid = placement(nets, columns)
    rows = len(grid)
    geometry = derive_geometry(tech, record["unit"]["w_um"], record["unit"]["l_um"], columns, rows)
    return {
        "columns": columns,
        "rows": rows,
        "dummies": 2 * (columns + 2) + 2 * rows,
        "pitch_x_um": round(geometry.pitch_x, 6),
        "pitch_y_um": round(geometry.pitch_y, 6),
        "outer_strip_extension_um": OUTER_STRIP_EXTENSION_UM,
    }


def build(record, tech):
    """Draws the array of one side from the cdac part of the sizing record."""
    unit_w = record["unit"]["w_um"]
    unit_l = record["unit"]["l_um"]
    array = record["array"]
    columns = array["columns"]
    nets = [{"name": net["net"], "units": net["units"]} for net in record["bottom_plates"]]
    grid = placement(record["bottom_plates"], columns)
    rows = len(grid)
    geometry = Geometry(unit_w, unit_l, array["pitch_x_um"], array["pitch_y_um"], columns, rows)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    draw = Drawer(layout, cell, tech)

    rule = tech.rule
    m5_enclosure = rule("Mim_c")
    via_enclosure = rule("Mim_d")
    vmim = rule("TV1_a")
    tm1_enclosure = rule("TV1_d")
    tm1_width = rule("TM1_a")
    tm2_width = rule("TM2_a")
    tv1 = rule("TV1_a")
    tv1_m5 = rule("TV1_c")
    tv2 = rule("TV2_a")
    tv2_tm1 = rule("TV2_c")
    via_size = rule("Vn_a")
    via_space = rule("Vn_b")
    via_endcap = rule("Vn_c1")
    grid_um = rule("grid")

    def mim(column, row, via_x):
        left, bottom = geometry.mim_left(column), geometry.mim_bottom(row)
        draw.box("MIM.drawing", left, bottom, left + unit_w, bottom + unit_l)
        draw.box("Vmim.drawing", left + via_x, bottom + via_enclosure,
                 left + via_x + vmim, bottom + via_enclosure + vmim)

    far_right_via = snap_up(unit_w - via_enclosure - vmim, grid_um)
    if far_right_via + vmim > unit_w - via_enclosure + 1e-9:
        far_right_via -= grid_um

    # TOP-PLATE STRIPS
    # one TM1 strip per row, centred on the MIM, and a spine over the first and last column
    strip_bottom = -(tm1_width - unit_l) / 2
    strip_bottom = -snap_up(-strip_bottom, grid_um) if strip_bottom < 0 else strip_bottom
    top_left = geometry.mim_left(0) + via_enclosure - tm1_enclosure
    top_right = geometry.mim_left(columns - 1) + via_enclosure + vmim + tm1_enclosure
    extension = array["outer_strip_extension_um"]
    strips = []   # (bottom, top) of each row's top-plate strip
    for row in range(rows):
        bottom = geometry.mim_bottom(row) + strip_bottom
        strips.append((bottom - (extension if row == 0 else 0.0),
                       bottom + tm1_width + (extension if row == rows - 1 else 0.0)))
    array_bottom, array_top = strips[0][0], strips[-1][1]
    for bottom, top in strips:
        draw.box("TopMetal1.drawing", top_left, bottom, top_right, top)
    draw.box("TopMetal1.drawing", top_left, array_bottom, top_left + tm1_width, array_top)
    draw.box("TopMetal1.drawing", top_right - tm1_width, array_bottom, top_right, array_top)

    # ACTIVE UNITS
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            mim(column, row, via_enclosure)

    # BOTTOM PLATES
    # one Metal5 plate per run of a net, with a tab into the row gap for its via stack
    tab_enclosure = 0.08   # Via4 inside its tab, past the 0.05 end-cap rule
    tab_width = snap_up(via_size + 2 * tab_enclosure, grid_um)
    tab_height = snap_up(2 * via_size + via_space + 2 * via_endcap + 0.1, grid_um)
    exits = []   # (net, x_left, y, direction) of each tab
    for row, names in enumerate(grid):
        bottom = geometry.mim_bottom(row)
        for name, first, last in runs(names):
            left = geometry.mim_left(first) - m5_enclosure
            right = geometry.mim_left(last) + unit_w + m5_enclosure
            draw.box("Metal5.drawing", left, bottom - m5_enclosure, right, bottom + unit_l + m5_enclosure)
            if row == rows - 1:
                tab_bottom = bottom + unit_l + m5_enclosure
                direction = "up"
            else:
                tab_bottom = bottom - m5_enclosure - tab_height
                direction = "down" if row == 0 else "left"
            tab_left = left
            draw.box("Metal5.drawing", tab_left, tab_bottom, tab_left + tab_width, tab_bottom + tab_height)
            via_left = tab_left + (tab_width - via_size) / 2
            for step in range(2):
                via_bottom = tab_bottom + via_endcap + 0.05 + step * (via_size + via_space)
                draw.box("Via4.drawing", via_left, via_bottom, via_left + via_size, via_bottom + via_size)
            draw.box("Metal4.drawing", tab_left, tab_bottom, tab_left + tab_width, tab_bottom + tab_height)
            exits.append((name, tab_left, tab_bottom, direction))

    # DUMMY RING
    ring = [(column, -1) for column in range(-1, columns + 1)]
    ring += [(column, rows) for column in range(-1, columns + 1)]
    ring += [(-1, row) for row in range(rows)] + [(columns, row) for row in range(rows)]
    for column, row in ring:
        mim(column, row, far_right_via if column == columns else via_enclosure)

    ring_left = geometry.mim_left(-1) - m5_enclosure
    ring_right = geometry.mim_left(columns) + unit_w + m5_enclosure
    ring_bottom = geometry.mim_bottom(-1) - m5_enclosure
    ring_top = geometry.mim_bottom(rows) + unit_l + m5_enclosure
    plate = unit_l + 2 * m5_enclosure
    column_plate = unit_w + 2 * m5_enclosure
    draw.box("Metal5.drawing", ring_left, ring_bottom, ring_right, ring_bottom + plate)
    draw.box("Metal5.drawing", ring_left, ring_top - plate, ring_right, ring_top)
    draw.box("Metal5.drawing", ring_left, ring_bottom, ring_left + column_plate, ring_top)
    draw.box("Metal5.drawing", ring_right - column_plate, ring_bottom, ring_right, ring_top)

    # dummy top plates: TM1 ring over the dummy vias, wide enough in the rows for TopVia2
    dummy_strip = tv2 + 2 * tv2_tm1
    dummy_offset = snap_up((dummy_strip - unit_l) / 2, grid_um)
    left_column = geometry.mim_left(-1)
    right_column = geometry.mim_left(columns)
    ring_tm1_left = left_column + via_enclosure + vmim + tm1_enclosure - tm1_width
    ring_tm1_right = right_column + far_right_via - tm1_enclosure + tm1_width
    for row in (-1, rows):
        bottom = geometry.mim_bottom(row) - dummy_offset
        draw.box("TopMetal1.drawing", ring_tm1_left, bottom, ring_tm1_right, bottom + dummy_strip)
    ring_tm1_bottom = geometry.mim_bottom(-1) - dummy_offset
    ring_tm1_top = geometry.mim_bottom(rows) - dummy_offset + dummy_strip
    draw.box("TopMetal1.drawing", ring_tm1_left, ring_tm1_bottom, ring_tm1_left + tm1_width, ring_tm1_top)
    draw.box("TopMetal1.drawing", ring_tm1_right - tm1_width, ring_tm1_bottom, ring_tm1_right, ring_tm1_top)

    # TopVia1 ties the dummy top plates to the Metal5 ring, in the gaps of both dummy rows
    gap_centre_offset = unit_w + (geometry.pitch_x - unit_w) / 2
    tie_columns = sorted({columns // 4, columns // 2, (3 * columns) // 4})
    for row in (-1, rows):
        bottom = geometry.mim_bottom(row) + via_enclosure
        for column in tie_columns:
            centre = geometry.mim_left(column - 1) + gap_centre_offset
            left = snap_up(centre - tv1 / 2, grid_um)
            draw.box("TopVia1.drawing", left, bottom, left + tv1, bottom + tv1)

    # SHIELD
    # TopMetal2 comb over every top-plate strip and spine, tied to the dummy ring by TopVia2
    shield_margin = (tm2_width - tm1_width) / 2
    shield_left = top_left - shield_margin
    shield_right = top_right + shield_margin
    for bottom, top in strips:
        draw.box("TopMetal2.drawing", shield_left, bottom - shield_margin, shield_right, top + shield_margin)
    pad_low = tv2_tm1 + (tm2_width - tv2 - 2 * tv2_tm1) / 2   # TopVia2 pads grown to the TM2 width
    spine_bottom = geometry.mim_bottom(-1) - dummy_offset + tv2_tm1 - pad_low
    spine_top = geometry.mim_bottom(rows) - dummy_offset + tv2_tm1 + tv2 + pad_low
    draw.box("TopMetal2.drawing", shield_left, spine_bottom, shield_left + tm2_width, spine_top)
    draw.box("TopMetal2.drawing", shield_right - tm2_width, spine_bottom, shield_right, spine_top)
    for row in (-1, rows):
        via_bottom = geometry.mim_bottom(row) - dummy_offset + tv2_tm1
        for column in (0, columns):
            centre = geometry.mim_left(column - 1) + gap_centre_offset
            left = snap_up(centre - tv2 / 2, grid_um)
            draw.box("TopVia2.drawing", left, via_bottom, left + tv2, via_bottom + tv2)
            if column == 0:
                draw.box("TopMetal2.drawing", left - tv2_tm1, via_bottom - pad_low,
                         shield_left + tm2_width, via_bottom + tv2 + pad_low)
            else:
                draw.box("TopMetal2.drawing", shield_right - tm2_width, via_bottom - pad_low,
                         left + tv2 + tv2_tm1, via_bottom + tv2 + pad_low)

    # TOP-PLATE EXIT
    # TopVia1 over Via4 in the middle row gap, then Metal4 out under the right dummy column
    middle = rows // 2 - 1
    gap_bottom = geometry.mim_bottom(middle) + unit_l
    gap_top = geometry.mim_bottom(middle + 1)
    gap_centre = snap_up((gap_bottom + gap_top) / 2, grid_um)
    exit_via_left = top_right - tm1_enclosure - tv1
    exit_centre = exit_via_left + tv1 / 2
    draw.box("TopVia1.drawing", exit_via_left, gap_centre - tv1 / 2, exit_via_left + tv1, gap_centre + tv1 / 2)
    pad = tv1 / 2 + tv1_m5
    draw.box("Metal5.drawing", exit_centre - pad, gap_centre - pad, exit_centre + pad, gap_centre + pad)
    draw.box("Via4.drawing", exit_centre - via_size / 2, gap_centre - via_size / 2,
             exit_centre + via_size / 2, gap_centre + via_size / 2)
    exit_right = ring_right + 1.0
    wire = 0.4
    draw.box("Metal4.drawing", exit_centre - pad, gap_centre - wire / 2, exit_right, gap_centre + wire / 2)
    draw.box("TopMetal2.drawing", shield_right - tm2_width, gap_centre - tm2_width / 2,
             exit_right, gap_centre + tm2_width / 2)
    draw.label("Metal4", TOP_NET, exit_right - 0.6, gap_centre - wire / 2, exit_right, gap_centre + wire / 2)

    # BOTTOM-PLATE CHANNELS
    # vertical Metal3 tracks left of the ring, horizontal Metal3 tracks below and above it
    track_width = 0.3
    track_pitch = 1.0   # wider than the rule, to keep bottom-plate coupling low
    bottom_nets = [name for name, _, _ in runs(grid[0])]
    top_nets = [name for name, _, _ in runs(grid[rows - 1])]
    both = [name for name in bottom_nets if name in top_nets]
    both.sort(key=lambda name: -next(net["units"] for net in nets if net["name"] == name))
    bottom_only = [name for name in bottom_nets if name not in top_nets]
    top_only = [name for name in top_nets if name not in bottom_nets]
    middle_only = [net["name"] for net in nets if net["name"] not in bottom_nets + top_nets]
    outer_to_inner = both + bottom_only + top_only + middle_only
    inner_edge = ring_left - 1.0
    track_x = {name: inner_edge - (len(outer_to_inner) - index) * track_pitch
               for index, name in enumerate(outer_to_inner)}

    bottom_order = both + bottom_only               # outermost (lowest) first
    top_order = both + top_only                     # outermost (highest) first
    bottom_y = {name: ring_bottom - 1.0 - (len(bottom_order) - index) * track_pitch
                for index, name in enumerate(bottom_order)}
    top_y = {name: ring_top + 1.0 + (len(top_order) - 1 - index) * track_pitch
             for index, name in enumerate(top_order)}

    label_bottom = gap_bottom + m5_enclosure + 0.2
    label_top = label_bottom + 0.6
    span = {name: [label_bottom, label_top] for name in outer_to_inner}

    def via3(x_centre, y_centre):
        draw.box("Via3.drawing", x_centre - via_size / 2, y_centre - via_size / 2,
                 x_centre + via_size / 2, y_centre + via_size / 2)

    for name, tab_left, tab_bottom, direction in exits:
        track = track_x[name]
        centre_x = track + track_width / 2
        if direction == "left":
            centre_y = tab_bottom + tab_height / 2
            draw.box("Metal4.drawing", track - 0.1, tab_bottom, tab_left + tab_width, tab_bottom + tab_height)
            via3(centre_x, centre_y)
            span[name][0] = min(span[name][0], centre_y - 0.3)
            span[name][1] = max(span[name][1], centre_y + 0.3)
            continue
        if direction == "down":
            level = bottom_y[name]
            draw.box("Metal4.drawing", tab_left, level - 0.05, tab_left + tab_width, tab_bottom + tab_height)
            span[name][0] = min(span[name][0], level)
        else:
            level = top_y[name]
            draw.box("Metal4.drawing", tab_left, tab_bottom, tab_left + tab_width, level + track_width + 0.05)
            span[name][1] = max(span[name][1], level + track_width)
        draw.box("Metal3.drawing", track, level, tab_left + tab_width + 0.1, level + track_width)
        via3(tab_left + tab_width / 2, level + track_width / 2)
    for name in outer_to_inner:
        low, high = span[name]
        draw.box("Metal3.drawing", track_x[name], low, track_x[name] + track_width, high)
        draw.label("Metal3", name, track_x[name], label_bottom, track_x[name] + track_width, label_top)

    draw.label("Metal5", GROUND_NET, ring_left, ring_bottom, ring_left + column_plate, ring_bottom + plate)

    # origin at the lower left corner
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    return layout, geometry, grid


def write(record, tech, path):
    layout, geometry, grid = build(record, tech)
    layout.write(str(path))
    return geometry, grid
