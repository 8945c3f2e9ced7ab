"""Loop, start-up and overload benches on ideal stand-ins whose answers are known."""

import math

import pytest

from standin import BenchError, figures, run, simulate

# kit stand-in capacitors and the benches' own wiring
FEEDBACK_FARADS = 2e-15 * 17.15 * 17.15
LOAD_FARADS = 2e-15 * 31.65 * 31.65
WIRING_FARADS = 20e-15
PSEUDO_OHMS = 1e9
LOOPS = ["ncas_p", "ncas_n", "pcas_p", "pcas_n"]


def printed(bench, cases, params, name):
    """Every value printed under name, for the benches that print a name more than once."""
    return figures(simulate(bench, cases, params)).get(name, [])


def crossover(loop_gain, pole_1, pole_2):
    """Unity-gain frequency and phase margin of loop_gain / ((1 + s/p1)(1 + s/p2))."""
    # |T| = 1 is a quadratic in f^2, solved in the form that keeps its precision for a far second pole
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = loop_gain ** 2 - 1
    frequency = math.sqrt(2 * c / (b + math.sqrt(b * b + 4 * a * c)))
    return frequency, 180 - math.degrees(math.atan(frequency / pole_1) + math.atan(frequency / pole_2))


def ramp_factor(tau, rise):
    """What a linear ramp of length rise leaves after one pole of time constant tau, against a step at its start."""
    return tau / rise * (math.exp(rise / tau) - 1)


def assert_loop(found, name, expected):
    # 0.2 % and 0.1 degree against a sweep of 40 points a decade
    frequency, margin = expected
    assert found[f"ugf{name}_hz"] == pytest.approx(frequency, rel=2e-3)
    assert found[f"pm{name}_deg"] == pytest.approx(margin, abs=0.1)


# loop_dm

DM_CASES = ["kit_standins", "loop_dm_blocks"]
DM_FIGURES = ["ugf_hz", "pm_deg", "ugf_settle_hz", "pm_settle_deg", "input_cm_error_mv",
              "input_cm_error_settle_mv"]


def loop_dm(gain=1e4, pole=50, ohms=1e5, scale=0.5, shift=0.01, settle_shift=-0.02, expect=DM_FIGURES,
            cases=DM_CASES):
    params = {"standin_gain": gain, "standin_pole_hz": pole, "standin_ohms": ohms,
              "standin_settle_scale": scale, "standin_shift": shift, "standin_settle_shift": settle_shift}
    return run("loop_dm", cases, expect, params)


def loop_dm_answer(gain, pole, ohms):
    # pseudo-resistor and shunt in series, across Cf in series with the wiring
    branch_ohms = PSEUDO_OHMS * (1 + FEEDBACK_FARADS / WIRING_FARADS)
    branch_farads = FEEDBACK_FARADS * WIRING_FARADS / (FEEDBACK_FARADS + WIRING_FARADS)
    loop_gain = gain * FEEDBACK_FARADS / (FEEDBACK_FARADS + WIRING_FARADS) * branch_ohms / (branch_ohms + ohms)
    parallel_ohms = ohms * branch_ohms / (ohms + branch_ohms)
    output_pole = 1 / (2 * math.pi * parallel_ohms * (LOAD_FARADS + branch_farads))
    return crossover(loop_gain, pole, output_pole)


@pytest.mark.parametrize("gain, pole, ohms, scale", [(1e4, 50, 1e5, 0.5), (3e4, 20, 3e5, 2.0)])
def test_loop_dm_known_answer(gain, pole, ohms, scale):
    found = loop_dm(gain, pole, ohms, scale)
    assert_loop(found, "", loop_dm_answer(gain, pole, ohms))
    assert_loop(found, "_settle", loop_dm_answer(gain * scale, pole, ohms))


def test_loop_dm_input_common_mode_each_way():
    # the output resistor takes a part in 3e5 of the shift
    found = loop_dm(shift=0.01, settle_shift=-0.02)
    assert found["input_cm_error_mv"] == pytest.approx(10, abs=1e-3)
    assert found["input_cm_error_settle_mv"] == pytest.approx(-20, abs=1e-3)

    found = loop_dm(shift=-0.003, settle_shift=0.007)
    assert found["input_cm_error_mv"] == pytest.approx(-3, abs=1e-3)
    assert found["input_cm_error_settle_mv"] == pytest.approx(7, abs=1e-3)


