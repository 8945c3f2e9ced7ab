#!/usr/bin/env python3
"""Sweep the SKY130 core MOS devices with ngspice and write the gm/ID tables to design/tables."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
TABLES = Path(__file__).resolve().parent / "tables"

WIDTH = 5.0
VDS = 0.45
VGS_STEP = 0.01
VGS_POINTS = 181
TEMPERATURE = 27
CORNER = "tt"
FLICKER_FREQUENCY = 1.0
WHITE_FREQUENCY = 1e4
PARALLEL = 2
RUN_TIMEOUT = 1800

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.5, 1, 2, 4, 8, 13]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.5, 1, 2, 4, 5, 8]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.5, 1, 2, 4, 8]},
}

COLUMNS = ["l", "vgs", "id", "gm_id", "id_w", "gm_gds", "vdsat", "ft", "noise"]
DC_PARAMETERS = ["gm", "gds", "id", "vdsat", "cgg", "cgso", "cgdo", "cgbo"]


def model_section(corner=CORNER):
    """The corner's .lib section with each .include given as a whole path."""
    base = LIBRARY.parent
    lines = []
    inside = False
    for raw in LIBRARY.read_text().splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".lib", corner]:
            inside = True
            continue
        if words[:2] == [".endl", corner]:
            break
        if not inside or not line or line.startswith("*"):
            continue
        if words[0] == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            path = base / name
            if not path.is_file():
                raise FileNotFoundError(f"model file {path} named in {LIBRARY} is missing")
            lines.append(f".include {path}")
        elif words[0] == ".param":
            lines.append(line)
        else:
            raise ValueError(f"unexpected line in .lib {corner} of {LIBRARY}: {line}")
    if not lines:
        raise ValueError(f"no .lib {corner} section in {LIBRARY}")
    return lines


def gate_voltages():
    return [i * VGS_STEP for i in range(VGS_POINTS)]


def deck(device, length, models, directory):
    polarity = DEVICES[device]["polarity"]
    model = f"sky130_fd_pr__{device}"
    vector = f"@m.x1.m{model}"
    diffusion = 0.29
    area = WIDTH * diffusion
    perimeter = 2 * (WIDTH + diffusion)
    dc_vectors = " ".join(f"{vector}[{name}]" for name in DC_PARAMETERS)
    biases = " ".join(f"{polarity * v:.2f}" for v in gate_voltages())
    stop = polarity * VGS_STEP * (VGS_POINTS - 1)
    return "\n".join([
        f"* gm/ID sweep {device} L={length:g}",
        *models,
        f".temp {TEMPERATURE}",
        "vg g 0 dc 0 ac 1",
        f"vd d 0 dc {polarity * VDS:g}",
        f"X1 d g 0 0 {model} w={WIDTH:g} l={length:g} nf=1 "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        # Drain current as a voltage so .noise can take it as its output
        "H1 out 0 vd 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set appendwrite",

        # Noise runs go first: the save list of the dc sweep would hide the noise vectors
        f"foreach bias {biases}",
        "  alter vg dc = $bias",
        f"  noise v(out) vg lin 2 {FLICKER_FREQUENCY:g} {WHITE_FREQUENCY:g}",
        "  setplot noise1",
        f"  wrdata {directory}/noise.txt inoise_spectrum onoise_spectrum",
        "  destroy all",
        "end",
        "unset appendwrite",

        f"save {dc_vectors}",
        f"dc vg 0 {stop:.2f} {polarity * VGS_STEP:.2f}",
        f"wrdata {directory}/dc.txt {dc_vectors}",
        ".endc",
        ".end",
        "",
    ])


def read_numbers(path, columns, rows):
    table = []
    for line in path.read_text().splitlines():
        if line.strip():
            table.append([float(word) for word in line.split()])
    if len(table) != rows or any(len(row) != columns for row in table):
        raise ValueError(f"{path}: expected {rows} rows of {columns} numbers")
    return table


def significant(value):
    if not math.isfinite(value):
        return "nan"
    return f"{value:.4g}"


