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


@pytest.mark.parametrize("share", [0.1, 1.0, 3.0])
def test_element_noise_is_counted_once(share):
    # .noise holding a share of 4kT G: the larger of the two counts, never their sum
    model = blocks(g_pr=1e-12)
    thermal = channel.junction_current_density(model, 70.0)
    simulated = np.full(5, share * thermal)
    assert channel.element_current_density(model, 70.0, simulated) == pytest.approx(max(share, 1.0) * thermal)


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


# feedback element

def tanh_element(conductance=1e-12, two_ut=0.05, reach=0.4, points=1601):
    across = np.linspace(-reach, reach, points)
    return channel.Element(conductance, across, conductance * two_ut * np.tanh(across / two_ut))


def polynomial_element(conductance, c2=0.0, c3=0.0, reach=0.4, points=3201):
    across = np.linspace(-reach, reach, points)
    return channel.Element(conductance, across, conductance * across + c2 * across ** 2 + c3 * across ** 3)


def test_element_refuses_a_garbled_sweep():
    with pytest.raises(ValueError, match="rise"):
        channel.Element(1e-12, [0.0, -0.1, 0.1], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="as many"):
        channel.Element(1e-12, [-0.1, 0.0, 0.1], [0.0, 0.0])


def test_element_outside_its_sweep_fails():
    with pytest.raises(ValueError, match="leaves its sweep"):
        tanh_element(reach=0.25)(np.array([0.1, 0.3]))


@pytest.mark.parametrize("c3", [2e-12, -2e-12])
def test_h3_ratio_of_a_cubic_counts_the_interferer(c3):
    # c3 (A sin + B sin 5)^3 at 3 times the tone: c3 (A^3 + 3 A^2 B) / 4, and A^3 = 3 A^2 B here,
    # so a missing interferer reads half
    element = polynomial_element(1e-12, c3=c3)
    limit = 3 * 2 * math.pi * 10 * 0.6e-12 * 0.01 * 0.15
    expected = abs(c3) * (0.15 ** 3 + 3 * 0.15 ** 2 * 0.05) / 4 / limit
    assert channel.element_h3_ratio(element, 0.6e-12) == pytest.approx(expected, rel=1e-4)


def test_h3_ratio_of_a_tanh():
    # the 30 Hz component of the tanh current over one 0.1 s period, by quadrature
    from scipy.integrate import quad

    g, two_ut = 1.5e-12, 0.057
    current = lambda theta: g * two_ut * np.tanh((0.15 * np.sin(theta) + 0.05 * np.sin(5 * theta)) / two_ut)
    in_phase = quad(lambda theta: current(theta) * np.sin(3 * theta), 0, 2 * np.pi, limit=200)[0] / np.pi
    quadrature = quad(lambda theta: current(theta) * np.cos(3 * theta), 0, 2 * np.pi, limit=200)[0] / np.pi
    limit = 3 * 2 * math.pi * 10 * 0.518e-12 * 0.01 * 0.15
    element = tanh_element(g, two_ut, points=8001)
    assert channel.element_h3_ratio(element, 0.518e-12) == pytest.approx(math.hypot(in_phase, quadrature) / limit,
                                                                          rel=1e-3)
    # an odd element does not rectify
    assert channel.element_rectified_ratio(element) < 1e-6


@pytest.mark.parametrize("c2", [1e-13, -1e-13])
def test_rectified_ratio_of_an_even_term(c2):
    # the average of c2 v^2 is c2 (A^2 + B^2) / 2, against 10 mV G; an even term has no third harmonic
    element = polynomial_element(1e-12, c2=c2)
    assert channel.element_spectrum(element)[0] == pytest.approx(c2 * (0.15 ** 2 + 0.05 ** 2) / 2, rel=1e-4)
    assert channel.element_rectified_ratio(element) == pytest.approx(
        abs(c2) * (0.15 ** 2 + 0.05 ** 2) / 2 / (0.01 * 1e-12), rel=1e-4)
    assert channel.element_h3_ratio(element, 0.6e-12) < 1e-6


