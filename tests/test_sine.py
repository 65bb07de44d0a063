import numpy as np
import pytest

from locfa import sine
from locfa.model import sndr_db
from locfa.records import RecordError
from locfa.transfer import ideal_code
from recordgen import ideal_thresholds, ramp_record, write_wrdata

CYCLES = 63
POINTS = 128
FIRST = 24


def sine_levels(total):
    n = np.arange(total)
    return 0.96 + 0.151 * np.sin(2 * np.pi * CYCLES / POINTS * (n - FIRST) + 0.2)


def record(valid_cycle=16, total=FIRST + POINTS + 6):
    return ramp_record(ideal_thresholds(), cycles=total, levels=sine_levels(total), valid_cycle=valid_cycle)


def test_codes_belong_to_their_samples():
    codes = sine.coherent_codes(record(), FIRST, POINTS)
    expected = ideal_code(sine_levels(FIRST + POINTS)[FIRST:])
    assert np.array_equal(codes, expected)


def test_sndr_of_an_ideal_record_is_that_of_its_codes():
    codes = sine.coherent_codes(record(), FIRST, POINTS)
    assert sndr_db(codes, CYCLES) == pytest.approx(sndr_db(ideal_code(sine_levels(FIRST + POINTS)[FIRST:]), CYCLES))
    assert 22 < sndr_db(codes, CYCLES) < 28


def test_a_sample_with_data_valid_low_is_refused():
    with pytest.raises(RecordError):
        sine.coherent_codes(record(valid_cycle=FIRST + 3), FIRST, POINTS)


def test_a_record_shorter_than_the_points_is_refused():
    with pytest.raises(RecordError):
        sine.coherent_codes(record(total=FIRST + POINTS - 10), FIRST, POINTS)


def test_the_command_prints_the_sndr(tmp_path, capsys):
    path = write_wrdata(tmp_path / "sine.txt", record())
    assert sine.main([str(path), "--first", str(FIRST)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(sndr_db(ideal_code(sine_levels(FIRST + POINTS)[FIRST:]), CYCLES), abs=1e-3)
    assert int(printed["samples"]) == POINTS


def test_the_command_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("time vin ck\n1 2 x\n")
    assert sine.main([str(path)]) == 2


@pytest.mark.parametrize("delay", [-235e-12, 150e-12])
def test_aperture_delay_is_found_with_its_sign(delay):
    time = np.arange(0, 300e-9, 5e-12)
    vin = 0.96 + 0.151 * np.sin(2 * np.pi * 246.09375e6 * time)
    edges = 1e-9 + 2e-9 * np.arange(22, 150)
    codes = ideal_code(np.interp(edges + delay, time, vin))
    found, aligned = sine.aperture({"time": time, "vin": vin}, edges, codes)
    assert found == pytest.approx(delay, abs=30e-12)
    assert np.array_equal(ideal_code(aligned), codes)


def test_model_codes_of_a_noiseless_model_are_the_ideal_codes():
    from locfa import model
    comparator = model.Comparator(gains=(1, 1, 1), taus=(1e-10, 1e-10, 1e-10), resolve=0.01, noise=1e-12,
                                  bandwidth=1e9, offset_sigma=0.0)
    converter = model.Converter(taps=model.IDEAL_TAPS.copy(), skew=np.zeros(17), comparator=comparator)
    vin = 0.96 + 0.151 * np.sin(np.arange(128) * 0.77 + 0.1)
    assert np.array_equal(sine.model_codes(converter, vin), ideal_code(vin))
