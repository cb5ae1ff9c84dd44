"""Element weights, DNL, INL and offset of the dnl testbench from its waveform file."""

import sys

import numpy as np

from . import floorplan
from .measure import LSB_BITS, THERMO, code_levels, linearity, major_carries, midscale_level, sample, worst
from .runtime import post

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


def levels(time, vod, order):
    """Output at every code, from the element weights of the step record, in the decoder's order."""
    baseline, weights, _, _ = weights_from_steps(time, vod)
    return baseline + code_levels(weights[:THERMO], weights[THERMO:], order)


def figures(time, vod, order):
    _, _, _, residuals = weights_from_steps(time, vod)
    dac = levels(time, vod, order)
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
        "offset_mv": midscale_level(dac) * 1e3,
        "span_v": dac[-1] - dac[0],
        "step_residual_lsb": residuals.max() / lsb,
    }


def main(argv=None):
    return post("dnl", argv, ["vod"], lambda time, waves: figures(time, waves["vod"], floorplan.read_order()))


if __name__ == "__main__":
    sys.exit(main())
