#!/usr/bin/env python3
"""Transistor sizes from gm/ID targets; writes design/sizes.csv for tests/test_sizes.py."""

import csv
import io
import sys
from pathlib import Path

import gmid

OUTPUT = Path(__file__).resolve().parent / "sizes.csv"
GRID = 0.01
MINIMUM_WIDTH = {"nfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8": 0.42, "pfet_01v8_lvt": 0.42}
MINIMUM_LENGTH = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}
COLUMNS = ["block", "instance", "device", "w_um", "l_um", "gm_id", "current_a", "vgs", "vdsat", "reason"]

# Design targets, one row per instance. Give either gm/ID and current (A), or W (um)
# for devices set by something other than gm/ID. A W row with a current gets its gm/ID
# read back from the table.
#   block, instance, device, L (um), gm/ID (1/V), current (A), W (um), reason
TARGETS = [
    # ota
    *[("ota", f"XMT{unit}", "nfet_01v8", 4, None, 1e-6, 2, "unit of the vtail diode, long L for CMRR")
      for unit in range(1, 11)],
    *[("ota", f"XM{side}{finger}", "nfet_01v8", 8, None, 1.25e-6, 16,
       "one of four fingers, 512 um2 a side sets the flicker noise")
      for side in ("IN", "IP") for finger in range(1, 5)],
    ("ota", "XMNCP", "nfet_01v8_lvt", 1, None, 5e-6, 120, "lvt in weak inversion keeps Vgs low under booster_p"),
    ("ota", "XMNCN", "nfet_01v8_lvt", 1, None, 5e-6, 120, "lvt in weak inversion keeps Vgs low under booster_p"),
    ("ota", "XMPCP", "pfet_01v8_lvt", 0.5, None, 5e-6, 80, "lvt near weak inversion, low Vsg over booster_n's floor at sf and 0 C"),
    ("ota", "XMPCN", "pfet_01v8_lvt", 0.5, None, 5e-6, 80, "lvt near weak inversion, low Vsg over booster_n's floor at sf and 0 C"),
    *[("ota", f"XMLF{side}{unit}", "pfet_01v8", 8, None, 1e-6, 5, "fixed load unit, long L for low flicker noise at the input")
      for side in ("P", "N") for unit in range(1, 5)],
    ("ota", "XMLCP", "pfet_01v8_lvt", 5, None, 1e-6, 10, "CMFB-driven load part, copy of the lvt CMFB diode"),
    ("ota", "XMLCN", "pfet_01v8_lvt", 5, None, 1e-6, 10, "CMFB-driven load part, copy of the lvt CMFB diode"),

    # booster_p
    ("booster_p", "XMT", "pfet_01v8", 2, None, 1e-6, 8, "tail, same density as the vb_bp diode"),
    ("booster_p", "XMREF", "pfet_01v8", 0.5, None, 0.5e-6, 80,
     "standard VT in weak inversion, well on the tail, Vsg tracks the cascode's Vgs, 40 um2 for offset"),
    ("booster_p", "XMSENSE", "pfet_01v8", 0.5, None, 0.5e-6, 80, "matches XMREF"),
    ("booster_p", "XMD", "nfet_01v8", 2, None, 0.5e-6, 2, "mirror diode, long L for gain"),
    ("booster_p", "XMO", "nfet_01v8", 2, None, 0.5e-6, 2, "matches XMD"),

    # booster_n
    ("booster_n", "XMT", "nfet_01v8", 4, None, 1e-6, 2, "tail, twin of the vb_bn diode"),
    ("booster_n", "XMREF", "nfet_01v8", 13, 10.52, 0.5e-6, None,
     "larger Vgs lowers the output floor, 21 um2 for offset"),
    ("booster_n", "XMSENSE", "nfet_01v8", 13, 10.52, 0.5e-6, None, "matches XMREF"),
    ("booster_n", "XMD", "pfet_01v8_lvt", 2, None, 0.5e-6, 2, "lvt mirror diode leaves the pair room"),
    ("booster_n", "XMO", "pfet_01v8_lvt", 2, None, 0.5e-6, 2, "matches XMD"),

    # cmfb
    ("cmfb", "XMTP", "nfet_01v8", 4, None, 1e-6, 8, "wide tail, low Vdsat under the pair at the low output, twin of the vb_cm diode"),
    ("cmfb", "XMTN", "nfet_01v8", 4, None, 1e-6, 8, "wide tail, low Vdsat under the pair at the low output, twin of the vb_cm diode"),
    *[("cmfb", instance, "nfet_01v8", 8, None, 0.5e-6, 4, "moderate inversion, low Vgs leaves the tail room at the low output")
      for instance in ("XMOP", "XMRP", "XMON", "XMRN")],
    ("cmfb", "XMDS", "pfet_01v8_lvt", 5, None, 1e-6, 10, "twin of XMDC keeps both drains alike"),
    ("cmfb", "XMDC", "pfet_01v8_lvt", 5, None, 1e-6, 10, "lvt vcmfb diode leaves the high-side pair room at sf, 1.62 V and 0 C"),

    # bias
    ("bias", "XMN0", "nfet_01v8", 4, None, 1e-6, 2, "1 uA reference diode, unit of the NMOS mirrors"),
    ("bias", "XMPH", "pfet_01v8", 4, None, 0.5e-6, 0.42, "dense vref_p diode, minimum W for strong inversion"),
    ("bias", "XMNH", "nfet_01v8", 8, None, 0.5e-6, 2, "twice the reference L for about 0.5 uA"),
    ("bias", "XMPF", "pfet_01v8", 1, None, 0.5e-6, 10,
     "follower, vref_p about 0.3 V below the supply for the PMOS cascodes at the high swing end"),
    ("bias", "XMPS", "pfet_01v8", 8, None, 1e-6, 5, "load unit copy feeding the follower and the cascode replica"),
    ("bias", "XMRC", "pfet_01v8_lvt", 1, None, 0.5e-6, 4, "OTA cascode density at 0.5 uA"),
    ("bias", "XMRCS", "nfet_01v8", 8, None, 0.5e-6, 2, "twice the reference L for about 0.5 uA"),
    ("bias", "XMNL", "nfet_01v8", 4, None, 1e-6, 2, "1 uA mirror unit"),
    ("bias", "XMPL", "pfet_01v8", 8, None, 1e-6, 5, "vload replica of one load unit"),
    ("bias", "XMPLC", "pfet_01v8_lvt", 1, None, 1e-6, 8, "OTA cascode density at 1 uA"),
    ("bias", "XMNB", "nfet_01v8", 4, None, 1e-6, 2, "1 uA mirror unit"),
    ("bias", "XMPB", "pfet_01v8", 2, None, 1e-6, 8, "vb_bp diode, twin of the booster_p tail"),
    *[("bias", instance, "pfet_01v8", 8, None, 1e-6, 5, "load unit copy, 1 uA")
      for instance in ("XMPT", "XMPN", "XMPC")],
    ("bias", "XMNT", "nfet_01v8", 4, None, 1e-6, 2, "vtail diode, unit of the OTA tail"),
    ("bias", "XMNN", "nfet_01v8", 4, None, 1e-6, 2, "vb_bn diode, twin of the booster_n tail"),
    ("bias", "XMNC", "nfet_01v8", 4, None, 1e-6, 8, "vb_cm diode, twin of each CMFB tail"),
    *[("bias", instance, "nfet_01v8_lvt", 2, None, 0.03e-6, 32,
       "sparse lvt follower of one OTA input, vref_n tracks the input pair's source")
      for instance in ("XMRFP", "XMRFN")],
    ("bias", "XMRFS", "nfet_01v8", 16, None, 0.06e-6, 0.5, "about 60 nA for both vref_n followers"),

    # bias, settle gate
    ("bias", "Xsettle_inv_n", "nfet_01v8", 0.15, None, None, 0.42, "settle_n inverter, logic only"),
    ("bias", "Xsettle_inv_p", "pfet_01v8", 0.15, None, None, 0.42, "settle_n inverter, logic only"),
    ("bias", "Xsettle_sink", "nfet_01v8", 16, None, 60e-9, 0.42, "about 60 nA, a 1/17 copy of ibias"),
    ("bias", "Xsettle_sink_on", "nfet_01v8", 0.15, None, None, 0.42, "drain switch of the sink, carries only the sink current"),
    ("bias", "Xsettle_bp_off", "pfet_01v8", 0.15, None, None, 0.42, "turns the PMOS sources off while idle"),
    *[("bias", f"Xsettle_diode{unit}", "pfet_01v8", 4, None, None, 1, "mirror unit") for unit in range(1, 9)],
    *[("bias", f"Xsettle_tail{unit}", "pfet_01v8", 4, None, None, 1, "mirror unit") for unit in range(1, 4)],
    ("bias", "Xsettle_in_ref", "pfet_01v8_lvt", 2, None, None, 4, "low VT leaves tail headroom at 1.62 V"),
    ("bias", "Xsettle_in_fb", "pfet_01v8_lvt", 2, None, None, 4, "matches Xsettle_in_ref"),
    ("bias", "Xsettle_load_d", "nfet_01v8", 4, None, None, 1, "long L keeps the mirror offset low"),
    ("bias", "Xsettle_load_o", "nfet_01v8", 4, None, None, 1, "matches Xsettle_load_d"),
    ("bias", "Xsettle_comp", "pfet_01v8", 6, None, None, 6,
     "dominant pole capacitor, inverted over the whole vsettle range"),
    ("bias", "Xsettle_out_pass", "nfet_01v8", 0.15, None, None, 0.42,
     "opens while idle so the pull-up never meets the amplifier output"),
    ("bias", "Xsettle_rep_src", "pfet_01v8", 4, None, None, 1, "mirror unit"),
    *[("bias", f"Xsettle_rep{unit}", "pfet_01v8", 1, None, None, 0.42, "copy of the settle device")
      for unit in range(1, 11)],
    ("bias", "Xsettle_pullup", "pfet_01v8", 0.15, None, None, 0.42, "vsettle to VDD while idle"),
    ("bias", "Xsettle_src_off", "pfet_01v8", 0.15, None, None, 0.42,
     "parks the replica high so each settle pulse starts with vsettle low"),

    # pseudo_res
    ("pseudo_res", "XMA", "pfet_01v8", 16, None, None, 0.42,
     "longest bin that passes the model check at ss, least junction on the OTA input"),
    ("pseudo_res", "XMB", "pfet_01v8", 16, None, None, 0.42, "twin of XMA, so the current is odd"),
    ("pseudo_res", "Xsettle", "pfet_01v8", 1, None, None, 0.42, "unit of the settle replica in the bias"),
    *[("pseudo_res", f"XD{stage}{side}{unit}", "pfet_01v8", 8, None, None, 0.42,
       "gate loop diode, the element's W bin so the loop tracks it")
      for stage in (1, 3) for side in "ab" for unit in range(1, 11)],
    *[("pseudo_res", f"XM2{side}{unit}", "pfet_01v8", 8, None, None, 0.42, "gate loop follower, weak inversion at 1 nA")
      for side in "ab" for unit in range(1, 5)],
    *[("pseudo_res", f"XI1{side}", "nfet_01v8", 16, None, None, 0.42, "unit of the vel_n1 diode") for side in "ab"],
    *[("pseudo_res", f"XI2{side}", "pfet_01v8", 8, None, None, 1, "unit of the vel_p diode") for side in "ab"],
    *[("pseudo_res", f"XI3{side}{unit}", "nfet_01v8", 16, None, None, 0.42, "series unit of the vel_n3 diode")
      for side in "ab" for unit in range(1, 5)],

    # well_follower
    ("well_follower", "XMT", "nfet_01v8", 16, None, 125e-9, 1, "tail, about 125 nA under the 2/4 vbias diode"),
    *[("well_follower", f"XM{side}{unit}", "nfet_01v8", 20, None, None, 40,
       "input pair unit, 1600 um2 a side for offset, in a p-well on tail") for side in ("IN", "FB") for unit in (1, 2)],
    *[("well_follower", f"XM{side}{string}{unit}", "pfet_01v8", 16, None, None, 32,
       "mirror unit, four strings of three a side, W/L of 8/3 puts the diode near 0.9 V at ff_hot")
      for side in ("D", "O") for string in range(1, 5) for unit in "abc"],

    # element_bias
    ("element_bias", "XMREF", "nfet_01v8", 16, None, 60e-9, 0.42, "about 60 nA, a 1/17 copy of ibias"),
    *[("element_bias", f"XPD{unit}", "pfet_01v8", 8, None, None, 1, "vel_p diode unit, 4 nA") for unit in range(1, 16)],
    ("element_bias", "XINVN", "nfet_01v8", 0.15, None, None, 0.42, "hp_mode inverter, logic only"),
    ("element_bias", "XINVP", "pfet_01v8", 0.15, None, None, 0.42, "hp_mode inverter, logic only"),
    ("element_bias", "XPMON", "pfet_01v8", 8, None, None, 1, "monitoring reference, one vel_p unit"),
    ("element_bias", "XSMON", "pfet_01v8", 2, None, None, 0.42, "long switch, its leakage far under 0.4 nA"),
    *[("element_bias", f"XPDG{unit}", "pfet_01v8", 8, None, None, 1, "diagnostic reference, series vel_p unit")
      for unit in range(1, 10)],
    ("element_bias", "XSDIAG", "pfet_01v8", 2, None, None, 0.42, "long switch, as XSMON"),
    *[("element_bias", f"XN1D{unit}", "nfet_01v8", 16, None, None, 0.42, "vel_n1 diode unit") for unit in range(1, 11)],
    ("element_bias", "XP3", "pfet_01v8", 8, None, None, 1, "vel_p unit feeding the vel_n3 diode"),
    *[("element_bias", f"XN3D{unit}", "nfet_01v8", 16, None, None, 0.42, "vel_n3 diode unit") for unit in range(1, 11)],
]


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def tabulated(device, length):
    return (gmid.TABLES / f"{device}.csv").is_file() and any(
        abs(value - length) <= gmid.LENGTH_TOLERANCE * value for value in gmid.lengths(device))


