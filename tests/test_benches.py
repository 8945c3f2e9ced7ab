"""Each bench's sources and measurement on an ideal stand-in whose answer is known."""

import pytest

from standin import BenchError, run

CMRR_CASES = ["kit_standins", "cmrr_channel"]
CMRR_FIGURES = ["cmrr_50hz_db", "input_cm_error_mv"]


def cmrr(gain, common_to_differential, shift=0.0):
    params = {"standin_ad": gain, "standin_acd": common_to_differential, "standin_shift": shift}
    return run("cmrr", CMRR_CASES, CMRR_FIGURES, params)


@pytest.mark.parametrize("gain, common_to_differential, expected", [
    (100, 0.01, 80.0),
    (100, 0.1, 60.0),
    (30, -0.3, 40.0),
])
def test_cmrr_known_answer(gain, common_to_differential, expected):
    # 0.01 dB is far inside the 6.02 dB that a drive of half or twice a volt would give
    assert cmrr(gain, common_to_differential)["cmrr_50hz_db"] == pytest.approx(expected, abs=0.01)


def test_cmrr_input_common_mode_error_has_its_sign():
    assert cmrr(100, 0.01, shift=0.005)["input_cm_error_mv"] == pytest.approx(5.0, abs=1e-6)
    assert cmrr(100, 0.01, shift=-0.012)["input_cm_error_mv"] == pytest.approx(-12.0, abs=1e-6)


def test_cmrr_dead_output_fails():
    with pytest.raises(BenchError):
        cmrr(0, 0)


def test_cmrr_missing_channel_fails():
    with pytest.raises(BenchError):
        run("cmrr", ["kit_standins"], CMRR_FIGURES)
