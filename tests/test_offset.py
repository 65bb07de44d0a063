from pathlib import Path

import pytest

from locfa import offset as off
from locfa.records import RecordError

SUPPLY = 1.2


def bisection_log(path, threshold, vtap=0.9604, common=0.96, fingerprint_drift=0.0, bad_step=None, level=None,
                  digits=12):
    """Log lines of a comparator whose input-referred threshold is vtap + threshold."""
    low, high = -0.04, 0.04
    lines = ["some ngspice output"]
    for step in range(13):
        middle = 0.5 * (low + high) if step < 12 else 0.0
        above = common + middle > vtap + threshold
        value = SUPPLY if above else 0.0
        levels = [value] * 3
        if step == bad_step:
            levels[1] = SUPPLY - value if level == "flip" else level
        spread = 0.004 * (common + middle - vtap - threshold) + (fingerprint_drift if step == 12 else 0.0)
        lines.append("bisect: " + " ".join(f"{x:.{digits}g}" for x in [step, middle, *levels, vtap, common, spread]))
        if step < 12:
            if above:
                high = middle
            else:
                low = middle
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("threshold", [0.0032, -0.0032, 0.0171])
def test_known_offset_is_read_with_its_sign(tmp_path, threshold):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", threshold))
    assert off.offset(rows, SUPPLY) == pytest.approx(threshold, abs=3e-5)


def test_offset_is_referred_to_the_tap(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, vtap=0.9550))
    assert off.offset(rows, SUPPLY) == pytest.approx(0.002, abs=3e-5)


def test_changed_mismatch_fails(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, fingerprint_drift=1e-4))
    with pytest.raises(RecordError):
        off.offset(rows, SUPPLY)


def test_undecided_step_fails(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, bad_step=4, level=0.6))
    with pytest.raises(RecordError):
        off.offset(rows, SUPPLY)


def test_one_flipped_cycle_takes_the_majority(tmp_path):
    rows = off.read_steps(bisection_log(tmp_path / "run.log", 0.002, bad_step=7, level="flip"))
    assert off.offset(rows, SUPPLY) == pytest.approx(0.002, abs=3e-5)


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
    assert off.offset(rows, SUPPLY) == pytest.approx(-0.0061, abs=3e-5)


def test_case_of_a_run_that_stopped_fails():
    case = Path(__file__).parent / "cases" / "bisection_cut.log"
    with pytest.raises(RecordError):
        off.read_steps(case)
    assert off.main([str(case)]) == 2
