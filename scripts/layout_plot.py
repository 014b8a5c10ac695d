import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((31, 0), "#c8e6c9", "NWell"),
    ((1, 0), "#66bb6a", "Activ"),
    ((5, 0), "#e53935", "GatPoly"),
    ((8, 0), "#42a5f5", "Metal1"),
    ((10, 0), "#ab47bc", "Metal2"),
    ((30, 0), "#ffa726", "Metal3"),
    ((50, 0), "#26a69a", "Metal4"),
    ((67, 0), "#8d6e63", "Metal5"),
    ((36, 0), "#fdd835", "MIM"),
    ((126, 0), "#78909c", "TopMetal1"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 1200, 900)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
