"""Plots of a sign-off run for the README: `python -m jordac.plots RUN_FOLDER DOC_FOLDER [GDS]`.

RUN_FOLDER is the spec folder of a signoff run, such as build/signoff/jordac/spec. With GDS, the
drawn array is drawn too.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import dnl_post, floorplan  # noqa: E402
from .measure import code_levels, linearity, read_wrdata  # noqa: E402
from .tran_post import FIRST_PERIOD_US  # noqa: E402


def tran_steps(run, out):
    time, vectors = read_wrdata(run / "tran" / "tt" / "tran.dat", ["vod", "ph2", "ph1"])
    vod = vectors["vod"]
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.2))
    shown = time > (FIRST_PERIOD_US - 1) * 1e-6
    whole.plot(time[shown] * 1e6, vod[shown], lw=0.8)
    whole.set(xlabel="time (us)", ylabel="OUTP - OUTN (V)", title="tran at tt, extracted array")
    step = (time > (FIRST_PERIOD_US + 1) * 1e-6) & (time < (FIRST_PERIOD_US + 1.6) * 1e-6)
    final = np.interp((FIRST_PERIOD_US + 3) * 1e-6 - 10e-9, time, vod)
    lsb = 1.6 / 1024
    zoom.plot((time[step] - (FIRST_PERIOD_US + 1) * 1e-6) * 1e9, (vod[step] - final) / lsb, lw=0.8)
    zoom.axhspan(-0.5, 0.5, color="0.85")
    zoom.set(xlabel="time after PH2 (ns)", ylabel="error (LSB)", ylim=(-4, 4), title="full-scale step up")
    figure.tight_layout()
    figure.savefig(out / "tran_tt.png", dpi=80)


def dnl_curve(run, out):
    time, vectors = read_wrdata(run / "dnl" / "tt" / "dnl.dat", ["vod"])
    baseline, weights, _, _ = dnl_post.weights_from_steps(time, vectors["vod"])
    dnl, inl = linearity(baseline + code_levels(weights[:31], weights[31:], floorplan.read_order()))
    figure, axis = plt.subplots(figsize=(9, 3.2))
    axis.plot(np.arange(1, 1024), dnl, lw=0.6, label="DNL")
    axis.plot(np.arange(1024), inl, lw=0.8, label="INL")
    axis.set(xlabel="code", ylabel="LSB", title="dnl at tt, extracted array, from element weights")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "dnl_tt.png", dpi=80)


# Metal and MIM layers of the array, bottom to top
LAYERS = [((68, 20), "#d04040"), ((69, 20), "#909090"), ((70, 20), "#3060ff"), ((89, 44), "#c000c0"),
          ((71, 20), "#30a030"), ((72, 20), "#ff9000")]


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
    view.save_image(str(out / "array_layout.png"), 1000, 420)


def main(argv=None):
    args = list(map(pathlib.Path, argv or sys.argv[1:]))
    run, out = args[:2]
    tran_steps(run, out)
    dnl_curve(run, out)
    if len(args) > 2:
        array_layout(args[2], out)


if __name__ == "__main__":
    main()