def compute(targets=TARGETS, warn=sys.stderr):
    rows = []
    seen = set()
    for target in targets:
        if len(target) != 8:
            raise ValueError(f"target needs 8 fields, got {target!r}")
        block, instance, device, length, gm_id, current, width, reason = target
        name = f"{block}/{instance}"
        if not block or not instance or not str(reason).strip():
            raise ValueError(f"{name}: block, instance and reason are required")
        if (block, instance.upper()) in seen:
            raise ValueError(f"{name}: instance listed twice")
        seen.add((block, instance.upper()))
        if device not in MINIMUM_WIDTH:
            raise ValueError(f"{name}: unknown device {device}")
        if not (length >= MINIMUM_LENGTH[device] and on_grid(length)):
            raise ValueError(f"{name}: L={length} um is below {MINIMUM_LENGTH[device]} um or off the {GRID} um grid")

        lookup = {}
        if gm_id is not None:
            if width is not None:
                raise ValueError(f"{name}: give gm/ID or W, not both")
            if current is None:
                raise ValueError(f"{name}: gm/ID needs a current")
            exact = gmid.width(device, length, gm_id, current)
            lookup = gmid.lookup(device, length, gm_id)
            width = round(exact / GRID) * GRID
            if width < MINIMUM_WIDTH[device]:
                print(f"warning: {name} needs W={exact:.3f} um, raised to the {MINIMUM_WIDTH[device]} um minimum, "
                      f"so it will run below gm/ID {gm_id}", file=warn)
                width = MINIMUM_WIDTH[device]
        else:
            if width is None:
                raise ValueError(f"{name}: give gm/ID or W")
            if not (width >= MINIMUM_WIDTH[device] and on_grid(width)):
                raise ValueError(f"{name}: W={width} um is below {MINIMUM_WIDTH[device]} um or off the {GRID} um grid")
            if current is not None and tabulated(device, length):
                lookup = gmid.at_density(device, length, current / width)
                gm_id = round(lookup["gm_id"], 2)

        rows.append({
            "block": block,
            "instance": instance,
            "device": device,
            "w_um": f"{width:.2f}",
            "l_um": f"{length:.2f}",
            "gm_id": "" if gm_id is None else f"{gm_id:g}",
            "current_a": "" if current is None else f"{current:.4g}",
            "vgs": f"{lookup['vgs']:.3f}" if lookup else "",
            "vdsat": f"{lookup['vdsat']:.3f}" if lookup else "",
            "reason": str(reason).strip(),
        })
    return rows


def render_csv(rows):
    buffer = io.StringIO()
    buffer.write("# generated by design/sizes.py from its TARGETS table; do not edit by hand\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


def render_table(rows):
    header = ["block", "instance", "device", "W um", "L um", "gm/ID", "I uA", "Vgs", "Vdsat", "reason"]
    lines = []
    for row in rows:
        current = f"{float(row['current_a']) * 1e6:.3g}" if row["current_a"] else "-"
        lines.append([row["block"], row["instance"], row["device"], row["w_um"], row["l_um"],
                      row["gm_id"] or "-", current, row["vgs"] or "-", row["vdsat"] or "-", row["reason"]])
    widths = [max(len(str(line[i])) for line in [header] + lines) for i in range(len(header) - 1)]
    text = []
    for line in [header] + lines:
        cells = [str(cell).ljust(width) for cell, width in zip(line, widths)]
        text.append("  ".join(cells + [str(line[-1])]))
    return "\n".join(text)


def main():
    rows = compute()
    print(render_table(rows))
    OUTPUT.write_text(render_csv(rows))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
