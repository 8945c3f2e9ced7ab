"""The follower offset bench's sources and measurement on an ideal follower."""

import pytest

from standin import BenchError, run

CASES = ["follower_ideal"]
FIGURES = ["follower_offset_mv", "follower_idd_na"]


def follower_offset(offset_mv=0.0, idd_na=300.0, alive=1, cases=CASES):
    params = {"standin_offset_mv": offset_mv, "standin_idd_na": idd_na, "standin_alive": alive}
    return run("follower_offset", cases, FIGURES, params)


@pytest.mark.parametrize("offset_mv", [0.37, -1.2])
def test_follower_offset_known_answer(offset_mv):
    # 0.1 uV is far inside a factor of two or a swapped sign of either offset
    assert follower_offset(offset_mv)["follower_offset_mv"] == pytest.approx(offset_mv, abs=1e-4)


@pytest.mark.parametrize("idd_na", [150.0, 362.0])
def test_follower_supply_current_known_answer(idd_na):
    # the bias diode's 1 uA reference stays out of the figure
    assert follower_offset(idd_na=idd_na)["follower_idd_na"] == pytest.approx(idd_na, abs=0.01)


def test_follower_dead_output_fails():
    with pytest.raises(BenchError):
        follower_offset(alive=0)


def test_follower_missing_subcircuit_fails():
    # the booster benches' resistor stand-ins for the kit transistors, and no follower
    with pytest.raises(BenchError, match="well_follower"):
        follower_offset(cases=["booster_bias"])
