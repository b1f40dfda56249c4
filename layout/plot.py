"""capbank layout plot"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds=ROOT / "build/gds/capbank.gds", png=ROOT / "doc/plots/capbank_layout.png"):
    if not Path(gds).exists():
        sys.exit(f"layout plot: {gds} is missing, run make gds first")

    # draw every layer with the kit's colours, cell frames off
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 520, 860)
    print(f"layout plot: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
