"""Long records of the channel from the model: linearity, electrode drift, electrode imbalance, gain spread.

Reads the model bench's runs (model.json in each corner's run folder of
`signoff sim signoff/channel.toml model`) and writes doc/records.csv.
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

import bench
import channel

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "channel.sim.model" / "spec" / "model"
OUTPUT = ROOT / "doc" / "records.csv"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold_low", "fs_hot_low"]

SWING_V = 0.15
DRIFT_MV_PER_HOUR = [1, 3, 10, 30, 100]
TONE_HZ = 10.0
AMPLITUDES_MV = [0.5, 1, 2, 3, 4, 5]
IMBALANCE_KOHM = [0.1, 1, 3, 10, 30, 100]
CHANNELS = 200


def load(corner, runs=RUNS):
    path = runs / corner / "model.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `signoff sim signoff/channel.toml model` first")
    record = json.loads(path.read_text())
    gain = np.array([complex(*pair) for pair in record["ota_gain"]])
    blocks = channel.Blocks(cin=record["cin"], cf=record["cf"], cp=record["cp"], g_pr=record["g_pr"],
                            frequency=np.array(record["frequency"]), ota_gain=gain)
    return record, blocks


def band_models(record):
    """Each band's blocks and element from a model bench's record."""
    gain = np.array([complex(*pair) for pair in record["ota_gain"]])
    models = {}
    for band in channel.BANDS:
        entry = record.get("bands", {}).get(band)
        if entry is None:
            raise ValueError(f"the {record.get('corner', '')} run has no {band} band; rerun the model bench")
        blocks = channel.Blocks(cin=record["cin"], cf=entry["cf"], cp=entry["cp"], g_pr=entry["g_pr"],
                                frequency=np.array(record["frequency"]), ota_gain=gain)
        models[band] = (blocks, channel.Element(entry["g_pr"], entry["across"], entry["current"]))
    return models


def linearity_rows(corner, band, blocks, element):
    """THD at 10 Hz against the differential input's peak, from the element's DC sweep."""
    rows = []
    for amplitude_mv in AMPLITUDES_MV:
        value = channel.thd_db(TONE_HZ, 1e-3 * amplitude_mv, blocks, element)
        rows.append(["linearity", corner, f"{band}, {amplitude_mv:g} mV", "thd_db", f"{value:.1f}",
                     "10 Hz, peak differential input, harmonics 2 to 5 by harmonic balance"])
    return rows


def drift_rows(corner, band, blocks, element):
    """Each electrode drifts by half the differential rate, the two in opposite directions."""
    rows = []
    for rate_mv in DRIFT_MV_PER_HOUR:
        rate = 1e-3 * rate_mv / 2 / 3600
        peak, left = 0.0, []
        for sign in (1, -1):
            t, u = channel.drift(blocks, element.across, element.current, sign * rate, limit=SWING_V)
            # the output is the OTA input less u, with the input at its virtual ground
            peak = max(peak, float(np.max(np.abs(u))))
            left.append(t[-1] if abs(u[-1]) >= SWING_V * (1 - 1e-6) else None)
        within = all(time is None for time in left)
        minutes = 60.0 if within else min(time for time in left if time is not None) / 60
        case = f"{band}, {rate_mv} mV/h"
        rows.append(["drift", corner, case, "output_peak_mv", f"{1e3 * peak:.3g}",
                     "largest output excursion from the common mode within the hour"])
        rows.append(["drift", corner, case, "within_swing_min", f"{minutes:.3g}",
                     f"every output within +-{SWING_V} V for the hour" if within else
                     f"an output reaches {SWING_V} V after {minutes:.3g} min"])
        rows.append(["drift", corner, case, "within_swing", "yes" if within else "no",
                     "both drift directions"])
    return rows


def imbalance_rows(corner, record, blocks):
    """CMRR at 50 Hz with one electrode's resistance raised, the OTA as the model bench found it."""
    cm_frequency = np.array(record["cm_frequency"])
    cm_to_dm = np.array([complex(*pair) for pair in record["cm_to_dm"]])
    cm_to_cm = np.array([complex(*pair) for pair in record["cm_to_cm"]])
    at_50hz = np.argmin(abs(np.log(cm_frequency / 50)))
    rows = []
    for delta_kohm in IMBALANCE_KOHM:
        sides = {"p": {"rs": blocks.rs + 1e3 * delta_kohm}}
        value = channel.cmrr_db(50.0, blocks, sides, cm_to_dm[at_50hz], cm_to_cm[at_50hz])
        rows.append(["imbalance", corner, f"{delta_kohm:g} kOhm", "cmrr_50hz_db", f"{value:.1f}",
                     "electrode resistances 100 kOhm and 100 kOhm plus the imbalance, no mismatch, monitoring band"])
    return rows


