import pytest

from jordac import kick_summary

GOOD = {"kick_dead": 1.7, "dead_margin_v": 1.4, "start_us": 0.5, "cm_running": 0.787, "kick_running_mv": 0.6,
        "running_kick_margin_v": 0.2994, "cm_trip": 0.566, "cm_release": 0.658, "running_margin_mv": 221}


def write_draws(folder, draws):
    for index, values in enumerate(draws, 1):
        run = folder / "spec" / "kick" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        lines = ["kick_dead           =  9.9e+00"] + [f"{name} = {value:.6e}" for name, value in values.items()]
        (run / "run.log").write_text("\n".join(lines) + "\nTotal elapsed time (seconds) = 31.2\n")


def test_worst_draw_sets_each_margin(tmp_path, capsys):
    weaker = dict(GOOD, running_margin_mv=180, dead_margin_v=1.1, kick_running_mv=2.5, start_us=0.9)
    write_draws(tmp_path / "tt", [GOOD, weaker, GOOD])
    assert kick_summary.main([str(tmp_path / "tt")]) == 0
    row = kick_summary.worst(kick_summary.corner_draws(tmp_path / "tt"))
    assert row["draws"] == 3
    assert row["running_margin_mv"] == 180
    assert row["dead_margin_v"] == 1.1
    assert row["running_kick_mv"] == 2.5
    assert row["start_us"] == 0.9
    assert "| tt | 3 |" in capsys.readouterr().out


@pytest.mark.parametrize("change", [{"running_kick_margin_v": 0.15}, {"dead_margin_v": -0.1}])
def test_a_draw_short_of_its_margin_fails(tmp_path, change):
    write_draws(tmp_path / "ff_hot", [GOOD, dict(GOOD, **change)])
    assert kick_summary.main([str(tmp_path / "ff_hot")]) == 1


def test_a_draw_without_its_figures_or_an_empty_folder_fails(tmp_path):
    partial = dict(GOOD)
    del partial["cm_release"]
    write_draws(tmp_path / "tt", [GOOD, partial])
    assert kick_summary.main([str(tmp_path / "tt")]) == 1
    (tmp_path / "empty").mkdir()
    assert kick_summary.main([str(tmp_path / "empty")]) == 1