def test_loop_dm_dead_output_fails():
    with pytest.raises(BenchError):
        loop_dm(gain=0)


def test_loop_dm_loop_below_unity_fails():
    with pytest.raises(BenchError):
        loop_dm(gain=0.5)


def test_loop_dm_wrong_sign_prints_no_margin():
    with pytest.raises(BenchError, match="pm_deg"):
        loop_dm(gain=-1e4, expect=["pm_deg"])
    with pytest.raises(BenchError, match="pm_settle_deg"):
        loop_dm(gain=-1e4, expect=["pm_settle_deg"])


def test_loop_dm_missing_blocks_fail():
    with pytest.raises(BenchError):
        loop_dm(cases=["kit_standins"])


# loop_cm

CM_CASES = ["kit_standins", "loop_cm_blocks"]
CM_FIGURES = ["ugf_hz", "pm_deg", "cm_step_peak_pct", "cm_step_settle_us", "input_cm_error_mv"]
CM_DIVIDER = 9 / (9 + 1)
STEP_VOLTS = 0.01
STEP_RISE = 0.1e-6
SINGLE_POLE_HZ = 1e12


def loop_cm(cmfb_gain, ota_gain, cmfb_pole, ota_pole, shift=0.004, expect=CM_FIGURES, cases=CM_CASES):
    params = {"standin_cmfb_gain": cmfb_gain, "standin_ota_gain": ota_gain, "standin_cmfb_pole_hz": cmfb_pole,
              "standin_ota_pole_hz": ota_pole, "standin_shift": shift}
    return run("loop_cm", cases, expect, params)


def peak_pct(loop_gain, pole_1, pole_2):
    """Peak of the underdamped closed loop T / (1 + T) of two poles, in per cent of its value at the end."""
    natural = 2 * math.pi * math.sqrt(pole_1 * pole_2 * (1 + loop_gain))
    decay = math.pi * (pole_1 + pole_2)
    ringing = math.sqrt(natural ** 2 - decay ** 2)
    peak = 1 + math.exp(-math.pi * decay / ringing)

    # the end is 50 us after the middle of the step's ramp
    time = 60e-6 - 10.05e-6
    end = 1 - math.exp(-decay * time) * (math.cos(ringing * time) + decay / ringing * math.sin(ringing * time))
    return 100 * peak / end


@pytest.mark.parametrize("cmfb_gain, ota_gain, cmfb_pole, ota_pole", [
    (6, 5, 20e3, 20e3),
    (5, 6, 1e6, 20e3),
])
def test_loop_cm_two_poles(cmfb_gain, ota_gain, cmfb_pole, ota_pole):
    found = loop_cm(cmfb_gain, ota_gain, cmfb_pole, ota_pole, expect=CM_FIGURES[:3])
    loop_gain = cmfb_gain * ota_gain * CM_DIVIDER
    assert_loop(found, "", crossover(loop_gain, cmfb_pole, ota_pole))
    assert found["cm_step_peak_pct"] == pytest.approx(peak_pct(loop_gain, cmfb_pole, ota_pole), abs=0.1)


@pytest.mark.parametrize("cmfb_gain, ota_gain, closed_tau", [(30, 1, 1e-6), (25, 2, 2.5e-6)])
def test_loop_cm_single_pole_settling(cmfb_gain, ota_gain, closed_tau):
    loop_gain = cmfb_gain * ota_gain * CM_DIVIDER
    ota_pole = 1 / (2 * math.pi * closed_tau * (1 + loop_gain))
    found = loop_cm(cmfb_gain, ota_gain, SINGLE_POLE_HZ, ota_pole)
    assert_loop(found, "", crossover(loop_gain, ota_pole, SINGLE_POLE_HZ))
    assert found["cm_step_peak_pct"] == pytest.approx(100, abs=0.01)

    # what is left at the end of the ramp decays into the 0.5 mV band
    left = loop_gain / (1 + loop_gain) * STEP_VOLTS * ramp_factor(closed_tau, STEP_RISE) * math.exp(-STEP_RISE / closed_tau)
    assert found["cm_step_settle_us"] == pytest.approx(1e6 * closed_tau * math.log(left / 0.5e-3), abs=0.01)


