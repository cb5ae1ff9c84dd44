"""Pictures of the drawn blocks for the datasheet: `python -m jordac.plots GDS DOC_FOLDER`."""

import pathlib
import sys

# Metal and MIM layers of the array, bottom to top
LAYERS = [((68, 20), "#d04040"), ((69, 20), "#909090"), ((70, 20), "#3060ff"), ((89, 44), "#c000c0"),
          ((71, 20), "#30a030"), ((72, 20), "#ff9000")]
WIDTH = 1000  # pixels; the height follows the drawn array

# A transistor block shows its devices under the metal
DEVICE_LAYERS = [((64, 20), "#f0e0a0"), ((65, 20), "#60b060"), ((66, 20), "#c03030"), ((67, 20), "#a080d0")]
BLOCK_WIDTH = 700


def array_layout(gds, out):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds))
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5 if layer == 72 else 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(out / "array_layout.png"), WIDTH, round(WIDTH * box.height() / box.width()) + 40)


def block_layout(gds, out):
    """A drawn block's GDS as NAME_layout.png, its top cell jordac_NAME, in the folder out."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in DEVICE_LAYERS + LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1 if layer in (64, 70, 71) else 0
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    name = cell.name.removeprefix("jordac_")
    view.save_image(str(out / f"{name}_layout.png"), BLOCK_WIDTH, round(BLOCK_WIDTH * box.height() / box.width()) + 30)


def main(argv=None):
    gds, out = map(pathlib.Path, argv or sys.argv[1:])
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cell().name == "jordac_array":
        array_layout(gds, out)
    else:
        block_layout(gds, out)


if __name__ == "__main__":
    main()
