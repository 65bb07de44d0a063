import json

import numpy as np
import pytest

from locfa import model, model_record
from locfa.records import RecordError

SAVED = {
    "taps": model.IDEAL_TAPS.tolist(),
    "skew": [0.0] * 17,
    "ramp_shift": [[1e-3] * 17, [0.5e-3] * 17],
    "ladder_sigma": 0.004,
    "comparator": {"gains": [1.8, 0.64, 0.51], "taus": [93e-12, 123e-12, 76e-12], "resolve": 0.02,
                   "noise": 181e-6, "bandwidth": 1.45e9, "offset_sigma": 1.9e-3},
}


def test_saved_parameters_are_read_back(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(SAVED))
    converter = model_record.load(path)
    assert converter.comparator.taus == (93e-12, 123e-12, 76e-12)
    assert converter.comparator.offset_sigma == pytest.approx(1.9e-3)
    assert converter.ramp_shift.shape == (2, 17)
    assert converter.ladder_sigma == pytest.approx(0.004)
    assert np.array_equal(converter.taps, model.IDEAL_TAPS)


@pytest.mark.parametrize("text", ["{", json.dumps({"taps": []}), json.dumps({**SAVED, "comparator": {"gains": 1}})])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(RecordError):
        model_record.load(path)
    assert model_record.main([str(path), "--draws", "1"]) == 2


def test_missing_parameters_fail(tmp_path):
    assert model_record.main([str(tmp_path / "absent.json")]) == 2
