from pathlib import Path

import pytest

from locfa import blocks
from locfa.records import RecordError

CASES = Path(__file__).parent / "cases"


def edited(tmp_path, old, new):
    text = (CASES / "blocks_tt.log").read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def test_known_log_in_si_units():
    found = blocks.read_parameters(CASES / "blocks_tt.log")
    assert found["pre_gain"] == pytest.approx(3.22005)
    assert found["pre_bw"] == pytest.approx(1.44558e9)
    assert found["noise"] == pytest.approx(181.479e-6)
    assert found["l1_tau"] == pytest.approx(92.6504e-12)
    assert found["l2_tau"] == pytest.approx(122.739e-12)
    assert found["l3_tau"] == pytest.approx(76.4704e-12)
    assert found["l1_gain"] == pytest.approx(1.75269)
    assert found["l2_gain"] == pytest.approx(0.701837)
    assert found["l3_gain"] == pytest.approx(0.519608)
    assert found["l3_window"] == pytest.approx(1000.01e-12)
    assert found["chain_ratio"] == pytest.approx(1.0494)


def test_meas_lines_are_not_figures():
    found = blocks.read_parameters(CASES / "blocks_tt.log")
    assert not any(name.startswith("m_") for name in found)


@pytest.mark.parametrize("case", ["blocks_missing.log", "blocks_garbled.log", "blocks_nan.log"])
def test_bad_case_fails(case):
    with pytest.raises(RecordError):
        blocks.read_parameters(CASES / case)


def test_absent_log_fails(tmp_path):
    with pytest.raises(RecordError):
        blocks.read_parameters(tmp_path / "run.log")


def test_repeated_figure_fails(tmp_path):
    path = edited(tmp_path, "l1_gain = 1.75269\n", "l1_gain = 1.75269\nl1_gain = 1.75269\n")
    with pytest.raises(RecordError):
        blocks.read_parameters(path)


@pytest.mark.parametrize("old, new", [
    ("l2_tau_ps = 122.739", "l2_tau_ps = -122.739"),
    ("l2_tau_large_ps = 122.74", "l2_tau_large_ps = -122.74"),
    ("l3_gain = 0.519608", "l3_gain = -0.519608"),
    ("l1_gain = 1.75269", "l1_gain = 0"),
    ("pre_bw_ghz = 1.44558", "pre_bw_ghz = -1.44558"),
    ("l3_window_ps = 1000.01", "l3_window_ps = -1000.01"),
    ("noise_uv = 181.479", "noise_uv = inf"),
])
def test_impossible_value_fails(tmp_path, old, new):
    with pytest.raises(RecordError):
        blocks.read_parameters(edited(tmp_path, old, new))


def test_failed_run_fails(tmp_path):
    path = edited(tmp_path, "chain_ratio = 1.0494\n",
                  "Error: run 7 starts a regeneration at 0.058 V, too large for a small-signal figure\n"
                  "chain_ratio = 1.0494\n")
    with pytest.raises(RecordError):
        blocks.read_parameters(path)


@pytest.mark.parametrize("large, fails", [("97.5", True), ("87.5", True), ("96.0", False), ("89.5", False)])
def test_tau_spread_either_way(tmp_path, large, fails):
    path = edited(tmp_path, "l1_tau_large_ps = 92.5278", f"l1_tau_large_ps = {large}")
    if fails:
        with pytest.raises(RecordError):
            blocks.read_parameters(path)
    else:
        assert blocks.read_parameters(path)["l1_tau_large"] == pytest.approx(float(large) * 1e-12)


@pytest.mark.parametrize("ratio, fails", [("1.25", True), ("0.75", True), ("1.15", False), ("0.85", False)])
def test_chain_ratio_either_way(tmp_path, ratio, fails):
    path = edited(tmp_path, "chain_ratio = 1.0494", f"chain_ratio = {ratio}")
    if fails:
        with pytest.raises(RecordError):
            blocks.read_parameters(path)
    else:
        blocks.read_parameters(path)