def test_loop_cm_input_common_mode():
    assert loop_cm(30, 1, SINGLE_POLE_HZ, 5e3, shift=0.004)["input_cm_error_mv"] == pytest.approx(4, abs=1e-6)
    assert loop_cm(30, 1, SINGLE_POLE_HZ, 5e3, shift=-0.011)["input_cm_error_mv"] == pytest.approx(-11, abs=1e-6)


def test_loop_cm_dead_cmfb_fails():
    with pytest.raises(BenchError):
        loop_cm(0, 1, SINGLE_POLE_HZ, 5e3)


def test_loop_cm_wrong_sign_prints_no_margin():
    with pytest.raises(BenchError, match="pm_deg"):
        loop_cm(-30, 1, SINGLE_POLE_HZ, 5e3, expect=["pm_deg"])


def test_loop_cm_unsettled_step_prints_no_figure():
    # a closed-loop time constant of 100 us leaves 40 % of the step at the end of the window
    ota_pole = 1 / (2 * math.pi * 100e-6 * (1 + 30 * CM_DIVIDER))
    for name in ["cm_step_settle_us", "cm_step_peak_pct"]:
        with pytest.raises(BenchError, match=name):
            loop_cm(30, 1, SINGLE_POLE_HZ, ota_pole, expect=[name])

    # a loop gain of 9 takes only 9 mV of the 10 mV step
    with pytest.raises(BenchError, match="cm_step_settle_us"):
        loop_cm(10, 1, SINGLE_POLE_HZ, 1 / (2 * math.pi * 1e-6 * 10), expect=["cm_step_settle_us"])


def test_loop_cm_missing_blocks_fail():
    with pytest.raises(BenchError):
        loop_cm(30, 1, SINGLE_POLE_HZ, 5e3, cases=["kit_standins"])


# loop_boost

BOOST_CASES = ["kit_standins", "loop_boost_blocks"]
BOOST_DIVIDER = 9 / (9 + 1)
BOOSTER_POLE_HZ = 1e4

# cascode follower gain and pole of each loop, all four apart
BOOST_LOOPS = {"ncas_p": (1.0, 1e6), "ncas_n": (0.9, 2e6), "pcas_p": (0.8, 3e6), "pcas_n": (0.7, 4e6)}


def loop_boost(booster_p, booster_n, loops=BOOST_LOOPS, shift=-0.003, expect=None, cases=BOOST_CASES):
    params = {"standin_booster_p_gain": booster_p, "standin_booster_n_gain": booster_n,
              "standin_booster_pole_hz": BOOSTER_POLE_HZ, "standin_shift": shift}
    for loop, (gain, pole) in loops.items():
        params[f"standin_{loop}_gain"] = gain
        params[f"standin_{loop}_pole_hz"] = pole
    if expect is None:
        expect = [f"{kind}_{loop}_{unit}" for loop in LOOPS for kind, unit in [("ugf", "hz"), ("pm", "deg")]]
    return run("loop_boost", cases, expect, params)


@pytest.mark.parametrize("booster_p, booster_n", [(100, 30), (20, 300)])
def test_loop_boost_known_answers(booster_p, booster_n):
    found = loop_boost(booster_p, booster_n)
    for loop, (gain, pole) in BOOST_LOOPS.items():
        booster = booster_p if loop.startswith("ncas") else booster_n
        assert_loop(found, f"_{loop}", crossover(booster * gain * BOOST_DIVIDER, BOOSTER_POLE_HZ, pole))


def test_loop_boost_input_common_mode():
    assert loop_boost(100, 30, shift=-0.003, expect=["input_cm_error_mv"])["input_cm_error_mv"] == \
        pytest.approx(-3, abs=1e-6)
    assert loop_boost(100, 30, shift=0.008, expect=["input_cm_error_mv"])["input_cm_error_mv"] == \
        pytest.approx(8, abs=1e-6)


@pytest.mark.parametrize("dead", ["ncas_p", "pcas_n"])
def test_loop_boost_dead_loop_fails(dead):
    loops = {**BOOST_LOOPS, dead: (0.0, 1e6)}
    with pytest.raises(BenchError):
        loop_boost(100, 30, loops, expect=[f"pm_{dead}_deg"])


