import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800


def render(name):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.load_layout(str(ROOT / "build" / "gds" / f"{name}.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(1, 1)
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(ROOT / "doc" / f"layout_{name}.png"), WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["hbridge", "tail", "clamp", "bias", "ptat"]:
        render(name)
