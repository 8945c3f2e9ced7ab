"""Each channel bench's sources and measurement on an ideal stand-in whose answer is known."""

import math

import pytest

from standin import BenchError, figures, run, simulate

TWO_PI = 2 * math.pi
DEFAULT_GMIN = 1e-12
LOW_GMIN = 1e-19
HIGH_PASS_FARAD = 1e-12


def band_pass(frequency, gain, high_pass, low_pass):
    ratio = frequency / high_pass
    return gain * ratio / math.sqrt(1 + ratio ** 2) / math.sqrt(1 + (frequency / low_pass) ** 2)


def band_edges(level, gain, high_pass, low_pass):
    # |H(f)| = level is a quadratic in f^2, whose roots are the two edges
    a, b, k = high_pass ** 2, low_pass ** 2, level ** 2
    first, second, third = k / (a * b), k / a + k / b - gain ** 2 / a, k
    root = math.sqrt(second ** 2 - 4 * first * third)
    return (math.sqrt((-second - root) / (2 * first)), math.sqrt((-second + root) / (2 * first)))


BAND_CASES = ["kit_standins", "band_channel"]
BAND_FIGURES = ["midband_db", "f_hp_hz", "f_lp_hz", "f_hp_low_gmin_hz", "gmin_shift_pct", "input_cm_error_mv",
                "input_cm_error_low_gmin_mv"]
BANDS = ("monitoring", "diagnostic")


def band(gain=100, high_pass=0.5, low_pass=1000, leak=0, shift=0, alive=1, diagnostic=0.02, cases=BAND_CASES):
    """Each figure of the band bench as {name: [monitoring value, diagnostic value]}, and each band's
    own corner under its name."""
    params = {"standin_gain": gain, "standin_hp_hz": high_pass, "standin_hp_diag_hz": diagnostic,
              "standin_lp_hz": low_pass, "standin_leak": leak, "standin_shift": shift, "standin_alive": alive}
    found = figures(simulate("band", cases, params))
    result = {}
    for name in BAND_FIGURES:
        values = found.get(name, [])
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"band: {name} printed as {values}, not once for each band")
        result[name] = values
    for name in BANDS:
        values = found.get(f"f_hp_{name}_hz", [])
        if len(values) != 1:
            raise BenchError(f"band: f_hp_{name}_hz printed as {values}")
        result[f"f_hp_{name}_hz"] = values[0]
    return result


def band_expected(gain, high_pass, low_pass, leak):
    def pole(gmin):
        return high_pass + leak * gmin / (TWO_PI * HIGH_PASS_FARAD)

    midband = band_pass(10, gain, pole(DEFAULT_GMIN), low_pass)
    level = midband * 10 ** (-3 / 20)
    f_hp, f_lp = band_edges(level, gain, pole(DEFAULT_GMIN), low_pass)
    f_hp_low_gmin = band_edges(level, gain, pole(LOW_GMIN), low_pass)[0]
    return {"midband_db": 20 * math.log10(midband), "f_hp_hz": f_hp, "f_lp_hz": f_lp,
            "f_hp_low_gmin_hz": f_hp_low_gmin, "gmin_shift_pct": 100 * abs(f_hp_low_gmin - f_hp) / f_hp}


@pytest.mark.parametrize("gain, high_pass, diagnostic, low_pass, leak", [
    (100, 0.5, 0.02, 1000, 0.314),
    (50, 2, 0.2, 20000, 0),
    (200, 0.05, 0.3, 300, -0.1),
])
def test_band_known_answer(gain, high_pass, diagnostic, low_pass, leak):
    found = band(gain, high_pass, low_pass, leak, diagnostic=diagnostic)
    for index, pole in enumerate((high_pass, diagnostic)):
        expected = band_expected(gain, pole, low_pass, leak)
        assert found["midband_db"][index] == pytest.approx(expected["midband_db"], abs=1e-3)
        for name in ("f_hp_hz", "f_lp_hz", "f_hp_low_gmin_hz"):
            assert found[name][index] == pytest.approx(expected[name], rel=1e-3), (name, index)
        assert found["gmin_shift_pct"][index] == pytest.approx(expected["gmin_shift_pct"], abs=0.05)
    assert found["f_hp_monitoring_hz"] == found["f_hp_hz"][0]
    assert found["f_hp_diagnostic_hz"] == found["f_hp_hz"][1]


