"""The channel model's equations and the model bench's readers, on inputs with known answers."""

import math
import sys

import numpy as np
import pytest

from standin import ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import channel  # noqa: E402
import records  # noqa: E402

GRID = np.logspace(-3, 8, 221)


def blocks(a0=1e5, pole_hz=10.0, cin=60e-12, cf=0.6e-12, cp=3e-12, g_pr=0.0, rs=0.0):
    return channel.Blocks(cin=cin, cf=cf, cp=cp, g_pr=g_pr, frequency=GRID,
                          ota_gain=a0 / (1 + 1j * GRID / pole_hz), rs=rs)


# closed-loop gain

@pytest.mark.parametrize("a0", [1e3, 1e5])
def test_gain_matches_the_textbook_form(a0):
    # flat OTA, no electrode resistance, no pseudo-resistor: (Cin/Cf) / (1 + 1/(beta A))
    model = blocks(a0=a0, pole_hz=1e12)
    beta = 0.6 / (60 + 0.6 + 3)
    expected = 100 / (1 + 1 / (beta * a0))
    assert abs(channel.closed_loop_gain(10.0, model)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("cin, expected_db", [(60e-12, 40.0), (120e-12, 46.0206), (30e-12, 33.9794)])
def test_gain_follows_the_capacitor_ratio(cin, expected_db):
    model = blocks(a0=1e12, pole_hz=1e12, cin=cin, cp=0.0)
    assert channel.gain_db(10.0, model) == pytest.approx(expected_db, abs=1e-4)


def test_gain_is_positive_at_midband():
    # the outputs are taken so that the midband gain is +Cin/Cf, not -Cin/Cf
    gain = channel.closed_loop_gain(10.0, blocks(a0=1e9, pole_hz=1e12, g_pr=0.0))
    assert gain.real == pytest.approx(100, rel=1e-6) and abs(gain.imag) < 1e-3


def test_closed_form_matches_the_two_sided_solve():
    model = blocks(g_pr=1e-12, rs=100e3)
    for f in (0.1, 10.0, 1e4):
        p, n = channel.two_sided_response(f, model, 0.5, -0.5)
        assert p - n == pytest.approx(channel.closed_loop_gain(f, model), rel=1e-9)


def test_ota_interpolation_holds_its_ends():
    model = blocks()
    assert model.ota(1e-6) == pytest.approx(model.ota_gain[0], rel=1e-12)
    assert model.ota(1e9) == pytest.approx(model.ota_gain[-1], rel=1e-12)
    assert abs(model.ota(10.0)) == pytest.approx(1e5 / math.sqrt(2), rel=1e-3)


# band edges

def three_db(pole, reference=10.0, side="low"):
    """Where a one-pole response falls 3 dB below its value at the reference, as the band bench
    reads it: |G|^2 falls by 10^-0.3, not by exactly a half."""
    ratio = (pole / reference) ** 2 if side == "low" else (reference / pole) ** 2
    excess = math.sqrt((1 + ratio) * 10 ** 0.3 - 1)
    return pole / excess if side == "low" else pole * excess


@pytest.mark.parametrize("g_pr", [1e-12, 4e-12])
def test_high_pass_is_conductance_over_cf(g_pr):
    model = blocks(a0=1e9, pole_hz=1e12, g_pr=g_pr)
    pole = g_pr / (2 * math.pi * 0.6e-12)
    assert channel.high_pass_hz(model) == pytest.approx(pole, rel=1e-12)
    assert channel.corner(model, "low") == pytest.approx(three_db(pole), rel=1e-5)


@pytest.mark.parametrize("a0, pole_hz", [(1e5, 10.0), (1e5, 40.0)])
def test_low_pass_is_beta_times_unity_gain(a0, pole_hz):
    # one-pole OTA: the closed loop's pole sits at pole (1 + beta A0)
    model = blocks(a0=a0, pole_hz=pole_hz, cp=0.0)
    beta = 0.6 / 60.6
    expected = three_db(pole_hz * (1 + beta * a0), side="high")
    assert channel.corner(model, "high") == pytest.approx(expected, rel=1e-4)


def test_corner_without_a_crossing_fails():
    model = blocks(a0=1e9, pole_hz=1e12, g_pr=0.0)
    with pytest.raises(ValueError, match="no -3 dB crossing"):
        channel.corner(model, "low")
    with pytest.raises(ValueError):
        channel.corner(model, "middle")


# noise

def test_ota_noise_is_referred_through_the_capacitors():
    model = blocks(a0=1e12, pole_hz=1e12)
    f = np.linspace(0.5, 250, 500)
    density = np.full_like(f, (100e-9) ** 2)
    total = channel.rms(f, channel.input_noise_density(f, model, density, 0 * f))
    assert total == pytest.approx(100e-9 * (60 + 0.6 + 3) / 60 * math.sqrt(249.5), rel=1e-6)


@pytest.mark.parametrize("g_pr", [1e-12, 3e-12])
def test_junction_noise_is_4ktg_through_cin(g_pr):
    model = blocks(a0=1e12, pole_hz=1e12, g_pr=g_pr)
    f = np.linspace(0.5, 250, 200001)
    current = channel.junction_current_density(model, 27.0)
    assert current == pytest.approx(4 * 1.380649e-23 * 300.15 * g_pr, rel=1e-12)
    total = channel.rms(f, channel.input_noise_density(f, model, 0 * f, current))
    # two sides, each integral of 1 / (w Cin)^2 from 0.5 to 250 Hz
    expected = math.sqrt(2 * current / (2 * math.pi * 60e-12) ** 2 * (1 / 0.5 - 1 / 250))
    assert total == pytest.approx(expected, rel=1e-3)


# common-mode rejection

def imbalance_cmrr(delta_ohms, f=50.0):
    """Common to differential gain from unequal electrode resistances, for a large loop gain."""
    model = blocks(a0=1e7, pole_hz=1e12, g_pr=1e-12, rs=100e3)
    w = 2 * math.pi * f
    yin = [1 / (r + 1 / (1j * w * 60e-12)) for r in (100e3 + delta_ohms, 100e3)]
    yf = 1e-12 + 1j * w * 0.6e-12
    x = sum(yin) / (sum(yin) + 2j * w * 3e-12 + 2 * yf)
    common = (yin[0] - yin[1]) * (1 - x) / yf
    return 20 * math.log10(abs(channel.closed_loop_gain(f, model) / common)), model


@pytest.mark.parametrize("delta_ohms", [1e3, 10e3, -10e3])
def test_cmrr_from_electrode_imbalance(delta_ohms):
    expected, model = imbalance_cmrr(delta_ohms)
    sides = {"p": {"rs": 100e3 + delta_ohms}}
    assert channel.cmrr_db(50.0, model, sides) == pytest.approx(expected, abs=0.01)


def test_cmrr_falls_6db_when_the_imbalance_doubles():
    model = blocks(a0=1e7, pole_hz=1e12, g_pr=1e-12, rs=100e3)
    one = channel.cmrr_db(50.0, model, {"p": {"rs": 101e3}})
    two = channel.cmrr_db(50.0, model, {"p": {"rs": 102e3}})
    assert one - two == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("cm_to_dm", [1e-3, -1e-3])
def test_cmrr_of_the_ota_alone(cm_to_dm):
    # balanced channel with Rs = 0 and G_pr = 0: the divider Cin / (Cin + Cf + Cp) and the
    # loop's 1 + beta A appear in both gains, which leaves A over the OTA's own common-mode to
    # differential gain
    model = blocks(a0=1e5, pole_hz=1e12)
    expected = 20 * math.log10(1e5 / abs(cm_to_dm))
    assert channel.cmrr_db(50.0, model, cm_to_dm=cm_to_dm) == pytest.approx(expected, abs=1e-3)


def test_balanced_channel_has_no_cmrr():
    with pytest.raises(ValueError, match="unbounded"):
        channel.cmrr_db(50.0, blocks(g_pr=1e-12))


# electrode drift

@pytest.mark.parametrize("g_pr, rate", [(1e-12, 1e-6), (4e-12, -3e-6)])
def test_drift_with_a_linear_pseudo_resistor(g_pr, rate):
    # Cf du/dt = Cin r - G u, so u = (Cin r / G) (1 - exp(-G t / Cf))
    model = blocks(g_pr=g_pr)
    across = np.linspace(-0.4, 0.4, 161)
    t, u = channel.drift(model, across, g_pr * across, rate)
    expected = 60e-12 * rate / g_pr * (1 - np.exp(-g_pr * t / 0.6e-12))
    assert np.allclose(u, expected, rtol=1e-3, atol=1e-6)


def test_drift_beyond_the_sweep_fails():
    model = blocks(g_pr=1e-15)
    across = np.linspace(-0.4, 0.4, 161)
    with pytest.raises(ValueError, match="outside its sweep"):
        channel.drift(model, across, 1e-15 * across, 1e-5)


# model bench readers

CASES = ROOT / "tests" / "cases"
TOP = CASES / "model_top"


def test_figures_reads_every_value():
    log = (CASES / "model_log.txt").read_text()
    assert bench.figures(log) == {"cin_pf": [58.8], "gain_db": [-3.5, 2.0]}


def test_figures_refuses_a_garbled_value():
    with pytest.raises(bench.BenchFailure, match="unparsed"):
        bench.figures((CASES / "model_log_garbled.txt").read_text())


@pytest.mark.parametrize("case, message", [
    ("wrdata_short_row", "expected 3"),
    ("wrdata_nan", "expected 3"),
    ("wrdata_one_row", "holds 1 rows"),
    ("wrdata_word", "4 five 6"),
])
def test_columns_refuses_bad_files(case, message):
    with pytest.raises(bench.BenchFailure, match=message):
        bench.columns(CASES / f"{case}.txt", 3)


def test_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchFailure, match="was not written"):
        bench.columns(tmp_path / "absent.txt", 2)


