# Botrena ECG channel

A fully differential, capacitively coupled ECG amplifier channel for SKY130 at 1.62 to 1.98 V and
0 to 70 °C. Each electrode drives a 60 pF input capacitor into a telescopic OTA, and a 0.6 pF
feedback capacitor with a pseudo-resistor closes each side, so the midband gain is 40 dB. All four
cascodes of the OTA are gain-boosted, which keeps the open-loop gain above 85 dB and the closed-loop
gain within ±0.3 dB at every corner. A differential-difference CMFB holds the outputs at vcm, and
one 1 µA reference sets every bias. A fast-settle input (settle_n) brings the input common mode in
after power-up or an overload.

```
 inp --||Cin 60p--+---------------------------+
                  |  +--[pseudo_res]------+   |
                  |  +-----||Cf 0.6p------+---|--- outn
                  +--> in_p    ota    out_n <-+
 inn --||Cin 60p--+--> in_n           out_p --+--- outp
                  (mirror image for the other side)

 booster_p x2 -> NMOS cascode gates    booster_n x2 -> PMOS cascode gates
 cmfb: outp, outn against vcm -> CMFB-driven part of the PMOS loads
 bias: ibias -> tail, booster, CMFB and load biases, vref_n, vref_p, vsettle
```

## Results

Figures at typical and the worst over the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C) and
ff_hot (1.98 V, 70 °C), from `signoff run signoff/channel.toml` (the CI run, whose values are in
build/signoff/channel/spec/values.csv) on the schematic netlists under ip/, with junction areas
and estimated wire capacitance. No layout is drawn yet, so no figure is from
an extracted netlist.

| Row | Specification | tt (schematic) | Worst corner (schematic) |
|---|---|---|---|
| Closed-loop gain at 10 Hz | 40 dB ±0.3 dB | 39.990 dB at 27 °C | 39.962 dB, ff_hot 70 °C |
| Transient gain at 10 Hz, typical | 40 dB ±0.3 dB | 39.990 dB | |
| Transient gain at 10 Hz, every corner | 40 dB ±0.3 dB | 39.990 dB | 39.882 dB, ff_hot |
| OTA DC gain | ≥ 85 dB | 112.0 dB at 27 °C | 105.0 dB, ff_hot 70 °C |
| Input noise, 0.5 to 250 Hz (.noise) | ≤ 8 µVrms (stretch 4) | 4.20 µVrms | 4.41 µVrms, ff_hot |
| CMRR at 50 Hz, worst of 30 samples | ≥ 60 dB (stretch 80) | 63.3 dB | 63.3 dB, tt |
| Input offset, mean ± 3σ of 30 samples | ±3 mV | -1.15 to 1.20 mV | 1.21 mV, ff_hot |
| High-pass corner | ≤ 1 Hz | 6.4 mHz | 0.757 Hz, ff_hot |
| Low-pass corner | ≥ 250 Hz | 18.1 kHz | 16.3 kHz, ss_cold |
| Supply current | ≤ 40 µA at tt | 23.3 µA | |
| Signal loop phase margin | ≥ 60° | 113.9° | 112.3°, ss_cold |
| CMFB loop phase margin | ≥ 45° | 84.3° | 83.5°, ff_hot |
| Booster loops, NMOS cascodes | ≥ 45° | 76.3° | 75.6°, ss_cold |
| Booster loops, PMOS cascodes | ≥ 45° | 79.8° | 78.4°, ff_hot |
| Start-up, power-on to settled outputs | ≤ 50 ms | 3.77 ms | 4.33 ms, ss_cold |
| Model against transistors | ±0.1 dB | not built yet | |

The project's own rows hold the OTA's input common mode within ±20 mV of its output common mode
at every operating point (worst -19.9 mV, a cmrr sample at ss_cold), keep every stack, booster
and CMFB device saturated at rest and with the outputs at ±0.15 V (least margin 6.3 mV, ss_cold),
keep the settle resistance within 30 to 100 MΩ (32.8 to 37.2 MΩ), check the transient gain at
ss_cold with 0 and 150 mV interferers (39.991 and 39.994 dB) and the CMFB's response to a 10 mV
step (no overshoot), and ask that ten times less gmin move the high-pass corner by under 10 %,
which is missed at ss_cold (see signoff/pending). The stretch rows are missed: noise 4.41 µVrms against 4 and CMRR
63.3 dB against 80.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Electrode inputs, any DC level from 0 V to VDD |
| outp, outn | out | Differential output at vcm, into 2 pF sampling capacitors |
| vcm | in | Output common-mode reference, 0.9 V, drives gates only |
| ibias | in | 1 µA reference current into the pin |
| settle_n | in | Fast settle, active low, held low for 20 ms after power-up and after an overload |
| vdd, vss | supply | 1.62 to 1.98 V |

## Using it

The sign-off tool `signoff` is needed, with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, and
signoff/pending lists every item that is still open with its reason.

```
make demo     # function bench at typical: prints the transient gain at 10 Hz
make test     # pytest, then signoff run signoff/channel.toml
```

`make test` makes a Python virtual environment under build/ with the packages of
requirements.txt (numpy and pytest; scipy is not needed yet). `make tables` reruns the gm/ID
sweeps, `make sizes` prints every device's size with its reason and rewrites design/sizes.csv,
`make <bench>` runs one bench at every corner (for example `make loop_boost`), and `make plots`
redraws the datasheet's plots (it adds matplotlib to the environment).
.ci/run installs what is missing and runs `make test` with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One hand-written subcircuit per block, the channel top, and the generated input capacitor array |
| benches/ | ngspice decks, one per bench |
| design/ | gm/ID sweeps and tables, the sizing script and its output |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review and design notes |
| tests/ | pytest tests and the planted faults |