def test_loop_boost_wrong_sign_prints_no_margin():
    loops = {**BOOST_LOOPS, "ncas_n": (-0.9, 2e6)}
    with pytest.raises(BenchError, match="pm_ncas_n_deg"):
        loop_boost(100, 30, loops, expect=["pm_ncas_n_deg"])
    found = loop_boost(100, 30, loops, expect=["pm_ncas_p_deg", "pm_pcas_p_deg"])
    assert found["pm_ncas_p_deg"] == pytest.approx(crossover(90, BOOSTER_POLE_HZ, 1e6)[1], abs=0.1)


def test_loop_boost_missing_blocks_fail():
    with pytest.raises(BenchError):
        loop_boost(100, 30, cases=["kit_standins"])


# startup

STARTUP_CASES = ["kit_standins", "startup_channel"]
VCM = 0.9
RAMP = 0.1e-3
RELEASE = 20.09e-3
RELEASE_RISE = 1e-6
END = 60e-3


def startup_params(cm_ms=2.0, dm=0.3, dm_ms=2.0, offset=0.01, dm_final=0.0, shift=0.004):
    return {"standin_cm_ms": cm_ms, "standin_cm_offset": offset, "standin_dm": dm, "standin_dm_ms": dm_ms,
            "standin_dm_final": dm_final, "standin_shift": shift}


def startup_settle_ms(cm_ms, dm, dm_ms, dm_final):
    # common mode against its own value at the end, which is still moving by exp(-END / tau)
    tau = cm_ms * 1e-3
    left = VCM * ramp_factor(tau, RAMP)
    common = -tau * math.log(5e-3 / left + math.exp(-END / tau))

    # difference against zero, from the start of the release edge, with dm_final of the same sign as dm
    tau = dm_ms * 1e-3
    left = abs(dm) * ramp_factor(tau, RELEASE_RISE)
    difference = RELEASE + tau * math.log(left / (5e-3 - abs(dm_final)))
    return 1e3 * max(common, difference)


@pytest.mark.parametrize("cm_ms, dm, dm_ms, dm_final", [
    (2.0, 0.3, 2.0, 0.0),  # difference last
    (6.0, 0.3, 2.0, 0.0),  # common mode last
    (1.0, -0.2, 3.0, -0.002),  # difference last, settling towards -2 mV
])
def test_startup_settle_time(cm_ms, dm, dm_ms, dm_final):
    found = run("startup", STARTUP_CASES, ["settle_ms"], startup_params(cm_ms, dm, dm_ms, dm_final=dm_final))
    assert found["settle_ms"] == pytest.approx(startup_settle_ms(cm_ms, dm, dm_ms, dm_final), abs=0.02)


def test_startup_both_orders_differ():
    difference_last = startup_settle_ms(2.0, 0.3, 2.0, 0.0)
    common_last = startup_settle_ms(6.0, 0.3, 2.0, 0.0)
    assert common_last - difference_last > 2


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_startup_common_mode_offset_within_reach(offset):
    found = run("startup", STARTUP_CASES, ["settle_ms"], startup_params(offset=offset))
    assert found["settle_ms"] == pytest.approx(startup_settle_ms(2.0, 0.3, 2.0, 0.0), abs=0.02)


@pytest.mark.parametrize("params", [
    startup_params(offset=0.03),
    startup_params(offset=-0.03),
    startup_params(dm_final=0.01),  # the difference never comes within 5 mV of zero
    startup_params(cm_ms=30.0),  # the common mode is still 0.11 V below vcm at the end
])
def test_startup_failed_start_prints_no_figure(params):
    with pytest.raises(BenchError):
        run("startup", STARTUP_CASES, ["settle_ms"], params)


@pytest.mark.parametrize("shift", [0.004, -0.009])
def test_startup_input_common_mode(shift):
    values = printed("startup", STARTUP_CASES, startup_params(shift=shift), "input_cm_error_mv")
    assert values and values == pytest.approx([1e3 * shift] * len(values), abs=1e-6)


def test_startup_missing_channel_fails():
    with pytest.raises(BenchError):
        run("startup", ["kit_standins"], ["settle_ms"], startup_params())


# overload

OVERLOAD_CASES = ["kit_standins", "overload_channel"]
OVERLOAD_FIGURES = ["recovery_step_ms", "recovery_pulse_ms", "recovery_ms"]
STEP_END = 1.01
PULSE_START = 30.0
PULSE_END = 31.01
# settle_n crosses halfway 0.5 us into each falling edge, and the recovery conductance follows it linearly
SETTLE_ON = (1.0105, 30.0105)
SETTLE_OFF = 21.0105
EDGE_MS = 0.01