@pytest.mark.parametrize("bands", [("monitoring", "diagnostic"), ("diagnostic", "monitoring")])
def test_high_pass_in_each_band(bands):
    conductances = {"monitoring": 1.2e-12, "diagnostic": 60e-15}
    model = blocks(a0=1e9, pole_hz=1e12)
    found = {}
    for band in bands:
        found[band] = channel.in_band(model, tanh_element(conductances[band]))
    for band, band_blocks in found.items():
        pole = conductances[band] / (2 * math.pi * 0.6e-12)
        assert channel.high_pass_hz(band_blocks) == pytest.approx(pole, rel=1e-12)
        assert channel.corner(band_blocks, "low") == pytest.approx(three_db(pole), rel=1e-5)
    assert model.g_pr == 0.0


# harmonic balance

def test_harmonic_balance_of_a_linear_element_is_the_closed_loop():
    model = blocks(a0=1e5, pole_hz=10.0, rs=100e3)
    element = polynomial_element(1.5e-12)
    output, common_mode = channel.harmonic_balance(10.0, 3e-3, model, element)
    assert output[1] / 3e-3 == pytest.approx(channel.closed_loop_gain(10.0, channel.in_band(model, element)), rel=1e-9)
    assert np.max(np.abs(output[2:])) < 1e-12 * abs(output[1])
    assert common_mode == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("c3", [2e-12, -2e-12])
def test_harmonic_balance_of_a_small_cubic(c3):
    # the element sees u = D / 2 with a large loop gain; c3 u^3 puts c3 U^3 / 4 at the third
    # harmonic, which drives the output through the feedback admittance of one half, (G + j 3w Cf) / 2
    g = 1e-12
    model = blocks(a0=1e9, pole_hz=1e12)
    output, _ = channel.harmonic_balance(10.0, 3e-3, model, polynomial_element(g, c3=c3))
    u = output[1] / 2
    third = -(c3 * u ** 3 / 4) / ((g + 3j * 2 * math.pi * 10 * 0.6e-12) / 2)
    assert output[3] == pytest.approx(third, rel=1e-3)
    expected_db = 20 * math.log10(abs(third) / abs(output[1]))
    assert channel.thd_db(10.0, 3e-3, model, polynomial_element(g, c3=c3)) == pytest.approx(expected_db, abs=0.01)


@pytest.mark.parametrize("c2", [2e-13, -2e-13])
def test_harmonic_balance_of_an_even_term_moves_the_common_mode(c2):
    # the two sides' even currents are common mode: no even harmonic in the difference, and the
    # inputs settle where 2 G x + 2 c2 (x^2 + <u^2>) averages to zero, x near -c2 |U|^2 / (2 G)
    g = 1e-12
    model = blocks(a0=1e9, pole_hz=1e12)
    output, common_mode = channel.harmonic_balance(10.0, 3e-3, model, polynomial_element(g, c2=c2))
    u = abs(output[1]) / 2
    assert common_mode == pytest.approx(-c2 * u ** 2 / (2 * g), rel=2e-3)
    assert np.max(np.abs(output[2::2])) < 1e-9 * abs(output[1])


def test_thd_counts_harmonics_two_to_five():
    output = np.array([0, 1.0, 1e-3, 2e-3, 3e-3, 4e-3, 1.0, 1.0])
    assert channel.distortion_db(output) == pytest.approx(20 * math.log10(math.sqrt(30) * 1e-3), abs=1e-9)


def test_harmonic_balance_beyond_the_sweep_fails():
    model = blocks(a0=1e9, pole_hz=1e12)
    with pytest.raises(ValueError):
        channel.harmonic_balance(10.0, 6e-3, model, tanh_element(reach=0.25))


