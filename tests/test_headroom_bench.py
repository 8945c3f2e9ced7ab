"""The headroom bench's sources and measurement on ideal blocks whose margins are known."""

import re
import shutil
import subprocess

import pytest

from standin import BENCHES, ERROR, BenchError, deck, figures, run

CASES = ["kit_standins", "headroom_blocks"]
FIGURES = ["rest_min_margin_mv", "swing_min_margin_mv", "input_cm_error_mv"]
REST, SWING = 0, 1
NONE = (0, REST, 0)

# the bench's lists in the order that it reads them, which the stand-in's device ids count through
LISTS = {
    "nfet": ["xota.xmt1", "xota.xmip1", "xota.xmin1", "xbnp.xmd", "xbnp.xmo", "xbnn.xmd", "xbnn.xmo",
             "xbpp.xmt", "xbpp.xmref", "xbpp.xmsense", "xbpn.xmt", "xbpn.xmref", "xbpn.xmsense", "xcmfb.xmtp",
             "xcmfb.xmtn", "xcmfb.xmop", "xcmfb.xmrp", "xcmfb.xmon", "xcmfb.xmrn"],
    "nfet_lvt": ["xota.xmncp", "xota.xmncn"],
    "pfet": ["xota.xmlfp1", "xota.xmlfn1", "xbnp.xmt", "xbnn.xmt", "xbnp.xmref", "xbnp.xmsense", "xbnn.xmref",
             "xbnn.xmsense"],
    "pfet_lvt": ["xota.xmlcp", "xota.xmlcn", "xcmfb.xmds", "xcmfb.xmdc", "xota.xmpcp", "xota.xmpcn", "xbpp.xmd",
                 "xbpp.xmo", "xbpn.xmd", "xbpn.xmo"],
}
DEVICES = [device for names in LISTS.values() for device in names]
IDS = {device: number for number, device in enumerate(DEVICES, start=1)}
FIRST, LAST = IDS["xota.xmt1"], IDS["xbpn.xmo"]


def parameters(vdsat, rest, swing, one, two, shift, cm):
    return {"standin_vdsat": vdsat, "standin_rest_mv": rest, "standin_swing_mv": swing,
            "standin_one_id": one[0], "standin_one_place": one[1], "standin_one_mv": one[2],
            "standin_two_id": two[0], "standin_two_place": two[1], "standin_two_mv": two[2],
            "standin_shift_mv": shift, "standin_cm_mv": cm}


def headroom(vdsat=0.2, rest=120, swing=80, one=NONE, two=NONE, shift=0, cm=0, folder=BENCHES, cases=CASES):
    return run("headroom", cases, FIGURES, parameters(vdsat, rest, swing, one, two, shift, cm), folder=folder)


def least(place, rest=120, swing=80, one=NONE, two=NONE):
    margins = {number: swing if place == SWING else rest for number in IDS.values()}
    for number, where, margin in (two, one):
        if number and where == place:
            margins[number] = margin
    return min(margins.values())


