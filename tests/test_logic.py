import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from locfa import logic
from locfa.encoder import thermometer
from locfa.logic import LogicError, Stream
from printed import figures

ROOT = Path(__file__).resolve().parents[1]
ENCODER = ROOT / "rtl" / "locfa_encoder.sv"
MAJORITY = """  assign corrected = (padded[16:0] & padded[17:1]) | (padded[17:1] & padded[18:2])
                   | (padded[16:0] & padded[18:2]);"""


def started(release=(0, 600)):
    stream = Stream()
    stream.level(-1, pd=((1, 100), (1, 1500)))
    stream.level(-1)
    stream.level(-1, pd=(release,))
    return stream


def row_text(rows):
    lines = [f"{n} {code:04b} {unr} {ovr} {valid}" for n, (code, unr, ovr, valid) in enumerate(rows)]
    return "\n".join(lines + [f"end {len(rows)}"]) + "\n"


def written(tmp_path, text):
    path = tmp_path / "outputs.txt"
    path.write_text(text)
    return path


def mutated(tmp_path, old, new):
    text = ENCODER.read_text()
    assert old in text
    path = tmp_path / "locfa_encoder.sv"
    path.write_text(text.replace(old, new))
    return path


# model timeline

def test_data_valid_rises_sixteen_edges_after_a_release_before_the_falling_edge():
    stream = started((0, 990))
    for _ in range(20):
        stream.level(5)
    valid = logic.predict(stream.vectors)[:, 3]
    assert valid.tolist().index(1) == 2 + 15


def test_release_just_after_the_falling_edge_waits_a_cycle():
    stream = started((0, 1010))
    for _ in range(20):
        stream.level(5)
    assert logic.predict(stream.vectors)[:, 3].tolist().index(1) == 2 + 16


def test_codes_leave_one_cycle_after_capture():
    stream = started()
    for level in (3, 12, 16, -1):
        stream.level(level)
    rows = logic.predict(stream.vectors)
    assert rows[4:7, :3].tolist() == [[3, 0, 0], [12, 0, 0], [15, 0, 1]]


def test_pd_after_the_print_shows_in_the_next_cycle():
    stream = started()
    for _ in range(20):
        stream.level(7)
    stream.level(7, pd=((1, 1960), (1, 1970)))
    stream.level(7)
    rows = logic.predict(stream.vectors)
    assert rows[-2].tolist() == [7, 0, 0, 1]
    assert rows[-1].tolist() == [0, 0, 0, 0]


def test_pd_pulse_inside_one_cycle_clears_data_valid():
    stream = started()
    for _ in range(20):
        stream.level(9)
    stream.level(9, pd=((1, 1200), (0, 1800)))
    stream.level(9)
    rows = logic.predict(stream.vectors)
    assert rows[-3].tolist() == [9, 0, 0, 1]
    assert rows[-2].tolist() == [0, 0, 0, 0]
    assert rows[-1].tolist() == [0, 1, 0, 0]


def test_vectors_start_with_a_clear():
    stream = Stream()
    stream.level(4)
    with pytest.raises(LogicError):
        logic.predict(stream.vectors)


@pytest.mark.parametrize("settings", [((1, 100), (0, 1000)), ((1, 1950), (0, 1990)), ((1, 800), (0, 700)),
                                      ((1, 800), (0, 2000)), ((2, 100), (0, 200))])
def test_pd_on_a_clock_or_print_time_is_refused(settings):
    stream = started()
    stream.level(3, pd=settings)
    with pytest.raises(LogicError):
        logic.predict(stream.vectors)


def test_generated_vectors_cover_every_double_bubble():
    vectors = logic.generate()
    patterns = {(vector.level, vector.wrong) for vector in vectors if vector.level is not None}
    wanted = set(logic.near_edge_patterns())
    assert len(wanted) == 2 * (7 + 11 + 16) + 12 * 22
    assert wanted <= patterns
    assert sum(vector.pd[1] == (0, 990) for vector in vectors) >= 1
    assert len({vector.group for vector in vectors if vector.group}) == 2 * 17 + 2 * 16


# readers

def test_outputs_read_with_unknowns(tmp_path):
    text = "0 0000 0 0 0\n1 0101 0 0 1\n2 1111 0 1 1\n3 01x0 0 0 1\n4 0011 z 0 1\nend 5\n"
    rows = logic.read_outputs(written(tmp_path, text), 5)
    assert rows.tolist() == [[0, 0, 0, 0], [5, 0, 0, 1], [15, 0, 1, 1], [-1, 0, 0, 1], [3, -1, 0, 1]]


