import functools
import os
import stat
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from locfa import ripple, runs
from locfa.records import RecordError
from locfa.thresholds import MAX_FALLBACKS
from printed import figures
from recordgen import ideal_thresholds, ramp_record, write_wrdata

OFFSETS = 0.004 * np.cos(2.3 * np.arange(17))
PRINT = "12.5 -40.25 3"
TEMPLATE = "locfa ripple test deck\n.param alignment=0\nv1 a 0 1\n"


@functools.lru_cache(maxsize=None)
def record_text(shifts=(0.0, 0.0), moved=()):
    """Text of a ramp record, kept for the whole test run because writing it is slow."""
    true = ideal_thresholds() + OFFSETS
    zero = None
    if moved:
        zero = true.copy()
        zero[list(moved)] += 0.008
    path = Path(tempfile.mkdtemp()) / "ramp.txt"
    write_wrdata(path, ramp_record(true, cycles=140, hold_cycles=6, parity_shifts=shifts, latch_zero=zero))
    return path.read_text()


def write_ripple_folder(folder, falling, rising, prints=None, fallback_comparators=()):
    prints = prints or {}
    for name, shifts in (("clean", (0.0, 0.0)), ("falling", falling), ("rising", rising)):
        run = folder / name
        run.mkdir()
        moved = tuple(fallback_comparators) if name == "clean" else ()
        (run / "ramp.txt").write_text(record_text(tuple(shifts), moved))
        (run / "run.log").write_text(f"some output\nfingerprint: {prints.get(name, PRINT)}\n")


@pytest.mark.parametrize("falling, rising, worst", [
    ((0.007, 0.002), (0.001, -0.003), 7.0),
    ((0.002, 0.007), (-0.003, 0.001), 7.0),
    ((0.001, -0.003), (0.007, 0.002), 7.0),
    ((-0.003, 0.001), (0.002, -0.007), 7.0),
])
def test_command_prints_the_worse_alignment_and_parity(tmp_path, monkeypatch, capsys, falling, rising, worst):
    write_ripple_folder(tmp_path, falling, rising)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["deck.sp", "--analyse-only"]) == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"shift_falling_mv", "shift_rising_mv", "clean_parity_mv", "fallback_brackets", "shift_mv"}
    assert printed["shift_falling_mv"] == pytest.approx(1e3 * max(abs(s) for s in falling), abs=0.01)
    assert printed["shift_rising_mv"] == pytest.approx(1e3 * max(abs(s) for s in rising), abs=0.01)
    assert printed["clean_parity_mv"] == pytest.approx(0.0, abs=0.01)
    assert printed["fallback_brackets"] == 0
    assert printed["shift_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("drift, passes", [(0.25, True), (-0.25, True), (1.0, False), (-1.0, False)])
def test_fingerprint_tolerance_on_both_sides(tmp_path, drift, passes):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001), prints={"rising": f"12.5 {-40.25 + drift} 3"})
    if passes:
        assert ripple.shifts(tmp_path)["rising"] == pytest.approx(0.001, abs=1e-5)
    else:
        with pytest.raises(RecordError):
            ripple.shifts(tmp_path)


def test_fingerprint_of_another_length_fails(tmp_path):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001), prints={"falling": "12.5 -40.25"})
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


@pytest.mark.parametrize("comparators, passes", [((), True), ((4,), True), ((4, 11), False)])
def test_fallbacks_are_counted_and_refused_above_the_limit(tmp_path, comparators, passes):
    assert MAX_FALLBACKS == 2
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001), fallback_comparators=comparators)
    if passes:
        assert ripple.shifts(tmp_path)["fallbacks"] == 2 * len(comparators)
    else:
        with pytest.raises(RecordError, match="fell back"):
            ripple.shifts(tmp_path)


def test_one_fallback_above_the_limit_is_refused(tmp_path, monkeypatch):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001), fallback_comparators=(4,))
    monkeypatch.setattr(ripple, "MAX_FALLBACKS", 1)
    with pytest.raises(RecordError, match="fell back"):
        ripple.shifts(tmp_path)


def test_clean_parity_difference_of_either_sign(tmp_path):
    for shifts, name in (((-0.002, 0.001), "negative"), ((0.001, -0.002), "positive")):
        folder = tmp_path / name
        folder.mkdir()
        for run, text in (("clean", record_text(shifts)), ("falling", record_text()), ("rising", record_text())):
            (folder / run).mkdir()
            (folder / run / "ramp.txt").write_text(text)
            (folder / run / "run.log").write_text(f"fingerprint: {PRINT}\n")
        result = ripple.shifts(folder)
        assert result["clean_parity"] == pytest.approx(0.003, abs=1e-5)
        assert result["falling"] == pytest.approx(0.002, abs=1e-5)


def test_ripple_with_a_missing_record_fails(tmp_path, monkeypatch):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001))
    (tmp_path / "rising" / "ramp.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["deck.sp", "--analyse-only"]) == 2


def test_ripple_without_first_latch_columns_fails(tmp_path):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001))
    path = tmp_path / "falling" / "ramp.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [i for i, name in enumerate(names) if not name.startswith("l1_")]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


