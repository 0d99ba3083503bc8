#!/usr/bin/env python3
# =============================================================================
# plot_layout.py    Writes a layout PNG, such as sampler_layout.png
# =============================================================================
"""Usage: plot_layout.py LAYOUT.gds OUT.png [--cell NAME] [--width 1200]
[--title TEXT]. Needs the klayout module ($PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# Layers drawn, bottom first: (layer, datatype, name, fill colour)
# -----------------------------------------------------------------------------
LAYERS = [
    (64, 20, "nwell",   0xc8c8c8),
    (75, 20, "hvi",     0xe8d8f0),
    (65, 20, "diff",    0x2ca02c),
    (65, 44, "tap",     0x98df8a),
    (66, 20, "poly",    0xd62728),
    (67, 20, "li1",     0x9467bd),
    (68, 20, "met1",    0x1f77b4),
    (69, 20, "met2",    0xff7f0e),
    (70, 20, "met3",    0x8c564b),
    (89, 44, "capm",    0x17becf),
    (71, 20, "met4",    0xbcbd22),
    (68, 5,  "met1.lb", 0x000000),
    (69, 5,  "met2.lb", 0x000000),
    (70, 5,  "met3.lb", 0x000000),
]
TITLE = (1000, 0)


def top_cell(layout: db.Layout, name: str) -> db.Cell:
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, name one with --cell")
    return tops[0]


def render(gds: Path, png: Path, cell_name: str, width: int, title: str) -> None:
    if not gds.is_file():
        raise OSError(f"no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "0.4")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    cell = top_cell(layout, cell_name)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.clear_layers()

    for number, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if datatype != 5 else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    box = cell.dbbox()
    if title:
        # The title is a text on a layer of its own, above the cell
        title_layer = layout.layer(TITLE[0], TITLE[1])
        size = box.width() / 45
        text = db.DText(title, box.left, box.top + size)
        text.size = size
        cell.shapes(title_layer).insert(text)
        props = lay.LayerPropertiesNode()
        props.source = f"{TITLE[0]}/{TITLE[1]}@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
        box = box + db.DBox(box.left, box.top, box.right, box.top + 3 * size)
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        render(args.gds, args.png, args.cell, args.width, args.title)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} KB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
