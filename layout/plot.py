"""Picture of the drawn bank"""

import os
import sys

import klayout.lay as lay

# Show the wells, diffusion, poly and metals, not the implants and markers
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)

    # Hide every layer that is not in the list
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) not in SHOWN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 520, 960)
    size = os.path.getsize(png)
    if size > 200_000:
        sys.exit(f"plot: {png} is {size} bytes, over 200 kB")
    print(f"plot: wrote {png} ({size} bytes)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