def test_ripple_without_fingerprint_fails(tmp_path):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001))
    (tmp_path / "falling" / "run.log").write_text("Error: something\n")
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


def test_ripple_with_an_empty_fingerprint_fails(tmp_path):
    write_ripple_folder(tmp_path, (0.001, 0.0), (0.0, 0.001), prints={"clean": "", "falling": "", "rising": ""})
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


def fake_ngspice(folder, sources, log_tail):
    """An ngspice stand-in that copies the record of the deck's alignment and writes a log."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import re, shutil, sys
text = open(sys.argv[-1]).read()
alignment = re.search(r"\\.param alignment=(\\d)", text).group(1)
shutil.copy({str(sources)!r} + "/" + alignment + ".txt", "ramp.txt")
print("Circuit: test")
print("fingerprint: {PRINT}")
print({log_tail!r})
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def prepare_command(tmp_path, monkeypatch, log_tail):
    sources = tmp_path / "sources"
    sources.mkdir()
    for alignment, shifts in ((0, (0.0, 0.0)), (1, (0.003, -0.001)), (2, (0.0, 0.005))):
        (sources / f"{alignment}.txt").write_text(record_text(shifts))
    bin_folder = fake_ngspice(tmp_path / "bin", sources, log_tail)
    pdk = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    pdk.mkdir(parents=True)
    for name in runs.OSDI:
        (pdk / name).write_text("")
    template = tmp_path / "ripple.sp"
    template.write_text(TEMPLATE)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    return template, run_folder


def test_command_runs_three_ramps_and_reads_them(tmp_path, monkeypatch, capsys):
    template, run_folder = prepare_command(tmp_path, monkeypatch, "Note: Simulation executed from .control section")
    assert ripple.main([str(template)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["shift_falling_mv"] == pytest.approx(3.0, abs=0.01)
    assert printed["shift_mv"] == pytest.approx(5.0, abs=0.01)
    deck = (run_folder / "rising" / "run.sp").read_text()
    assert ".param alignment=2" in deck and ".include /h/header.spice" in deck


@pytest.mark.parametrize("tail", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node \"avss\"",
    "tran simulation(s) aborted",
    "Error: measure  tap4  find(AT) : out of interval",
])
def test_aborted_transient_fails_whatever_the_exit_status(tmp_path, monkeypatch, capsys, tail):
    template, _ = prepare_command(tmp_path, monkeypatch, tail)
    assert ripple.main([str(template)]) == 2
    assert "ngspice failed" in capsys.readouterr().err


def test_ripple_deck_sets_its_alignment(tmp_path):
    template = tmp_path / "ripple.sp"
    template.write_text(TEMPLATE)
    text = runs.deck(template, "/h/header.spice", "/h/cells.spice", {".param alignment=0": ".param alignment=2"})
    lines = text.splitlines()
    assert lines[0] == "locfa ripple test deck"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert ".param alignment=2" in lines and ".param alignment=0" not in lines


@pytest.mark.parametrize("text", ["title\nv1 a 0 1\n", "title\n.param alignment=0\n.param alignment=0\n"])
def test_ripple_deck_without_exactly_one_alignment_line_fails(tmp_path, text):
    template = tmp_path / "ripple.sp"
    template.write_text(text)
    with pytest.raises(RecordError):
        runs.deck(template, "h", "c", {".param alignment=0": ".param alignment=1"})


def test_spiceinit_needs_every_model_library(tmp_path):
    osdi = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in runs.OSDI[:-1]:
        (osdi / name).write_text("")
    with pytest.raises(RecordError):
        runs.spiceinit(tmp_path)
    (osdi / runs.OSDI[-1]).write_text("")
    text = runs.spiceinit(tmp_path)
    assert "set num_threads=1" in text and text.count("osdi ") == len(runs.OSDI)


@pytest.mark.parametrize("text, failed", [
    ("Circuit: x\nNote: Simulation executed from .control section\n", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 3e-08\n", True),
    ("simulation aborted\n", True),
    ("Error: no such vector v(t3)\n", True),
])
def test_log_failure(text, failed):
    assert (runs.log_failure(text) is not None) == failed


@pytest.mark.parametrize("status, text, passes", [
    (0, "all fine\n", True),
    (1, "all fine\n", False),
    (0, "tran simulation(s) aborted\n", False),
])
def test_check_runs(tmp_path, status, text, passes):
    (tmp_path / "clean").mkdir()
    (tmp_path / "clean" / "run.log").write_text(text)
    if passes:
        runs.check_runs(tmp_path, {"clean": status})
    else:
        with pytest.raises(RecordError):
            runs.check_runs(tmp_path, {"clean": status})


def test_shifts_leave_out_the_samples_before_12_ns(tmp_path, monkeypatch):
    write_ripple_folder(tmp_path, (0.0, 0.0), (0.0, 0.001))
    starts = []
    read = ripple.record_thresholds

    def recording(path, start=0.0):
        starts.append(start)
        return read(path, start=start)

    monkeypatch.setattr(ripple, "record_thresholds", recording)
    assert ripple.shifts(tmp_path)["rising"] == pytest.approx(0.001, abs=1e-5)
    assert starts == [pytest.approx(12e-9)] * 3