def test_complex_columns_pairs_real_and_imaginary():
    frequency, (first, second) = bench.complex_columns(CASES / "wrdata_complex.txt", 2)
    assert list(frequency) == [1, 10]
    assert list(first) == [2 - 3j, 7 + 8j] and list(second) == [5 + 6j, -9 + 1j]
    with pytest.raises(bench.BenchFailure, match="frequencies differ"):
        bench.complex_columns(CASES / "wrdata_complex_unequal.txt", 2)


def test_top_capacitors_by_role():
    text = bench.top_capacitors(TOP / "top.spice", {"leaf"})
    assert ".subckt parts_array top bottom" in text and ".subckt leaf" not in text
    cin = text.split(".subckt top_cin plate ground\n")[1].split(".ends")[0]
    cf = text.split(".subckt top_cf plate ground\n")[1].split(".ends")[0]
    wire = text.split(".subckt top_wire plate ground\n")[1].split(".ends")[0]
    assert cin.strip() == "XCINP plate ground parts_array"
    assert cf.strip() == "XCFP plate ground sky130_fd_pr__cap_mim_m3_1 w=17 l=17"
    assert wire.strip() == "CWIP plate ground 20f"


def test_top_capacitors_of_the_product():
    text = bench.top_capacitors(ROOT / "ip" / "channel.spice",
                                {"ota", "booster_p", "booster_n", "cmfb", "bias", "pseudo_res"})
    assert "XCINP plate ground cin_array" in text
    assert "XCFP plate ground sky130_fd_pr__cap_mim_m3_1" in text
    assert ".subckt cin_array top bottom" in text