@pytest.mark.parametrize("text", [
    "",
    "0 0000 0 0 0\n1 0101 0 0 1\n",
    "0 0000 0 0 0\n1 0101 0 0 1\nend 3\n",
    "0 0000 0 0 0\nend 2\n",
    "0 0000 0 0 0\n1 0101 0 0\nend 2\n",
    "0 0000 0 0 0\n1 101 0 0 1\nend 2\n",
    "0 0000 0 0 0\n1 0101 0 0 1 1\nend 2\n",
    "0 0000 0 0 0\n1 01q1 0 0 1\nend 2\n",
    "0 0000 0 0 0\n2 0101 0 0 1\nend 2\n",
    "0 0000 0 0 0\n1 0101 0 0 2\nend 2\n",
])
def test_truncated_or_garbled_outputs_fail(tmp_path, text):
    with pytest.raises(LogicError):
        logic.read_outputs(written(tmp_path, text), 2)


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(LogicError):
        logic.read_outputs(tmp_path / "outputs.txt", 2)


RESET = """1 unknown outputs 000x000 after pd, inputs unknown, at 5.100 ns
2 unknown outputs x00000z on a change, at 31.500 ns
samples = 95
unknown_outputs = 3
reset_failures = 0
"""


def test_reset_unknowns_counted():
    assert logic.read_reset(RESET) == {"samples": 95, "unknown_outputs": 3, "reset_failures": 0}
    clean = "samples = 95\nunknown_outputs = 0\nreset_failures = 1\n"
    assert logic.read_reset(clean)["unknown_outputs"] == 0


