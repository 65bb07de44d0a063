from pathlib import Path

import pytest

from flow import report
from flow.report import ReportError
from printed import figures

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def arguments(tmp_path, **replaced):
    files = {
        "slow": "flow_slow.rpt",
        "fast": "flow_fast_violated.rpt",
        "typical": "flow_typical.rpt",
        "liberty": "flow_typical.lib",
        "route-log": "flow_route.log",
    }
    argv = []
    for option, name in files.items():
        argv += [f"--{option}", str(replaced.get(option, CASES / name))]
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    return argv + ["--drc-report", str(replaced.get("drc-report", empty))]


# known answers

def test_slacks_of_both_sides():
    assert report.worst_slack(case("flow_slow.rpt"), "max") == pytest.approx(0.1041, abs=1e-6)
    assert report.worst_slack(case("flow_slow.rpt"), "min") == pytest.approx(0.2876, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert report.worst_slack(case("flow_fast_violated.rpt"), "min") == pytest.approx(-0.0523, abs=1e-6)


def test_failing_path_is_the_violated_hold_path():
    paths = report.failing_paths(case("flow_fast_violated.rpt"), "min")
    assert len(paths) == 1
    assert paths[0].startswith("Startpoint: t[4]")
    assert paths[0].endswith("slack (VIOLATED)")
    assert report.failing_paths(case("flow_fast_violated.rpt"), "max") == []
    assert report.failing_paths(case("flow_slow.rpt"), "max") == []


def test_latency_of_the_falling_edge():
    assert report.clock_latency(case("flow_slow.rpt"), "ckd", "fall") == pytest.approx(0.3998, abs=1e-6)
    assert report.clock_latency(case("flow_slow.rpt"), "ckd", "rise") == pytest.approx(0.4687, abs=1e-6)


@pytest.mark.parametrize("order", [(0.3998, 0.4511), (0.4511, 0.3998)])
def test_latency_takes_the_latest_of_several_sink_edges(order):
    sections = "".join(
        f"fall -> {sink}\n    min     max\n 0.3000  {late:.4f} latency\n\n"
        for sink, late in zip(("rise", "fall"), order))
    text = f"Clock ckd\nrise -> fall\n    min     max\n 0.4000  0.5000 latency\n\n{sections}"
    assert report.clock_latency(text, "ckd", "fall") == pytest.approx(0.4511, abs=1e-6)


def test_areas_and_period():
    assert report.design_area(case("flow_slow.rpt")) == pytest.approx(2620)
    assert report.die_area(case("flow_slow.rpt")) == pytest.approx(107.63 * 107.63)
    assert report.die_area("die area 10.0 20.0 110.0 70.0\n") == pytest.approx(5000)
    assert report.clock_period(case("flow_typical.rpt"), "ckd") == pytest.approx(2.0)


def test_power_and_charge_per_cycle():
    power = report.total_power(case("flow_typical.rpt"))
    assert power == pytest.approx(1.976862e-3, rel=1e-6)
    assert report.nominal_voltage(case("flow_typical.lib")) == pytest.approx(1.2)
    assert report.switched_charge(power, 1.2, 2.0) == pytest.approx(3.29477, rel=1e-4)


def test_violations_are_the_last_count():
    assert report.route_violations(case("flow_route.log"), "") == 0
    assert report.route_violations(case("flow_route_unresolved.log"), case("flow_route_drc.rpt")) == 2


def test_figures_of_a_whole_run(tmp_path, capsys):
    assert report.main(arguments(tmp_path)) == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed == pytest.approx({
        "setup_slack_ns": 0.1041,
        "hold_slack_ns": -0.0523,
        "violations": 0,
        "dvdd_power_mw": 1.9769,
        "switched_charge_pc": 3.2948,
        "cell_area_um2": 2620,
        "die_area_um2": 11584,
        "clock_latency_ns": 0.3998,
    }, abs=1e-4, rel=1e-4)
    assert "failing path, hold at the fast library:\nStartpoint: t[4]" in captured.err


# missing and garbled input

def test_missing_power_section_fails():
    text = case("flow_typical.rpt")
    with pytest.raises(ReportError, match="power"):
        report.total_power(text.split("Group ")[0])


def test_missing_latency_section_fails():
    text = case("flow_slow.rpt").replace("Clock ckd\n", "")
    with pytest.raises(ReportError, match="latency"):
        report.clock_latency(text, "ckd", "fall")


def test_missing_slack_fails():
    text = case("flow_slow.rpt").replace("worst slack min 0.2876\n", "")
    with pytest.raises(ReportError, match="min slack"):
        report.worst_slack(text, "min")


@pytest.mark.parametrize("value", ["0.1O41", "-", "nan", "inf", "0.10.41"])
def test_garbled_slack_fails(value):
    text = case("flow_slow.rpt").replace("worst slack max 0.1041", f"worst slack max {value}")
    with pytest.raises(ReportError):
        report.worst_slack(text, "max")


def test_repeated_report_fails():
    with pytest.raises(ReportError, match="2 times"):
        report.worst_slack(case("flow_slow.rpt") + case("flow_fast_violated.rpt"), "max")


def test_swapped_latency_columns_fail():
    text = case("flow_slow.rpt").replace(" 0.3518  0.3998 latency", " 0.3998  0.3518 latency")
    with pytest.raises(ReportError, match="above"):
        report.clock_latency(text, "ckd", "fall")


def test_garbled_power_fails():
    text = case("flow_typical.rpt").replace("1.976862e-03 100.0%", "1.986862e-03 100.0%")
    with pytest.raises(ReportError, match="sum"):
        report.total_power(text)


def test_other_time_unit_fails():
    text = case("flow_slow.rpt").replace(" time 1ns", " time 1ps")
    with pytest.raises(ReportError, match="time unit"):
        report.check_units(text)


def test_other_time_unit_prints_no_figure(tmp_path, capsys):
    other = tmp_path / "fast.rpt"
    other.write_text(case("flow_fast_violated.rpt").replace(" time 1ns", " time 1ps"))
    assert report.main(arguments(tmp_path, fast=other)) == 1
    assert capsys.readouterr().out == ""


def test_unfinished_routing_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="did not complete"):
        report.route_violations(text, "")


def test_count_against_drc_report():
    with pytest.raises(ReportError):
        report.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))
    with pytest.raises(ReportError):
        report.route_violations(case("flow_route_unresolved.log"), "")


def test_missing_file_prints_no_figure(tmp_path, capsys):
    assert report.main(arguments(tmp_path, typical=tmp_path / "absent.rpt")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.rpt" in captured.err


def test_garbled_report_prints_no_figure(tmp_path, capsys):
    garbled = tmp_path / "slow.rpt"
    garbled.write_text(case("flow_slow.rpt").replace("Design area 2620", "Design area 2.6.20"))
    assert report.main(arguments(tmp_path, slow=garbled)) == 1
    assert capsys.readouterr().out == ""