def spread_deck(folder, channels):
    """A deck of channels' capacitors, each instance with the kit's mismatch."""
    lines = ["* records: input and feedback capacitors of many channels, with mismatch",
             ".include header.spice", ".include top_capacitors.spice", "VDRIVE drive 0 dc 0 ac 1"]
    names = []
    for index in range(channels):
        for part, subcircuit in (("cinp", "top_cin"), ("cinn", "top_cin"), ("cfp", "top_cf"), ("cfn", "top_cf")):
            name = f"{part}_{index}"
            lines += [f"V{name} drive {name} 0", f"X{name} {name} 0 {subcircuit}"]
            names.append(name)
    lines += [".control", "ac lin 1 10 10"]
    lines += [f"let {name} = imag(i(v{name})) / (2 * pi * 10)" for name in names]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    (folder / "spread.sp").write_text("\n".join(lines) + "\n")
    return names


def spread_rows(record, blocks, run_folder, channels=CHANNELS, seed=1):
    """Gain at 10 Hz of channels whose four capacitors each carry the kit's mismatch, with the
    OTA and pseudo-resistor of the typical run."""
    folder = ROOT / "build" / "records"
    folder.mkdir(parents=True, exist_ok=True)
    header = (run_folder / "header.spice").read_text()
    if "MC_MM_SWITCH=0" not in header:
        raise ValueError("the typical run's header has no mismatch switch to turn on")
    header = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    header = re.sub(r"^\.option seed=\S*", f".option seed={seed}", header, flags=re.MULTILINE)
    if f"seed={seed}" not in header:
        header = header.replace(".option ", f".option seed={seed} ", 1)
    (folder / "header.spice").write_text(header)
    (folder / "top_capacitors.spice").write_text((run_folder / "top_capacitors.spice").read_text())
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    names = spread_deck(folder, channels)
    values = bench.figures(bench.ngspice("spread", folder, timeout=3600))
    missing = [name for name in names if len(values.get(name, [])) != 1]
    if missing:
        raise RuntimeError(f"spread: no single value for {missing[:3]}")

    # the model's Cf holds the pseudo-resistor's capacitance too; each side keeps that excess
    excess = blocks.cf - record["cf_capacitor"]
    gains = []
    for index in range(channels):
        part = {name: values[f"{name}_{index}"][0] for name in ("cinp", "cinn", "cfp", "cfn")}
        sides = {"p": {"cin": part["cinp"], "cf": part["cfp"] + excess},
                 "n": {"cin": part["cinn"], "cf": part["cfn"] + excess}}
        out_p, out_n = channel.two_sided_response(10.0, blocks, 0.5, -0.5, sides)
        gains.append(20 * np.log10(abs(out_p - out_n)))
    gains = np.array(gains)
    np.savetxt(folder / "spread_gains.txt", gains, header="gain at 10 Hz (dB) of each channel, model/records.py")
    pairs = gains[0::2] - gains[1::2]
    note = f"{channels} channels of the kit's capacitor mismatch, seed {seed}, typical corner"
    return [
        ["spread", "tt", f"{channels} channels", "gain_mean_db", f"{gains.mean():.4f}", note],
        ["spread", "tt", f"{channels} channels", "gain_sigma_db", f"{gains.std(ddof=1):.4f}", note],
        ["spread", "tt", f"{channels} channels", "gain_min_db", f"{gains.min():.4f}", note],
        ["spread", "tt", f"{channels} channels", "gain_max_db", f"{gains.max():.4f}", note],
        ["spread", "tt", f"{channels // 2} pairs", "pair_difference_sigma_db", f"{pairs.std(ddof=1):.4f}",
         "gain difference between two channels of a chip"],
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channels", type=int, default=CHANNELS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the model bench's runs, one per corner")
    arguments = parser.parse_args()

    rows = []
    for corner in CORNERS:
        record, blocks = load(corner, arguments.runs)
        for band, (band_blocks, element) in band_models(record).items():
            rows += linearity_rows(corner, band, band_blocks, element)
            rows += drift_rows(corner, band, band_blocks, element)
        rows += imbalance_rows(corner, record, blocks)
    record, typical = load("tt", arguments.runs)
    rows += spread_rows(record, typical, arguments.runs / "tt", arguments.channels)

    with arguments.output.open("w", newline="") as handle:
        handle.write("# Generated by model/records.py (make records) from the model bench's runs at each corner; not edited by hand\n")
        writer = csv.writer(handle)
        writer.writerow(["record", "corner", "case", "figure", "value", "note"])
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows to {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError, RuntimeError, bench.BenchFailure) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
