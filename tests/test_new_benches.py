"""The hp_switch, wells and element_supply benches on ideal stand-ins whose answers are known."""

import math
import re

import pytest

from standin import BENCHES, CASES, ROOT, BenchError, figures, run, simulate

FEEDBACK_FARADS = 2e-15 * 17.15 * 17.15
THERMAL_VOLTS = 1.380649e-23 * 300.15 / 1.602176634e-19
VCM = 0.9


def bench_param(bench, name):
    match = re.search(rf"^\.param\b[^\n]*\s{name}=(\S+)", (BENCHES / f"{bench}.sp").read_text(), re.MULTILINE)
    assert match, f"no .param {name} in benches/{bench}.sp"
    return float(match.group(1))


def bench_copy(folder, bench, values=None, blocks=""):
    """The bench written into folder with some of its .param values replaced and blocks put after its title.

    The harness puts its parameters ahead of the deck, where the deck's own .param lines would
    override them, so the bench's parameters are changed in a copy instead."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for name, value in (values or {}).items():
        pattern = re.compile(rf"^(\.param\b[^\n]*\s){name}=\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{name}={value}", text)
        assert count == 1, f"no single .param {name} in benches/{bench}.sp"
    title, body = text.split("\n", 1)
    (folder / f"{bench}.sp").write_text(f"{title}\n{blocks}\n{body}")
    return folder


def without(case, name):
    """A stand-in case's text with one subcircuit or model taken out."""
    text = (CASES / f"{case}.sp").read_text()
    pattern = re.compile(rf"^\.subckt {name} .*?^\.ends\n|^\.model {name} [^\n]*\n", re.MULTILINE | re.DOTALL)
    text, count = pattern.subn("", text)
    assert count == 1, f"no single {name} in tests/cases/{case}.sp"
    return text


# hp_switch

HP_CASES = ["kit_standins", "hp_switch_channel"]
HP_FIGURES = ["gain_diagnostic_db", "gain_monitoring_db", "output_peak_mv", "input_cm_error_mv"]
TONE_PEAK = 2e-3


def hp_switch(gain_high=100, gain_low=95, pole_hz=1e3, cm_mv=0, step_mv=0, offset_mv=0, shift=0,
              expect=HP_FIGURES, cases=HP_CASES):
    params = {"standin_gain_high": gain_high, "standin_gain_low": gain_low, "standin_lp_hz": pole_hz,
              "standin_cm_mv": cm_mv, "standin_step_mv": step_mv, "standin_offset_mv": offset_mv,
              "standin_shift": shift}
    return run("hp_switch", cases, expect, params)


def pole_gain(gain, pole_hz):
    return gain / math.sqrt(1 + (10 / pole_hz) ** 2)


# A pole at 10 Hz turns the tone by 45 degrees, so both quadratures count.
@pytest.mark.parametrize("gain_high, gain_low", [(100, 95), (95, 100)])
def test_hp_switch_gain_of_each_band(gain_high, gain_low):
    found = hp_switch(gain_high, gain_low, pole_hz=10, cm_mv=5, step_mv=30, offset_mv=8)
    assert found["gain_diagnostic_db"] == pytest.approx(20 * math.log10(pole_gain(gain_low, 10)), abs=1e-3)
    assert found["gain_monitoring_db"] == pytest.approx(20 * math.log10(pole_gain(gain_high, 10)), abs=1e-3)


@pytest.mark.parametrize("gain_high, gain_low, step_mv, offset_mv", [
    (100, 90, 0, 0),  # monitoring band
    (90, 100, 0, 0),  # diagnostic band
    (100, 90, 20, 6),  # diagnostic band, outp on the step
    (100, 90, 20, -6),  # diagnostic band, outn on the step
    (100, 95, -15, 4),  # diagnostic band, outn on a step down
    (100, 90, -5, 0),  # monitoring band, over a smaller step
])
def test_hp_switch_output_peak(gain_high, gain_low, step_mv, offset_mv):
    # each output swings half the output difference, around the operating point's common mode 7 mV above vcm
    found = hp_switch(gain_high, gain_low, cm_mv=7, step_mv=step_mv, offset_mv=offset_mv)
    half_tone_mv = 1e3 * TONE_PEAK / 2
    diagnostic = abs(step_mv) + abs(offset_mv) / 2 + pole_gain(gain_low, 1e3) * half_tone_mv
    monitoring = abs(offset_mv) / 2 + pole_gain(gain_high, 1e3) * half_tone_mv
    assert found["output_peak_mv"] == pytest.approx(max(diagnostic, monitoring), abs=0.01)


