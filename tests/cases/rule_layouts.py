import math
import os

import pya

# layer numbers typed in from the kit's layer table rather than taken from rule_check.py,
# so that a wrong lookup there fails a case
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

output = globals().get("out")
if not output:
    raise RuntimeError("give the output folder with -rd out=DIR")
os.makedirs(output, exist_ok=True)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cases = []


def device(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's library has no PCell {name}")
    return cell


def case(name):
    cell = layout.create_cell(name)
    cases.append(cell)
    return cell


def put(cell, child, x, y, rotation=0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, x, y)))


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top))


def activ_box(cell):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    return region.bbox().to_dtype(layout.dbu)


def snap(value):
    return round(value / layout.dbu) * layout.dbu


# kit devices
hv_nmos = device("nmosHV", w="2u", l="0.45u", ng="1")
lv_nmos = device("nmos", w="1u", l="0.13u", ng="1")
tie = device("ptap1", w="2u", l="2u")
tie_strip = device("ptap1", w="1u", l="46u")
resistor = device("rhigh", w="0.5u", l="90u")

# placements below take each Activ from the origin
nmos_box = activ_box(hv_nmos)
lv_box = activ_box(lv_nmos)
tie_box = activ_box(tie)
tie_strip_box = activ_box(tie_strip)
for activ in (nmos_box, lv_box, tie_box, tie_strip_box):
    assert activ.left == 0 and activ.bottom == 0
assert nmos_box.height() <= tie_box.height()

# LU.b along an axis, far edge of the N+ area at the distance
for label, distance in (("19p9", 19.9), ("20p1", 20.1)):
    cell = case(f"lub_axis_{label}")
    put(cell, tie, 0, 0)
    put(cell, hv_nmos, tie_box.right + distance - nmos_box.width(), 0)

# LU.b on a diagonal from the tie's corner, far corner of the N+ area at the distance
for angle_label, angle in (("45", 45.0), ("22p5", 22.5)):
    for label, distance in (("19p9", 19.9), ("20p1", 20.1)):
        cell = case(f"lub_diagonal_{angle_label}_{label}")
        put(cell, tie, 0, 0)
        x = snap(-distance * math.cos(math.radians(angle)))
        y = snap(-distance * math.sin(math.radians(angle)))
        assert x + nmos_box.width() < 0 and y + nmos_box.height() < 0
        put(cell, hv_nmos, x, y)

# LU.b at the centre of a tie ring
for label, half in (("19p9", 19.9), ("20p1", 20.1)):
    cell = case(f"lub_ring_{label}")
    length = tie_strip_box.height()
    assert length / 2 > half + tie_strip_box.width()
    put(cell, tie_strip, -half - tie_strip_box.width(), -length / 2)
    put(cell, tie_strip, half, -length / 2)
    put(cell, tie_strip, length / 2, -half - tie_strip_box.width(), 1)
    put(cell, tie_strip, length / 2, half, 1)
    put(cell, lv_nmos, -lv_box.width() / 2, -lv_box.height() / 2)

# LU.b on a long N+ area between two ties, middle at half the gap
for label, length in (("37p6", 37.6), ("38p4", 38.4)):
    cell = case(f"lub_long_nplus_{label}")
    put(cell, tie, 0, 0)
    box(cell, ACTIV, tie_box.right + 1, 0, tie_box.right + 1 + length, tie_box.top)
    put(cell, tie, tie_box.right + 2 + length, 0)

# LU.b through two levels of rotated instances
for label, distance in (("19p9", 19.9), ("20p1", 20.1)):
    cell = case(f"lub_nested_{label}")
    branch = layout.create_cell(f"branch_{label}")
    put(branch, hv_nmos, 3, 1, 1)
    put(cell, branch, 40, 12, 2)
    flat = pya.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
    ties = layout.create_cell(f"ties_{label}")
    ties.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(), pya.DVector(0, 10), pya.DVector(1, 0), 3, 1))
    put(cell, ties, flat.right - distance - tie_box.width(), flat.bottom - 10)

