import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    """Draws doc/plots/layout.png from the GDS that the layout script writes.

        make layout
        $PYTHON_EXE doc/plots/layout.py build/layout/nap_core.gds
    """
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/nap_core.gds")
    if not gds.is_file():
        sys.exit(f"layout.py: no {gds}; run make layout first")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout.py: PDK_ROOT is not set")
    layers = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the picture's shape close to the cell's, so it stays small
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 800
    height = max(200, int(width * box.height() / box.width()))
    out = Path(__file__).with_name("layout.png")
    view.save_image(str(out), width, height)
    print(f"wrote {out} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