@pytest.mark.parametrize("leak", [0.314, -0.314])
def test_band_gmin_shift_either_way(leak):
    # the leak adds +-0.05 Hz to the 0.5 Hz pole at the default gmin and almost nothing at the low one
    found = band(leak=leak, diagnostic=0.5)
    expected = band_expected(100, 0.5, 1000, leak)
    for index in range(2):
        assert (found["f_hp_low_gmin_hz"][index] - found["f_hp_hz"][index]) * leak < 0
        assert found["gmin_shift_pct"][index] == pytest.approx(expected["gmin_shift_pct"], abs=0.05)


@pytest.mark.parametrize("shift", [0.003, -0.012])
def test_band_input_common_mode_error_has_its_sign(shift):
    found = band(shift=shift)
    for index in range(2):
        assert found["input_cm_error_mv"][index] == pytest.approx(1000 * shift, abs=1e-6)
        assert found["input_cm_error_low_gmin_mv"][index] == pytest.approx(1000 * shift, abs=1e-6)


def test_band_dead_output_fails():
    with pytest.raises(BenchError):
        band(alive=0)


def test_band_missing_channel_fails():
    with pytest.raises(BenchError):
        band(cases=["kit_standins"])


@pytest.mark.parametrize("diagnostic", [1e-10, 1e8])
def test_band_diagnostic_edge_outside_the_sweep_fails(diagnostic):
    with pytest.raises(BenchError):
        band(diagnostic=diagnostic)


@pytest.mark.parametrize("high_pass, low_pass", [(1e-10, 1000), (0.5, 1e8)])
def test_band_edge_outside_the_sweep_fails(high_pass, low_pass):
    with pytest.raises(BenchError):
        band(high_pass=high_pass, low_pass=low_pass)


FUNCTION_CASES = ["kit_standins", "function_channel"]
FUNCTION_FIGURES = ["gain_10hz_db", "output_cm_max", "output_cm_min", "input_cm_error_mv"]
INTERFERER_PEAK = 0.05


def function(gain=100, low_pass=1000, common_mode_mv=0, common_mode_gain=0, shift=0, alive=1, cases=FUNCTION_CASES):
    # A high-pass pole this far below 10 Hz leaves a start transient that is flat over the window,
    # so the tone's gain is the steady-state one.
    params = {"standin_gain": gain, "standin_hp_hz": 0.01, "standin_lp_hz": low_pass,
              "standin_cm_mv": common_mode_mv, "standin_cm_gain": common_mode_gain, "standin_shift": shift,
              "standin_alive": alive}
    return run("function", cases, FUNCTION_FIGURES, params)


