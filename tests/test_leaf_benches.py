"""Each leaf bench's sources and measurement on an ideal stand-in of its leaf."""

import math

import pytest

from standin import BenchError, run

CMFB_FIGURES = ["cm_gain", "cm_gain_db", "cm_gain_sign", "dm_gain_db", "dm_rejection_db"]


def cmfb_gain(common, differential):
    params = {"standin_acm": common, "standin_adm": differential}
    return run("cmfb_gain", ["cmfb_ideal"], CMFB_FIGURES, params)


@pytest.mark.parametrize("common, differential", [(0.77, 0.001), (-1.5, 0.02)])
def test_cmfb_gain_known_answer(common, differential):
    found = cmfb_gain(common, differential)

    # 0.01 dB is far inside the 6.02 dB of a drive of half or twice a volt
    assert found["cm_gain"] == pytest.approx(common, rel=1e-4)
    assert found["cm_gain_sign"] == math.copysign(1, common)
    assert found["cm_gain_db"] == pytest.approx(20 * math.log10(abs(common)), abs=0.01)
    assert found["dm_gain_db"] == pytest.approx(20 * math.log10(differential), abs=0.01)
    rejection = 20 * math.log10(abs(common) / differential)
    assert found["dm_rejection_db"] == pytest.approx(rejection, abs=0.01)


def test_cmfb_gain_dead_output_fails():
    with pytest.raises(BenchError):
        cmfb_gain(0, 0.001)


def test_cmfb_gain_missing_cell_fails():
    with pytest.raises(BenchError):
        run("cmfb_gain", [], CMFB_FIGURES)
