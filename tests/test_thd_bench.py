"""The thd bench's sources and measurement on an ideal stand-in whose answer is known."""

import math
import re

import pytest

from standin import BENCHES, BenchError, run

THD_CASES = ["kit_standins", "thd_channel"]
THD_FIGURES = ["thd_db", "hd3_db", "gain_db", "input_cm_drift_mv", "input_cm_error_mv"]
TONE_PEAK = 3e-3
PERIOD = 0.1
SHORT_RUN = {"settle_time": 0.1, "window_periods": 3}


def db(ratio):
    return 20 * math.log10(ratio)


def bench_copy(folder, values, edits):
    """benches/thd.sp written into folder with some of its .param values and lines replaced.

    The harness puts its parameters ahead of the deck, where the deck's own .param lines would
    override them, so the bench's parameters are changed in a copy instead."""
    text = (BENCHES / "thd.sp").read_text()
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*\s){name}=\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{name}={value}", text)
        assert count == 1, f"no single .param {name} in benches/thd.sp"
    for old, new in edits.items():
        assert text.count(old) == 1, f"no single '{old}' in benches/thd.sp"
        text = text.replace(old, new)
    (folder / "thd.sp").write_text(text)
    return folder


def thd(folder, gain=100, coefficients=None, common_mode_mv=0, rate_mv_s=0, bench=None, edits=None,
        cases=THD_CASES, figures=THD_FIGURES):
    terms = {2: 0, 3: 0, 4: 0, 5: 0, **(coefficients or {})}
    params = {"standin_gain": gain, "standin_cm_mv": common_mode_mv, "standin_rate_mv_s": rate_mv_s}
    params.update({f"standin_c{order}": value for order, value in terms.items()})
    copy = bench_copy(folder, {**SHORT_RUN, **(bench or {})}, edits or {})
    return run("thd", cases, figures, params, folder=copy)


def cubic_expected(gain, c3):
    # x^3 on X sin gives X^3/4 at the third harmonic and adds 3 X^3/4 to the fundamental,
    # against the inverting linear term
    swing = gain * TONE_PEAK
    fundamental = abs(-swing + 0.75 * c3 * swing ** 3)
    third = abs(c3) * swing ** 3 / 4
    return {"thd_db": db(third / fundamental), "hd3_db": db(third / fundamental),
            "gain_db": db(fundamental / TONE_PEAK)}


def polynomial_expected(gain, coefficients):
    # 64 samples of one period hold every product of harmonics up to the tenth exactly
    samples = 64
    swing = gain * TONE_PEAK
    amplitudes = []
    for k in range(1, 6):
        in_phase = quadrature = 0.0
        for i in range(samples):
            phase = 2 * math.pi * i / samples
            y = swing * math.sin(phase)
            output = -y + sum(value * y ** order for order, value in coefficients.items())
            in_phase += output * math.sin(k * phase)
            quadrature += output * math.cos(k * phase)
        amplitudes.append(2 / samples * math.hypot(in_phase, quadrature))
    fundamental, second, third, fourth, fifth = amplitudes
    return {"thd_db": db(math.sqrt(second ** 2 + third ** 2 + fourth ** 2 + fifth ** 2) / fundamental),
            "hd3_db": db(third / fundamental), "gain_db": db(fundamental / TONE_PEAK)}


# 0.01 dB is far inside a factor of two (6 dB) and inside what the sign of the 3/4 term moves
# hd3 (0.5 dB at -40 dB, 0.05 dB at -60 dB). Newton's tolerance on the cubic leaves about
# 0.001 dB in hd3 at the bench's 100 us step, so the bound can't go much tighter.
@pytest.mark.parametrize("gain, c3", [(100, 0.444), (100, -0.444), (100, 0.0444), (30, -0.49)])
def test_thd_known_cubic(tmp_path, gain, c3):
    found = thd(tmp_path, gain, {3: c3})
    expected = cubic_expected(gain, c3)
    assert found["thd_db"] == pytest.approx(expected["thd_db"], abs=0.01)
    assert found["hd3_db"] == pytest.approx(expected["hd3_db"], abs=0.01)
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-3)


