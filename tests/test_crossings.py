"""The crossings runner's readers, on signoff sim output typed in here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import run  # noqa: E402

SIM = """\
closed_loop ss_hot_low temp=0: input_cm_error_mv=-5.3068, gain_10hz_db=39.991, phase_10hz_deg=-0.034783
closed_loop ss_hot_low temp=70: input_cm_error_mv=-0.012, gain_10hz_db=39.975, phase_10hz_deg=3.3
row gain_10hz, met on the schematic: 39.975 dB (at least 39.7, at most 40.3) at ss_hot_low temp=70
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain at 10 Hz | at least 39.7, at most 40.3 | 39.975 | dB | ss_hot_low temp=70 | 39.975 | 39.991 | met on the schematic |
| High-pass corner | at most 1 | 1.2 | Hz | ss_hot_low | 1.2 | 1.2 | missed on the schematic |
"""


def test_figures_of_each_run():
    rows = run.parse_figures("closed_loop", SIM)
    assert len(rows) == 6
    assert rows[1] == ("ss_hot_low temp=0", "gain_10hz_db", "39.991")
    assert rows[5] == ("ss_hot_low temp=70", "phase_10hz_deg", "3.3")


def test_other_benches_and_row_lines_are_not_figures():
    assert run.parse_figures("band", SIM) == []


def test_timed_out_run_is_a_row_without_value():
    text = SIM + ("closed_loop ss_hot_low temp=27: ngspice had not finished after 1 minutes "
                  "(patience = 3 triples every time-out); see run.log\n")
    rows = run.parse_figures("closed_loop", text)
    assert len(rows) == 7
    assert rows[6][:2] == ("ss_hot_low temp=27", "")
    assert rows[6][2].startswith("no value: ngspice had not finished")


def test_failed_run_is_a_row_without_value():
    rows = run.parse_figures("closed_loop", "closed_loop tt temp=0: ngspice: Error: timestep too small\n")
    assert rows == [("tt temp=0", "", "no value: ngspice: Error: timestep too small")]


def test_garbled_figures_line_fails():
    with pytest.raises(run.CrossingError):
        run.parse_figures("closed_loop", "closed_loop tt: no figures here\n")


def test_table_verdicts():
    table = run.parse_table(TABLE)
    assert table["Closed-loop gain at 10 Hz"] == (
        "at least 39.7, at most 40.3", "39.975 dB at ss_hot_low temp=70", "met on the schematic")
    assert table["High-pass corner"][2] == "missed on the schematic"
    assert len(table) == 2


def test_failed_run_is_written_down():
    crossing = ("ss_hot_low", "ss", 1.62, 70, "high")
    result = (crossing, "closed_loop", 1, "Error: timestep too small", [], {})
    lines = run.records(result, "signoff/channel.toml")
    assert ["ss_hot_low", "ss", 1.62, 70, "high", "closed_loop", "", "gain_10hz_db", "no value"] == lines[0][:9]
    assert lines[-1][8] == "run failed" and "timestep too small" in lines[-1][12]


def test_figure_read_by_two_rows_gets_both_verdicts(tmp_path, monkeypatch):
    config = tmp_path / "two.toml"
    config.write_text('[[spec]]\nname = "gain_10hz"\nabout = "Closed-loop gain at 10 Hz"\n'
                      'figure = "closed_loop.gain_10hz_db"\n'
                      '[[spec]]\nname = "gain_hot"\nabout = "High-pass corner"\nfigure = "closed_loop.gain_10hz_db"\n')
    monkeypatch.setattr(run, "ROOT", tmp_path)
    crossing = ("ss_hot_low", "ss", 1.62, 70, "high")
    result = (crossing, "closed_loop", 0, SIM, run.parse_figures("closed_loop", SIM), run.parse_table(TABLE))
    lines = [line for line in run.records(result, "two.toml") if line[7] == "gain_10hz_db"]
    assert [(line[6], line[9], line[12]) for line in lines] == [
        ("ss_hot_low temp=0", "gain_10hz", "met on the schematic"),
        ("ss_hot_low temp=0", "gain_hot", "missed on the schematic"),
        ("ss_hot_low temp=70", "gain_10hz", "met on the schematic"),
        ("ss_hot_low temp=70", "gain_hot", "missed on the schematic"),
    ]
