from pathlib import Path

import pytest

from locfa import offset as off
from locfa.records import RecordError
from printed import figures

SUPPLY = 1.2


def bisection_log(path, threshold, vtap=0.9604, common=0.96, bad_step=None, level=None, digits=12,
                  input_error=0.0, steps=8):
    """Log lines of a comparator whose input-referred threshold is vtap + threshold."""
    low, high = -0.02, 0.02
    lines = ["some ngspice output"]
    for step in range(steps):
        middle = 0.5 * (low + high)
        above = common + middle > vtap + threshold
        value = SUPPLY if above else 0.0
        levels = [value] * 3
        if step == bad_step:
            levels[1] = SUPPLY - value if level == "flip" else level
        spread = 0.004 * (common + middle - vtap - threshold)
        logged = middle + (input_error if step == 5 else 0.0)
        lines.append("bisect: " + " ".join(f"{x:.{digits}g}" for x in [step, logged, *levels, vtap, common, spread]))
        if above:
            high = middle
        else:
            low = middle
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("threshold", [0.0032, -0.0032, 0.0151])
def test_known_offset_is_read_with_its_sign(tmp_path, threshold):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", threshold))
    assert off.offset(rows, SUPPLY) == pytest.approx(threshold, abs=8e-5)


def test_offset_is_referred_to_the_tap(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, vtap=0.9550))
    assert off.offset(rows, SUPPLY) == pytest.approx(0.002, abs=8e-5)




def test_undecided_step_fails(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, bad_step=4, level=0.6))
    with pytest.raises(RecordError):
        off.offset(rows, SUPPLY)


def test_one_flipped_cycle_takes_the_majority(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, bad_step=6, level="flip"))
    assert off.offset(rows, SUPPLY) == pytest.approx(0.002, abs=8e-5)


def test_threshold_outside_the_range_fails(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.05))
    with pytest.raises(RecordError):
        off.offset(rows, SUPPLY)


def test_short_log_fails(tmp_path):
    path = bisection_log(tmp_path / "run.log", 0.002)
    path.write_text("\n".join(path.read_text().splitlines()[:6]))
    with pytest.raises(RecordError):
        off.read_steps(path)
    assert off.main([str(path)]) == 2


def test_garbled_line_fails(tmp_path):
    path = bisection_log(tmp_path / "run.log", 0.002)
    path.write_text(path.read_text().replace("bisect: 3 ", "bisect: 3 nan? "))
    assert off.main([str(path)]) == 2


def test_missing_log_fails(tmp_path):
    assert off.main([str(tmp_path / "absent.log")]) == 2


def test_six_digit_log_is_read(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", -0.0061, digits=6))
    assert off.offset(rows, SUPPLY) == pytest.approx(-0.0061, abs=8e-5)


def test_case_of_a_run_that_stopped_fails():
    case = Path(__file__).parent / "cases" / "bisection_cut.log"
    with pytest.raises(RecordError):
        off.read_steps(case)
    assert off.main([str(case)]) == 2


def test_command_prints_the_offset_in_millivolts(tmp_path, capsys):
    path = bisection_log(tmp_path / "run.log", -0.0043)
    assert off.main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"offset_mv"}
    assert printed["offset_mv"] == pytest.approx(-4.3, abs=0.08)



@pytest.mark.parametrize("threshold, passes", [(0.019, True), (-0.019, True), (0.04, False), (-0.04, False)])
def test_search_range_on_both_sides(tmp_path, threshold, passes):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", threshold))
    if passes:
        assert off.offset(rows, SUPPLY) == pytest.approx(threshold, abs=8e-5)
    else:
        with pytest.raises(RecordError):
            off.offset(rows, SUPPLY)


@pytest.mark.parametrize("error, passes", [(0.5e-6, True), (-0.5e-6, True), (2e-6, False), (-2e-6, False)])
def test_logged_input_against_the_search(tmp_path, error, passes):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, input_error=error))
    if passes:
        assert off.offset(rows, SUPPLY) == pytest.approx(0.002, abs=8e-5)
    else:
        with pytest.raises(RecordError):
            off.offset(rows, SUPPLY)



@pytest.mark.parametrize("share, decided", [(0.25, 0), (0.35, None), (0.65, None), (0.75, 1)])
def test_decision_levels_on_both_sides(share, decided):
    row = {"step": 0, "first": share * SUPPLY, "second": share * SUPPLY, "third": share * SUPPLY}
    if decided is None:
        with pytest.raises(RecordError):
            off.decision(row, SUPPLY)
    else:
        assert off.decision(row, SUPPLY) == bool(decided)


def test_majority_in_either_order():
    for levels in ([SUPPLY, 0.0, SUPPLY], [0.0, SUPPLY, SUPPLY], [SUPPLY, SUPPLY, 0.0]):
        assert off.decision(dict(step=0, first=levels[0], second=levels[1], third=levels[2]), SUPPLY)
    for levels in ([0.0, SUPPLY, 0.0], [SUPPLY, 0.0, 0.0], [0.0, 0.0, SUPPLY]):
        assert not off.decision(dict(step=0, first=levels[0], second=levels[1], third=levels[2]), SUPPLY)


@pytest.mark.parametrize("steps", [7, 9])
def test_wrong_step_count_fails(tmp_path, steps):
    path = bisection_log(tmp_path / "run.log", 0.002, steps=steps)
    with pytest.raises(RecordError):
        off.read_steps(path)
    assert off.main([str(path)]) == 2
