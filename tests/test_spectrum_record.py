import pytest

from jordac import spectrum_record

FIGURES = {
    "sfdr_dbc": 82.96, "ideal_sfdr_dbc": 83.0, "error_spur_dbc": -93.44, "error_spur_bin": 1125,
    "sndr_db": 60.8, "thd_dbc": -80.6, "run_s": 95.2,
}


def write_run(folder, corner, figures=FIGURES, view="schematic", status=0, error=None):
    lines = ["date 2026-12-20 12:00"] + ([f"view {view}"] if view else []) + ["signoff output"]
    if status is not None:
        lines.append(f"exit {status}")
    (folder / f"{corner}.log").write_text("\n".join(lines) + "\n")
    output = folder / corner / "spec" / "spectrum" / corner
    output.mkdir(parents=True)
    text = [f"{name} = {value:.6g}" for name, value in figures.items()]
    text += ["# spur bin 7671 at 117050 Hz: -82.99 dBc", "# spur bin 6546 at 99884 Hz: -83.38 dBc, harmonic 2",
             "# ideal spur bin 7671 at 117050 Hz: -83.00 dBc", "# ideal spur bin 1125 at 17166.1 Hz: -83.65 dBc",
             "# error spur bin 1125 at 17166.1 Hz: -93.44 dBc", "# error spur bin 6546 at 99884 Hz: -97.10 dBc, harmonic 2"]
    if error:
        text.insert(0, f"ERROR: model: {error}")
    (output / "command.log").write_text("\n".join(text) + "\n")


def rows(page):
    return {line.split(" | ")[0][2:]: line for line in page.splitlines() if line.startswith("| ") and "---" not in line}


def test_good_runs_give_the_model_the_ideal_codes_and_the_error(tmp_path):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "ff_hot", {**FIGURES, "sfdr_dbc": 82.12, "error_spur_dbc": -84.7, "error_spur_bin": 6546})
    page = spectrum_record.report(tmp_path, ["tt", "ff_hot"])
    table = rows(page)
    assert table["tt"].split(" | ")[2:7] == ["schematic", "83.0", "83.0", "60.8", "-80.6"]
    assert "| -93.4 at 1125 |" in table["tt"]
    assert "| 82.1 |" in table["ff_hot"] and "| -84.7 at 6546 |" in table["ff_hot"]
    assert "bin 6546 at 99884 Hz: -97.10 dBc, harmonic 2" in table["tt"]
    assert "- bin 7671 at 117050 Hz: -83.00 dBc" in page
    assert "the array's schematic" in page and "Every corner's run finished." in page


@pytest.mark.parametrize("change, reason", [
    ("no log", "no log"),
    ("no exit", "did not finish"),
    ("exit 1", "exited 1"),
    ("error line", "array.sp failed"),
    ("no ideal figure", "no ideal_sfdr_dbc"),
    ("no view", "extracted"),
])
def test_a_failed_run_is_recorded(tmp_path, change, reason):
    write_run(tmp_path, "tt")
    if change != "no log":
        figures = {name: value for name, value in FIGURES.items() if not (change == "no ideal figure" and name == "ideal_sfdr_dbc")}
        write_run(tmp_path, "ss_cold", figures, view=None if change == "no view" else "schematic",
                  status={"no exit": None, "exit 1": 1}.get(change, 0),
                  error="ngspice -b array.sp failed" if change == "error line" else None)
    page = spectrum_record.report(tmp_path, ["tt", "ss_cold"])
    assert rows(page)["ss_cold"].split(" | ")[3] == "failed"
    assert "83.0" in rows(page)["tt"]
    failures = page.split("Failed runs:")[1]
    assert "- ss_cold:" in failures and reason in failures
