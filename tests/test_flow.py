from pathlib import Path

import pytest

from loud.flow import antenna_count, die_area_um2, drc_count, read_report, route, sta_figures, worst_of

CASES = Path(__file__).parent / "cases"


def case(name):
    return read_report(CASES / name)


# detailed route DRC

def test_drc_report_is_counted():
    assert drc_count(case("flow_drc_three.rpt")) == 3


def test_clean_drc_report_has_none():
    assert drc_count(case("flow_drc_clean.rpt")) == 0


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_cut.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(ValueError):
        drc_count(case(name))


def test_missing_report_fails():
    with pytest.raises(ValueError):
        read_report(CASES / "no_such_report.rpt")


# antennas

def test_last_antenna_check_counts():
    assert antenna_count(case("flow_route.log")) == 2


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_no_antenna_check.log",
                                  "flow_route_antenna_disagree.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(ValueError):
        antenna_count(case(name))


# die

def test_die_area():
    assert die_area_um2(case("flow_final.def")) == pytest.approx(160.15 ** 2)


def test_def_without_die_fails():
    with pytest.raises(ValueError):
        die_area_um2(case("flow_final_no_die.def"))


# OpenSTA

def test_slow_corner_figures():
    figures = sta_figures(case("flow_sta_slow.log"), "slow")
    assert figures == {"setup_slack_ns": 8.3136, "hold_slack_ns": 0.1581, "max_slew_violations": 0,
                       "max_capacitance_violations": 1, "max_fanout_violations": 0, "cell_area_um2": 11971.482}


def test_fanout_violators_are_counted():
    figures = sta_figures(case("flow_sta_fast.log"), "fast")
    assert figures["max_fanout_violations"] == 2
    assert figures["max_slew_violations"] == 3


def test_log_of_the_other_corner_fails():
    with pytest.raises(ValueError):
        sta_figures(case("flow_sta_slow.log"), "fast")


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log", "flow_sta_untimed.log",
                                  "flow_sta_fanout_disagree.log", "flow_sta_fanout_cut.log"])
def test_bad_sta_log_fails(name):
    with pytest.raises(ValueError):
        sta_figures(case(name), "slow")


# worst of the corners

def corner(setup, hold, slew=0, capacitance=0, fanout=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "max_slew_violations": slew,
            "max_capacitance_violations": capacitance, "max_fanout_violations": fanout, "cell_area_um2": 1.0}


def test_worst_is_taken_from_either_corner():
    worst = worst_of({"slow": corner(-0.5, 0.3, slew=1), "fast": corner(2.0, 0.1, fanout=2)})
    assert worst == {"setup_slack_ns": -0.5, "hold_slack_ns": 0.1, "limit_violations": 3}
    worst = worst_of({"slow": corner(2.0, 0.1, capacitance=4), "fast": corner(-0.5, 0.3)})
    assert worst == {"setup_slack_ns": -0.5, "hold_slack_ns": 0.1, "limit_violations": 4}


def test_worst_of_the_parsed_logs():
    worst = worst_of({"slow": sta_figures(case("flow_sta_slow.log"), "slow"),
                      "fast": sta_figures(case("flow_sta_fast.log"), "fast")})
    assert worst == {"setup_slack_ns": 8.3136, "hold_slack_ns": 0.0933, "limit_violations": 6}


def test_no_corner_fails():
    with pytest.raises(ValueError):
        worst_of({})


# the flow's own failures

def test_route_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(SystemExit):
        route(tmp_path / "run")


@pytest.mark.parametrize("recipe", ["exit 1", "true"])
def test_failed_or_empty_flow_fails(tmp_path, monkeypatch, recipe):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    with pytest.raises(SystemExit):
        route(tmp_path / "run")
