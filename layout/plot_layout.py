# Layout plot of the drawn core

import sys

import pya

# Layers drawn, bottom to top, with their colours
LAYERS = [
    ((31, 0), 0xd8d890, "NWell"), ((1, 0), 0x30a030, "Activ"), ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3050e0, "Metal1"), ((10, 0), 0xc040c0, "Metal2"), ((30, 0), 0x20b0b0, "Metal3"),
    ((50, 0), 0xe09020, "Metal4"), ((67, 0), 0x806040, "Metal5"), ((36, 0), 0x202020, "MIM"),
    ((126, 0), 0x909090, "TopMetal1"),
]


def main(gds, out):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.active_cellview().cell_name = "numpix_core"

    # show only the listed layers
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{name} {layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("NWell", "TopMetal1") else 5
        view.insert_layer(view.end_layers(), props)

    # fit the whole core and write the image
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 600)
    print(f"plot_layout: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
