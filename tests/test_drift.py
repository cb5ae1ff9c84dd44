import math
import pathlib

import pytest

from jordac import drift
from jordac.measure import MeasurementError

LSB_V = 1.6 / 1024
CASES = pathlib.Path(__file__).parent / "cases"


def run_log(folder, figures, header="Circuit: * run at ff, 1.98 v, 85 c, res low, cap low", extra=""):
    lines = ["", "Note: Compatibility modes selected: hs a", header, "Doing analysis at TEMP = 85.000000"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += [extra, "Total elapsed time (seconds) = 0.692 ", "Operating temperature = 85"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def bench_figures(leak_85=-0.5, low_85=-0.5, high_85=-0.5, leak_37=-0.004, cf_pf=2.0, unit_ff=50.0):
    return {
        "cf_pf": cf_pf,
        "unit_ff": unit_ff,
        "bridge_share": 0.031,
        "vg_leak_pa": leak_85,
        "vg_leak_37c_pa": leak_37,
        "vg_leak_low_37c_pa": leak_37,
        "vg_leak_high_37c_pa": leak_37,
        "vg_leak_85c_pa": leak_85,
        "vg_leak_low_85c_pa": low_85,
        "vg_leak_high_85c_pa": high_85,
    }


# RATE AND INTERVAL

def test_known_rate():
    # 10% of 1 pA into 2.2 pF
    assert drift.drift_rate(1e-12, 2.2e-12, 0.10) == pytest.approx(45.4545e-3, rel=1e-4)
    assert drift.drift_rate(1e-12, 2.2e-12) == pytest.approx(45.4545e-3, rel=1e-4)


def test_cf_and_mismatch_scale_the_rate():
    base = drift.drift_rate(1e-12, 2.2e-12, 0.10)
    assert drift.drift_rate(1e-12, 4.4e-12, 0.10) == pytest.approx(base / 2, rel=1e-9)
    assert drift.drift_rate(1e-12, 2.2e-12, 0.20) == pytest.approx(base * 2, rel=1e-9)
    assert drift.drift_rate(2e-12, 2.2e-12, 0.10) == pytest.approx(base * 2, rel=1e-9)


def test_sign_of_leakage_is_dropped():
    assert drift.drift_rate(-1e-12, 2.2e-12) == drift.drift_rate(1e-12, 2.2e-12)


def test_systematic_difference_adds():
    # 5 fA on top of 100 fA of mismatch
    assert drift.drift_rate(1e-12, 1e-12, 0.10, 5e-15) == pytest.approx(0.105, rel=1e-9)
    assert drift.drift_rate(1e-12, 1e-12, 0.10, -5e-15) == pytest.approx(0.105, rel=1e-9)


def test_known_interval():
    # 0.5 LSB is 0.78125 mV, reached in 17.19 ms at 45.45 mV/s
    rate = drift.drift_rate(1e-12, 2.2e-12, 0.10)
    assert drift.reset_interval(rate) == pytest.approx(0.5 * LSB_V / 45.4545e-3, rel=1e-4)
    assert drift.reset_interval(rate) == pytest.approx(17.1875e-3, rel=1e-4)


def test_interval_is_inverse_in_rate_and_linear_in_budget():
    assert drift.reset_interval(0.02) == pytest.approx(2 * drift.reset_interval(0.04), rel=1e-12)
    assert drift.reset_interval(0.02, 2e-3) == pytest.approx(0.1, rel=1e-12)
    assert drift.reset_interval(0.02, 4e-3) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    ("1p", 2.2e-12),
    (None, 2.2e-12),
    (math.nan, 2.2e-12),
    (1e-12, 0.0),
    (1e-12, -2.2e-12),
    (1e-12, math.inf),
    (1e-12, 2.2e-12, 1.5),
    (1e-12, 2.2e-12, -0.1),
    (1e-12, 2.2e-12, 0.1, "x"),
])
def test_garbled_rate_input_fails(arguments):
    with pytest.raises(MeasurementError):
        drift.drift_rate(*arguments)


@pytest.mark.parametrize("arguments", [(0.0,), (math.nan,), (0.02, 0.0), (0.02, -1e-3), ("fast",)])
def test_garbled_interval_input_fails(arguments):
    with pytest.raises(MeasurementError):
        drift.reset_interval(*arguments)


# BENCH FIGURES

def test_run_log_is_read(tmp_path):
    process, temperature, figures = drift.read_run(run_log(tmp_path, bench_figures()))
    assert (process, temperature) == ("ff", 85.0)
    assert figures["vg_leak_85c_pa"] == -0.5
    assert figures["cf_pf"] == 2.0
    assert "Total" not in figures


def test_row_from_figures(tmp_path):
    _, _, figures = drift.read_run(run_log(tmp_path, bench_figures(cf_pf=2.0)))
    row = drift.analyse("ff", figures, "_85c")
    assert row["drift_mv_s"] == pytest.approx(25.0, rel=1e-9)
    assert row["drift_lsb_s"] == pytest.approx(25e-3 / LSB_V, rel=1e-9)
    assert row["interval_s"] == pytest.approx(0.5 * LSB_V / 25e-3, rel=1e-9)
    assert drift.analyse("ff", figures, "_37c")["drift_mv_s"] == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("low, high", [(-0.6, -0.5), (-0.5, -0.6)])
