# Pictures of the drawn cells

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["lna_balun", "bias_gen", "lo_buffer", "mixer", "bb_amp"]
COLOURS = {
    (1, 0): 0x30B030, (5, 0): 0xD03030, (8, 0): 0x3050D0, (10, 0): 0xD0A000,
    (30, 0): 0x00A0A0, (50, 0): 0xA000A0, (67, 0): 0x806040, (126, 0): 0x505050,
    (36, 0): 0xE07000, (31, 0): 0x90D090, (128, 0): 0xFF60C0,
}

source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
for cell in CELLS:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source / f"{cell}.gds"), True)
    layout = view.cellview(0).layout()
    view.clear_layers()

    # Show the main layers only, each in its own colour
    for (layer, datatype), colour in COLOURS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer in (67, 126, 31) else 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    output = target / f"{cell}.png"
    view.save_image(str(output), 1200, 700)
    print(f"wrote {output} ({output.stat().st_size // 1024} KiB)")
