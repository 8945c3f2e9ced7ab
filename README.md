# Botrena ECG channel

A fully differential, capacitively coupled ECG amplifier channel for SKY130 at 1.62 to 1.98 V and
0 to 70 °C. Each electrode drives a 60 pF input capacitor into a telescopic OTA, and a 0.6 pF
feedback capacitor with a feedback element closes each side, so the midband gain is 40 dB. All
four cascodes of the OTA are gain-boosted, which keeps the open-loop gain above 85 dB and the
closed-loop gain within ±0.3 dB at every corner. The feedback element's conductance is set by a
bias current, not by leakage, so the high-pass corner holds over temperature in either of two ECG
bands that hp_mode selects: the diagnostic band (5 to 50 mHz) and the monitoring band (0.2 to
0.53 Hz), both held at every corner and crossing without mismatch. A differential-difference
CMFB holds the outputs at vcm, and one 1 µA reference sets every bias. A fast-settle input
(settle_n) brings the input common mode in after power-up or an overload.

```
 inp --||Cin 60p--+---------------------------+
                  |  +--[pseudo_res]------+   |   (feedback element, well on a follower of in_p)
                  |  +-----||Cf 0.6p------+---|--- outn
                  +--> in_p    ota    out_n <-+
 inn --||Cin 60p--+--> in_n           out_p --+--- outp
                  (mirror image for the other side)

 booster_p x2 -> NMOS cascode gates    booster_n x2 -> PMOS cascode gates
 cmfb: outp, outn against vcm -> CMFB-driven part of the PMOS loads
 bias: ibias -> tail, booster, CMFB and load biases, vref_n, vref_p, vsettle
 element_bias: ibias, hp_mode -> the feedback elements' gate-loop currents
```

## Results

Every figure below is from a clean-clone run of `.ci/run` at commit 7a4fd93 (the netlists of this
revision), through its `signoff run signoff/channel.toml` (the row values are in
build/signoff/channel/spec/values.csv after a run). The four drawn leaves (ota,
booster_p, booster_n, cmfb) are simulated from their extracted layout, and the bias, the feedback
elements with their bias and well followers, and the capacitors from their schematic netlists
under ip/, with junction areas and estimated wire capacitance. The CI corners are tt (1.8 V,
27 °C), ss_cold (ss, 1.62 V, 0 °C), ff_hot (ff, 1.98 V, 70 °C) and two crossings of the ranges
kept as corners, sf_cold_low (sf, 1.62 V, 0 °C) and fs_hot_low (fs, 1.62 V, 70 °C). Rows that the
band moves run in both bands. The mismatch rows (CMRR and offset) take their 30 samples at tt,
ss_cold and ff_hot only. The table gives the monitoring band unless it names the diagnostic one.

| Row | Specification | tt | Worst CI corner |
|---|---|---|---|
| Closed-loop gain at 10 Hz, 0 to 70 °C | 40 dB ±0.3 dB | 39.965 dB | 39.961 dB, sf_cold_low 27 °C |
| Closed-loop gain at 10 Hz, diagnostic band | 40 dB ±0.3 dB | 39.980 dB | 39.979 dB, ss_cold 27 °C |
| Transient gain at 10 Hz, every corner | 40 dB ±0.3 dB | 39.989 dB | 39.984 dB, sf_cold_low |
| OTA DC gain | ≥ 85 dB | 111.0 dB | 105.6 dB, sf_cold_low 0 °C |
| Input noise, 0.5 to 250 Hz (.noise) | ≤ 8 µVrms (stretch 4) | 3.89 µVrms | 4.12 µVrms, ff_hot (diagnostic 4.15) |
| CMRR at 50 Hz, worst of 30 samples | ≥ 60 dB (stretch 80) | 78.6 dB | 75.3 dB, ss_cold (diagnostic band), lower at sf_cold_low |
| Input offset, mean ± 3σ of 30 samples | ±3 mV | 1.24 mV | 1.25 mV, ss_cold |
| High-pass corner, monitoring band | 0.2 to 0.53 Hz (≤ 1 Hz) | 0.301 Hz | 0.279 to 0.389 Hz |
| High-pass corner, diagnostic band | 5 to 50 mHz (≤ 1 Hz) | 28.2 mHz | 28.2 to 35.3 mHz |
| Low-pass corner | ≥ 250 Hz | 17.9 kHz | 16.2 kHz, ss_cold |
| THD at 10 Hz, 3 mV peak, ff_hot | ≤ -40 dB (goal -60) | | -58.7 dB monitoring, -80.8 dB diagnostic |
| Supply current | ≤ 40 µA at tt | 25.0 µA | |
| Signal loop phase margin | ≥ 60° | 115.9° | 114.3°, ss_cold |
| CMFB loop phase margin | ≥ 45° | 80.2° | 77.9°, ff_hot |
| Booster loops, NMOS / PMOS cascodes | ≥ 45° | 71.7° / 80.6° | 71.0° / 79.4° |
| Start-up, power-on to settled outputs | ≤ 50 ms | 4.03 ms | 4.83 ms, fs_hot_low (both bands) |
| Model minus transistors, gain at 10 Hz | ±0.1 dB | +0.028 dB | -0.026 to +0.028 dB |