@pytest.mark.parametrize("text", [
    RESET.replace("unknown_outputs = 3", "unknown_outputs = 2"),
    RESET.replace("unknown_outputs = 3\n", ""),
    RESET.replace("reset_failures = 0\n", ""),
    RESET + "samples = 95\n",
    RESET.replace("samples = 95", "samples = 0"),
    RESET.replace("unknown_outputs = 3", "unknown_outputs = three"),
    "",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(LogicError):
        logic.read_reset(text)


# comparison and the bench's own checks

def test_known_mismatch_counted():
    stream = started()
    for level in range(-1, 17):
        stream.level(level)
    expected = logic.predict(stream.vectors)
    printed = expected.copy()
    assert len(logic.mismatches(expected, printed)) == 0
    printed[9, 0] += 1
    printed[12, 3] = -1
    assert logic.mismatches(expected, printed).tolist() == [9, 12]
    assert logic.mismatches(printed, expected).tolist() == [9, 12]
    with pytest.raises(LogicError):
        logic.mismatches(expected, printed[:-1])


def bubbled(level, wrong):
    stream = started()
    stream.level(level)
    stream.level(level, wrong)
    stream.level(level)
    return stream.vectors, logic.predict(stream.vectors)


@pytest.mark.parametrize("offset, violations", [(2, 0), (-2, 0), (3, 1), (-3, 1)])
def test_bound_allows_exactly_the_distance(offset, violations):
    vectors, printed = bubbled(8, (7, 10))
    assert vectors[4].distance == 2
    printed[5, :3] = [8 + offset, 0, 0]
    checked, outside = logic.bound_violations(vectors, printed)
    assert checked == 2
    assert outside == [4] * violations


def test_lone_bubble_three_places_away_must_cost_nothing():
    vectors, printed = bubbled(8, (11,))
    assert vectors[4].distance == 3
    assert logic.bound_violations(vectors, printed)[1] == []
    printed[5, :3] = [9, 0, 0]
    assert logic.bound_violations(vectors, printed)[1] == [4]


@pytest.mark.parametrize("level, wrong, outputs", [(0, (), [0, 1, 1]), (-1, (0,), [3, 1, 0]), (16, (16,), [3, 0, 1])])
def test_contradictory_flags_break_the_bound(level, wrong, outputs):
    vectors, printed = bubbled(level, wrong)
    assert logic.bound_violations(vectors, printed)[1] == []
    printed[5, :3] = outputs
    assert logic.bound_violations(vectors, printed)[1] == [4]


def test_cycles_touched_by_pd_are_not_read():
    stream = started()
    for _ in range(4):
        stream.level(6)
    stream.level(6, pd=((1, 300), (0, 700)))
    stream.level(6)
    stream.level(6)
    quiet = logic.quiet_cycles(stream.vectors)
    assert quiet.tolist() == [False, False, False, True, True, True, True, False, True, True]
    readings = logic.readings(stream.vectors, logic.predict(stream.vectors))
    assert [reading is None for reading in readings] == [True] * 3 + [False] * 3 + [True] * 2 + [False, True]


def test_release_late_in_a_cycle_keeps_it_out():
    stream = started()
    stream.level(6, pd=((1, 300), (1, 700)))
    stream.level(6, pd=((0, 300), (0, 700)))
    stream.level(6)
    assert logic.quiet_cycles(stream.vectors).tolist()[3:] == [False, False, True]


def test_stuck_ramp_missing_two_levels_fails():
    stream = started()
    for level in range(-1, 17):
        stream.level(level, group="stuck 5 0")
    stream.level(-1)
    vectors = stream.vectors
    printed = logic.predict(vectors)
    assert logic.ramp_violations(vectors, printed) == (1, ["stuck 5 0"])
    printed[10:12, :3] = [[6, 0, 0], [6, 0, 0]]
    assert logic.ramp_violations(vectors, printed) == (1, [])
    printed[12, :3] = [8, 0, 0]
    assert logic.ramp_violations(vectors, printed) == (1, ["stuck 5 0"])


def test_ramp_reversal_fails():
    stream = started()
    for level in range(-1, 17):
        stream.level(level, group="swapped 3 1.0")
    stream.level(-1)
    vectors = stream.vectors
    printed = logic.predict(vectors)
    assert logic.ramp_violations(vectors, printed) == (1, [])
    printed[9, :3] = [2, 0, 0]
    assert logic.ramp_violations(vectors, printed) == (1, ["swapped 3 1.0"])


# simulators

def test_reset_test_counts_an_output_left_out_of_the_clear(tmp_path):
    encoder = mutated(tmp_path, "      ovr  <= 1'b0;\n", "")
    counts = logic.run_reset_test(tmp_path, encoder)
    assert counts["unknown_outputs"] > 0
    assert logic.run_reset_test(tmp_path)["unknown_outputs"] == 0


@pytest.mark.parametrize("status, printed", [(1, "samples = 95\nunknown_outputs = 0\nreset_failures = 0\n"),
                                             (0, "1 unknown outputs x000000 on a change, at 9.000 ns\n"
                                                 "samples = 95\nunknown_outputs = 1\nreset_failures = 0\n"),
                                             (0, "samples = 95\nunknown_outputs = 0\nreset_failures = 1\n")])
def test_reset_status_must_agree_with_its_counts(tmp_path, monkeypatch, status, printed):
    def fake(command, log):
        if "-o" in command:
            Path(command[command.index("-o") + 1]).write_text("")
            return subprocess.CompletedProcess(command, 0, "")
        return subprocess.CompletedProcess(command, status, printed)

    monkeypatch.setattr(logic, "run", fake)
    with pytest.raises(LogicError):
        logic.run_reset_test(tmp_path)


def test_bench_passes_the_encoder_and_fails_it_without_majority(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path / "clean")]) == 0
    clean = figures(capsys.readouterr().out)
    assert clean["failures"] == 0 and clean["unknown_outputs"] == 0
    assert clean["cycles_compared"] == clean["vectors"] == len(logic.generate())
    assert clean["bound_checks"] > 2000

    encoder = mutated(tmp_path, MAJORITY, "  assign corrected = padded[17:1];")
    assert logic.main(["--dir", str(tmp_path / "fault"), "--encoder", str(encoder)]) == 0
    fault = figures(capsys.readouterr().out)
    assert fault["failures"] > 0 and fault["bound_violations"] > 0 and fault["mismatched_cycles"] > 0


def test_bench_without_simulator_or_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2
    monkeypatch.setenv("VERILATOR", "nokit-verilator")
    assert logic.main(["--dir", str(tmp_path)]) == 2


def test_bench_with_broken_rtl_fails(tmp_path):
    encoder = mutated(tmp_path, "  assign padded", "  assign padded_wire")
    assert shutil.which("verilator")
    assert logic.main(["--dir", str(tmp_path / "run"), "--encoder", str(encoder)]) == 2
