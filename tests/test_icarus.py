from pathlib import Path

import pytest

from loud import bench_logic, bench_reset
from loud.icarus import SimulationError, compile_bench, read_count, remarks, simulate

CASES = Path(__file__).parent / "cases"


def output(name):
    return (CASES / name).read_text()


def test_counts_of_a_finished_run():
    text = output("icarus_good.txt")
    assert read_count(text, "failures") == 3
    assert read_count(text, "checks") == 207064


@pytest.mark.parametrize("name", [
    "icarus_missing.txt",
    "icarus_garbled.txt",
    "icarus_empty_value.txt",
    "icarus_negative.txt",
    "icarus_twice.txt",
    "icarus_unfinished.txt",
    "icarus_fatal.txt",
])
def test_bad_output_fails(name):
    with pytest.raises(SimulationError):
        read_count(output(name), "failures")


def test_remarks_drop_the_counts():
    kept = remarks(output("icarus_good.txt"))
    assert "FAIL at 31700 ns" in kept
    assert "$finish called" in kept
    assert "failures" not in kept and "checks" not in kept


def compiled(tmp_path, top):
    image = tmp_path / f"{top}.vvp"
    compile_bench([CASES / f"{top}.sv"], image, top)
    return image


def test_simulation_that_finishes(tmp_path):
    text = simulate(compiled(tmp_path, "icarus_counts_tb"), tmp_path)
    assert read_count(text, "failures") == 2
    assert (tmp_path / "icarus_counts_tb.log").read_text() == text


def test_fatal_simulation_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        simulate(compiled(tmp_path, "icarus_fatal_tb"), tmp_path)


def test_simulation_without_finish_fails(tmp_path):
    text = simulate(compiled(tmp_path, "icarus_starved_tb"), tmp_path)
    with pytest.raises(SimulationError, match=r"\$finish"):
        read_count(text, "failures")


def test_compile_error_fails(tmp_path):
    with pytest.raises(SimulationError, match="iverilog"):
        compiled(tmp_path, "icarus_syntax_error_tb")


def logic_bench(monkeypatch, tmp_path, top):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_logic, "SOURCES", [CASES / f"{top}.sv"])
    monkeypatch.setattr(bench_logic, "TOP", top)
    bench_logic.main()


def test_logic_bench_prints_the_failures(monkeypatch, tmp_path, capsys):
    logic_bench(monkeypatch, tmp_path, "icarus_counts_tb")
    printed = capsys.readouterr()
    assert "failures = 2\n" in printed.out
    assert "failures" not in printed.err


@pytest.mark.parametrize("top", ["icarus_fatal_tb", "icarus_starved_tb", "icarus_no_checks_tb", "icarus_syntax_error_tb"])
def test_logic_bench_fails(monkeypatch, tmp_path, capsys, top):
    with pytest.raises(SystemExit) as stop:
        logic_bench(monkeypatch, tmp_path, top)
    assert stop.value.code not in (0, None)
    assert "failures =" not in capsys.readouterr().out


def test_reset_test_counts_unknown_bits(tmp_path):
    # code[0] in all four cases and unit_on[254] in the two with run high, 300 clocks each
    assert bench_reset.count_unknowns([CASES / "loud_logic_unknown_outputs.sv"], tmp_path / "stand_in.vvp") == 1800


def test_reset_test_of_the_rtl(tmp_path):
    assert bench_reset.count_unknowns([bench_reset.RTL], tmp_path / "rtl.vvp") == 0


def reset_bench(monkeypatch, tmp_path, route):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_reset, "route", route)
    bench_reset.main()


def test_reset_bench_adds_both_netlists(monkeypatch, tmp_path, capsys):
    reset_bench(monkeypatch, tmp_path, lambda folder: CASES / "loud_logic_unknown_outputs.sv")
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["unknowns_rtl = 0", "unknowns_routed = 1800", "unknowns = 1800"]


def test_reset_bench_fails_without_a_routed_netlist(monkeypatch, tmp_path, capsys):
    def route(folder):
        raise RuntimeError("the flow stopped")

    with pytest.raises(RuntimeError):
        reset_bench(monkeypatch, tmp_path, route)
    assert "unknowns =" not in capsys.readouterr().out