def test_top_without_feedback_capacitor_fails():
    with pytest.raises(bench.BenchFailure, match="no input or feedback"):
        bench.top_capacitors(TOP / "top_without_feedback.spice", {"leaf"})


def test_assemble_drops_the_leaves_and_inlines_the_rest():
    netlist = TOP / "cells.spice"
    text = bench.assemble(TOP / "deck.sp", "header.spice", netlist)
    lines = text.splitlines()
    assert lines[:3] == ["* a deck", ".include header.spice", f".include {netlist}"]
    assert "R1 a b 1" not in text and "C1 top bottom 1p" in text and "XCINP in_p inp parts_array" in text
    assert ".include run_folder_file.spice" in lines


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchFailure, match="not set"):
        bench.environment()


def test_drift_stops_where_the_output_leaves_its_swing():
    # with no conductance u grows as Cin r t / Cf and reaches the limit at limit Cf / (Cin r)
    model = blocks(g_pr=0.0)
    across = np.linspace(-0.4, 0.4, 161)
    t, u = channel.drift(model, across, 0 * across, 1e-6, limit=0.15)
    assert t[-1] == pytest.approx(0.15 * 0.6e-12 / (60e-12 * 1e-6), rel=1e-4)
    assert abs(u[-1]) == pytest.approx(0.15, rel=1e-6)


