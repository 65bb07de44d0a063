import numpy as np
import pytest

from locfa import model, model_bench
from locfa.records import RecordError

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_bcs
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_mismatch_header_draws_from_every_device_section(tmp_path):
    header = model_bench.mismatch_header(write(tmp_path, "header.sp", HEADER), 7)
    lines = header.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=7"]


def test_mismatch_header_refuses_a_header_without_sections(tmp_path):
    with pytest.raises(RecordError):
        model_bench.mismatch_header(write(tmp_path, "header.sp", ".temp 27\n"), 1)


def test_printed_reads_one_value(tmp_path):
    log = write(tmp_path, "run.log", "note\nskew_ps = 4.250000e+00\nother = 1\n")
    assert model_bench.printed(log, "skew_ps") == pytest.approx(4.25)


@pytest.mark.parametrize("text", ["", "skew_ps = 1\nskew_ps = 2\n", "skew_ps = fast\n", "skew_ps = nan\n",
                                  "skew_ps =\n"])
def test_printed_refuses_missing_repeated_or_garbled_values(tmp_path, text):
    with pytest.raises(RecordError):
        model_bench.printed(write(tmp_path, "run.log", text), "skew_ps")


def taps_line(taps):
    return "taps: " + " ".join(f"{value:.6f}" for value in taps) + "\n"


def test_ladder_taps_known_answer(tmp_path):
    taps = model.IDEAL_TAPS + 1e-3 * np.arange(17) / 16
    read = model_bench.ladder_taps(write(tmp_path, "run.log", "x\n" + taps_line(taps)))
    assert read == pytest.approx(taps, abs=1e-6)


@pytest.mark.parametrize("text", ["", taps_line(model.IDEAL_TAPS[:16]), "taps: 0.8 x\n",
                                  taps_line(model.IDEAL_TAPS) * 2, "taps: " + "nan " * 17 + "\n"])
def test_ladder_taps_refuses_bad_lines(tmp_path, text):
    with pytest.raises(RecordError):
        model_bench.ladder_taps(write(tmp_path, "run.log", text))


def test_slice_skew_grows_towards_both_ends_and_has_zero_mean():
    skew = model_bench.slice_skew(8e-12)
    assert skew.mean() == pytest.approx(0, abs=1e-18)
    assert skew[0] - skew[8] == pytest.approx(8e-12)
    assert skew[16] - skew[8] == pytest.approx(8e-12)
    assert skew[12] - skew[8] == pytest.approx(2e-12)


def test_draw_sigma_known_answer(tmp_path):
    values = [1000, -1000, 3000, -3000, 2000, -2000, 0, 500]
    logs = [write(tmp_path, f"run{index}.log", f"static_offset_uv = {value}\nladder_error_uv = {value / 10}\n")
            for index, value in enumerate(values)]
    assert model_bench.draw_sigma(logs, "static_offset_uv") == pytest.approx(np.std(np.array(values) * 1e-6, ddof=1))
    assert model_bench.draw_sigma(logs, "ladder_error_uv") == pytest.approx(np.std(np.array(values) * 1e-7, ddof=1))


def test_draw_sigma_refuses_too_few_or_equal_draws(tmp_path):
    few = [write(tmp_path, f"few{index}.log", f"static_offset_uv = {index}\n") for index in range(4)]
    with pytest.raises(RecordError):
        model_bench.draw_sigma(few, "static_offset_uv")
    same = [write(tmp_path, f"same{index}.log", "static_offset_uv = 12\n") for index in range(10)]
    with pytest.raises(RecordError):
        model_bench.draw_sigma(same, "static_offset_uv")


def test_shift_at_taps_follows_the_parabola_through_the_levels():
    levels = (0.80, 0.96, 1.12)
    even = [1e-3, 2e-3, 1e-3]
    odd = [3e-3, 2e-3, 1e-3]
    shift = model_bench.shift_at_taps(levels, np.column_stack([even, odd]))
    assert shift.shape == (2, 17)
    assert shift[0, [0, 8, 16]] == pytest.approx(even)
    assert shift[1, [0, 8, 16]] == pytest.approx(odd)
    assert shift[0, 4] == pytest.approx(1.75e-3)
    assert shift[1, 4] == pytest.approx(2.5e-3)