def test_harmonic_balance_without_a_dc_balance_fails():
    # an element that only ever conducts one way leaves the inputs no DC balance
    across = np.linspace(-0.4, 0.4, 801)
    element = channel.Element(1e-12, across, 1e-12 * (across + 0.5))
    with pytest.raises(ValueError, match="no DC balance"):
        channel.harmonic_balance(10.0, 3e-3, blocks(a0=1e9, pole_hz=1e12), element)


# model bench readers

CASES = ROOT / "tests" / "cases"
TOP = CASES / "model_top"


def test_figures_reads_every_value():
    log = (CASES / "model_log.txt").read_text()
    assert bench.figures(log) == {"cin_pf": [58.8], "gain_db": [-3.5, 2.0]}


def test_gmin_stepping_alone_is_no_failure():
    assert bench.failures((CASES / "model_log_stepping.txt").read_text()) == []
    found = bench.failures((CASES / "model_log_source_stepping.txt").read_text())
    assert found == ["Warning: source stepping failed", "Note: Transient op started",
                     "Note: Transient op finished successfully"]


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


def test_element_sweep_joins_its_halves():
    across, current = bench.element_sweep(CASES / "model_sweep", "monitoring")
    assert len(across) == 61 and across[0] == pytest.approx(-0.3) and across[-1] == pytest.approx(0.3)
    assert np.all(np.diff(across) > 0)
    assert current == pytest.approx(50e-15 * np.tanh(across / 0.05), rel=1e-9, abs=1e-30)


def test_element_sweep_short_of_its_reach_fails():
    with pytest.raises(bench.BenchFailure, match="diagnostic_negative.*-0.25 V"):
        bench.element_sweep(CASES / "model_sweep", "diagnostic")


