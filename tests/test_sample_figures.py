import math
from pathlib import Path

import pytest

from loud.sample_figures import main, read_figures, sample_logs, table, worst_and_rms

CASES = Path(__file__).parent / "cases"


def make_run(root, logs):
    for name, text in logs.items():
        folder = root / "spec" / "buffer_offset" / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    return root


def test_figures_of_a_bench_log():
    figures = read_figures((CASES / "buffer_offset_run.log").read_text())
    assert figures["offset_change_mv"] == pytest.approx(0.5417)
    assert figures["offset_end_to_end_mv"] == pytest.approx(-0.45709)
    assert figures["gain_min_db"] == pytest.approx(85.894)
    assert "TEMP" not in figures


def test_last_value_of_a_name_stands():
    assert read_figures("a = 1\na = 2\n")["a"] == 2


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        read_figures("offset_change_mv = 0.1.2\n")
    with pytest.raises(ValueError):
        read_figures("offset_change_mv = nan\n")


def test_worst_keeps_sign_in_both_orders():
    assert worst_and_rms([0.1, -0.3, 0.2])[0] == -0.3
    assert worst_and_rms([0.2, -0.3, 0.1])[0] == -0.3
    assert worst_and_rms([0.4, -0.3])[0] == 0.4
    assert worst_and_rms([-0.3, 0.4])[0] == 0.4


def test_rms_known_answer():
    assert worst_and_rms([0.3, -0.4])[1] == pytest.approx(math.sqrt(0.125))
    assert worst_and_rms([2.0, 2.0, 2.0, 2.0])[1] == pytest.approx(2.0)


def test_no_values_fails():
    with pytest.raises(ValueError):
        worst_and_rms([])


def test_samples_in_numeric_order(tmp_path):
    run = make_run(tmp_path, {f"tt_sample_{n}": f"x = {n}\n" for n in (10, 2, 1)})
    assert [sample for _, sample, _ in sample_logs(run, "buffer_offset")] == [1, 2, 10]
    rows = table(run, "buffer_offset", ["x"])
    assert [values[0] for _, _, values in rows] == [1, 2, 10]


def test_missing_folder_log_or_figure_fails(tmp_path):
    with pytest.raises(ValueError):
        sample_logs(tmp_path, "buffer_offset")
    run = make_run(tmp_path / "nolog", {"tt_sample_1": None})
    with pytest.raises(ValueError):
        table(run, "buffer_offset", ["x"])
    run = make_run(tmp_path / "nofigure", {"tt_sample_1": "x = 1\n", "tt_sample_2": "y = 1\n"})
    with pytest.raises(ValueError):
        table(run, "buffer_offset", ["x"])


def test_command_prints_worst_and_rms(tmp_path, capsys):
    run = make_run(tmp_path, {"tt_sample_1": "offset_change_mv = 0.1\n", "tt_sample_2": "offset_change_mv = 0.5\n"})
    assert main([str(run), "buffer_offset", "offset_change_mv"]) == 0
    assert "worst 0.500, rms 0.361 over 2 samples" in capsys.readouterr().out
    assert main([str(tmp_path / "none"), "buffer_offset", "offset_change_mv"]) == 1
