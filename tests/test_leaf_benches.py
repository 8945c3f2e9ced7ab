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


BOOSTER_FIGURES = ["gain_db", "out_v"]

# ref and out levels of each booster in the channel at tt
BOOSTER_LEVELS = {"booster_p": (0.550, 1.032), "booster_n": (1.456, 1.122)}


def booster_bench(name, gain, rest_above_level=0.0, cases=None, drop=()):
    ref_level, out_level = BOOSTER_LEVELS[name]
    params = {"ref_level": ref_level, "out_level": out_level, "standin_gain": gain,
              "standin_rest": out_level + rest_above_level}
    params = {key: value for key, value in params.items() if key not in drop}
    cases = ["booster_bias", f"{name}_ideal"] if cases is None else cases
    return run(f"{name}_gain", cases, BOOSTER_FIGURES, params)


def booster_known_answers(name):
    # 0.01 dB is far inside the 6.02 dB of a factor of two
    assert booster_bench(name, 100)["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert booster_bench(name, 1000)["gain_db"] == pytest.approx(60.0, abs=0.01)

    # a stand-in resting 1.01 V above the level settles 1.01 / (1 + 100) V above it
    out_level = BOOSTER_LEVELS[name][1]
    assert booster_bench(name, 100, 1.01)["out_v"] == pytest.approx(out_level + 0.01, abs=1e-6)
    assert booster_bench(name, 100, -2.02)["out_v"] == pytest.approx(out_level - 0.02, abs=1e-6)


BOOSTER_FAULTS = [
    (-100, 0.0, None, ()),  # no inversion
    (10, 1.1, None, ()),  # output 0.1 V off its level
    (100, 0.0, ["booster_bias"], ()),  # no leaf
    (100, 0.0, None, ("ref_level",)),  # no ref level
]


def booster_failures(name):
    for gain, rest, cases, drop in BOOSTER_FAULTS:
        with pytest.raises(BenchError):
            booster_bench(name, gain, rest, cases, drop)


def test_booster_p_gain_known_answer():
    booster_known_answers("booster_p")


def test_booster_p_gain_fails_loudly():
    booster_failures("booster_p")


def test_booster_n_gain_known_answer():
    booster_known_answers("booster_n")


def test_booster_n_gain_fails_loudly():
    booster_failures("booster_n")


OTA_OFFSET_FIGURES = ["offset_mv", "output_cm_v"]


def ota_offset(offset_mv, gain=1e5, common_mode=2.1, cases=("ota_offset_ota",)):
    params = {"standin_offset_mv": offset_mv, "standin_gain": gain, "standin_cm": common_mode}
    return run("ota_offset", list(cases), OTA_OFFSET_FIGURES, params)


@pytest.mark.parametrize("offset_mv, gain, expected", [
    (1.5, 1e5, 1.5),
    (-0.7, 1e5, -0.7),
    # unity feedback leaves A / (1 + A) of the offset, which tells the feedback's sign apart
    (1.1, 10, 1.0),
])
def test_ota_offset_known_answer(offset_mv, gain, expected):
    assert ota_offset(offset_mv, gain)["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_ota_offset_servo_holds_common_mode():
    assert ota_offset(0.5)["output_cm_v"] == pytest.approx(0.9, abs=1e-4)
    assert ota_offset(0.5, common_mode=2.5)["output_cm_v"] == pytest.approx(0.9, abs=1e-4)


def test_ota_offset_lost_common_mode_fails():
    # the servo cannot pull an output common mode of at least 3.2 V down to 0.9 V
    with pytest.raises(BenchError):
        ota_offset(0.5, common_mode=5)


def test_ota_offset_missing_ota_fails():
    with pytest.raises(BenchError):
        ota_offset(0.5, cases=())
