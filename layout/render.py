import sys

import klayout.lay as lay

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, pdk_root, width=1600):
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    index = view.load_layout(gds, True)
    view.load_layer_props(f"{pdk_root}/ihp-sg13g2/{LAYER_PROPERTIES}")
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(100, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: render.py LAYOUT.gds IMAGE.png PDK_ROOT")
    render(*sys.argv[1:])
