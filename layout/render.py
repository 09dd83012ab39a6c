"""Picture of the drawn core of integrator 1 from the GDS that Magic writes of each cell."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
WIDTH_PX = 1600


def assemble(files):
    layout = db.Layout()
    for path in files:
        layout.read(str(path))
    top = layout.create_cell("integrator1_core")
    x = 0.0
    for path in files:
        cell = layout.cell(Path(path).stem)
        if cell is None:
            raise SystemExit(f"error: {path} holds no cell {Path(path).stem}")
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout, top


def render(layout, top, layers, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(output), WIDTH_PX, height)


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: render.py LAYERS.lyp OUTPUT.png CELL.gds ...")
    layers, output, files = Path(sys.argv[1]), Path(sys.argv[2]), [Path(name) for name in sys.argv[3:]]
    missing = [str(path) for path in [layers, *files] if not path.is_file()]
    if missing:
        raise SystemExit("error: missing " + ", ".join(missing))
    layout, top = assemble(files)
    render(layout, top, layers, output)


if __name__ == "__main__":
    main()
