"""doc/plots/layout_vcdl.png from build/layout/vcdl.gds: the whole line, and one stage."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(gds, png, box, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_box(box)
    view.save_image(str(png), width, int(width * box.height() / box.width()))


def main(gds, out):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    whole = top.dbbox()
    cell = layout.cell("vcdl_stage")
    left = sorted(i.dcplx_trans.disp.x for i in top.each_inst() if i.cell_index == cell.cell_index())[1]
    stage = db.DBox(left, whole.bottom, left + cell.dbbox().right, whole.top)
    with tempfile.TemporaryDirectory() as folder:
        top, zoom = Path(folder) / "whole.png", Path(folder) / "stage.png"
        render(gds, top, whole, 1600)
        render(gds, zoom, stage, 1000)
        fig, axes = plt.subplots(2, 1, figsize=(8, 5.2), gridspec_kw={"height_ratios": [1, 5]})
        for ax, png, title in ((axes[0], top, f"vcdl, {whole.width():.1f} x {whole.height():.1f} um"),
                               (axes[1], zoom, f"stage 1: a, dummy, b, tap ({stage.width():.1f} um)")):
            ax.imshow(mpimg.imread(png))
            ax.set_title(title, fontsize=9)
            ax.axis("off")
        fig.tight_layout()
        fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
