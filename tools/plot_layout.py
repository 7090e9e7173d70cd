# Picture and passive area of the drawn core: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG

import re

import pya

SHOWN = [  # layer, colour, dither pattern (0 solid, 1 hollow)
    ((31, 0), 0xd8d8c0, 0), ((1, 0), 0x40a040, 0), ((5, 0), 0xc03030, 0), ((128, 0), 0x8040c0, 0),
    ((8, 0), 0x3060d0, 1), ((10, 0), 0xd09020, 1), ((30, 0), 0x20a0a0, 1), ((50, 0), 0x909090, 1),
    ((36, 0), 0xe0c060, 0), ((126, 0), 0x806020, 1),
]
C_EQ_PF = 328.0
MIM_FF_PER_UM2 = 1.5


def area(cell, number, minimum=0.0):
    region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*number))).merged()
    return sum(p.area() for p in region.each() if p.area() * 1e-6 >= minimum) * cell.layout().dbu ** 2


def schematic_mim_area(path, prefix):
    total = 0.0
    for line in open(path):
        match = re.match(rf"{prefix}\d+\s.*cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            total += float(match.group(1)) * float(match.group(2))
    if not total:
        raise SystemExit(f"no {prefix} capacitors in {path}")
    return total


view = pya.LayoutView()
view.load_layout(gds, 0)
layout = view.cellview(0).layout()
cell = layout.top_cell()
view.clear_layers()
for number, colour, pattern in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{number[0]}/{number[1]}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 720, 760)

# passives: MIM area of C_m (its four units, not CCII2's 18 um capacitor), the resistor row with its
# dummies by its EXTBlock outline, and C_TMR as lw_mult's schematic gives it
box = cell.dbbox()
c_m = area(cell, (36, 0), minimum=1000.0)
row = pya.Region(cell.begin_shapes_rec(layout.layer(111, 0))).bbox().to_dtype(layout.dbu)
c_tmr = schematic_mim_area("spice/lw_mult.sp", "XCT")
budget = C_EQ_PF * 1e3 / MIM_FF_PER_UM2 / 4
total = c_m + row.width() * row.height() + c_tmr
print(f"core bounding box       {box.width():8.1f} x {box.height():.1f} um = {box.width() * box.height():9.0f} um^2")
print(f"C_m, four units (MIM)   {c_m:9.0f} um^2")
print(f"resistor row, dummies   {row.width() * row.height():9.0f} um^2 ({row.width():.1f} x {row.height():.1f} um)")
print(f"C_TMR, lw_mult schematic{c_tmr:9.0f} um^2")
print(f"passives                {total:9.0f} um^2 against {budget:.0f} um^2, a quarter of a plain cap_cmim of {C_EQ_PF:.0f} pF")
if total > budget:
    raise SystemExit("passive area over budget")
