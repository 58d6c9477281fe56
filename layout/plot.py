"""Writes doc/CELL_layout.png, a picture of a drawn filter core or output buffer, from build/gds/CELL.gds.

The PNG is a generated file, committed for the reference manual; make layout-png remakes it.
Layers are drawn in the kit's layer order with plain colours, without the kit's layer properties.

Usage: python3 layout/plot.py {ppf_core|ppf3_core|lo_buffer}
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ppf_core", "ppf3_core", "lo_buffer")
# picture sizes in pixels, wide for the cores and upright for the buffer
SIZES = {"lo_buffer": (640, 740)}
# (layer, datatype): (name, fill colour, frame colour, dither pattern)
LAYERS = {
    (24, 0): ("RES/rsil marker", 0x808080, 0x808080, 1),
    (5, 0): ("GatPoly", 0xc08040, 0xc08040, 3),
    (8, 0): ("Metal1", 0x4060ff, 0x4060ff, 5),
    (10, 0): ("Metal2", 0x40c0c0, 0x40c0c0, 5),
    (30, 0): ("Metal3", 0x40c040, 0x40c040, 5),
    (50, 0): ("Metal4", 0xc0c040, 0xc0c040, 5),
    (67, 0): ("Metal5", 0xc06040, 0xc06040, 5),
    (36, 0): ("MIM", 0xff4040, 0xff4040, 2),
    (126, 0): ("TopMetal1", 0xa040ff, 0xa040ff, 9),
    (134, 0): ("TopMetal2", 0xff40c0, 0xff40c0, 10),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in CELLS:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    gds = ROOT / "build" / "gds" / f"{argv[1]}.gds"
    png = ROOT / "doc" / f"{argv[1]}_layout.png"
    if not gds.exists():
        raise SystemExit(f"{gds}: not built; run make gds")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), (name, fill, frame, dither) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *SIZES.get(argv[1], (900, 600)))
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
