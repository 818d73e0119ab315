"""Writes doc/plots/core_layout.png, the drawn capacitor array and op-amp side by side, from build/layout."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("cap_array", "opamp")
GAP_UM = 10.0


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("plot_core: PDK_ROOT is not set, so the kit's layer colours cannot be found")
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    core = db.Layout()
    top = core.create_cell("core_plot")
    x = 0.0
    for name in BLOCKS:
        gds = ROOT / "build" / "layout" / f"{name}.gds"
        if not gds.is_file():
            sys.exit(f"plot_core: {gds} is missing (run make layout)")
        block = db.Layout()
        block.read(str(gds))
        source = block.cell(name)
        if source is None:
            sys.exit(f"plot_core: {gds} has no top cell {name}")
        target = core.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(_write(core), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / "plots" / "core_layout.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 1200, 520)
    print(f"plot_core: wrote {out.relative_to(ROOT)} (layout {index})")


def _write(layout):
    path = ROOT / "build" / "layout" / "core_plot.gds"
    layout.write(str(path))
    return str(path)


if __name__ == "__main__":
    main()
