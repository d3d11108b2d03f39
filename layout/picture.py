"""Block pictures.

Writes doc/figures/layout_BLOCK.png from build/layout/BLOCK.gds for each
block named, with the kit's layer colours. Run it with make pictures.
"""
import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("picture: PDK_ROOT is not set")
    path = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.exists(path):
        raise SystemExit(f"picture: no layer properties at {path}")
    return path


def draw(block, properties):
    source = os.path.join("build", "layout", f"{block}.gds")
    if not os.path.exists(source):
        raise SystemExit(f"picture: {source} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    target = os.path.join("doc", "figures", f"layout_{block}.png")
    view.save_image(target, WIDTH, HEIGHT)
    print(f"picture: wrote {target}")


def main(blocks):
    if not blocks:
        raise SystemExit("picture: name at least one block")
    properties = layer_properties()
    os.makedirs(os.path.join("doc", "figures"), exist_ok=True)
    for block in blocks:
        draw(block, properties)


if __name__ == "__main__":
    main(sys.argv[1:])
