"""Model bench: block runs at signoff's corner, the model's fit, and the transistors beside it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import channel

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"
TOP = ROOT / "ip" / "channel.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$")
FAILURE = re.compile(r"\berror\b|\bfailed\b|no such|not found|singular|too small|transient op", re.IGNORECASE)
# Gmin stepping fails at the channel's operating point and source stepping then solves it, so that
# warning alone passes. A transient operating point is the silent fallback of a failed one.
STEPPING = re.compile(r"gmin stepping failed", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT_S = 900
SWEEP_REACH_V = 0.25
THD_CORNER = "ff_hot"
THD_TONE_HZ = 10.0
THD_PEAK_V = 3e-3
PLAIN_NAMES = ("noise_uvrms", "noise_junction_uvrms", "pr_noise_ratio")


class BenchFailure(Exception):
    pass


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def resolve(path, leaves, seen=None):
    """A file's lines with every include that exists beside it inlined, and each leaf's file dropped."""
    seen = seen or set()
    if path in seen:
        raise BenchFailure(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("\"'")).resolve()
        if not target.exists():
            lines.append(line)
            continue
        if subcircuits(target.read_text()) & leaves:
            continue
        lines.extend(resolve(target, leaves, seen | {path}))
    return lines


def assemble(deck, header, netlist):
    """The deck as signoff would run it: title, corner header, the leaves, then the deck's own lines."""
    leaves = subcircuits(Path(netlist).read_text())
    title, *body = resolve(Path(deck), leaves)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def figures(log):
    """Every "name = number" line of a log, as {name: [values]}, failing on an unparsed value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchFailure(f"unparsed figure: {line.strip()}") from error
        found.setdefault(name, []).append(value)
    return found


def failures(log):
    """The lines of an ngspice log that mean a failed run."""
    return [line for line in log.splitlines() if FAILURE.search(line) and not STEPPING.search(line)]


def ngspice(name, folder, timeout=TIMEOUT_S):
    """Run NAME.sp in the folder, keep its log as NAME.log and return it, failing on an exit code
    or a failure line."""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchFailure(f"{name}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchFailure(f"{name}: ngspice exited with {done.returncode}")
    found = failures(log)
    if found:
        raise BenchFailure(f"{name}: " + " | ".join(found[:3]))
    return log


def with_parameters(text, values):
    """The deck's text with each named .param set to its value, failing unless the deck sets it once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*\s){name}=\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", text)
        if count != 1:
            raise BenchFailure(f"the deck sets .param {name} {count} times, not once")
    return text


def simulate(name, deck, folder, header, netlist, expect, twice=(), parameters=None):
    """Run one assembled deck in the folder and return the finite figures that it must print, once
    each for expect and as [first, second] for twice."""
    text = with_parameters(assemble(deck, header, netlist), parameters or {})
    (folder / f"{name}.sp").write_text(text)
    found = figures(ngspice(name, folder))
    result = {}
    for figure, times in [(figure, 1) for figure in expect] + [(figure, 2) for figure in twice]:
        values = found.get(figure, [])
        if len(values) != times or not all(math.isfinite(value) for value in values):
            raise BenchFailure(f"{name}: {figure} printed as {values}, not {times} times and finite")
        result[figure] = values[0] if times == 1 else values
    return result


