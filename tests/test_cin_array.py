"""The committed input capacitor array is the generator's output: 100 separate units, no m=."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))

import cin_array  # noqa: E402


def test_committed_array_is_current():
    assert cin_array.OUTPUT.read_text() == cin_array.render()


def test_hundred_units_of_one_size():
    units = [line for line in cin_array.render().splitlines() if line.startswith("XC")]
    assert len(units) == 100
    assert len({line.split()[0] for line in units}) == 100
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 w=17 l=17") for line in units)
    assert not re.search(r"\bm\s*=", cin_array.render())