@pytest.mark.parametrize("shift, cm_mv", [(0.004, 0), (-0.006, 3)])
def test_hp_switch_input_common_mode_error_has_its_sign(shift, cm_mv):
    found = hp_switch(cm_mv=cm_mv, step_mv=20, shift=shift)
    assert found["input_cm_error_mv"] == pytest.approx(1e3 * shift - cm_mv, abs=1e-6)


@pytest.mark.parametrize("figure", ["gain_diagnostic_db", "gain_monitoring_db"])
def test_hp_switch_dead_output_fails(figure):
    with pytest.raises(BenchError, match=figure):
        hp_switch(0, 0, expect=[figure])


def test_hp_switch_missing_channel_fails():
    with pytest.raises(BenchError):
        hp_switch(cases=["kit_standins"])


# wells

WELLS_CASES = ["kit_standins", "wells_blocks"]
WELLS_BLOCKS = ["ota", "booster_p", "booster_n", "cmfb", "bias", "pseudo_res", "element_bias", "well_follower",
                "cin_array", "sky130_fd_pr__model__parasitic__diode_ps2nw"]
SIEMENS = 1e-12
DIAGNOSTIC_RATIO = 0.05
DIODE_EMISSION = 20


def wells(folder, monitoring=1, element_mv=3, leak_p_fa=2, leak_n_fa=5, follower_mv=10, saturation=1e-16,
          sidewall=1e-16, blocks="", cases=WELLS_CASES):
    """Each figure of the wells bench, element_dc_mv as its two values in the order printed."""
    params = {"standin_gain": 1e6, "standin_pole_hz": 100, "standin_siemens": SIEMENS,
              "standin_diagnostic_ratio": DIAGNOSTIC_RATIO, "standin_element_mv": element_mv,
              "standin_leak_p_fa": leak_p_fa, "standin_leak_n_fa": leak_n_fa, "standin_follower_mv": follower_mv,
              "standin_is": saturation, "standin_jsw": sidewall}
    copy = bench_copy(folder, "wells", {"monitoring": monitoring}, blocks)
    found = figures(simulate("wells", cases, params, folder=copy))
    result = {}
    for name, count in [("element_dc_mv", 2), ("input_cm_error_mv", 1), ("well_leak_fa", 1), ("f_hp_hz", 1)]:
        values = found.get(name, [])
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BenchError(f"wells: {name} printed as {values}")
        result[name] = values if count > 1 else values[0]
    return result


def band_siemens(monitoring):
    return SIEMENS * (1 if monitoring else DIAGNOSTIC_RATIO)


def element_dc_mv(monitoring, element_mv, leak_fa):
    # the bias's draw from the input crosses the element
    return element_mv - 1e-12 * leak_fa / band_siemens(monitoring)


def three_db_hz(corner_hz):
    # single-pole high-pass, 3 dB under its own gain at 10 Hz
    ratio = 10 / corner_hz
    level = ratio ** 2 / (1 + ratio ** 2) * 10 ** (-0.3)
    return corner_hz * math.sqrt(level / (1 - level))


@pytest.mark.parametrize("monitoring", [1, 0])
@pytest.mark.parametrize("element_mv, leak_p_fa, leak_n_fa", [(3, 2, 5), (-1, 5, 2)])
def test_wells_element_dc_in_order(tmp_path, monitoring, element_mv, leak_p_fa, leak_n_fa):
    found = wells(tmp_path, monitoring, element_mv, leak_p_fa, leak_n_fa)
    expected = [element_dc_mv(monitoring, element_mv, leak) for leak in (leak_p_fa, leak_n_fa)]
    assert found["element_dc_mv"] == pytest.approx(expected, abs=1e-4)
    assert found["input_cm_error_mv"] == pytest.approx(sum(expected) / 2, abs=1e-4)


@pytest.mark.parametrize("monitoring", [1, 0])
def test_wells_high_pass_corner(tmp_path, monitoring):
    corner = band_siemens(monitoring) / (2 * math.pi * FEEDBACK_FARADS)
    found = wells(tmp_path, monitoring)
    assert found["f_hp_hz"] == pytest.approx(corner, rel=5e-3)
    assert found["f_hp_hz"] == pytest.approx(three_db_hz(corner), rel=5e-4)