def run(device, length, models, work):
    directory = work / f"{device}_l{length:g}"
    directory.mkdir(parents=True, exist_ok=True)
    for stale in ("noise.txt", "dc.txt"):
        (directory / stale).unlink(missing_ok=True)
    path = directory / "sweep.spice"
    path.write_text(deck(device, length, models, directory))

    start = time.monotonic()
    with open(directory / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode}), see ngspice.log")
    seconds = time.monotonic() - start

    dc = read_numbers(directory / "dc.txt", 1 + len(DC_PARAMETERS), VGS_POINTS)
    noise = read_numbers(directory / "noise.txt", 3, 2 * VGS_POINTS)

    rows = []
    for i, vgs in enumerate(gate_voltages()):
        point = dict(zip(DC_PARAMETERS, dc[i][1:]))
        if abs(abs(dc[i][0]) - vgs) > 1e-6:
            raise ValueError(f"{path}: dc point {i} is at {dc[i][0]} V, expected {vgs} V")
        low, high = noise[2 * i], noise[2 * i + 1]
        if abs(low[0] - FLICKER_FREQUENCY) > 1e-9 or abs(high[0] / WHITE_FREQUENCY - 1) > 1e-9:
            raise ValueError(f"{path}: unexpected noise frequencies at point {i}")

        current = abs(point["id"])
        gm = abs(point["gm"])
        # The BSIM4 cgg output leaves out the overlap caps, so they are added back for ft
        cgg = abs(point["cgg"]) + abs(point["cgso"]) + abs(point["cgdo"]) + abs(point["cgbo"])

        # Flicker part of the gate-referred PSD at 1 Hz: the 10 kHz output PSD is taken as
        # the white floor and subtracted. At 10 kHz the flicker PSD has fallen by more than
        # 1e3, and higher frequencies pick up body-resistor noise through the junction caps.
        gate = low[1] ** 2
        output_low, output_high = low[2] ** 2, high[2] ** 2
        flicker = gate * (1 - output_high / output_low) if output_low > 0 else math.nan
        if not flicker > 0:
            flicker = math.nan

        rows.append([
            length, vgs, current,
            gm / current if current > 0 else math.nan,
            current / WIDTH,
            gm / abs(point["gds"]) if point["gds"] else math.nan,
            abs(point["vdsat"]),
            gm / (2 * math.pi * cgg) if cgg > 0 else math.nan,
            flicker * WIDTH * length,
        ])
    return device, length, rows, seconds


def write_table(device, rows, directory):
    path = directory / f"{device}.csv"
    lines = [
        f"# generated by design/gmid_sweep.py ({CORNER}, {TEMPERATURE} C, W={WIDTH:g} um, "
        f"|Vds|={VDS:g} V, Vsb=0); do not edit by hand",
        ",".join(COLUMNS),
    ]
    for row in rows:
        lines.append(",".join([f"{row[0]:g}", f"{row[1]:.2f}"] + [significant(v) for v in row[2:]]))
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="keep decks, logs and raw data in this folder")
    parser.add_argument("--tables", type=Path, default=TABLES, help="output folder for the CSV tables")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="sweep only this device (repeatable)")
    arguments = parser.parse_args()

    devices = arguments.device or list(DEVICES)
    models = model_section()
    jobs = [(device, length) for device in devices for length in DEVICES[device]["lengths"]]

    with tempfile.TemporaryDirectory(prefix="gmid_sweep_") as scratch:
        work = (arguments.work or Path(scratch)).resolve()
        start = time.monotonic()
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(run, device, length, models, work) for device, length in jobs]
            for future in concurrent.futures.as_completed(futures):
                device, length, rows, seconds = future.result()
                results[device, length] = rows
                print(f"{device:15s} L={length:<4g} {seconds:6.1f} s", flush=True)
        total = time.monotonic() - start

    arguments.tables.mkdir(parents=True, exist_ok=True)
    for device in devices:
        rows = [row for length in DEVICES[device]["lengths"] for row in results[device, length]]
        path = write_table(device, rows, arguments.tables)
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    print(f"sweep took {total:.1f} s for {len(jobs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
