# Botrena ECG channel

A fully differential, capacitively coupled ECG amplifier channel for SKY130 at 1.62 to 1.98 V and
0 to 70 °C. Each electrode drives a 60 pF input capacitor into a telescopic OTA, and a 0.6 pF
feedback capacitor with a feedback element closes each side, so the midband gain is 40 dB. All
four cascodes of the OTA are gain-boosted, which keeps the open-loop gain above 85 dB and the
closed-loop gain within ±0.3 dB at every corner. The feedback element's conductance is set by a
bias current, not by leakage, so the high-pass corner holds over temperature in either of two ECG
bands that hp_mode selects: the diagnostic band (5 to 50 mHz) and the monitoring band (0.2 to
0.53 Hz). A differential-difference CMFB holds the outputs at vcm, and one 1 µA reference sets
every bias. A fast-settle input (settle_n) brings the input common mode in after power-up or an
overload.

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

Every figure below is from the CI run, `signoff run` on each configuration in signoff/ (the values
of signoff/channel.toml are in build/signoff/channel/spec/values.csv after a run). In
signoff/channel.toml the four drawn leaves (ota, booster_p, booster_n, cmfb) are simulated from
their extracted layout, and the bias, the pseudo-resistors and the capacitors from their schematic
netlists under ip/, with junction areas and estimated wire capacitance. The CI corners are tt
(1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C), ff_hot (ff, 1.98 V, 70 °C) and two crossings of the
ranges kept as corners, sf_cold_low (sf, 1.62 V, 0 °C) and fs_hot_low (fs, 1.62 V, 70 °C). The
last column is the worst over the ten crossings of `make crossings` (doc/crossings.csv, the same
netlists), which CI does not run. The model's figures come from the model bench of the same CI
run, which fits model/channel.py to block runs at each corner and runs the transistors beside it.

| Row | Specification | tt | Worst CI corner | Worst crossing |
|---|---|---|---|---|
| Closed-loop gain at 10 Hz | 40 dB ±0.3 dB | 39.991 dB | 39.965 dB, ff_hot 70 °C | 39.965 dB, ff 1.62 V 70 °C |
| Transient gain at 10 Hz, typical | 40 dB ±0.3 dB | 39.991 dB | | |
| Transient gain at 10 Hz, every corner | 40 dB ±0.3 dB | 39.991 dB | 39.887 dB, ff_hot | 39.887 dB, ff 1.62 V 70 °C |
| OTA DC gain | ≥ 85 dB | 111.7 dB | 106.5 dB, sf_cold_low | 106.5 dB, sf 1.62 V 0 °C |
| Input noise, 0.5 to 250 Hz (.noise) | ≤ 8 µVrms (stretch 4) | 3.74 µVrms | 3.86 µVrms, ff_hot | 3.87 µVrms, ff 1.62 V 70 °C |
| CMRR at 50 Hz, worst of 30 samples | ≥ 60 dB (stretch 80) | 77.3 dB | 74.8 dB, ss_cold | not run |
| Input offset, mean ± 3σ of 30 samples | ±3 mV | -0.95 to 1.24 mV | 1.25 mV, ss_cold | not run |
| High-pass corner | ≤ 1 Hz | 6.4 mHz | 0.750 Hz, ff_hot | 0.750 Hz, ff 1.62 V 70 °C |
| Low-pass corner | ≥ 250 Hz | 17.9 kHz | 16.2 kHz, ss_cold | 15.4 kHz, ss 1.62 V 70 °C |
| Supply current | ≤ 40 µA at tt | 24.6 µA | | |
| Signal loop phase margin | ≥ 60° | 115.7° | 113.9°, sf_cold_low | 113.4°, ss 1.98 V 0 °C |
| CMFB loop phase margin | ≥ 45° | 80.3° | 78.0°, ff_hot | 77.9°, ff 1.62 V 70 °C |
| Booster loops, NMOS cascodes | ≥ 45° | 71.8° | 71.0°, fs_hot_low | 71.0°, fs 1.62 V 0 °C |
| Booster loops, PMOS cascodes | ≥ 45° | 80.6° | 79.4°, ff_hot | 78.9°, ff 1.62 V 0 °C |
| Start-up, power-on to settled outputs | ≤ 50 ms | 4.39 ms | 5.21 ms, ss_cold | 6.03 ms, ss 1.62 V 70 °C |
| Model minus transistors, gain at 10 Hz | ±0.1 dB | +0.0003 dB | -0.0005 dB, fs_hot_low | not run |