def test_element_sweep_out_of_order_fails(tmp_path):
    for half in ("positive", "negative"):
        rows = (CASES / "model_sweep" / f"pseudo_res_iv_monitoring_{half}.txt").read_text().splitlines()
        if half == "positive":
            rows[3], rows[4] = rows[4], rows[3]
        (tmp_path / f"pseudo_res_iv_monitoring_{half}.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchFailure, match="monitoring_positive"):
        bench.element_sweep(tmp_path, "monitoring")


def test_element_sweep_missing_half_fails(tmp_path):
    source = CASES / "model_sweep" / "pseudo_res_iv_monitoring_positive.txt"
    (tmp_path / source.name).write_text(source.read_text())
    with pytest.raises(bench.BenchFailure, match="was not written"):
        bench.element_sweep(tmp_path, "monitoring")


@pytest.mark.parametrize("name, band, expected", [
    ("f_hp_hz", "monitoring", "f_hp_monitoring_hz"),
    ("f_hp_hz", "diagnostic", "f_hp_diagnostic_hz"),
    ("element_h3_ratio", "diagnostic", "element_h3_diagnostic_ratio"),
    ("noise_junction_uvrms", "monitoring", "noise_junction_uvrms"),
    ("noise_junction_uvrms", "diagnostic", "noise_junction_diagnostic_uvrms"),
    ("pr_noise_ratio", "diagnostic", "pr_noise_diagnostic_ratio"),
])
def test_banded_names(name, band, expected):
    assert bench.banded(name, band, bench.PLAIN_NAMES) == expected


@pytest.mark.parametrize("bands", [("monitoring", "diagnostic"), ("diagnostic", "monitoring")])
def test_band_model_keeps_each_band_apart(bands):
    # each band's element as a tanh of its own conductance, with .noise holding exactly 4kT G
    conductances = {"monitoring": 1.2e-12, "diagnostic": 60e-15}
    f = np.linspace(0.5, 250, 500)
    found = {}
    for band in bands:
        model = channel.in_band(blocks(a0=1e9, pole_hz=1e12), tanh_element(conductances[band]))
        thermal = np.full_like(f, channel.junction_current_density(model, 27.0))
        found[band] = bench.band_model(model, tanh_element(conductances[band]), 27.0, f, 0 * f, thermal)
    for band, figures in found.items():
        assert figures["g_pr_ps"] == pytest.approx(1e12 * conductances[band])
        assert figures["f_hp_hz"] == pytest.approx(three_db(conductances[band] / (2 * math.pi * 0.6e-12)), rel=1e-5)
        assert figures["pr_noise_ratio"] == pytest.approx(1.0)
        assert figures["noise_junction_uvrms"] == pytest.approx(figures["noise_uvrms"], rel=1e-12)
        assert figures["element_rectified_ratio"] < 1e-6
    assert found["monitoring"]["element_h3_ratio"] > 10 * found["diagnostic"]["element_h3_ratio"]


def test_with_parameters_sets_one_line_each():
    text = ".param a=1 b=2\n.param ab=3\nR1 x 0 {b}\n"
    assert bench.with_parameters(text, {"b": 5, "ab": "7m"}) == ".param a=1 b=5\n.param ab=7m\nR1 x 0 {b}\n"
    with pytest.raises(bench.BenchFailure, match="c 0 times"):
        bench.with_parameters(text, {"c": 1})
    with pytest.raises(bench.BenchFailure, match="a 2 times"):
        bench.with_parameters(text + ".param a=4\n", {"a": 1})


def test_thd_bench_takes_the_band_and_start():
    text = bench.with_parameters((ROOT / "benches" / "thd.sp").read_text(), {"monitoring": 0, "start_offset": "1e-3"})
    assert "\n.param monitoring=0\n" in text and "\n.param start_offset=1e-3\n" in text


def test_simulate_takes_a_figure_printed_twice(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "twice_deck.sp"
    deck.write_text("* twice\nV1 a 0 1\nR1 a 0 1\n.control\nop\nlet x = 2\nprint x\nlet x = 3\nprint x\n"
                    "let y = 4\nprint y\n.endc\n.end\n")
    found = bench.simulate("twice", deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ["y"], ["x"])
    assert found == {"y": 4.0, "x": [2.0, 3.0]}
    with pytest.raises(bench.BenchFailure, match="x printed as"):
        bench.simulate("twice", deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ["x"])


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

def asymmetric_element(mirrored):
    """An element that conducts 1 nS one way and nothing the other."""
    across = np.linspace(-0.4, 0.4, 161)
    current = np.where(across < 0, 1e-9 * across, 0.0)
    if mirrored:
        current = -current[::-1]
    return channel.Element(1e-12, across, current)


@pytest.mark.parametrize("mirrored", [False, True])
def test_drift_rows_take_the_worse_side_in_either_order(mirrored):
    model = blocks(g_pr=1e-12)
    rows = records.drift_rows("tt", "diagnostic", model, asymmetric_element(mirrored))
    found = {(row[2], row[3]): row for row in rows}
    # 100 mV/h: the side that does not conduct reaches 0.15 V, at 0.15 Cf / (Cin r)
    rate = 0.1 / 2 / 3600
    minutes = 0.15 * 0.6e-12 / (60e-12 * rate) / 60
    assert found[("diagnostic, 100 mV/h", "within_swing")][4] == "no"
    assert float(found[("diagnostic, 100 mV/h", "within_swing_min")][4]) == pytest.approx(minutes, rel=1e-3)
    assert f"{minutes:.3g} min" in found[("diagnostic, 100 mV/h", "within_swing_min")][5]
    assert float(found[("diagnostic, 100 mV/h", "output_peak_mv")][4]) == pytest.approx(150, rel=1e-3)
    # 1 mV/h: u = Cin r t / Cf = 50 mV at the hour on the side that does not conduct
    assert found[("diagnostic, 1 mV/h", "within_swing")][4] == "yes"
    assert float(found[("diagnostic, 1 mV/h", "within_swing_min")][4]) == 60
    assert float(found[("diagnostic, 1 mV/h", "output_peak_mv")][4]) == pytest.approx(50, rel=1e-2)


def test_drift_peak_is_the_largest_excursion():
    # a linear element settles at Cin r / G, the peak of a monotonic approach
    model = blocks(g_pr=4e-12)
    rows = records.drift_rows("tt", "monitoring", model, polynomial_element(4e-12))
    found = {(row[2], row[3]): row[4] for row in rows}
    rate = 0.01 / 2 / 3600
    assert float(found[("monitoring, 10 mV/h", "output_peak_mv")]) == pytest.approx(1e3 * 60e-12 * rate / 4e-12, rel=5e-3)


def band_record(order):
    """A model bench record with a cubic element of its own in each band, in the given order."""
    elements = {"monitoring": (1.2e-12, 2e-12), "diagnostic": (60e-15, 2e-14)}
    across = np.linspace(-0.4, 0.4, 3201)
    model = blocks(a0=1e9, pole_hz=1e12)
    record = {"cin": model.cin, "frequency": GRID.tolist(), "ota_gain": [[v.real, v.imag] for v in model.ota_gain],
              "bands": {}}
    for band in order:
        g, c3 = elements[band]
        record["bands"][band] = {"g_pr": g, "cf": model.cf, "cp": model.cp, "across": across.tolist(),
                                 "current": (g * across + c3 * across ** 3).tolist()}
    return record, elements


@pytest.mark.parametrize("order", [("monitoring", "diagnostic"), ("diagnostic", "monitoring")])
def test_linearity_rows_in_each_band(order):
    record, elements = band_record(order)
    for band, (band_blocks, element) in records.band_models(record).items():
        g, c3 = elements[band]
        assert band_blocks.g_pr == g and element.conductance == g
        rows = records.linearity_rows("ff_hot", band, band_blocks, element)
        assert [row[2] for row in rows] == [f"{band}, {amplitude:g} mV" for amplitude in records.AMPLITUDES_MV]
        for row, amplitude in zip(rows, records.AMPLITUDES_MV):
            # small cubic: HD3 = c3 U^2 / (4 |G + j 3w Cf|), U half the output's amplitude
            u = 100 * 1e-3 * amplitude / 2
            expected = 20 * math.log10(c3 * u ** 2 / (4 * abs(g + 3j * 2 * math.pi * 10 * 0.6e-12)))
            assert float(row[4]) == pytest.approx(expected, abs=0.1)


def test_spread_deck_names_every_capacitor(tmp_path):
    names = records.spread_deck(tmp_path, 3)
    text = (tmp_path / "spread.sp").read_text()
    assert len(names) == 12 and len(set(names)) == 12
    assert "Xcfn_2 cfn_2 0 top_cf" in text and "Xcinp_0 cinp_0 0 top_cin" in text
    assert text.count("print ") == 12


def test_records_need_the_model_runs(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff sim"):
        records.load("tt", runs=tmp_path)


def test_band_models_need_both_bands():
    record, _ = band_record(("monitoring",))
    with pytest.raises(ValueError, match="no diagnostic band"):
        records.band_models(record)


def test_fit_puts_the_pseudo_resistor_across_cf():
    frequency = np.array([1.0, 10.0])
    model = bench.fit({"cin_pf": 60.0, "cf_pf": 0.6, "wire_pf": 0.02}, {"g_pr_ps": 2.0, "c_ab_ff": 0.5, "c_a_ff": 3.0},
                      2.8, frequency, np.array([1e5, 1e4]))
    assert model.cin == pytest.approx(60e-12) and model.cf == pytest.approx(0.6005e-12)
    # 2.8 pF of OTA, 20 fF of wiring and the 2.5 fF of the pseudo-resistor to AC ground
    assert model.cp == pytest.approx(2.8225e-12) and model.g_pr == pytest.approx(2e-12)
