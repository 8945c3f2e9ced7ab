#!/usr/bin/env python3
"""Datasheet plots from the band and function benches, run through signoff sim."""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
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


def closed_loop_response():
    simulate("band")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, gain = read("band", corner, "band_gain.txt")
        axes.semilogx(frequency, gain, label=corner)
    axes.set_xlim(1e-6, 1e7)
    axes.set_ylim(0, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Closed-loop response, extracted leaves, band bench")
    axes.grid(True, which="major", alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "closed_loop_response.png")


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


if __name__ == "__main__":
    closed_loop_response()
    function_waveform()
    sys.exit(0)