@pytest.mark.parametrize("shifts", [[[1e-3, 1e-3]] * 2, [[1e-3, np.nan]] * 3, [[1e-3]] * 3])
def test_shift_at_taps_refuses_missing_levels(shifts):
    with pytest.raises(RecordError):
        model_bench.shift_at_taps((0.80, 0.96, 1.12), shifts)


def converter():
    comparator = model.Comparator(gains=(3.0, 1.5, 1.2), taus=(100e-12, 60e-12, 75e-12), resolve=0.1,
                                  noise=300e-6, bandwidth=1.6e9, offset_sigma=3e-3)
    shift = np.vstack([np.full(17, 1e-3), np.full(17, 0.5e-3)])
    return model.Converter(taps=model.IDEAL_TAPS.copy(), skew=np.zeros(17), comparator=comparator, ramp_shift=shift)


@pytest.mark.parametrize("order", [0, 1])
def test_agreement_takes_the_worst_comparator_of_either_parity(order):
    measured = model.ramp_thresholds(converter(), model_bench.RAMP_SLOPE).copy()
    measured[order, 4] += 2e-3
    measured[1 - order, 11] -= 1e-3
    assert model_bench.agreement(converter(), measured) == pytest.approx(2e-3)
    measured[1 - order, 11] -= 2e-3
    assert model_bench.agreement(converter(), measured) == pytest.approx(3e-3)


@pytest.mark.parametrize("text", ["", "time vin ck t0 l1_0\n", "time vin ck t0 l1_0\n0 0.1 0 0 0\n1e-9 0.2 x 0 0\n"])
def test_a_truncated_or_garbled_slice_ramp_fails(tmp_path, text):
    (tmp_path / "ramp.txt").write_text(text)
    with pytest.raises(RecordError):
        model_bench.slice_threshold(tmp_path)


def test_a_missing_slice_ramp_fails(tmp_path):
    with pytest.raises(RecordError):
        model_bench.slice_threshold(tmp_path)


@pytest.mark.parametrize("threshold", [0.0123, -0.0071])
def test_slice_threshold_known_answer(tmp_path, threshold):
    from recordgen import ramp_record, write_wrdata
    columns = ramp_record([threshold], cycles=40, hold_cycles=8, ramp_cycles=20, v_start=-0.056, v_stop=0.056)
    write_wrdata(tmp_path / "ramp.txt", {name: columns[name] for name in ("time", "vin", "ck", "t0", "l1_0")})
    assert model_bench.slice_threshold(tmp_path) == pytest.approx([threshold, threshold], abs=2e-5)


@pytest.mark.parametrize("start, comparators", [(0.78, range(0, 9)), (0.93, range(9, 17))])
def test_half_thresholds_read_their_comparators(tmp_path, start, comparators):
    from recordgen import ramp_record, write_wrdata
    true = model.IDEAL_TAPS + 0.003 * np.sin(1.3 * np.arange(17))
    columns = ramp_record(true, cycles=48, hold_cycles=8, ramp_cycles=38, v_start=start, v_stop=start + 0.21)
    path = write_wrdata(tmp_path / "ramp.txt", columns)
    found, fallbacks = model_bench.half_thresholds(path, comparators)
    assert fallbacks == 0
    assert found.shape == (2, len(comparators))
    assert found == pytest.approx(np.vstack([true[list(comparators)]] * 2), abs=2e-5)


def test_half_thresholds_refuse_a_comparator_that_never_flips(tmp_path):
    from recordgen import ramp_record, write_wrdata
    columns = ramp_record(model.IDEAL_TAPS, cycles=48, hold_cycles=8, ramp_cycles=38, v_start=0.78, v_stop=0.99)
    path = write_wrdata(tmp_path / "ramp.txt", columns)
    with pytest.raises(RecordError):
        model_bench.half_thresholds(path, range(0, 12))
