"""Every row of design/sizes.csv must match the W and L of its instance in ip/<block>.spice."""

import csv
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.csv"
NETLISTS = ROOT / "ip"
TOLERANCE = 0.005

sys.path.insert(0, str(ROOT / "design"))

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class NetlistError(Exception):
    pass


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    for marker in (" $", "\t$", ";"):
        if marker in line:
            line = line[:line.index(marker)]
    return line.rstrip()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = strip_comment(raw)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(path):
    """MOS devices of a netlist as {INSTANCE: (model, w, l)}."""
    devices = {}
    for line in logical_lines(Path(path).read_text()):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0][0].lower() not in "xm":
            continue
        models = [word for word in words[1:] if "=" not in word and MOS_MODEL.match(word)]
        if not models:
            if words[0][0].lower() == "m":
                raise NetlistError(f"MOS line without a sky130 fet model: {line}")
            continue
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        sizes = []
        for key in ("w", "l"):
            value = parameters.get(key)
            if value is None or not NUMBER.match(value):
                raise NetlistError(f"{words[0]}: {key}={value} is not a plain number in um: {line}")
            sizes.append(float(value))
        instance = words[0].upper()
        if instance in devices:
            raise NetlistError(f"{words[0]} appears twice in {path}")
        devices[instance] = (models[0].lower(), sizes[0], sizes[1])
    return devices


def read_sizes(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    required = {"block", "instance", "device", "w_um", "l_um"}
    if not rows or not required <= set(rows[0]):
        raise ValueError(f"{path}: no rows or missing columns {sorted(required)}")
    for row in rows:
        for key in ("w_um", "l_um"):
            row[key] = float(row[key])
    return rows


def compare(rows, devices):
    problems = []
    listed = set()
    for row in rows:
        instance = row["instance"].upper()
        listed.add(instance)
        if instance not in devices:
            problems.append(f"{row['instance']}: in sizes.csv but not in the netlist")
            continue
        model, width, length = devices[instance]
        if model != f"sky130_fd_pr__{row['device']}".lower():
            problems.append(f"{row['instance']}: netlist has {model}, sizes.csv has {row['device']}")
        if abs(width - row["w_um"]) > TOLERANCE:
            problems.append(f"{row['instance']}: netlist W={width:g}, sizes.csv W={row['w_um']:g}")
        if abs(length - row["l_um"]) > TOLERANCE:
            problems.append(f"{row['instance']}: netlist L={length:g}, sizes.csv L={row['l_um']:g}")
    for instance in sorted(set(devices) - listed):
        problems.append(f"{instance}: MOS device in the netlist without a row in sizes.csv")
    return problems


def blocks():
    try:
        names = sorted({row["block"] for row in read_sizes(SIZES)})
    except (OSError, ValueError) as error:
        return [pytest.param(None, id=f"unreadable: {error}")]
    return names


@pytest.mark.parametrize("block", blocks())
def test_block_matches_netlist(block):
    assert block is not None, f"{SIZES} is missing or unreadable"
    netlist = NETLISTS / f"{block}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} does not exist")
    rows = [row for row in read_sizes(SIZES) if row["block"] == block]
    problems = compare(rows, parse_netlist(netlist))
    assert not problems, "\n".join(problems)


def test_sizes_csv_is_current():
    import sizes

    written = SIZES.read_text()
    assert written == sizes.render_csv(sizes.compute()), "design/sizes.csv is stale, run design/sizes.py"


# Parser and comparison on a small netlist

FAKE = """\
* fake block
.subckt fake_ota inp inn out vdd vss
XM1 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=29.94 l=2 ad=8.68 as=8.68 pd=60.46 ps=60.46 $ input pair
xm2 n2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt
+ W = 29.94 L = 2.0 AD=8.68 AS=8.68 PD=60.46 PS=60.46 $ input pair
* XM9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 commented out
XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=4 ad=0.32 as=0.32 pd=2.82 ps=2.82
XM5 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xbias bias vdd vss fake_bias
.ends
"""

ROWS = [
    {"block": "fake_ota", "instance": "XM1", "device": "pfet_01v8_lvt", "w_um": 29.94, "l_um": 2.0},
    {"block": "fake_ota", "instance": "XM2", "device": "pfet_01v8_lvt", "w_um": 29.94, "l_um": 2.0},
    {"block": "fake_ota", "instance": "XM3", "device": "nfet_01v8", "w_um": 1.12, "l_um": 4.0},
    {"block": "fake_ota", "instance": "XM5", "device": "pfet_01v8", "w_um": 20.0, "l_um": 4.0},
]


def fake(tmp_path, text=FAKE):
    path = tmp_path / "fake_ota.spice"
    path.write_text(text)
    return parse_netlist(path)


def test_parser_reads_fake_netlist(tmp_path):
    assert fake(tmp_path) == {
        "XM1": ("sky130_fd_pr__pfet_01v8_lvt", 29.94, 2.0),
        "XM2": ("sky130_fd_pr__pfet_01v8_lvt", 29.94, 2.0),
        "XM3": ("sky130_fd_pr__nfet_01v8", 1.12, 4.0),
        "XM5": ("sky130_fd_pr__pfet_01v8", 20.0, 4.0),
    }


def test_matching_netlist_passes(tmp_path):
    assert compare(ROWS, fake(tmp_path)) == []


def test_wrong_width_is_caught(tmp_path):
    devices = fake(tmp_path, FAKE.replace("w=1.12 l=4", "w=1.13 l=4"))
    assert compare(ROWS, devices) == ["XM3: netlist W=1.13, sizes.csv W=1.12"]

    devices = fake(tmp_path, FAKE.replace("W = 29.94", "W = 59.88"))
    assert compare(ROWS, devices) == ["XM2: netlist W=59.88, sizes.csv W=29.94"]


def test_wrong_length_and_model_are_caught(tmp_path):
    devices = fake(tmp_path, FAKE.replace("w=20 l=4", "w=20 l=2").replace("vdd sky130_fd_pr__pfet_01v8 w=20",
                                                                            "vdd sky130_fd_pr__pfet_01v8_hvt w=20"))
    assert compare(ROWS, devices) == [
        "XM5: netlist has sky130_fd_pr__pfet_01v8_hvt, sizes.csv has pfet_01v8",
        "XM5: netlist L=2, sizes.csv L=4",
    ]


def test_missing_and_extra_devices_are_caught(tmp_path):
    text = FAKE.replace("XM5 tail", "XM6 tail")
    assert compare(ROWS, fake(tmp_path, text)) == [
        "XM5: in sizes.csv but not in the netlist",
        "XM6: MOS device in the netlist without a row in sizes.csv",
    ]


@pytest.mark.parametrize("line", [
    "XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=4",
    "XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.12u l=4",
    "XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 l=4",
    "M3 n1 n1 vss vss nch w=1 l=4",
])
def test_unparsed_device_fails(tmp_path, line):
    with pytest.raises(NetlistError):
        fake(tmp_path, FAKE.replace("XM3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=4", line))


def test_duplicate_instance_fails(tmp_path):
    with pytest.raises(NetlistError):
        fake(tmp_path, FAKE.replace("XM5 tail", "XM3 tail"))


def test_missing_or_garbled_sizes_fail(tmp_path):
    with pytest.raises(OSError):
        read_sizes(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# generated\nblock,instance,w_um\nfake_ota,XM1,1\n")
    with pytest.raises(ValueError):
        read_sizes(garbled)
    garbled.write_text("# generated\nblock,instance,device,w_um,l_um\nfake_ota,XM1,nfet_01v8,wide,1\n")
    with pytest.raises(ValueError):
        read_sizes(garbled)