def test_worst_output_level_in_both_orders(low, high):
    # the mismatch takes the larger leakage and the full scale adds their 0.1 pA difference
    figures = bench_figures(leak_85=-0.5, low_85=low, high_85=high, cf_pf=1.0, unit_ff=25.0)
    row = drift.analyse("tt", figures, "_85c")
    assert row["leakage_pa"] == pytest.approx(0.6)
    assert row["systematic_fa"] == pytest.approx(100)
    assert row["drift_mv_s"] == pytest.approx(160.0, rel=1e-9)


def test_table_rows(capsys, tmp_path):
    drift.main([str(run_log(tmp_path / "ff", bench_figures())), "--mismatch", "0.2"])
    text = capsys.readouterr().out
    assert "kit has no leakage mismatch" in text
    rows = [line for line in text.splitlines() if line.startswith("| 37") or line.startswith("| 85")]
    assert len(rows) == 2
    assert "| 85 | ff | 0.5 | 20% |" in rows[1]
    assert "| 50 |" in rows[1]


def test_numbers_on_the_command_line(capsys):
    assert drift.main(["--leak-pa", "1", "--cf-pf", "2.2"]) == 0
    assert "| 45.5 |" in capsys.readouterr().out


def test_post_figures(capsys, tmp_path):
    assert drift.main(["--post", str(run_log(tmp_path, bench_figures()))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["drift_85c_mv_s"]) == pytest.approx(25.0, rel=1e-5)
    assert float(lines["reset_interval_85c_s"]) == pytest.approx(0.5 * LSB_V / 25e-3, rel=1e-5)
    assert float(lines["run_s"]) == pytest.approx(0.692)


def test_missing_run_fails(capsys, tmp_path):
    assert drift.main([str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out.startswith("ERROR")
    assert drift.main([]) == 1


def test_missing_figure_fails(tmp_path):
    figures = bench_figures()
    del figures["vg_leak_high_85c_pa"]
    assert drift.main([str(run_log(tmp_path, figures))]) == 1
    assert drift.main(["--post", str(tmp_path)]) == 1


@pytest.mark.parametrize("value", ["nan", "abc", "inf", ""])
def test_garbled_figure_fails(tmp_path, value):
    figures = bench_figures()
    figures["vg_leak_85c_pa"] = value
    assert drift.main([str(run_log(tmp_path, figures))]) == 1


# CF READ FROM THE ARRAY
def test_record_with_cf_in_the_array():
    # the drift testbench at ff_hot, CF 1.945 pF of 48.4 fF units
    process, temperature, figures = drift.read_run(CASES / "drift_cf_in_array.log")
    assert (process, temperature) == ("ff", 85.0)
    row = drift.analyse(process, figures, "_85c")
    assert row["cf_pf"] == pytest.approx(1.94452)
    assert row["cf_units"] == pytest.approx(40.2, abs=0.05)
    assert row["interval_s"] == pytest.approx(0.0303, rel=0.01)
    assert drift.analyse(process, figures, "_37c")["interval_s"] == pytest.approx(3.69, rel=0.01)


def test_record_with_cf_in_the_array_passes(capsys):
    assert drift.main([str(CASES / "drift_cf_in_array.log")]) == 0
    assert "| 85 | ff | 0.474 | 10% | 2.8 | 1.94 |" in capsys.readouterr().out


def test_record_with_cf_off_the_reset_gate_fails(capsys):
    # the testbench before it read CF in the array: the reset gate's 1.3e-7 pF, and a unit with CF in it
    assert drift.main([str(CASES / "drift_cf_off_reset_gate.log")]) == 1
    text = capsys.readouterr().out
    assert text.startswith("ERROR: drift: CF of 1.29e-07 pF")
    assert "outside 30 to 50" in text
    assert drift.main(["--post", str(CASES / "drift_cf_off_reset_gate.log")]) == 1


@pytest.mark.parametrize("cf_pf, unit_ff, units", [(1.5, 50, 30), (2.5, 50, 50), (2.2, 55, 40)])
def test_cf_within_its_units_passes(cf_pf, unit_ff, units):
    assert drift.feedback_units(cf_pf, unit_ff) == pytest.approx(units)


@pytest.mark.parametrize("cf_pf, unit_ff", [(1.49, 50), (2.51, 50), (1.29e-7, 55), (2.2, 2300), (2.2, 0), (2.2, "x")])
def test_cf_outside_its_units_fails(cf_pf, unit_ff):
    with pytest.raises(MeasurementError):
        drift.feedback_units(cf_pf, unit_ff)


def test_missing_unit_fails(tmp_path):
    figures = bench_figures()
    del figures["unit_ff"]
    assert drift.main([str(run_log(tmp_path, figures))]) == 1


def test_zero_cf_fails(tmp_path):
    assert drift.main([str(run_log(tmp_path, bench_figures(cf_pf=0)))]) == 1


def test_error_in_run_fails(tmp_path):
    log = run_log(tmp_path, bench_figures(), extra="ERROR: the LSB node sits 0.2 V from VCM with the array in reset")
    assert drift.main([str(log)]) == 1


def test_transient_operating_point_fails(tmp_path):
    log = run_log(tmp_path, bench_figures(), extra="Note: Transient op started")
    assert drift.main([str(log)]) == 1


def test_run_without_header_fails(tmp_path):
    assert drift.main([str(run_log(tmp_path, bench_figures(), header="Circuit: untitled"))]) == 1


def test_post_without_run_time_fails(tmp_path):
    log = run_log(tmp_path, bench_figures())
    text = (log / "run.log").read_text().replace("Total elapsed time (seconds) = 0.692 ", "")
    (log / "run.log").write_text(text)
    assert drift.main(["--post", str(log)]) == 1
