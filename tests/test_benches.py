"""Each bench's sources and measurement on an ideal stand-in whose answer is known."""

import math

import pytest

from standin import BenchError, run

CMRR_CASES = ["kit_standins", "cmrr_channel"]
CMRR_FIGURES = ["cmrr_50hz_db", "input_cm_error_mv"]


def cmrr(gain, common_to_differential, shift=0.0):
    params = {"standin_ad": gain, "standin_acd": common_to_differential, "standin_shift": shift, "standin_slope": 0}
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


def test_cmrr_start_spread_in_both_orders():
    # the common-mode gain moves by +-3 % over the starts, either way round
    for slope in (1, -1):
        params = {"standin_ad": 100, "standin_acd": 0.01, "standin_shift": 0, "standin_slope": slope}
        assert run("cmrr", CMRR_CASES, ["cmrr_start_spread_db"], params)["cmrr_start_spread_db"] == \
            pytest.approx(20 * math.log10(1.03 / 0.97), abs=1e-3)


CLOSED_LOOP_CASES = ["kit_standins", "closed_loop_channel"]


def closed_loop(gain=100, ota=1e5, slope=0, units=100, alive=1):
    params = {"standin_gain": gain, "standin_ota": ota, "standin_slope": slope, "standin_units": units,
              "standin_alive": alive}
    figures = ["gain_10hz_db", "gain_start_spread_db", "cin_cf_ratio_error_pct", "input_cm_error_mv"]
    return run("closed_loop", CLOSED_LOOP_CASES, figures, params)


@pytest.mark.parametrize("gain, expected", [(100, 40.0), (50, 33.979), (200, 46.021)])
def test_closed_loop_known_gain(gain, expected):
    figures = closed_loop(gain=gain)
    assert figures["gain_10hz_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["gain_start_spread_db"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("slope", [1, -1])
def test_closed_loop_start_spread(slope):
    # gains of 103 and 97 from the two shifted starts, in either order
    assert closed_loop(slope=slope)["gain_start_spread_db"] == pytest.approx(20 * math.log10(1.03 / 0.97), abs=1e-3)


@pytest.mark.parametrize("units, expected", [(100, 0.0), (101, 1.0), (98, -2.0)])
def test_closed_loop_capacitor_ratio(units, expected):
    assert closed_loop(units=units)["cin_cf_ratio_error_pct"] == pytest.approx(expected, abs=1e-6)


def test_closed_loop_dead_output_fails():
    with pytest.raises(BenchError, match="gain"):
        closed_loop(alive=0)


def ota_gain(ota=1e5, slope=0, alive=1):
    params = {"standin_gain": 100, "standin_ota": ota, "standin_slope": slope, "standin_units": 100,
              "standin_alive": alive}
    return run("ota_gain", CLOSED_LOOP_CASES, ["dc_gain_db", "dc_gain_start_spread_db"], params)


@pytest.mark.parametrize("ota, expected", [(1e5, 100.0), (3e4, 89.542)])
def test_ota_gain_known_answer(ota, expected):
    assert ota_gain(ota=ota)["dc_gain_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("slope", [1, -1])
def test_ota_gain_start_spread(slope):
    assert ota_gain(slope=slope)["dc_gain_start_spread_db"] == pytest.approx(20 * math.log10(1.03 / 0.97), abs=2e-3)


def test_ota_gain_dead_output_fails():
    with pytest.raises(BenchError):
        ota_gain(alive=0)


def test_ota_gain_missing_channel_fails():
    with pytest.raises(BenchError):
        run("ota_gain", ["kit_standins"], ["dc_gain_db"])


NOISE_CASES = ["kit_standins", "noise_channel"]
BOLTZMANN = 1.380649e-23


def noise(ohms, slope=0, gain=100):
    params = {"standin_gain": gain, "standin_ohms": ohms, "standin_slope": slope}
    return run("noise", NOISE_CASES, ["noise_uvrms", "noise_start_spread_pct"], params)


@pytest.mark.parametrize("ohms", [1e6, 4e6])
def test_noise_known_answer(ohms):
    # thermal noise of the series resistor over exactly 0.5 to 250 Hz at 27 C
    expected = 1e6 * math.sqrt(4 * BOLTZMANN * 300.15 * ohms * 249.5)
    assert noise(ohms)["noise_uvrms"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("slope", [1, -1])
def test_noise_start_spread(slope):
    assert noise(1e6, slope=slope)["noise_start_spread_pct"] == pytest.approx(100 * (math.sqrt(1.03 / 0.97) - 1), abs=1e-3)


def test_noise_dead_output_fails():
    with pytest.raises(BenchError):
        noise(1e6, gain=0)