hp_mode switched while a 2 mV peak tone runs keeps the outputs within 110 mV of their common
mode and returns the gain to 39.987 to 39.997 dB. The elements' bias, gate loops and well
followers draw 0.30 to 0.36 µA. The wells bench adds each input-side n-well's junction to the
substrate at its planned 144 µm² and 80 µm and takes 30 samples at ff_hot. It keeps f_HP inside
both windows (0.278 to 0.427 Hz and 29.1 to 43.1 mHz) and the inputs within 14.4 mV of the
outputs, and leaves at most 1.9 mV across an element in the monitoring band. In the diagnostic
band it leaves 7.4 to 16.4 mV across an element against ±10 mV. Most of that is systematic: in
the channel each well follower sits about 1.2 mV above its input at ff_hot, where its bench, with
a heavier load, reads 0.46 mV of |mean| + 3σ. The follower's row also misses at ss_cold
(-3.51 mV against 0.8 mV), and the element's rectified current in
the diagnostic band at 70 °C is 1.20 to 1.27 times its limit (model). These misses, the two
operating-point option faults and the crossings are in signoff/pending with their reasons. The
model's linearity record gives -57.6 dB at worst in the monitoring band (2 mV peak, sf_cold_low)
and -79.1 dB in the diagnostic band, and 10 mV/h of electrode drift stays inside the swing for an
hour at every corner in both bands (doc/records.csv).

Each drawn leaf also has a configuration of its own (signoff/ota.toml, booster_p.toml,
booster_n.toml, cmfb.toml), which requires zero errors in Magic's and KLayout's DRC, an LVS
match and one row on the leaf alone, simulated on its extracted netlist. All four end in
SIGNOFF PASS. The planted layout fault (a PMOS cascode's n-well on vdd) is caught by LVS.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Electrode inputs, any DC level from 0 V to VDD, with a 50 Hz common-mode interferer of up to 150 mV peak. At 300 mV peak the gain falls and the output distorts |
| outp, outn | out | Differential output at vcm, into 2 pF sampling capacitors |
| vcm | in | Output common-mode reference, 0.9 V, drives gates only. The CMRR figures hold at 0.9 V, and a vcm some tens of millivolts high takes the worst sample at sf_cold_low under 60 dB |
| ibias | in | 1 µA reference current into the pin |
| settle_n | in | Fast settle, active low, held low for 20 ms after power-up and after an overload |
| hp_mode | in | High-pass band, static CMOS level: low for the diagnostic band (5 to 50 mHz), high for the monitoring band (0.2 to 0.53 Hz). With mismatch the monitoring corner can rise above 0.53 Hz, though not to 1 Hz, at ss, 1.62 V, 0 °C with low passives |
| vdd, vss | supply | 1.62 to 1.98 V |

## Using it

The sign-off tool `signoff` is needed, with ngspice, Magic, netgen, KLayout and the SKY130 kit
under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run of
signoff/channel.toml ends in SIGNOFF OPEN, and signoff/pending lists every item that is still
open with its reason.

```
make demo      # draws the leaves, then the function bench at typical prints the gain at 10 Hz
make test      # pytest, the layout, then signoff run on every configuration in signoff/
```

`make test` makes a Python virtual environment under build/ with the packages of
requirements.txt (numpy, scipy, pytest, gdstk and matplotlib). `make layout` draws the four
leaves into build/gds/, and `make layout-images` renders them to doc/ with KLayout's Python
(`$PYTHON_EXE`). `make tables` reruns the gm/ID sweeps, `make sizes` prints every device's size
with its reason and rewrites design/sizes.csv, `make <bench>` runs one bench at every corner (for
example `make loop_boost`; `make headroom` runs signoff/headroom.toml), `make crossings` runs each
block's shortest bench at the crossings of the ranges into doc/crossings.csv (17 minutes on
eight cores with two runs at once, `crossings/run.py --jobs 2`; not in CI), `make model` runs the model bench at every corner, `make records` then
computes the model's long records into doc/records.csv (not in CI), and `make plots` redraws the
datasheet's plots from the band, function and model benches, the records and the GDS. .ci/run
installs what is missing and runs `make test` with an empty HOME.

A clean-clone run of `.ci/run` at commit 7a4fd93 took 27 minutes on eight cores with an empty
HOME: the channel's rows 13 minutes, its faults 13 minutes (most of that the closed_loop runs of
the no_op_stepping fault that stop at the bench's two-minute bound), and the virtual environment,
pytest, the layout, the four leaves and the headroom configuration about a minute together. The same run ends in SIGNOFF PASS for the four leaves
and signoff/headroom.toml and in SIGNOFF OPEN for signoff/channel.toml.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One hand-written subcircuit per block, the channel top, and the generated input capacitor array |
| benches/ | ngspice decks, one per bench, the leaves' own benches among them |
| layout/ | The gdstk script that draws the four leaves, and the script that renders them |
| design/ | gm/ID sweeps and tables, the sizing script and its output, the CMFB loop-scaling bench |
| crossings/ | The runner behind `make crossings` |
| model/ | The channel's model (channel.py), the model bench and its decks, and the long records |
| signoff/ | Configurations (channel, headroom and one per drawn leaf), locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, crossings table, long records and plots |
| tests/ | pytest tests, their stand-in cases and the planted faults |
