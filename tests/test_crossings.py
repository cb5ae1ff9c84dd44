import pathlib
import shutil

import pytest

from jordac import crossings

CASES = pathlib.Path(__file__).parent / "cases" / "crossings"
PROJECT = pathlib.Path(__file__).parents[1]
LOOP_ROWS = {
    "ota_phase_margin": ("loop.dm_pm_deg", "differential loop of the OTA with array, feedback capacitors and load, transistors"),
    "cmfb_phase_margin": ("loop.cm_pm_deg", "common-mode loop of the OTA with its load, transistors"),
}
STARTUP_ROWS = {
    "bias_startup": ("startup.bias_start_us", "beta-multiplier bias from a supply ramp to 95% of its final current, transistors"),
}


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# RECORDED RUNS
def test_clean_run_reads_its_figures_and_passes(root):
    run = crossings.read_run(root, "fs_hot", "clkgen", LOOP_ROWS)
    assert run.failures == []
    assert run.figures["gap12_ns"] == 4.903
    assert run.figures["gap21_ns"] == 4.89
    assert run.figures["run_s"] == 12.154
    assert run.cpu_s == pytest.approx(13.85 + 0.35)
    assert run.deck == "07a15a5"  # git hash-object of the deck copy
    assert (run.netlist, run.date) == ("schematic", "2026-12-20 02:00")
    assert "| fs_hot | 4.903 | 4.89 | 0.562 |" in crossings.table([run])


def test_ota_below_its_gain_budget_fails(root):
    run = crossings.read_run(root, "fs_hot", "ota", LOOP_ROWS)
    assert run.failures == ["dc_gain_db = 64.35", "out_swing_ok = 0"]
    assert run.figures["gbw_mhz"] == 19.2511


def test_rows_take_the_verdict_and_value_of_signoff(root):
    run = crossings.read_run(root, "ff_low_vdd", "loop", LOOP_ROWS)
    assert run.failures == []
    assert run.rows == {"ota_phase_margin": "76.534", "cmfb_phase_margin": "77.431"}
    assert run.figures["ugf_mhz"] == 13.651
    assert run.netlist == "schematic, jordac_array extracted"


def test_voided_run_fails_with_the_reason_of_signoff(root):
    run = crossings.read_run(root, "sf_cold", "startup", STARTUP_ROWS)
    assert run.failures == [
        "signoff sim exit 1 (the measure half_ibp_slow found nothing, and other figures rest on it)",
        "bias_startup: not measured", "run_s not printed"]


# VERDICTS
def test_row_not_met_fails(root):
    edit(root / "ff_low_vdd/loop/spec/table.md", "| 77.431 | 77.431 | met on the schematic |", "| 77.431 | 77.431 | not met |")
    assert crossings.read_run(root, "ff_low_vdd", "loop", LOOP_ROWS).failures == ["cmfb_phase_margin: not met"]


def test_row_missing_from_the_table_fails(root):
    rows = dict(LOOP_ROWS, loop_extra=("loop.ugf_mhz", "unity-gain frequency"))
    assert crossings.read_run(root, "ff_low_vdd", "loop", rows).failures == ["loop_extra: not in the spec table"]


@pytest.mark.parametrize("gap, holds", [(1.99, False), (2.0, True), (10.0, True), (10.01, False)])
def test_clock_gap_budget_holds_on_both_sides(gap, holds):
    assert crossings.Budget("gap12_ns", 2, 10).holds(gap) == holds


def test_break_of_zero_fails():
    budget = crossings.BUDGETS["element"][0]
    assert budget.figure == "break_min_ns"
    assert not budget.holds(0.0)
    assert budget.holds(0.3)


# FAILED OR GARBLED RUNS
def test_error_line_fails_a_run_whose_figures_hold(root):
    log = root / "fs_hot/clkgen/spec/clkgen/fs_hot/run.log"
    log.write_text(log.read_text() + "ERROR: the clock stopped\n")
    assert crossings.read_run(root, "fs_hot", "clkgen", {}).failures == ["ERROR: the clock stopped"]


def test_exit_code_fails_a_run(root):
    edit(root / "fs_hot/clkgen.log", "exit 0", "exit 1")
    assert crossings.read_run(root, "fs_hot", "clkgen", {}).failures == ["signoff sim exit 1"]


def test_unfinished_run_fails(root):
    edit(root / "fs_hot/clkgen.log", "cpu_s 13.85 0.35\nexit 0\n", "")
    assert crossings.read_run(root, "fs_hot", "clkgen", {}).failures == ["signoff sim did not finish", "no CPU time"]


def test_garbled_figures_fail(root):
    log = root / "fs_hot/clkgen/spec/clkgen/fs_hot/run.log"
    edit(log, "gap12_ns = 4.9030000000e+00", "gap12_ns = 4.9x30000000e+00")
    edit(log, "idd_ua = 5.6198990000e-01", "idd_ua 5.6198990000e-01")
    (root / "fs_hot/clkgen/spec/clkgen/fs_hot/post.log").write_text("")
    assert crossings.read_run(root, "fs_hot", "clkgen", {}).failures == [
        "gap12_ns = nan", "idd_ua not printed", "run_s not printed"]


def test_garbled_or_missing_table_fails(root):
    edit(root / "ff_low_vdd/loop/spec/table.md", "| met on the schematic |\n| common", "|\n| common")
    assert crossings.read_run(root, "ff_low_vdd", "loop", LOOP_ROWS).failures[0].startswith("no spec table (")
    (root / "fs_hot/clkgen/spec/table.md").unlink()
    assert crossings.read_run(root, "fs_hot", "clkgen", {}).failures[0].startswith("no spec table (")


def test_missing_run_fails(root):
    assert crossings.read_run(root, "sf_hot", "clkgen", {}).failures == ["not run"]
    shutil.rmtree(root / "fs_hot/clkgen")
    assert crossings.read_run(root, "fs_hot", "clkgen", {}).failures[0] == "no ngspice log"


# CONFIGURATION AND COMMAND
def test_rows_come_from_the_configuration_and_its_includes(monkeypatch):
    monkeypatch.chdir(PROJECT)
    rows = crossings.spec_rows("benches/crossings.toml")
    assert {name: rows[name] for name in LOOP_ROWS} == LOOP_ROWS
    assert rows["bias_startup"] == STARTUP_ROWS["bias_startup"]
    assert "output_noise" not in rows  # a stretch row gates nothing


def test_any_failure_fails_the_command(root, capsys, monkeypatch):
    monkeypatch.chdir(PROJECT)
    assert crossings.main([str(root), "--corners", "fs_hot", "--benches", "clkgen"]) == 0
    assert crossings.main([str(root), "--corners", "fs_hot,fs_cold", "--benches", "clkgen"]) == 1
    assert "failed: clkgen at fs_cold" in capsys.readouterr().out
    assert (root / "table.md").exists()
