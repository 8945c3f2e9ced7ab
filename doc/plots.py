#!/usr/bin/env python3
"""Datasheet plots from the band, function and model benches, run through signoff sim, and from
the model's long records."""

import json
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402
import records  # noqa: E402

CONFIG = "signoff/channel.toml"
RUNS = ROOT / "build" / "signoff" / "channel.sim.{bench}" / "spec" / "{bench}" / "{corner}"
CORNERS = ("tt", "ss_cold", "ff_hot")


def simulate(bench, corner=None):
    # signoff sim exits 1 when any row of the bench is missed, so the data files are the check
    command = ["signoff", "sim", CONFIG, bench] + (["--corner", corner] if corner else [])
    subprocess.run(command, cwd=ROOT, check=False, stdout=subprocess.DEVNULL)


def read(bench, corner, name):
    path = Path(str(RUNS).format(bench=bench, corner=corner)) / name
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise ValueError(f"{path}: expected two columns of data")
    return data[:, 0], data[:, 1]


def band_response():
    simulate("band")
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        record, _ = records.load(corner)
        models = records.band_models(record)
        colour = None
        for band, style in (("monitoring", "-"), ("diagnostic", "--")):
            frequency, gain = read("band", corner, f"band_gain_{band}.txt")
            line, = axes.semilogx(frequency, gain, linestyle=style, color=colour,
                                  label=f"{corner}, {band}")
            colour = line.get_color()
            blocks, _ = models[band]
            axes.semilogx(frequency, channel.gain_db(frequency, blocks), linestyle=":", color=colour)
    axes.set_xlim(1e-4, 1e6)
    axes.set_ylim(10, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Band bench in both bands (solid, dashed) and model (dotted)")
    axes.grid(True, which="major", alpha=0.4)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "band_response.png")


def function_waveform():
    simulate("function", "tt")
    time, output = read("function", "tt", "function_output.txt")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e3, output * 1e3)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("Function bench at tt, extracted leaves: 2 mVpp at 10 Hz in")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "function_tt.png")


def noise_spectrum():
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axes, corner in zip(panels, ("tt", "ff_hot")):
        record, blocks = records.load(corner)
        f = np.array(record["noise_frequency"])
        ota = channel.input_noise_density(f, blocks, np.array(record["ota_noise_density"]), 0 * f)
        simulated = channel.input_noise_density(f, blocks, 0 * f, np.array(record["pr_noise_density"]))
        junction = channel.input_noise_density(f, blocks, 0 * f, channel.junction_current_density(blocks, record["temp"]))
        for density, label in ((ota, "OTA"), (simulated, "element, .noise"), (junction, "element, 4kTG")):
            axes.loglog(f, 1e9 * np.sqrt(density), label=label)
        axes.loglog(f, 1e9 * np.sqrt(ota + np.maximum(simulated, junction)), "k--", label="total")
        axes.set_title(f"{corner}, monitoring band, model")
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="major", alpha=0.4)
    panels[0].set_ylabel("input noise (nV/rtHz)")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise_spectrum.png")


def gain_histogram():
    gains = np.loadtxt(ROOT / "build" / "records" / "spread_gains.txt")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.hist(gains, bins=25)
    axes.set_xlabel("gain at 10 Hz (dB)")
    axes.set_ylabel("channels")
    axes.set_title(f"Model gain of {len(gains)} channels, kit capacitor mismatch, tt")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gain_spread.png")


if __name__ == "__main__":
    band_response()
    function_waveform()
    noise_spectrum()
    gain_histogram()
    sys.exit(0)