# N+ area with no tie, then the same inside NWell
cell = case("lub_no_tie")
put(cell, lv_nmos, 0, 0)
cell = case("lub_nmos_in_nwell")
put(cell, lv_nmos, 0, 0)
box(cell, NWELL, -1, -1, lv_box.width() + 1, lv_box.height() + 1)

# rhigh strip, nSD on poly only
cell = case("lub_rhigh_strip")
put(cell, resistor, 0, 0)

# P+ Activ without Cont, alone and as the only tie
cell = case("lub_pplus_alone")
box(cell, ACTIV, 0, 0, 2, 2)
box(cell, PSD, -0.03, -0.03, 2.03, 2.03)
cell = case("lub_uncontacted_tie_10")
box(cell, ACTIV, 0, 0, 2, 2)
box(cell, PSD, -0.03, -0.03, 2.03, 2.03)
put(cell, hv_nmos, 2 + 10 - nmos_box.width(), 0)

# contacted P+ inside NWell is no substrate tie
cell = case("lub_tie_in_nwell_10")
put(cell, tie, 0, 0)
box(cell, NWELL, -1, -1, tie_box.right + 1, tie_box.top + 1)
put(cell, hv_nmos, tie_box.right + 10 - nmos_box.width(), 0)


def line_pair(name, layer, width, neighbour, space, run, length=None):
    cell = case(name)
    length = length or run
    box(cell, METAL[layer], 0, 0, width, length)
    box(cell, METAL[layer], width + space, length - run, width + space + neighbour, 2 * length - run)
    return cell


# Metal1 beside a line wider than 0.3 um
line_pair("m1e_space_0p21", "Metal1", 0.4, 0.2, 0.21, 5)
line_pair("m1e_space_0p22", "Metal1", 0.4, 0.2, 0.22, 5)
line_pair("m1e_width_0p30", "Metal1", 0.3, 0.2, 0.21, 5)
line_pair("m1e_width_0p31", "Metal1", 0.31, 0.2, 0.21, 5)
line_pair("m1e_run_0p9", "Metal1", 0.4, 0.2, 0.21, 0.9, 5)
line_pair("m1e_run_1p1", "Metal1", 0.4, 0.2, 0.21, 1.1, 5)
line_pair("m1e_both_wide", "Metal1", 0.4, 0.4, 0.21, 5)
line_pair("m1_narrow_0p18", "Metal1", 0.16, 0.16, 0.18, 10)
cell = line_pair("m1_narrow_beside_wide", "Metal1", 0.16, 0.16, 0.18, 10)
box(cell, METAL["Metal1"], 20, 0, 21, 10)

cell = case("m1e_stepped_neighbour")
box(cell, METAL["Metal1"], 0, 0, 0.4, 5)
box(cell, METAL["Metal1"], 0.61, 0, 0.81, 2.5)
box(cell, METAL["Metal1"], 0.615, 2.5, 0.81, 5)

cell = case("m1e_narrow_stub")
box(cell, METAL["Metal1"], 0, 0, 2, 2)
box(cell, METAL["Metal1"], 0.9, 2, 1.1, 6)
box(cell, METAL["Metal1"], 1.31, 2.1, 1.51, 6)

# a narrow line widened on its far side, flush towards the neighbour
for label, run in (("0p9", 0.9), ("1p1", 1.1)):
    cell = case(f"m1e_partly_wide_{label}")
    box(cell, METAL["Metal1"], 0, 0, 0.2, 5)
    box(cell, METAL["Metal1"], -0.2, 2, 0.2, 2 + run)
    box(cell, METAL["Metal1"], 0.41, 0, 0.61, 5)

# one wide line arrayed at 0.61 um pitch
cell = case("m1e_array")
line = layout.create_cell("wide_line")
box(line, METAL["Metal1"], 0, 0, 0.4, 5)
cell.insert(pya.DCellInstArray(line.cell_index(), pya.DTrans(), pya.DVector(0.61, 0), pya.DVector(0, 8), 2, 1))

