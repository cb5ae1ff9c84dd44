"""Element weights, DNL, INL and offset of the dnl testbench from its waveform file."""

import os
import pathlib
import sys

import numpy as np

from . import floorplan
from .runtime import run_seconds
from .measure import LSB_BITS, THERMO, MeasurementError, code_levels, linearity, major_carries, read_wrdata, sample, worst

FIRST_STEP = 1e-6
STEP = 250e-9
ELEMENTS = THERMO + LSB_BITS
BEFORE_EDGE = 2e-9
RESIDUAL_WINDOW = 50e-9


def weights_from_steps(time, vod):
    """Baseline at code 0, then the weight of each element in the bench's switching order (slots, then LSB bits)."""
    ends = FIRST_STEP + np.arange(ELEMENTS + 1) * STEP - BEFORE_EDGE
    levels = sample(time, vod, ends)
    residuals = np.abs(levels - sample(time, vod, ends - RESIDUAL_WINDOW))
    return levels[0], np.diff(levels), levels, residuals


def figures(time, vod, order):
    baseline, weights, levels, residuals = weights_from_steps(time, vod)
    dac = baseline + code_levels(weights[:THERMO], weights[THERMO:], order)
    dnl, inl = linearity(dac)
    lsb = (dac[-1] - dac[0]) / (len(dac) - 1)
    carry, carry_index = worst(major_carries(dnl))
    worst_dnl, _ = worst(dnl)
    worst_inl, _ = worst(inl)
    return {
        "major_carry_dnl_lsb": abs(carry),
        "major_carry_worst_count": carry_index + 1,
        "worst_dnl_lsb": abs(worst_dnl),
        "worst_inl_lsb": abs(worst_inl),
        "offset_mv": (levels[0] + levels[-1]) / 2 * 1e3,
        "span_v": dac[-1] - dac[0],
        "step_residual_lsb": residuals.max() / lsb,
    }


def main(argv=None):
    folder = pathlib.Path((argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")])[0])
    try:
        time, vectors = read_wrdata(folder / "dnl.dat", ["vod"])
        values = figures(time, vectors["vod"], floorplan.read_order())
    except (MeasurementError, ValueError) as error:
        print(f"ERROR: dnl: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    try:
        print(f"run_s = {run_seconds(folder / 'run.log'):.4g}")
    except MeasurementError as error:
        print(f"ERROR: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