@pytest.mark.parametrize("gain, low_pass", [
    (100, 1000),
    (30, 1000),
    # a pole at 10 Hz turns the tone by 45 degrees, which one product alone would read 3 dB low
    (100, 10),
])
def test_function_known_gain(gain, low_pass):
    expected = 20 * math.log10(band_pass(10, gain, 0.01, low_pass))
    assert function(gain, low_pass)["gain_10hz_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("common_mode_mv, common_mode_gain", [(5, 0.1), (5, -0.1), (-3, 0.4)])
def test_function_output_common_mode_extremes(common_mode_mv, common_mode_gain):
    found = function(common_mode_mv=common_mode_mv, common_mode_gain=common_mode_gain)
    centre = 0.9 + common_mode_mv / 1000
    swing = abs(common_mode_gain) * INTERFERER_PEAK
    assert found["output_cm_max"] == pytest.approx(centre + swing, abs=1e-5)
    assert found["output_cm_min"] == pytest.approx(centre - swing, abs=1e-5)


@pytest.mark.parametrize("shift, common_mode_mv", [(0.004, 0), (-0.004, 5)])
def test_function_input_common_mode_error_has_its_sign(shift, common_mode_mv):
    found = function(shift=shift, common_mode_mv=common_mode_mv)
    assert found["input_cm_error_mv"] == pytest.approx(1000 * shift - common_mode_mv, abs=1e-6)


def test_function_dead_output_fails():
    with pytest.raises(BenchError):
        function(alive=0)


def test_function_missing_channel_fails():
    with pytest.raises(BenchError):
        function(cases=["kit_standins"])


SUPPLY_CASES = ["kit_standins", "supply_channel"]
REFERENCE_UA = 1.0


def supply(idd_ua, start_ua=0, start_ms=1, shift=0, cases=SUPPLY_CASES):
    params = {"standin_idd_ua": idd_ua, "standin_start_ua": start_ua, "standin_start_ms": start_ms,
              "standin_shift": shift}
    return run("supply", cases, ["idd_ua", "input_cm_error_mv"], params)


@pytest.mark.parametrize("idd_ua, start_ua, start_ms", [(20, 0, 1), (8.5, 100, 1), (35, 50, 2)])
def test_supply_known_current(idd_ua, start_ua, start_ms):
    # the start-up tail averaged over 4 to 5 ms, and the reference drawn from the same vdd
    tail = start_ua * start_ms * (math.exp(-4 / start_ms) - math.exp(-5 / start_ms))
    expected = idd_ua + REFERENCE_UA + tail
    assert supply(idd_ua, start_ua, start_ms)["idd_ua"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("shift", [0.002, -0.015])
def test_supply_input_common_mode_error_has_its_sign(shift):
    assert supply(20, shift=shift)["input_cm_error_mv"] == pytest.approx(1000 * shift, abs=1e-6)


def test_supply_missing_channel_fails():
    with pytest.raises(BenchError):
        supply(20, cases=["kit_standins"])


SETTLE_FIGURES = ["settle_mohm", "settle_low_na"]


def settle(mohm, slope_v, on=1, cases=("settle_blocks",)):
    params = {"standin_settle_mohm": mohm, "standin_slope_v": slope_v, "standin_on": on}
    return run("settle", list(cases), SETTLE_FIGURES, params)


@pytest.mark.parametrize("mohm, slope_v", [(50, 0.05), (35.8, 0.1), (90, 0.03)])
def test_settle_known_answer(mohm, slope_v):
    found = settle(mohm, slope_v)
    assert found["settle_mohm"] == pytest.approx(mohm, rel=1e-4)

    # with the input 150 mV below, the junction-like current saturates at slope_v / R
    saturation_na = 1e9 * slope_v / (mohm * 1e6)
    assert found["settle_low_na"] == pytest.approx(saturation_na * (1 - math.exp(-0.15 / slope_v)), rel=1e-4)


def test_settle_undriven_gate_fails():
    with pytest.raises(BenchError):
        settle(50, 0.05, on=0)


def test_settle_missing_blocks_fails():
    with pytest.raises(BenchError):
        settle(50, 0.05, cases=())


OFFSET_CASES = ["kit_standins", "offset_blocks"]
OFFSET_FIGURES = ["offset_mv", "output_cm_mv", "input_cm_error_mv"]


def offset(offset_mv, gain=1e4, common_mode=2.6, common_mode_gain=100, alive=1, cases=OFFSET_CASES):
    params = {"standin_offset_mv": offset_mv, "standin_gain": gain, "standin_cm": common_mode,
              "standin_acm": common_mode_gain, "standin_alive": alive}
    return run("offset", cases, OFFSET_FIGURES, params)


@pytest.mark.parametrize("offset_mv, gain", [(1.5, 1e4), (-0.7, 1e4), (1.1, 10)])
def test_offset_known_answer(offset_mv, gain):
    # unity feedback leaves A / (1 + A) of the offset, which tells the feedback's sign apart
    found = offset(offset_mv, gain)
    assert found["offset_mv"] == pytest.approx(offset_mv * gain / (1 + gain), abs=1e-4)
    assert found["input_cm_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("common_mode, common_mode_gain", [(2.6, 100), (2.0, 1000), (2.15, 20)])
def test_offset_output_common_mode(common_mode, common_mode_gain):
    # the OTA's common mode is common_mode - vcmfb and the CMFB's 1.2 V + acm (cm - vcm), so the
    # loop leaves (common_mode - 1.2 - 0.9) / (1 + acm)
    expected = 1000 * (common_mode - 1.2 - 0.9) / (1 + common_mode_gain)
    found = offset(0.5, common_mode=common_mode, common_mode_gain=common_mode_gain)
    assert found["output_cm_mv"] == pytest.approx(expected, abs=1e-3)


def test_offset_dead_output_fails():
    with pytest.raises(BenchError):
        offset(0.5, alive=0)


def test_offset_lost_common_mode_fails():
    # without a CMFB gain the outputs sit 500 mV above vcm
    with pytest.raises(BenchError):
        offset(0.5, common_mode_gain=0)


def test_offset_missing_blocks_fails():
    with pytest.raises(BenchError):
        offset(0.5, cases=["kit_standins"])
