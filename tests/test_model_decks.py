"""The model bench's own decks on ideal stand-ins whose answers are known."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from standin import ROOT, BenchError, run

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

DECKS = ROOT / "model" / "decks"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def capacitors(cin, cf, wire):
    params = {"standin_cin": cin, "standin_cf": cf, "standin_wire": wire}
    return run("capacitors", ["model_top_capacitors"], ["cin_pf", "cf_pf", "wire_pf"], params, folder=DECKS)


@pytest.mark.parametrize("cin, cf, wire", [(60e-12, 0.6e-12, 20e-15), (30e-12, 1.2e-12, 0.0)])
def test_capacitors_known_answer(cin, cf, wire):
    figures = capacitors(cin, cf, wire)
    assert figures["cin_pf"] == pytest.approx(1e12 * cin, rel=1e-6)
    assert figures["cf_pf"] == pytest.approx(1e12 * cf, rel=1e-6)
    assert figures["wire_pf"] == pytest.approx(1e12 * wire, abs=1e-9)


def test_capacitors_missing_top_fails():
    with pytest.raises(BenchError):
        run("capacitors", [], ["cin_pf"], folder=DECKS)


ELEMENT_FIGURES = [f"{name}_{band}_{unit}" for band in ("monitoring", "diagnostic")
                   for name, unit in (("g_pr", "ps"), ("c_ab", "ff"), ("c_a", "ff"))]


def pseudo_res(workdir, ohms, diagnostic_ohms, cab=5e-15, ca=2e-15):
    params = {"standin_ohms": ohms, "standin_diagnostic_ohms": diagnostic_ohms, "standin_cab": cab, "standin_ca": ca}
    return run("pseudo_res", ["model_pseudo_res_blocks"], ELEMENT_FIGURES + ["ibias_v", "vsettle_v"], params,
               folder=DECKS, workdir=workdir)


@pytest.mark.parametrize("ohms, diagnostic_ohms, cab, ca", [(1e12, 2e13, 5e-15, 2e-15), (4e11, 1e13, 1e-15, 8e-15)])
def test_pseudo_res_known_answer_in_each_band(tmp_path, ohms, diagnostic_ohms, cab, ca):
    figures = pseudo_res(tmp_path, ohms, diagnostic_ohms, cab, ca)
    for band, band_ohms in (("monitoring", ohms), ("diagnostic", diagnostic_ohms)):
        assert figures[f"g_pr_{band}_ps"] == pytest.approx(1e12 / band_ohms, rel=1e-4)
        assert figures[f"c_ab_{band}_ff"] == pytest.approx(1e15 * cab, rel=1e-4)
        # a's capacitance to AC ground holds both capacitors
        assert figures[f"c_a_{band}_ff"] == pytest.approx(1e15 * (cab + ca), rel=1e-4)

        # short-circuit noise current of the band's resistance, 4kT/R at 27 C, on the whole grid
        noise = bench.columns(tmp_path / f"pseudo_res_noise_{band}.txt", 2)
        assert noise[0, 0] == pytest.approx(0.5) and noise[-1, 0] == pytest.approx(250)
        assert noise[:, 1] == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN_27C / band_ohms), rel=1e-3)

    # the stand-in bias: 1 uA into 1 MOhm, and vsettle at vdd
    assert figures["ibias_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vsettle_v"] == pytest.approx(1.8, rel=1e-6)


def test_pseudo_res_missing_device_fails(tmp_path):
    with pytest.raises(BenchError):
        run("pseudo_res", [], ["g_pr_monitoring_ps"], folder=DECKS, workdir=tmp_path)


def sweep(workdir, ohms, diagnostic_ohms):
    params = {"standin_ohms": ohms, "standin_diagnostic_ohms": diagnostic_ohms, "standin_cab": 1e-15,
              "standin_ca": 1e-15, "ibias_level": 0.7, "vsettle_level": 1.8}
    return run("pseudo_res_sweep", ["model_pseudo_res_blocks"], [], params, folder=DECKS, workdir=workdir)


@pytest.mark.parametrize("ohms, diagnostic_ohms", [(1e12, 2e13), (3e12, 5e13)])
def test_sweep_known_answer_in_each_band(tmp_path, ohms, diagnostic_ohms):
    sweep(tmp_path, ohms, diagnostic_ohms)
    for band, band_ohms in (("monitoring", ohms), ("diagnostic", diagnostic_ohms)):
        # each half from zero across outward, in 1 mV steps
        for half, end in (("positive", 0.4), ("negative", -0.4)):
            rows = bench.columns(tmp_path / f"pseudo_res_iv_{band}_{half}.txt", 4)
            assert rows[0, 1] == pytest.approx(0, abs=1e-12) and rows[-1, 1] == pytest.approx(end)
            assert len(rows) == 401

        # the current out of a is the current from a to b, of the sign of v(a) - v(b)
        across, current = bench.element_sweep(tmp_path, band)
        assert across[0] == pytest.approx(-0.4) and across[-1] == pytest.approx(0.4) and len(across) == 801
        assert current == pytest.approx(across / band_ohms, rel=1e-6, abs=1e-24)


def test_sweep_missing_element_fails(tmp_path):
    with pytest.raises(BenchError):
        run("pseudo_res_sweep", [], [], {"ibias_level": 0.7, "vsettle_level": 1.8}, folder=DECKS, workdir=tmp_path)


OTA_FIGURES = ["offset_mv", "input_cm_error_mv", "cp_ota_pf", "gp_ota_ps"]


def ota(workdir, a0=1e5, pole_hz=10.0, vos=0.0, acd=0.0, acc=0.0, cp=2e-12, rn=1e6):
    params = {"standin_a0": a0, "standin_pole_hz": pole_hz, "standin_vos": vos, "standin_acd": acd,
              "standin_acc": acc, "standin_cp": cp, "standin_rn": rn, "feedback_load": 0.6e-12}
    return run("ota", ["kit_standins", "model_ota_blocks"], OTA_FIGURES, params, folder=DECKS, workdir=workdir)


@pytest.mark.parametrize("a0, pole_hz", [(1e5, 10.0), (3e3, 200.0)])
def test_ota_gain_is_one_pole(tmp_path, a0, pole_hz):
    ota(tmp_path, a0=a0, pole_hz=pole_hz)
    frequency, (gain,) = bench.complex_columns(tmp_path / "ota_gain.txt", 1)
    assert frequency[0] == pytest.approx(1e-3) and frequency[-1] == pytest.approx(1e8)
    expected = a0 / (1 + 1j * frequency / pole_hz)
    assert np.allclose(gain, expected, rtol=1e-6)


@pytest.mark.parametrize("cp", [2e-12, 5e-12])
def test_ota_input_capacitance(tmp_path, cp):
    figures = ota(tmp_path, cp=cp)
    assert figures["cp_ota_pf"] == pytest.approx(1e12 * cp, rel=1e-4)
    assert abs(figures["gp_ota_ps"]) < 1e-3


@pytest.mark.parametrize("vos", [1e-3, -2.5e-3])
def test_ota_offset_has_its_sign(tmp_path, vos):
    # the inputs tie to the opposite outputs, so v(in_p) - v(in_n) = -A vos / (1 + A)
    a0 = 1e3
    figures = ota(tmp_path, a0=a0, vos=vos)
    assert figures["offset_mv"] == pytest.approx(-1e3 * vos * a0 / (1 + a0), rel=1e-6)
    assert figures["input_cm_error_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("acd, acc", [(0.01, 0.2), (-0.003, 0.05)])
def test_ota_common_mode_gains(tmp_path, acd, acc):
    ota(tmp_path, acd=acd, acc=acc)
    _, (cm_to_dm, cm_to_cm) = bench.complex_columns(tmp_path / "ota_cm.txt", 2)
    assert np.allclose(cm_to_dm, acd, rtol=1e-6)
    assert np.allclose(cm_to_cm, acc, rtol=1e-6)


@pytest.mark.parametrize("rn", [1e6, 4e6])
def test_ota_noise_known_answer(tmp_path, rn):
    ota(tmp_path, rn=rn)
    noise = bench.columns(tmp_path / "ota_noise.txt", 2)
    # two inputs' series resistors, uncorrelated: 8kT Rn
    assert noise[:, 1] == pytest.approx(math.sqrt(8 * BOLTZMANN * KELVIN_27C * rn), rel=1e-3)


def test_ota_missing_blocks_fail(tmp_path):
    with pytest.raises(BenchError):
        run("ota", ["kit_standins"], OTA_FIGURES, {"feedback_load": 0.6e-12}, folder=DECKS, workdir=tmp_path)
