"""Figures of the tran testbench from its waveform file."""

import sys

import numpy as np

from .measure import CODES, MeasurementError, crossings, endpoint_errors, sample, settling_time
from .runtime import post

FIRST_PERIOD_US = 4.0          # PARK falls and the first code reaches the array
PERIOD_CODES = [0, 1023, 1023, 0, 0, *range(508, 516)]
STEP_UP, STEP_DOWN = 1, 3      # periods that open with a full-scale step
RAMP = range(5, 13)
CARRY = 9                      # period that opens with the midscale carry, 511 to 512
LEVEL_BEFORE_EDGE = 10e-9


def glitch(time, vod, start, end, before, after):
    """Peak (V) and area (V s) of the output's excursion beyond its old level against the direction
    of the step, from the edge that opens the period to the end of the period."""
    if after == before:
        raise MeasurementError("the step does not move the output")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise MeasurementError("the waveform has too few points after the step")
    against = np.clip(-np.sign(after - before) * (vod[inside] - before), 0, None)
    return against.max(), np.trapezoid(against, time[inside])


def figures(time, vod, ph2, ph1):
    half = (ph2.max() + ph2.min()) / 2
    ph2_edges, ph1_edges = crossings(time, ph2, half, True), crossings(time, ph1, half, True)
    starts = []
    for period in range(len(PERIOD_CODES)):
        nominal = (FIRST_PERIOD_US + period) * 1e-6
        near = ph2_edges[np.abs(ph2_edges - nominal) < 50e-9]
        if len(near) != 1:
            raise MeasurementError(f"no single PH2 edge near {nominal * 1e6:g} us")
        starts.append(near[0])
    starts = np.array(starts)
    ends = starts + 1e-6 - LEVEL_BEFORE_EDGE
    levels = sample(time, vod, ends)
    ph1_in_period = [ph1_edges[(ph1_edges > start) & (ph1_edges < start + 1e-6)] for start in starts]
    if any(len(edges) != 1 for edges in ph1_in_period):
        raise MeasurementError("PH1 does not rise once in every period")
    levels_ph2 = sample(time, vod, np.array([edges[0] for edges in ph1_in_period]) - LEVEL_BEFORE_EDGE)

    low, high = levels[4], levels[2]
    span = high - low
    lsb = span / (CODES - 1)
    if lsb <= 0:
        raise MeasurementError(f"the output does not rise with the code (span {span:g} V)")
    level_error = np.abs(endpoint_errors(PERIOD_CODES, levels, low, high))
    hold_error = np.abs(levels - levels_ph2)[list(RAMP)] / lsb
    settle_up = settling_time(time, vod, starts[STEP_UP], ends[STEP_UP], levels[STEP_UP + 1], lsb / 2)
    settle_down = settling_time(time, vod, starts[STEP_DOWN], ends[STEP_DOWN], levels[STEP_DOWN + 1], lsb / 2)
    glitches = {}
    for name, period in (("up", STEP_UP), ("down", STEP_DOWN), ("carry", CARRY)):
        peak, area = glitch(time, vod, starts[period], ends[period], levels[period - 1], levels[period])
        glitches[f"glitch_{name}_mv"] = peak * 1e3
        glitches[f"glitch_{name}_pvs"] = area * 1e12
    return {
        "settle_ns": max(settle_up, settle_down) * 1e9,
        "settle_up_ns": settle_up * 1e9,
        "settle_down_ns": settle_down * 1e9,
        "level_error_lsb": level_error.max(),
        "fs_span_v": span,
        "hold_error_lsb": hold_error.max(),
        **glitches,
    }


def main(argv=None):
    return post("tran", argv, ["vod", "ph2", "ph1"], lambda time, waves: figures(time, waves["vod"], waves["ph2"], waves["ph1"]))


if __name__ == "__main__":
    sys.exit(main())