# long records

def asymmetric_record(mirrored):
    """A pseudo-resistor that conducts 1 nS one way and nothing the other."""
    across = np.linspace(-0.4, 0.4, 161)
    current = np.where(across < 0, 1e-9 * across, 0.0)
    if mirrored:
        current = -current[::-1]
    return {"pr_across": across.tolist(), "pr_current": current.tolist()}


@pytest.mark.parametrize("mirrored", [False, True])
def test_drift_rows_take_the_worse_side_in_either_order(mirrored):
    model = blocks(g_pr=1e-12)
    rows = records.drift_rows("tt", asymmetric_record(mirrored), model)
    found = {(row[2], row[3]): row for row in rows}
    # 100 mV/h: the side that does not conduct reaches 0.15 V, at 0.15 Cf / (Cin r)
    rate = 0.1 / 2 / 3600
    assert found[("100 mV/h", "within_swing")][4] == "no"
    assert f"{0.15 * 0.6e-12 / (60e-12 * rate) / 60:.3g} min" in found[("100 mV/h", "within_swing")][5]
    assert float(found[("100 mV/h", "output_end_mv")][4]) == pytest.approx(150, rel=1e-3)
    # 1 mV/h: u = Cin r t / Cf = 50 mV at the hour on the side that does not conduct
    assert found[("1 mV/h", "within_swing")][4] == "yes"
    assert float(found[("1 mV/h", "output_end_mv")][4]) == pytest.approx(50, rel=1e-2)


def test_spread_deck_names_every_capacitor(tmp_path):
    names = records.spread_deck(tmp_path, 3)
    text = (tmp_path / "spread.sp").read_text()
    assert len(names) == 12 and len(set(names)) == 12
    assert "Xcfn_2 cfn_2 0 top_cf" in text and "Xcinp_0 cinp_0 0 top_cin" in text
    assert text.count("print ") == 12


def test_records_need_the_model_runs(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff sim"):
        records.load("tt", runs=tmp_path)


def test_fit_puts_the_pseudo_resistor_across_cf():
    frequency = np.array([1.0, 10.0])
    model = bench.fit({"cin_pf": 60.0, "cf_pf": 0.6, "wire_pf": 0.02}, {"g_pr_ps": 2.0, "c_ab_ff": 0.5, "c_a_ff": 3.0},
                      2.8, frequency, np.array([1e5, 1e4]))
    assert model.cin == pytest.approx(60e-12) and model.cf == pytest.approx(0.6005e-12)
    # 2.8 pF of OTA, 20 fF of wiring and the 2.5 fF of the pseudo-resistor to AC ground
    assert model.cp == pytest.approx(2.8225e-12) and model.g_pr == pytest.approx(2e-12)
