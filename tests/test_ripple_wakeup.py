import numpy as np
import pytest

from locfa import ripple, wakeup
from locfa.records import RecordError
from recordgen import HIGH, PERIOD, ideal_thresholds, ramp_record, write_wrdata


def write_ripple_folder(folder, falling_shift, rising_shift, prints=None):
    thresholds = ideal_thresholds()
    prints = prints or {}
    for name, shift in (("clean", 0.0), ("falling", falling_shift), ("rising", rising_shift)):
        run = folder / name
        run.mkdir()
        write_wrdata(run / "ramp.txt", ramp_record(thresholds, alternating_shift=shift))
        values = prints.get(name, "12.5 -40.25 3")
        (run / "run.log").write_text(f"some output\nfingerprint: {values}\n")


@pytest.mark.parametrize("falling, rising", [(0.007, 0.001), (0.001, -0.007)])
def test_ripple_reports_the_worse_alignment(tmp_path, falling, rising):
    write_ripple_folder(tmp_path, falling, rising)
    result = ripple.shifts(tmp_path)
    assert max(result["falling"], result["rising"]) == pytest.approx(0.007, abs=3e-4)
    assert result["falling"] == pytest.approx(abs(falling), abs=3e-4)
    assert result["clean_parity"] < 3e-4


def test_ripple_with_another_mismatch_draw_fails(tmp_path):
    write_ripple_folder(tmp_path, 0.001, 0.001, prints={"rising": "12.5 -38.0 3"})
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


def test_ripple_with_a_missing_record_fails(tmp_path, monkeypatch):
    write_ripple_folder(tmp_path, 0.001, 0.001)
    (tmp_path / "rising" / "ramp.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple.main(["benches/ripple.sp", "--analyse-only"]) == 2


def test_ripple_without_fingerprint_fails(tmp_path):
    write_ripple_folder(tmp_path, 0.001, 0.001)
    (tmp_path / "falling" / "run.log").write_text("Error: something\n")
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


def test_ripple_with_an_empty_fingerprint_fails(tmp_path):
    write_ripple_folder(tmp_path, 0.001, 0.001, prints={"clean": "", "falling": "", "rising": ""})
    with pytest.raises(RecordError):
        ripple.shifts(tmp_path)


def test_ripple_deck_sets_its_alignment(tmp_path):
    template = tmp_path / "ripple.sp"
    template.write_text("title line\n.param alignment=0\nv1 a 0 1\n")
    text = ripple.deck(template, "/h/header.spice", "/h/cells.spice", 2)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert ".param alignment=2" in lines and ".param alignment=0" not in lines


def test_ripple_deck_without_alignment_fails(tmp_path):
    template = tmp_path / "ripple.sp"
    template.write_text("title line\nv1 a 0 1\n")
    with pytest.raises(RecordError):
        ripple.deck(template, "h", "c", 1)


def test_wakeup_time_and_clean_codes():
    columns = ramp_record(ideal_thresholds(), pd_release=0.5e-9, valid_cycle=16)
    result = wakeup.analyse(columns)
    assert result["bad_codes"] == 0
    # data_valid follows sample 16 out of the pipeline: 16 cycles, 3 more to its read, and the lag
    expected = 1e9 * (0.25 * PERIOD + 16 * PERIOD + 3.0 * PERIOD + 0.3e-9 + 50e-12 - 0.5e-9)
    assert result["valid_ns"] == pytest.approx(expected, abs=0.05)


def test_wakeup_counts_codes_off_by_more_than_one_lsb():
    thresholds = ideal_thresholds()
    thresholds[6:9] += 0.035
    result = wakeup.analyse(ramp_record(thresholds, pd_release=0.5e-9))
    assert result["bad_codes"] > 0


def test_wakeup_without_release_fails(tmp_path):
    columns = ramp_record(ideal_thresholds())
    columns["pdin"][:] = HIGH
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2


def test_wakeup_without_data_valid_fails(tmp_path):
    columns = ramp_record(ideal_thresholds(), pd_release=0.5e-9)
    columns["dv"][:] = 0.0
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert wakeup.main([str(path)]) == 2