@pytest.mark.parametrize("gain", [100, 30])
def test_thd_linear_channel_is_clean(tmp_path, gain):
    found = thd(tmp_path, gain)
    assert found["thd_db"] < -100
    assert found["hd3_db"] < -100
    assert found["gain_db"] == pytest.approx(db(gain), abs=1e-3)


@pytest.mark.parametrize("coefficients", [{2: 0.0667, 3: 0.444}, {3: 0.444, 4: 2.0}, {5: 20.0}])
def test_thd_counts_every_harmonic(tmp_path, coefficients):
    # a second, fourth or fifth harmonic moves thd_db and leaves hd3_db alone
    found = thd(tmp_path, 100, coefficients)
    expected = polynomial_expected(100, coefficients)
    assert found["thd_db"] - found["hd3_db"] > 0.05
    for name in ("thd_db", "hd3_db"):
        assert found[name] == pytest.approx(expected[name], abs=0.01), name
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-3)


def test_thd_common_mode_interferer_stays_out(tmp_path):
    # the stand-in rejects common mode fully, so a 50 Hz interferer on both electrodes changes nothing
    found = thd(tmp_path, 100, {3: 0.444}, bench={"interferer_peak": 0.05})
    expected = cubic_expected(100, 0.444)
    assert found["thd_db"] == pytest.approx(expected["thd_db"], abs=0.01)
    assert found["hd3_db"] == pytest.approx(expected["hd3_db"], abs=0.01)
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-3)


@pytest.mark.parametrize("rate_mv_s, periods, start_offset", [(20, 3, 0), (-75, 3, 0.01), (20, 4, -0.01)])
def test_thd_input_common_mode_drift(tmp_path, rate_mv_s, periods, start_offset):
    # from the centre of the first period to the centre of the last
    found = thd(tmp_path, 100, {3: 0.0444}, rate_mv_s=rate_mv_s,
                bench={"window_periods": periods, "start_offset": start_offset})
    expected = rate_mv_s * (periods - 1) * PERIOD
    assert found["input_cm_drift_mv"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("start_offset, common_mode_mv", [(0.004, 0), (-0.006, 2)])
def test_thd_input_common_mode_error_has_its_sign(tmp_path, start_offset, common_mode_mv):
    found = thd(tmp_path, 100, {3: 0.0444}, common_mode_mv=common_mode_mv, bench={"start_offset": start_offset})
    assert found["input_cm_error_mv"] == pytest.approx(1000 * start_offset - common_mode_mv, abs=1e-6)


@pytest.mark.parametrize("figure", ["thd_db", "hd3_db", "gain_db"])
def test_thd_dead_output_fails(tmp_path, figure):
    with pytest.raises(BenchError, match=figure):
        thd(tmp_path, 0, {3: 0.444}, figures=[figure])


def test_thd_dead_output_keeps_the_common_mode_figures(tmp_path):
    found = thd(tmp_path, 0, rate_mv_s=20, figures=["input_cm_drift_mv", "input_cm_error_mv"])
    assert found["input_cm_drift_mv"] == pytest.approx(20 * 2 * PERIOD, rel=1e-4)


def test_thd_output_below_input_prints_no_distortion(tmp_path):
    assert thd(tmp_path, 0.5, figures=["gain_db"])["gain_db"] == pytest.approx(db(0.5), abs=1e-3)
    with pytest.raises(BenchError, match="thd_db"):
        thd(tmp_path, 0.5, {3: 0.444}, figures=["thd_db"])


def test_thd_missing_channel_fails(tmp_path):
    with pytest.raises(BenchError):
        thd(tmp_path, cases=["kit_standins"])


@pytest.mark.parametrize("periods", [2.5, 1])
def test_thd_window_of_whole_periods_only(tmp_path, periods):
    with pytest.raises(BenchError, match="thd_db"):
        thd(tmp_path, 100, {3: 0.444}, bench={"window_periods": periods})


def test_thd_short_transient_prints_nothing(tmp_path):
    # meas integ would quietly stop at the last point, 50 ms before the end of the window
    edits = {"tran 100u $window_to 0 100u": "tran 100u 0.35 0 100u"}
    for figure in ("thd_db", "gain_db", "input_cm_drift_mv"):
        with pytest.raises(BenchError, match=figure):
            thd(tmp_path, 100, {3: 0.444}, edits=edits, figures=[figure])
