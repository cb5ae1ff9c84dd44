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
OUTPUT_STEP_TIME = FIRST_STEP + ELEMENTS * STEP  # the outputs step after the last element
OUTPUT_STEP = 0.5                                 # V, OUTP up and OUTN down
CHARGE_SCALE = 1e-12                              # C per volt of qp and qn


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


def feedback_capacitance(time, charge_p, charge_n):
    """CF of each side in F, (VGP to OUTN, VGN to OUTP), wiring included, from the charge into VG when
    OUTP steps up and OUTN down by OUTPUT_STEP. Each half's feedback output then moves against its own
    plates' step, so the charge into each VG takes the sign opposite to its element steps. Any coupling
    from VG to the output on its own side subtracts, as it does in the differential circuit."""
    times = [FIRST_STEP - BEFORE_EDGE, OUTPUT_STEP_TIME - BEFORE_EDGE, OUTPUT_STEP_TIME + STEP - BEFORE_EDGE]
    start_p, before_p, after_p = sample(time, charge_p, times)
    start_n, before_n, after_n = sample(time, charge_n, times)
    elements_p, elements_n = before_p - start_p, before_n - start_n
    if not np.all(np.isfinite([elements_p, elements_n, after_p, after_n])) or elements_p * elements_n >= 0:
        raise MeasurementError("the element steps did not move the two VG charges apart")
    cf_p = -(after_p - before_p) * np.sign(elements_p) * CHARGE_SCALE / OUTPUT_STEP
    cf_n = -(after_n - before_n) * np.sign(elements_n) * CHARGE_SCALE / OUTPUT_STEP
    if not (cf_p > 0 and cf_n > 0):
        raise MeasurementError(f"the output step moved VG the wrong way or not at all (CF {cf_p:.4g}, {cf_n:.4g} F)")
    return cf_p, cf_n


def figures(time, charge_p, charge_n, order):
    weights = charge_weights(time, charge_p, charge_n)
    cf_p, cf_n = feedback_capacitance(time, charge_p, charge_n)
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
        "cfp_ff": cf_p * 1e15,
        "cfn_ff": cf_n * 1e15,
    }


def main(argv=None):
    return post("array", argv, ["qp", "qn"],
                lambda time, waves: figures(time, waves["qp"], waves["qn"], floorplan.read_order()))


if __name__ == "__main__":
    sys.exit(main())