def overload_params(cm_ms=2.0, dm_ms=1.5, cm_gain=1.0, dm_gain=1.0, cm_to_dm=0.0, shift=-0.006):
    return {"standin_cm_ms": cm_ms, "standin_dm_ms": dm_ms, "standin_cm_gain": cm_gain, "standin_dm_gain": dm_gain,
            "standin_cm_to_dm": cm_to_dm, "standin_shift": shift}


def overload_answer(cm_ms, dm_ms, cm_gain, dm_gain, cm_to_dm):
    # the common-mode step of -0.3 V passes whole, then decays while settle_n is low
    common = cm_gain * 0.3
    converted = dm_gain * cm_to_dm * 0.3
    step = [cm_ms * math.log(common / 5e-3) if common > 5e-3 else 0.0,
            dm_ms * math.log(converted / 5e-3) if converted > 5e-3 else 0.0]
    recovery_step = SETTLE_ON[0] - STEP_END + max(step)

    # the 1 V pulse, on what the step left, decays from its rise and takes its fall as a ramp
    held = -cm_to_dm * 0.3 * math.exp(-(SETTLE_OFF - SETTLE_ON[0]) / dm_ms)
    at_fall = (held + 1) * math.exp(-(PULSE_END - EDGE_MS - SETTLE_ON[1]) / dm_ms)
    after_fall = at_fall * math.exp(-EDGE_MS / dm_ms) - dm_ms / EDGE_MS * (1 - math.exp(-EDGE_MS / dm_ms))
    recovery_pulse = dm_ms * math.log(dm_gain * abs(after_fall) / 5e-3)
    return recovery_step, recovery_pulse


@pytest.mark.parametrize("cm_ms, dm_ms, cm_gain, dm_gain, cm_to_dm", [
    (2.0, 1.5, 1.0, 1.0, 0.0),  # step last
    (1.0, 3.0, 0.5, 2.0, 0.0),  # pulse last
    (1.0, 2.0, 1.0, 1.0, 0.5),  # step, its converted difference last
    (3.0, 1.0, 1.0, 1.0, 0.5),  # step, its common mode last
])
def test_overload_recovery(cm_ms, dm_ms, cm_gain, dm_gain, cm_to_dm):
    found = run("overload", OVERLOAD_CASES, OVERLOAD_FIGURES, overload_params(cm_ms, dm_ms, cm_gain, dm_gain, cm_to_dm))
    step, pulse = overload_answer(cm_ms, dm_ms, cm_gain, dm_gain, cm_to_dm)
    assert found["recovery_step_ms"] == pytest.approx(step, abs=0.01)
    assert found["recovery_pulse_ms"] == pytest.approx(pulse, abs=0.01)
    assert found["recovery_ms"] == pytest.approx(max(step, pulse), abs=0.01)


def test_overload_orders_differ():
    step_last = overload_answer(2.0, 1.5, 1.0, 1.0, 0.0)
    pulse_last = overload_answer(1.0, 3.0, 0.5, 2.0, 0.0)
    assert step_last[0] - step_last[1] > 1 and pulse_last[1] - pulse_last[0] > 1

    common_last = overload_answer(3.0, 1.0, 1.0, 1.0, 0.5)
    assert common_last[0] - (SETTLE_ON[0] - STEP_END + math.log(0.15 / 5e-3)) > 1


@pytest.mark.parametrize("params", [
    overload_params(cm_ms=8.0),  # 25 mV of the step is still held when settle_n rises
    overload_params(dm_ms=10.0),  # 13 mV of the pulse is still held when settle_n rises
])
def test_overload_unrecovered_prints_no_figure(params):
    with pytest.raises(BenchError):
        run("overload", OVERLOAD_CASES, OVERLOAD_FIGURES, params)


@pytest.mark.parametrize("shift", [-0.006, 0.013])
def test_overload_input_common_mode(shift):
    # once at the operating point and once at the end
    values = printed("overload", OVERLOAD_CASES, overload_params(shift=shift), "input_cm_error_mv")
    assert values == pytest.approx([1e3 * shift] * 2, abs=1e-6)


def test_overload_missing_channel_fails():
    with pytest.raises(BenchError):
        run("overload", ["kit_standins"], OVERLOAD_FIGURES, overload_params())