def columns(path, count):
    """A wrdata file as an array of rows, each of exactly count numbers."""
    if not path.exists():
        raise BenchFailure(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(value) for value in line.split()]
        except ValueError as error:
            raise BenchFailure(f"{path.name}:{number}: {line.strip()}") from error
        if len(row) != count or not all(math.isfinite(value) for value in row):
            raise BenchFailure(f"{path.name}:{number}: expected {count} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise BenchFailure(f"{path.name} holds {len(rows)} rows")
    return np.array(rows)


def complex_columns(path, vectors):
    """Frequency and each complex vector of an AC wrdata file (frequency, real, imaginary per vector)."""
    data = columns(path, 3 * vectors)
    frequency = data[:, 0]
    for vector in range(1, vectors):
        if not np.allclose(data[:, 3 * vector], frequency):
            raise BenchFailure(f"{path.name}: the vectors' frequencies differ")
    return frequency, [data[:, 3 * v + 1] + 1j * data[:, 3 * v + 2] for v in range(vectors)]


def top_capacitors(top, leaves):
    """The channel top's capacitors on in_p, as subcircuits top_cin, top_cf and top_wire from its own
    lines, after the files that it includes other than the leaves'.

    Cin joins in_p to the electrode side inp, Cf joins in_p to the opposite output outn, and the
    wiring capacitors join in_p to vss. A capacitor is a C line, a kit MIM capacitor, or an
    instance of a subcircuit from the top's own included files (the input array).
    """
    text = top.read_text()
    included = []
    for target in re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
        path = top.parent / target
        if not subcircuits(path.read_text()) & leaves:
            included.extend(resolve(path, leaves))
    arrays = subcircuits("\n".join(included))
    body = re.search(r"^\.subckt\s+channel\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchFailure(f"{top.name} has no channel subcircuit")
    roles = {"inp": [], "outn": [], "vss": []}
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].upper() not in "XC":
            continue
        nodes = {word.lower() for word in words[1:3]}
        model = words[3].lower() if len(words) > 3 else ""
        is_capacitor = (words[0][0].upper() == "C" or model.startswith("sky130_fd_pr__cap_mim")
                        or model in arrays)
        if not is_capacitor or "in_p" not in nodes:
            continue
        other = (nodes - {"in_p"}).pop()
        if other in roles:
            roles[other].append(words)
    if not roles["inp"] or not roles["outn"]:
        raise BenchFailure(f"{top.name}: no input or feedback capacitor on in_p")
    lines = included
    for name, role in (("top_cin", "inp"), ("top_cf", "outn"), ("top_wire", "vss")):
        lines.append(f".subckt {name} plate ground")
        for words in roles[role]:
            lines.append(" ".join([words[0], "plate", "ground", *words[3:]]))
        if not roles[role]:
            lines.append("R_open plate ground 1e30")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def fit(capacitors, pseudo_res, cp_ota, frequency, gain):
    """The model's blocks from the block runs (figures in pF, pS and fF as the decks print them).

    The pseudo-resistor's capacitance across it adds to Cf, and the rest of its capacitance at the
    OTA input, with the top's wiring, to Cp.
    """
    c_ab, c_a = 1e-15 * pseudo_res["c_ab_ff"], 1e-15 * pseudo_res["c_a_ff"]
    return channel.Blocks(cin=1e-12 * capacitors["cin_pf"], cf=1e-12 * capacitors["cf_pf"] + c_ab,
                          cp=1e-12 * (cp_ota + capacitors["wire_pf"]) + c_a - c_ab,
                          g_pr=1e-12 * pseudo_res["g_pr_ps"], frequency=frequency, ota_gain=gain)


def element_sweep(folder, band, reach=SWEEP_REACH_V):
    """One band's DC sweep of the element from its two halves, each from zero across outward:
    the voltage across (V), rising, and the current from a to b (A)."""
    halves = []
    for half, sign in (("negative", -1), ("positive", 1)):
        path = folder / f"pseudo_res_iv_{band}_{half}.txt"
        rows = columns(path, 4)
        across, current = rows[:, 1], rows[:, 3]
        if abs(across[0]) > 1e-9 or np.any(sign * np.diff(across) <= 0) or sign * across[-1] < reach:
            raise BenchFailure(f"{path.name}: not a sweep from 0 to {sign * reach:+g} V or beyond")
        halves.append((across, current))
    (negative, negative_current), (positive, positive_current) = halves
    return (np.concatenate([negative[:0:-1], positive]),
            np.concatenate([negative_current[:0:-1], positive_current]))


def banded(name, band, plain=()):
    """The figure's name with the band before its unit (f_hp_hz, f_hp_monitoring_hz); a name in
    plain keeps the monitoring band unnamed, as locked rows read it."""
    if band == "monitoring" and name in plain:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{band}_{unit}"


def band_model(blocks, element, temp, noise_f, ota_density, simulated):
    """One band's figures from the model: the high-pass corner, the input noise with the element's
    noise from .noise and with its whole noise at zero bias, .noise's share of that, and the
    element's linearity at full swing."""
    whole = channel.element_current_density(blocks, temp, simulated)
    return {
        "g_pr_ps": 1e12 * blocks.g_pr,
        "f_hp_hz": channel.corner(blocks, "low"),
        "noise_uvrms": 1e6 * channel.rms(noise_f, channel.input_noise_density(noise_f, blocks, ota_density, simulated)),
        "noise_junction_uvrms": 1e6 * channel.rms(noise_f, channel.input_noise_density(
            noise_f, blocks, ota_density, whole)),
        "pr_noise_ratio": float(np.sqrt(np.mean(simulated) / channel.junction_current_density(blocks, temp))),
        "element_h3_ratio": float(channel.element_h3_ratio(element, blocks.cf)),
        "element_rectified_ratio": float(channel.element_rectified_ratio(element)),
    }


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temp = float(env["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    def run(name, deck, expect, twice=(), parameters=None):
        return simulate(name, deck, folder, header, netlist, expect, twice, parameters)

    # the top's capacitors at this corner (the netlist holds only the leaves)
    (folder / "top_capacitors.spice").write_text(top_capacitors(TOP, subcircuits(Path(netlist).read_text())))
    caps = run("capacitors", DECKS / "capacitors.sp", ["cin_pf", "cf_pf", "wire_pf"])
    cin, cf = 1e-12 * caps["cin_pf"], 1e-12 * caps["cf_pf"]

    # one feedback element in each band, then its DC sweep at the bias block's operating point
    element_names = [banded(name, band) for band in channel.BANDS for name in ("g_pr_ps", "c_ab_ff", "c_a_ff")]
    pr = run("pseudo_res", DECKS / "pseudo_res.sp", element_names + ["ibias_v", "vsettle_v"])
    (folder / "element_point.spice").write_text(
        f".param ibias_level={pr['ibias_v']:.10e} vsettle_level={pr['vsettle_v']:.10e}\n")
    run("pseudo_res_sweep", DECKS / "pseudo_res_sweep.sp", [])

    # the OTA, loaded as in the channel
    (folder / "parameters.spice").write_text(f".param feedback_load={cf * cin / (cin + cf):.6e}\n")
    ota = run("ota", DECKS / "ota.sp", ["offset_mv", "input_cm_error_mv", "cp_ota_pf", "gp_ota_ps"])
    frequency, (gain,) = complex_columns(folder / "ota_gain.txt", 1)
    cm_frequency, (cm_to_dm, cm_to_cm) = complex_columns(folder / "ota_cm.txt", 2)
    ota_noise_rows = columns(folder / "ota_noise.txt", 2)
    noise_f = ota_noise_rows[:, 0]
    ota_density = ota_noise_rows[:, 1] ** 2

    # the model in each band
    bands = {}
    for band in channel.BANDS:
        element_figures = {name: pr[banded(name, band)] for name in ("g_pr_ps", "c_ab_ff", "c_a_ff")}
        blocks = fit(caps, element_figures, ota["cp_ota_pf"], frequency, gain)
        across, current = element_sweep(folder, band)
        element = channel.Element(blocks.g_pr, across, current)
        noise_rows = columns(folder / f"pseudo_res_noise_{band}.txt", 2)
        if not np.allclose(noise_rows[:, 0], noise_f):
            raise BenchFailure(f"the OTA's and the element's noise grids differ ({band})")
        simulated = noise_rows[:, 1] ** 2
        bands[band] = {"blocks": blocks, "element": element, "simulated": simulated, "figures": band_model(
            blocks, element, temp, noise_f, ota_density, simulated)}
    blocks = bands["monitoring"]["blocks"]
    model = {"gain_10hz_db": float(channel.gain_db(10.0, blocks)), "f_lp_hz": channel.corner(blocks, "high"),
             "offset_mv": ota["offset_mv"]}

    # the transistors at the same corner, band in both bands and the rest in the monitoring band
    closed = run("closed_loop", BENCHES / "closed_loop.sp", ["gain_10hz_db"])
    band_run = run("band", BENCHES / "band.sp", [banded("f_hp_hz", band) for band in channel.BANDS], ["f_lp_hz"])
    noise = run("noise", BENCHES / "noise.sp", ["noise_uvrms"])
    offset = run("offset", BENCHES / "offset.sp", ["offset_mv"])

    printed = {"cin_pf": 1e12 * blocks.cin, "cf_pf": 1e12 * blocks.cf, "cp_pf": 1e12 * blocks.cp,
               "gp_ota_ps": ota["gp_ota_ps"], "ota_dc_gain_db": float(20 * np.log10(abs(gain[0]))),
               "beta": channel.beta(blocks), **model}
    for band in channel.BANDS:
        printed.update({banded(name, band, PLAIN_NAMES): value for name, value in bands[band]["figures"].items()})
    printed.update({
        "gain_10hz_transistors_db": closed["gain_10hz_db"],
        **{banded("f_hp_transistors_hz", band): band_run[banded("f_hp_hz", band)] for band in channel.BANDS},
        "f_lp_transistors_hz": band_run["f_lp_hz"][0],
        "noise_transistors_uvrms": noise["noise_uvrms"],
        "offset_transistors_mv": offset["offset_mv"],
        "gain_error_db": model["gain_10hz_db"] - closed["gain_10hz_db"],
    })

    # Distortion at 70 C beside the thd bench, in each band, its inputs started at the model's DC
    # balance. In the channel the element's current follows its DC sweep to 0.1 % at the third
    # harmonic, but under the tone the CMFB lifts the outputs' common mode by about 11 mV, so the
    # bench's window sits that far off the balance, which moves its THD by about 0.1 dB per mV. We
    # therefore expect thd_model_error_monitoring_db within +-1.5 dB. In the diagnostic band the
    # transistors' own harmonics near -95 dB add to the element's third near -88 dB, so there we
    # expect +-6 dB, a factor of two 45 dB under the THD limit.
    if corner == THD_CORNER:
        for band, monitoring in zip(channel.BANDS, (1, 0)):
            output, common_mode = channel.harmonic_balance(THD_TONE_HZ, THD_PEAK_V, bands[band]["blocks"],
                                                           bands[band]["element"])
            model_thd = channel.distortion_db(output)
            thd = run(f"thd_{band}", BENCHES / "thd.sp", ["thd_db", "hd3_db", "gain_db", "input_cm_drift_mv"],
                      parameters={"monitoring": monitoring, "start_offset": f"{common_mode:.6e}"})
            printed.update({
                banded("model_thd_db", band): model_thd,
                banded("thd_transistors_db", band): thd["thd_db"],
                banded("thd_model_error_db", band): model_thd - thd["thd_db"],
                banded("thd_start_offset_mv", band): 1e3 * common_mode,
                banded("thd_input_cm_drift_mv", band): thd["input_cm_drift_mv"],
            })
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    # parameters for the long records
    def band_record(band):
        entry = bands[band]
        return {"g_pr": entry["blocks"].g_pr, "cf": entry["blocks"].cf, "cp": entry["blocks"].cp,
                "across": entry["element"].across.tolist(), "current": entry["element"].current.tolist(),
                "noise_density": entry["simulated"].tolist()}

    record = {"corner": corner, "temp": temp, "printed": printed,
              "cin": blocks.cin, "cf": blocks.cf, "cp": blocks.cp, "g_pr": blocks.g_pr, "cf_capacitor": cf,
              "frequency": frequency.tolist(), "ota_gain": [[v.real, v.imag] for v in gain],
              "cm_frequency": cm_frequency.tolist(),
              "cm_to_dm": [[v.real, v.imag] for v in cm_to_dm], "cm_to_cm": [[v.real, v.imag] for v in cm_to_cm],
              "noise_frequency": noise_f.tolist(), "ota_noise_density": ota_density.tolist(),
              "pr_noise_density": bands["monitoring"]["simulated"].tolist(),
              "pr_across": bands["monitoring"]["element"].across.tolist(),
              "pr_current": bands["monitoring"]["element"].current.tolist(),
              "bands": {band: band_record(band) for band in channel.BANDS}}
    (folder / "model.json").write_text(json.dumps(record))


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
