"""A picture of a drawn cell from its GDS, in the kit's KLayout layer colours."""

import os
from pathlib import Path

import klayout.lay as lay

from zedrail.pcells.draw import layer

# Layers shown: the drawing a reader of the floorplan needs, not the markers and implants over it
SHOWN = ("nwell", "diff", "poly", "licon1", "li1", "mcon", "met1")


def write_picture(gds: Path, out: Path, width_px: int = 1600) -> Path:
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(props))
    layout = view.cellview(index).layout()
    shown = {layout.get_info(layer(layout, name)).to_s() for name in SHOWN}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = node.source_layer >= 0 and f"{node.source_layer}/{node.source_datatype}" in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height_px = round(width_px * box.height() / box.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width_px, height_px)
    return out