The project's own rows hold the OTA's input common mode within ±20 mV of its output common mode
at every operating point, keep every stack, booster and CMFB device saturated at rest and with
the outputs at ±0.15 V (least margin 85.3 mV at sf_cold_low, and 79.8 mV at the crossing ss,
1.62 V, 70 °C; schematic, signoff/headroom.toml), keep the settle resistance within 30 to 100 MΩ
(35.8 to 55.5 MΩ), check the transient gain at ss_cold with 0 and 150 mV interferers (39.991 and
39.990 dB), the CMFB's response to a 10 mV step (no overshoot), the gain of every mismatch sample
(39.962 to 39.995 dB), and ask that ten times less gmin move the high-pass corner by under 10 %
(8.2 % at worst, sf_cold_low). At 0 °C the OTA inputs' operating point rests on rounding, so
closed_loop, ota_gain, noise and cmrr solve it again from starts 30 mV above and below the
outputs, and rows hold the spread of each figure (CMRR moves by 1.94 dB at worst, in a sample at
111.8 dB; the others by 0.002 dB or 0.002 % or less). One cmrr sample at ss_cold misses the
±20 mV input common-mode row at -22.1 mV, which signoff/pending lists with the other open items.
The noise stretch row is met by .noise and the CMRR stretch row is missed (74.8 dB against 80).
The model adds the pseudo-resistors' junction noise, which .noise leaves out: 4.18 µVrms at
ff_hot, under the 8 µVrms of a project row and over the 4 µVrms stretch. Its gain agrees with the
transistors' within 0.0005 dB, its band edges within 0.1 % (except the 0 °C high-pass corner,
which rests on rounding) and its noise within 1.8 % (doc/datasheet.rst). The two planted circuit
faults are caught: Cf one size small (by gain_10hz, and by the model's own gain in a second
entry) and booster_n's inputs exchanged (by ota_dc_gain). Of the two option faults,
dropped_op_options is caught and no_op_stepping is not (listed).

Each drawn leaf also has a configuration of its own (signoff/ota.toml, booster_p.toml,
booster_n.toml, cmfb.toml), which requires zero errors in Magic's and KLayout's DRC, an LVS
match and one row on the leaf alone, simulated on its extracted netlist. All four end in
SIGNOFF PASS. The planted layout fault (a PMOS cascode's n-well on vdd) is caught by LVS.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Electrode inputs, any DC level from 0 V to VDD |
| outp, outn | out | Differential output at vcm, into 2 pF sampling capacitors |
| vcm | in | Output common-mode reference, 0.9 V, drives gates only |
| ibias | in | 1 µA reference current into the pin |
| settle_n | in | Fast settle, active low, held low for 20 ms after power-up and after an overload |
| hp_mode | in | High-pass band, static CMOS level: low for the diagnostic band (5 to 50 mHz), high for the monitoring band (0.2 to 0.53 Hz) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Using it

The sign-off tool `signoff` is needed, with ngspice, Magic, netgen, KLayout and the SKY130 kit
under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run of
signoff/channel.toml ends in SIGNOFF OPEN, and signoff/pending lists every item that is still
open with its reason.

```
make demo      # function bench at typical: prints the transient gain at 10 Hz
make test      # pytest, the layout, then signoff run on every configuration in signoff/
```

`make test` makes a Python virtual environment under build/ with the packages of
requirements.txt (numpy, scipy, pytest, gdstk and matplotlib). `make layout` draws the four
leaves into build/gds/, and `make layout-images` renders them to doc/ with KLayout's Python
(`$PYTHON_EXE`). `make tables` reruns the gm/ID sweeps, `make sizes` prints every device's size
with its reason and rewrites design/sizes.csv, `make <bench>` runs one bench at every corner (for
example `make loop_boost`; `make headroom` runs signoff/headroom.toml), `make crossings` runs each
block's shortest bench at the crossings of the ranges into doc/crossings.csv (about an hour on
eight cores, not in CI), `make model` runs the model bench at every corner, `make records` then
computes the model's long records into doc/records.csv (not in CI), and `make plots` redraws the
datasheet's plots from the band, function and model benches, the records and the GDS. .ci/run
installs what is missing and runs `make test` with an empty HOME.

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