@pytest.mark.parametrize("monitoring, follower_mv, saturation, sidewall", [
    (1, 10, 1e-16, 1e-16),
    (1, -50, 1e-16, 1e-16),
    (0, 10, 3e-17, 2e-16),
])
def test_wells_leak_follows_the_diode(tmp_path, monitoring, follower_mv, saturation, sidewall):
    found = wells(tmp_path, monitoring, follower_mv=follower_mv, saturation=saturation, sidewall=sidewall)
    # both inputs sit at vcm plus the mean of the two elements' DC, the wells a follower above them
    input_mv = (element_dc_mv(monitoring, 3, 2) + element_dc_mv(monitoring, 3, 5)) / 2
    well_volts = VCM + 1e-3 * (input_mv + follower_mv)

    # anode on the substrate: the bench prints the reverse current as a positive leak
    scale = saturation * bench_param("wells", "well_area") + sidewall * bench_param("wells", "well_edge")
    expected_fa = -1e15 * scale * (math.exp(-well_volts / (DIODE_EMISSION * THERMAL_VOLTS)) - 1)
    assert found["well_leak_fa"] == pytest.approx(expected_fa, rel=1e-3)


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, comments dropped."""
    match = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", path.read_text(), re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name} in {path.name}"
    lines = [line.split("$")[0].split() for line in match.group(2).splitlines()]
    return match.group(1).split(), {tuple(line) for line in lines if line and not line[0].startswith("*")}


def test_wells_channel_copy_matches_the_top():
    ports, elements = subcircuit(ROOT / "ip" / "channel.spice", "channel")
    copy_ports, copy_elements = subcircuit(BENCHES / "wells.sp", "channel_wells")
    assert copy_ports == ports
    assert not elements - copy_elements, "lines of the channel top missing from the copy"
    extra = copy_elements - elements
    assert sorted(line[:4] for line in extra) == [
        ("DWELLN", "vss", "well_n", "sky130_fd_pr__model__parasitic__diode_ps2nw"),
        ("DWELLP", "vss", "well_p", "sky130_fd_pr__model__parasitic__diode_ps2nw"),
    ]


@pytest.mark.parametrize("block", WELLS_BLOCKS)
def test_wells_missing_block_fails(tmp_path, block):
    with pytest.raises(BenchError):
        wells(tmp_path, blocks=without("wells_blocks", block), cases=["kit_standins"])


def test_wells_with_every_block_inline_runs(tmp_path):
    blocks = (CASES / "wells_blocks.sp").read_text()
    found = wells(tmp_path, blocks=blocks, cases=["kit_standins"])
    assert found["element_dc_mv"] == pytest.approx([element_dc_mv(1, 3, 2), element_dc_mv(1, 3, 5)], abs=1e-4)


# element_supply

SUPPLY_CASES = ["element_supply_blocks"]
SUPPLY_BLOCKS = ["bias", "element_bias", "well_follower", "pseudo_res"]


def element_supply(bias_ua=5, element_bias_ua=0.3, follower_ua=0.05, element_ua=0.011, folder=BENCHES,
                   cases=SUPPLY_CASES):
    params = {"standin_bias_ua": bias_ua, "standin_element_bias_ua": element_bias_ua,
              "standin_follower_ua": follower_ua, "standin_element_ua": element_ua}
    return run("element_supply", cases, ["element_idd_ua"], params, folder=folder)["element_idd_ua"]


@pytest.mark.parametrize("bias_ua, element_bias_ua, follower_ua, element_ua", [
    (5, 0.3, 0.05, 0.011),
    (0.7, 1.1, 0.23, 0.004),
])
def test_element_supply_counts_the_element_blocks(bias_ua, element_bias_ua, follower_ua, element_ua):
    found = element_supply(bias_ua, element_bias_ua, follower_ua, element_ua)
    assert found == pytest.approx(element_bias_ua + 2 * follower_ua + 2 * element_ua, abs=1e-6)


def test_element_supply_leaves_the_bias_out():
    assert element_supply(bias_ua=0) == pytest.approx(element_supply(bias_ua=40), abs=1e-6)


@pytest.mark.parametrize("block", SUPPLY_BLOCKS)
def test_element_supply_missing_block_fails(tmp_path, block):
    copy = bench_copy(tmp_path, "element_supply", blocks=without("element_supply_blocks", block))
    with pytest.raises(BenchError):
        element_supply(folder=copy, cases=[])


def test_element_supply_with_every_block_inline_runs(tmp_path):
    copy = bench_copy(tmp_path, "element_supply", blocks=(CASES / "element_supply_blocks.sp").read_text())
    assert element_supply(folder=copy, cases=[]) == pytest.approx(0.3 + 2 * 0.05 + 2 * 0.011, abs=1e-6)


def test_element_supply_without_blocks_fails():
    with pytest.raises(BenchError):
        element_supply(cases=[])
