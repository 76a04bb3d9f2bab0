# Writes doc/plots/lna_core_layout.png with KLayout's LayoutView from build/layout/lna_core.gds,
# or with the argument bias or perwa_lna the whole bias block or macro alone
import os
import sys

import klayout.db as db
import klayout.lay as lay

cell = sys.argv[1] if len(sys.argv) > 1 else "lna_core"
if cell not in ("lna_core", "bias", "perwa_lna"):
    sys.exit("usage: plot.py [lna_core|bias|perwa_lna]")
layout_file = f"build/layout/{cell}.gds"
picture = f"doc/plots/{cell}_layout.png"
layer_properties = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
width = 1600
rule_width = 4
rule_colour = 0xffa0a0a0

# Instances framed by each close-up, with the wiring above them
stages = [("lna_core_row1", "lna_core_rg1", "lna_core_rf", "lna_core_rl1"),
          ("lna_core_row2", "lna_core_rg2", "lna_core_rl2")]

if not os.path.exists(layout_file):
    sys.exit(f"{layout_file} is missing; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Pin names in black, in KLayout's sans serif font at 1 um
view.set_config("text-color", "#000000")
view.set_config("text-font", "2")
view.set_config("default-text-size", "1")

# The macro shows its own pin names only, at 3 um, since the blocks' labels crowd a picture of it.
# The logic pins lie 0.8 to 1.6 um apart, too close for names at this scale, so theirs are left out.
if cell == "perwa_lna":
    layout = db.Layout(True)
    layout.read(layout_file)
    top = layout.top_cell()
    metal4_text = layout.find_layer(50, 25)
    for child in layout.each_cell():
        for index in layout.layer_indexes():
            if child.cell_index() != top.cell_index() or index == metal4_text:
                shapes = child.shapes(index)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    view.set_config("default-text-size", "3")
    view.show_layout(layout, True)
else:
    view.load_layout(layout_file, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Implants and markers hide the devices, and the MIM cuts the capacitors' plates
hidden = {"HeatRes", "prBoundary", "EXTBlock", "SalBlock", "pSD", "nSD", "RES", "Vmim"}
for node in view.each_layer():
    name = node.name.split(".")[0]
    if name in hidden:
        node.visible = False
    elif name == "MIM":
        node.dither_pattern = 1
        node.width = 2

top = view.cellview(0).layout().top_cell()


def render(box, pixels_wide, pixels_high):
    return view.get_pixels_with_options(pixels_wide, pixels_high, 0, 0, 0, box)


# The bias block or the macro alone, at its own proportions
if cell in ("bias", "perwa_lna"):
    block = top.dbbox().enlarged(1, 1) if cell == "bias" else top.dbbox().enlarged(12, 4)
    block_width = 800
    os.makedirs(os.path.dirname(picture), exist_ok=True)
    render(block, block_width, round(block_width * block.height() / block.width())).write_png(picture)
    print(f"wrote {picture}")
    sys.exit()

# Close-up frames from the ground pins to the pads above the resistors, the same height for both
frames = []
for names in stages:
    frame = db.DBox()
    for instance in top.each_inst():
        if instance.cell.name in names:
            frame += instance.dbbox()
    frames.append(frame)
frame_top = max(frame.top for frame in frames) + 4
frames = [db.DBox(frame.left - 1.5, 0, frame.right + 1.5, frame_top) for frame in frames]


def rows(buffer):
    data = buffer.to_bytes()[8:]
    stride = buffer.width() * 4
    return [data[start:start + stride] for start in range(0, len(data), stride)]


def rule(pixels_wide, pixels_high):
    buffer = lay.PixelBuffer(pixels_wide, pixels_high)
    buffer.fill(rule_colour)
    return rows(buffer)


# Whole core above, both stages side by side below at one scale
core = top.dbbox().enlarged(3, 1)
core_rows = rows(render(core, width, round(width * core.height() / core.width())))
scale = (width - rule_width) / sum(frame.width() for frame in frames)
first_width = round(frames[0].width() * scale)
panel_widths = [first_width, width - rule_width - first_width]
panel_height = round(frame_top * scale)
left, right = (rows(render(frame, pixels, panel_height)) for frame, pixels in zip(frames, panel_widths))
divider = rule(rule_width, panel_height)
stage_rows = [a + b + c for a, b, c in zip(left, divider, right)]
picture_rows = core_rows + rule(width, rule_width) + stage_rows

# The byte stream's header comes from a buffer of the final size
header = lay.PixelBuffer(width, len(picture_rows)).to_bytes()[:8]
os.makedirs(os.path.dirname(picture), exist_ok=True)
lay.PixelBuffer.from_bytes(header + b"".join(picture_rows)).write_png(picture)
print(f"wrote {picture}")
