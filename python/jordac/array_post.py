"""Charge weights of the array alone and the DNL that they give at every major carry."""

import sys

import numpy as np

from . import floorplan
from .measure import LSB_BITS, THERMO, MeasurementError, code_levels, linearity, major_carries, sample, worst
from .runtime import post

FIRST_STEP = 0.3e-6
STEP = 40e-9
ELEMENTS = THERMO + LSB_BITS
BEFORE_EDGE = 2e-9


def charge_weights(time, charge_p, charge_n):
    """Differential charge into VG of each element in the bench's order (slots, then LSB bits)."""
    ends = FIRST_STEP + np.arange(ELEMENTS + 1) * STEP - BEFORE_EDGE
    weights = np.diff(sample(time, charge_p, ends)) - np.diff(sample(time, charge_n, ends))
    if not np.all(np.isfinite(weights)) or np.all(weights == 0):
        raise MeasurementError("no charge reached VG")
    weights = weights * np.sign(weights.sum())
    if np.any(weights <= 0):
        raise MeasurementError("an element moved VG the wrong way or not at all")
    return weights


def figures(time, charge_p, charge_n, order):
    weights = charge_weights(time, charge_p, charge_n)
    levels = code_levels(weights[:THERMO], weights[THERMO:], order)
    dnl, _ = linearity(levels)
    carry, carry_index = worst(major_carries(dnl))
    worst_dnl, _ = worst(dnl)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return {
        "major_carry_dnl_lsb": abs(carry),
        "major_carry_worst_count": carry_index + 1,
        "worst_dnl_lsb": abs(worst_dnl),
        "lsb_section_lsb": weights[THERMO:].sum() / lsb,
        "thermo_spread_lsb": (weights[:THERMO].max() - weights[:THERMO].min()) / lsb,
    }


def main(argv=None):
    return post("array", argv, ["qp", "qn"],
                lambda time, waves: figures(time, waves["qp"], waves["qn"], floorplan.read_order()))


if __name__ == "__main__":
    sys.exit(main())
