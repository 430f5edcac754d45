"""Render a block's layout from its GDS file to a PNG with the KLayout Python module."""

import sys

import klayout.lay as lay

# gds layer and datatype: colour, the top metals drawn as frames so the islands show
STYLE = {
    (64, 20): (0x8080ff, False), (65, 20): (0x00c000, True), (65, 44): (0x00c0c0, True),
    (66, 20): (0xff0000, True), (68, 20): (0x4040ff, True), (69, 20): (0xff00ff, True),
    (70, 20): (0xff8000, False), (71, 20): (0x60d060, False), (89, 44): (0x808080, False),
}
WIDTH = 900
# below the layout, for the scale bar
MARGIN = 60


def main(gds="build/gds/lif_neuron.gds", out="doc/figures/lif_neuron_layout.png"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), (colour, filled) in STYLE.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if filled else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # the image takes the block's aspect ratio, so a long block is not lost in black
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width()) + MARGIN
    view.zoom_fit()
    view.save_image(out, WIDTH, height)
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:])
