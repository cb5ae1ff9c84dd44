"""Writes the synthetic measurement cases. The small ones are kept in this folder (run from the
project root: PYTHONPATH=python python3 tests/cases/make_cases.py); the tran waveform is written by
the tests into a temporary folder, as it is several megabytes.
"""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
LSB = 1.6e0 / 1024          # about 1.5625 mV
WIDE_CODE = 300             # the step into this code is 1.6 LSB wide
TAU = 30e-9                 # settling time constant of the synthetic tran output
LEVEL_ERROR_PERIOD, LEVEL_ERROR_LSB = 7, 0.8
DROOP_PERIOD, DROOP_LSB = 9, 0.2


def staircase():
    levels = (np.arange(1024) - 511.5) * LSB
    levels[WIDE_CODE:] += 0.6 * LSB
    np.savetxt(HERE / "staircase_wide_step.txt", levels, fmt="%.9e",
               header=f"levels of codes 0..1023, step into code {WIDE_CODE} is 1.6 LSB wide, LSB {LSB:.9e} V")


def weights():
    thermo = np.full(31, 32.0)
    thermo[7] = 32.5
    lsb = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    np.savetxt(HERE / "weights_slot7_heavy.txt", np.concatenate([thermo, lsb]) * LSB, fmt="%.9e",
               header="element weights in V: slots 0..30 (slot 7 is 0.5 LSB heavy), then LSB bits 0..4")


def ideal_weights():
    thermo = np.full(31, 32.0)
    lsb = 2.0 ** np.arange(5)
    np.savetxt(HERE / "weights_ideal.txt", np.concatenate([thermo, lsb]) * LSB, fmt="%.9e",
               header="element weights in V: slots 0..30 at 32 LSB, then LSB bits 0..4 at 1, 2, 4, 8, 16 LSB")


def dnl_record(weights, baseline):
    """Step record of the dnl testbench: the baseline, then one element on per step, held flat."""
    from jordac.dnl_post import BEFORE_EDGE, FIRST_STEP, RESIDUAL_WINDOW, STEP

    ends = FIRST_STEP + np.arange(len(weights) + 1) * STEP - BEFORE_EDGE
    levels = baseline + np.concatenate([[0.0], np.cumsum(weights)])
    time = np.sort(np.concatenate([ends, ends - RESIDUAL_WINDOW, [0.0, ends[-1] + 1e-9]]))
    return time, np.interp(time, ends, levels)


def dnl_cut_short():
    """Ideal record of a run that stopped at 6 us, before the last slots and LSB bits switched."""
    time, vod = dnl_record(np.loadtxt(HERE / "weights_ideal.txt"), -511.5 * LSB)
    kept = time < 6e-6
    np.savetxt(HERE / "dnl_cut_short.dat", np.column_stack([time[kept], vod[kept]]), fmt="%.9e")


def tran(folder):
    """PH2 rises at 4 + p us, PH1 at 4.5 + p us; the output steps at each PH2 edge and settles with TAU."""
    from jordac.tran_post import PERIOD_CODES, FIRST_PERIOD_US

    step = 0.5e-9
    time = np.arange(0, (FIRST_PERIOD_US + len(PERIOD_CODES)) * 1e-6 + step / 2, step)
    phase = (time * 1e6) % 1.0
    ph2 = np.where((phase > 0.004) & (phase < 0.496), 1.8, 0.0)
    ph1 = np.where((phase > 0.504) & (phase < 0.996), 1.8, 0.0)
    targets = [(code - 511.5) * LSB for code in PERIOD_CODES]
    targets[LEVEL_ERROR_PERIOD] += LEVEL_ERROR_LSB * LSB
    vod = np.full_like(time, targets[0])
    value = targets[0]
    for period, target in enumerate(targets):
        start = (FIRST_PERIOD_US + period) * 1e-6 + 4e-9
        inside = (time >= start) & (time < start + 1e-6)
        vod[inside] = target + (value - target) * np.exp(-(time[inside] - start) / TAU)
        if period == DROOP_PERIOD:
            ph1_start = start + 0.5e-6
            late = inside & (time > ph1_start)
            vod[late] += DROOP_LSB * LSB * np.minimum((time[late] - ph1_start) / 0.4e-6, 1.0)
        value = vod[inside][-1]
    vod[time < FIRST_PERIOD_US * 1e-6] = 0.0
    table = np.column_stack([time, vod, time, ph2, time, ph1])
    np.savetxt(pathlib.Path(folder) / "tran.dat", table, fmt="%.9e")


if __name__ == "__main__":
    staircase()
    weights()
    ideal_weights()
    dnl_cut_short()
