# =============================================================================
# plot_layout.py  Generates doc/plots/cdac_layout.png from the drawn CDAC
# =============================================================================

import os
import sys

import klayout.lay as lay

GDS = "build/layout/cdac.gds"
PNG = "doc/plots/cdac_layout.png"
CELL = "cdac"
WIDTH = 1100
HEIGHT = 960

# Layers drawn, as GDS layer: (fill colour, stipple). Stipple 0 is solid and
# 1 hollow; KLayout's diagonal hatches are 5 and 9.
STYLE = {
    31: (0xd8f0d8, 1),    # NWell
    1: (0x00a000, 0),     # Activ
    5: (0xc00000, 0),     # GatPoly
    8: (0x3060ff, 1),     # Metal1
    10: (0x909090, 1),    # Metal2
    30: (0xd02020, 0),    # Metal3
    50: (0x20a0a0, 1),    # Metal4
    67: (0xc8b060, 1),    # Metal5
    36: (0xe08030, 0),    # MIM
    126: (0x6040c0, 5),   # TopMetal1
}


def layer_properties():
    """The kit's KLayout layer list, whose entries are restyled below."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("plot_layout: PDK_ROOT is not set")
    path = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_layout: no layer properties at {path}")
    return path


def main():
    if not os.path.isfile(GDS):
        raise SystemExit(f"plot_layout: {GDS} is missing; run make layout first")

    view = lay.LayoutView()
    index = view.load_layout(GDS, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(CELL):
        raise SystemExit(f"plot_layout: {GDS} holds no cell {CELL}")
    view.active_cellview().cell = layout.cell(CELL)
    view.load_layer_props(layer_properties())

    # Layers not listed are hidden; the rest get plain fills so that the
    # image stays small.
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        style = STYLE.get(node.source_layer) if node.source_datatype == 0 else None
        node.visible = style is not None
        if style is not None:
            node.fill_color, node.dither_pattern = style
            node.frame_color = style[0]
        entry.next()

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