# Metal1 beside a line wider than 10 um
line_pair("m1f_space_0p59", "Metal1", 10.5, 0.2, 0.59, 12)
line_pair("m1f_space_0p60", "Metal1", 10.5, 0.2, 0.6, 12)
line_pair("m1f_width_10p0", "Metal1", 10.0, 0.2, 0.59, 12)
line_pair("m1f_run_10p0", "Metal1", 10.5, 0.2, 0.59, 10.0, 12)

# Metal2 to Metal5
for level in range(2, 6):
    layer = f"Metal{level}"
    line_pair(f"m{level}e_space_0p23", layer, 0.45, 0.2, 0.23, 5)
    line_pair(f"m{level}e_space_0p24", layer, 0.45, 0.2, 0.24, 5)
    line_pair(f"m{level}f_space_0p59", layer, 10.5, 0.2, 0.59, 12)
    line_pair(f"m{level}f_space_0p60", layer, 10.5, 0.2, 0.6, 12)
    line_pair(f"m{level}f_width_10p0", layer, 10.0, 0.2, 0.59, 12)
    line_pair(f"m{level}f_run_10p0", layer, 10.5, 0.2, 0.59, 10.0, 12)
line_pair("m2e_width_0p39", "Metal2", 0.39, 0.2, 0.23, 5)
line_pair("m2e_width_0p40", "Metal2", 0.4, 0.2, 0.23, 5)
line_pair("m2e_run_0p9", "Metal2", 0.45, 0.2, 0.23, 0.9, 5)
line_pair("m2e_run_1p1", "Metal2", 0.45, 0.2, 0.23, 1.1, 5)

# one size of case on both layers
line_pair("m1_size_on_metal1", "Metal1", 0.35, 0.2, 0.21, 5)
line_pair("m1_size_on_metal2", "Metal2", 0.35, 0.2, 0.21, 5)
line_pair("m2_size_on_metal1", "Metal1", 0.45, 0.2, 0.23, 5)

# TopMetal2
line_pair("tm2_space_4p9", "TopMetal2", 5.5, 2.0, 4.9, 55)
line_pair("tm2_space_5p0", "TopMetal2", 5.5, 2.0, 5.0, 55)
line_pair("tm2_width_5p0", "TopMetal2", 5.0, 2.0, 4.9, 55)
line_pair("tm2_run_50", "TopMetal2", 5.5, 2.0, 4.9, 50, 55)
line_pair("tm2_size_on_topmetal1", "TopMetal1", 5.5, 2.0, 4.9, 55)

# files every case is written to
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
for cell in cases:
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(output, f"{cell.name}.gds"), options)

# a stray top cell beside the one named as the file
named = layout.create_cell("lub_named_top")
put(named, lv_nmos, 0, 0)
stray = layout.create_cell("stray_top")
put(stray, lv_nmos, 0, 0)
put(stray, lv_nmos, 50, 0)
options.select_cell(named.cell_index())
options.add_cell(stray.cell_index())
layout.write(os.path.join(output, "lub_named_top.gds"), options)

# a finer database unit
fine = pya.Layout()
fine.dbu = 0.0005
cell = fine.create_cell("m1e_space_0p21_fine_grid")
for left, right in ((0, 0.4), (0.61, 0.81)):
    cell.shapes(fine.layer(*METAL["Metal1"])).insert(pya.DBox(left, 0, right, 5))
fine.write(os.path.join(output, f"{cell.name}.gds"))

# layouts the check must refuse
pya.Layout().write(os.path.join(output, "no_cell.gds"))
empty = pya.Layout()
empty.create_cell("empty_top")
empty.write(os.path.join(output, "empty_top.gds"))
pair = pya.Layout()
for name in ("first_top", "second_top"):
    pair.create_cell(name).shapes(pair.layer(*METAL["Metal1"])).insert(pya.DBox(0, 0, 1, 1))
pair.write(os.path.join(output, "two_tops.gds"))