def printed(folder, params):
    """Every figure that the bench prints, errors or not."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    path = folder / "headroom_run.sp"
    path.write_text(deck("headroom", CASES, params, folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    return figures(log), [line for line in log.splitlines() if ERROR.search(line)]


def with_ghost(folder, kind, position):
    """A copy of the bench whose list kind also names a device that the netlist lacks."""
    text = (BENCHES / "headroom.sp").read_text()
    names = LISTS[kind]
    listed = " ".join(["xota.xmghost", *names] if position == "first" else [*names, "xota.xmghost"])
    text, count = re.subn(rf"^set {kind} = \(.*\)$", f"set {kind} = ( {listed} )", text, flags=re.MULTILINE)
    assert count == 1
    (folder / "headroom.sp").write_text(text)
    return folder


def test_stand_in_ids_follow_the_bench_lists():
    text = (BENCHES / "headroom.sp").read_text()
    lists = {name: names.split() for name, names in re.findall(r"^set (\w+) = \((.*)\)$", text, re.MULTILINE)}
    order = re.findall(r"^\s*foreach device \$(\w+)$", text, re.MULTILINE)
    assert order == list(LISTS)
    assert lists == LISTS


@pytest.mark.parametrize("vdsat, rest, swing", [
    (0.2, 120, 80),
    (0.1, 60, 150),
    (0.3, 250, 250),
    (0.2, -50, -150),
])
def test_headroom_known_margins(vdsat, rest, swing):
    # every device at one margin, so a factor, a sign or the two places swapped shows
    found = headroom(vdsat, rest, swing)
    assert found["rest_min_margin_mv"] == pytest.approx(least(REST, rest, swing), abs=1e-3)
    assert found["swing_min_margin_mv"] == pytest.approx(least(SWING, rest, swing), abs=1e-3)


@pytest.mark.parametrize("place", [REST, SWING])
@pytest.mark.parametrize("first_mv, last_mv", [(40, 60), (60, 40), (-30, 10), (10, -30)])
def test_headroom_least_of_first_and_last_listed(place, first_mv, last_mv):
    # the first listed is an NMOS of the OTA's tail, the last a PMOS of booster_n on side n
    one, two = (FIRST, place, first_mv), (LAST, place, last_mv)
    found = headroom(one=one, two=two)
    assert found["rest_min_margin_mv"] == pytest.approx(least(REST, one=one, two=two), abs=1e-3)
    assert found["swing_min_margin_mv"] == pytest.approx(least(SWING, one=one, two=two), abs=1e-3)


@pytest.mark.parametrize("one, two", [
    ((FIRST, REST, 30), (LAST, SWING, 20)),
    ((FIRST, SWING, 20), (LAST, REST, 30)),
])
def test_headroom_places_kept_apart(one, two):
    found = headroom(one=one, two=two)
    assert found["rest_min_margin_mv"] == pytest.approx(least(REST, one=one, two=two), abs=1e-3)
    assert found["swing_min_margin_mv"] == pytest.approx(least(SWING, one=one, two=two), abs=1e-3)


@pytest.mark.parametrize("place", [REST, SWING])
@pytest.mark.parametrize("device", DEVICES)
def test_headroom_every_listed_device_can_be_least(device, place):
    # each booster's twin on the other side keeps the common margin, so the sides are told apart
    one = (IDS[device], place, 25)
    found = headroom(vdsat=0.15, rest=90, swing=70, one=one)
    assert found["rest_min_margin_mv"] == pytest.approx(least(REST, 90, 70, one), abs=1e-3)
    assert found["swing_min_margin_mv"] == pytest.approx(least(SWING, 90, 70, one), abs=1e-3)


@pytest.mark.parametrize("shift, cm", [(5, 0), (-12, 10), (3, -20), (-7, -20)])
def test_headroom_input_common_mode_error_has_its_sign(shift, cm):
    # the inputs sit shift above the outputs wherever the outputs sit against vcm
    assert headroom(shift=shift, cm=cm)["input_cm_error_mv"] == pytest.approx(shift, abs=1e-6)


@pytest.mark.parametrize("kind", list(LISTS))
@pytest.mark.parametrize("position", ["first", "last"])
def test_headroom_missing_device_prints_no_margin(tmp_path, kind, position):
    folder = with_ghost(tmp_path, kind, position)
    found, errors = printed(folder, parameters(0.2, 120, 80, (FIRST, REST, 40), (LAST, SWING, 30), 0, 0))
    assert errors
    assert "rest_min_margin_mv" not in found
    assert "swing_min_margin_mv" not in found
    with pytest.raises(BenchError):
        headroom(folder=folder)


@pytest.mark.parametrize("cases", [["kit_standins"], ["headroom_blocks"]])
def test_headroom_missing_stand_in_fails(cases):
    with pytest.raises(BenchError):
        headroom(cases=cases)
