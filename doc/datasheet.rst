ECG channel datasheet
=====================

The channel amplifies the difference of two electrodes by 100 (40 dB) from below 1 Hz to beyond
16 kHz, blocks any electrode DC level with its 60 pF input capacitors, and drives 2 pF sampling
capacitors around a 0.9 V common mode. It runs from 1.62 to 1.98 V at 0 to 70 °C and draws
25 µA with its bias reference. The OTA is a telescopic cascode whose four cascodes are
gain-boosted, so its open-loop gain stays above 106 dB and the closed-loop gain within 0.04 dB of
40 dB at every corner.

The feedback element's conductance is set by a bias current, and hp_mode selects one of two
high-pass bands: the diagnostic band (hp_mode low, f_HP 15.9 to 19.2 mHz over the CI corners) and
the monitoring band (hp_mode high, 0.281 to 0.391 Hz). At ff_hot a 3 mV peak tone at 10 Hz comes
out with -58.8 dB of THD in the monitoring band and -85.7 dB in the diagnostic band (extracted,
thd bench). The rows that this revision leaves open, with their figures, are in signoff/pending,
and the README's results table gives the CI figures of every row.

Sources of the figures
----------------------

Each figure names where it comes from:

- **extracted**: the CI run ``signoff run signoff/channel.toml``, in which the four drawn leaves
  (ota, booster_p, booster_n, cmfb) are simulated from their extracted layout, and the bias, the
  pseudo-resistors and the capacitors from their schematic netlists with junction areas and
  estimated wire capacitance. Its row figures are in build/signoff/channel/spec/values.csv after
  a run, and each bench's prints in the run folders beside it.
- **schematic**: ``signoff run signoff/headroom.toml`` (every block on its schematic, since the
  bench reads devices by instance name).
- **leaf**: each drawn leaf's own configuration, ``signoff run signoff/LEAF.toml``, extracted.
- **model**: model/channel.py with parameters from block runs at the same corner, printed by the
  model bench of the CI run (build/signoff/channel/spec/model/CORNER/command.log), or the long
  records of ``make records`` (doc/records.csv).
- **crossings**: ``make crossings`` (doc/crossings.csv), the CI netlists at ten crossings of the
  ranges that CI does not run.

The CI corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C), ff_hot (ff, 1.98 V, 70 °C) and
two crossings kept as corners, sf_cold_low (sf, 1.62 V, 0 °C) and fs_hot_low (fs, 1.62 V, 70 °C),
where the booster ranges are tightest. The plots are made by ``make plots`` (doc/plots.py) and
the layout pictures by ``make layout-images`` (layout/render.py).

The tables of the Results section below, and the Block figures, Model, Crossings, Mismatch,
Long records and Operating point sections, were written from the CI run of the previous revision,
whose feedback path was a leakage pseudo-resistor, and have not yet been redone for the bias-set
element; where they name a pseudo-resistor figure (G_pr, f_HP, junction noise, the drift
record), it is that element's. The present figures are in the README's results table (clean-clone
CI run of this revision), in doc/design_review.rst and in signoff/pending. The band plot below
and doc/records.csv come from this revision.

Results
-------

Extracted, CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold_low
     - fs_hot_low
     - Specification
   * - Closed-loop gain at 10 Hz, 0 / 27 / 70 °C (dB)
     - 39.991 / 39.991 / 39.972
     - 39.991 / 39.991 / 39.976
     - 39.990 / 39.990 / 39.965
     - 39.988 / 39.989 / 39.971
     - 39.990 / 39.990 / 39.971
     - 40 ±0.3
   * - Transient gain at 10 Hz, function bench (dB)
     - 39.991
     - 39.991
     - 39.887
     - 39.988
     - 39.900
     - 40 ±0.3
   * - Model minus transistors, gain at 10 Hz (dB)
     - +0.0003
     - +0.0001
     - -0.0004
     - +0.0002
     - -0.0005
     - ±0.1
   * - OTA DC gain, 0 / 27 / 70 °C (dB)
     - 110.7 / 111.7 / 112.3
     - 110.5 / 111.7 / 112.4
     - 109.7 / 110.6 / 110.9
     - 106.5 / 109.1 / 111.0
     - 108.6 / 109.2 / 108.9
     - ≥ 85
   * - Input noise, 0.5 to 250 Hz, from .noise (µVrms)
     - 3.74
     - 3.64
     - 3.86
     - 3.65
     - 3.86
     - ≤ 8 (stretch 4)
   * - Input noise with junction noise, model (µVrms)
     - 3.75
     - 3.65
     - 4.18
     - 3.66
     - 4.12
     - ≤ 8 (stretch 4)
   * - High-pass corner (Hz)
     - 0.0064
     - 0.00019
     - 0.750
     - 0.00026
     - 0.664
     - ≤ 1
   * - Low-pass corner (kHz)
     - 17.9
     - 16.2
     - 19.8
     - 18.2
     - 17.4
     - ≥ 0.25
   * - Supply current (µA)
     - 24.6
     -
     -
     -
     -
     - ≤ 40 at tt
   * - Signal loop margin, settle_n high / low
     - 115.7° / 115.3°
     - 114.0° / 113.7°
     - 118.9° / 118.5°
     - 113.9° / 113.5°
     - 119.6° / 119.2°
     - ≥ 60°
   * - CMFB loop margin
     - 80.3°
     - 82.3°
     - 78.0°
     - 81.7°
     - 78.7°
     - ≥ 45°
   * - booster_p loops (NMOS cascodes)
     - 71.8°
     - 71.4°
     - 72.0°
     - 72.5°
     - 71.0°
     - ≥ 45°
   * - booster_n loops (PMOS cascodes)
     - 80.6°
     - 81.9°
     - 79.4°
     - 80.9°
     - 81.0°
     - ≥ 45°
   * - Start-up, power-on to outputs within 5 mV (ms)
     - 4.39
     - 5.21
     - 3.65
     - 3.88
     - 5.03
     - ≤ 50
   * - Overload recovery (ms)
     - 4.30
     - 4.57
     - 3.56
     - 3.70
     - 4.95
     -
   * - Least Vds - Vdsat at rest / outputs at ±0.15 V (mV), schematic
     - 140.6 / 132.9
     - 112.7 / 115.4
     - 156.9 / 103.0
     - 96.7 / 85.3
     - 101.4 / 97.0
     - > 0 (project)

The mismatch rows take 30 fixed-seed samples of transistors and capacitors at tt, ss_cold and
ff_hot (extracted, CI run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Specification
   * - CMRR at 50 Hz, worst sample (dB)
     - 77.3
     - 74.8
     - 79.3
     - ≥ 60 (stretch 80)
   * - OTA input offset, mean - 3σ / mean + 3σ (mV)
     - -0.95 / 1.24
     - -0.97 / 1.25
     - -0.95 / 1.24
     - ±3
   * - Closed-loop gain at 10 Hz, least / greatest sample (dB)
     - 39.987 / 39.994
     - 39.988 / 39.995
     - 39.962 / 39.969
     - 40 ±0.3 (project)

The CMRR stretch row is missed (74.8 dB against 80). The noise stretch row is met by .noise at
every corner, but with the pseudo-resistors' junction noise, which .noise leaves out, the model
puts ff_hot at 4.18 µVrms and fs_hot_low at 4.12 µVrms, over the 4 µVrms stretch.

.. image:: band_response.png

The band bench at three corners in both bands (solid monitoring, dashed diagnostic, extracted,
its ``signoff sim`` run in ``make plots``) and the model at the same corners (dotted, from the
model bench runs of the clean-clone CI run).

.. image:: function_tt.png

The function bench at tt (extracted, its ``signoff sim`` run in ``make plots``) drives 2 mVpp at 10 Hz on electrode offsets of +300 and
-300 mV, with a 50 mV peak 50 Hz common-mode interferer, all through 100 kΩ. The output difference
is 200 mVpp.

Sizing choices
--------------

The OTA is a telescopic cascode with an NMOS input pair of 512 µm² a side (four fingers of
16/8 µm), which sets the flicker noise. Its tail is ten units of the 1 µA vtail diode. The NMOS
cascodes are nfet_01v8_lvt (120/1 µm) in weak inversion, because with 0.53 V on their source a
standard device's Vgs left booster_p's sense device in triode. The PMOS cascodes are
pfet_01v8_lvt (80/0.5 µm) near weak inversion with the well on their source, whose low Vsg keeps
booster_n's sense device saturated at sf and 0 °C. Each load has four fixed 5/8 µm units on vload,
long for low flicker noise, and one pfet_01v8_lvt 10/5 µm part driven by the CMFB. At tt .noise
puts about two thirds of the output noise power in the input pair.

Each booster is a plain five-transistor amplifier at 1 µA. booster_p (for the NMOS cascodes) has a
pfet_01v8 pair of 80/0.5 µm in weak inversion with its well on the pair's tail. Its sense device
keeps Vsd = Vsg(pair) - Vgs(NMOS cascode), and a standard-VT pair in its own well tracks the NMOS
cascode over the mixed corners, where the kit moves pfet_01v8_lvt by 150 mV. booster_n (for the
PMOS cascodes) has an nfet_01v8 pair of 1.6/13 µm and a 0.5 pF MIM capacitor on its output for a
dominant pole. The drawn boosters give 35.6 to 37.5 dB of DC gain, against the 12.3 dB a side that
an 85 dB OTA needs (signoff/booster_p.toml, signoff/booster_n.toml).

The CMFB compares each output with vcm in its own 4/8 µm pair in moderate inversion. The
vcm-sensing drains feed the vcmfb diode and the output-sensing drains a twin diode, which keeps
the loop negative and vcmfb a low-impedance node. The diodes are pfet_01v8_lvt, 1:1 with the
CMFB-driven load parts, so that the pairs keep their saturation at 1.62 V and 0 °C.

The bias derives every current from the 1 µA ibias through unit mirrors. vref_p is VDD less the
Vsg difference of a dense and a sparse pfet_01v8, about 0.3 V below the supply. vref_n comes from
two lvt followers whose gates sit on the OTA inputs, so booster_p holds the input devices' drains
at a level that follows the inputs' common mode. That raised the worst CMRR sample at tt from 63.3
to 77.3 dB.

Each feedback element is two pfet_01v8 of 0.42/16 µm in series, XMA from the OTA input a and
XMB from the opposite output b, which meet at a node mid. Each device's gate is held a fixed Vsg
below its own outer terminal by a loop of three stages referenced to that terminal: ten diodes
down from it, four followers back up, and ten diodes down to the gate, all pfet_01v8 of 0.42/8 µm,
in the element's own width bin, so that the loop tracks the element over process and temperature.
The loop's Vsg puts the element's current density at the ratio of the three stages' densities, so
its currents (0.04 to 4 nA) stay well above the junction leakage of its nodes at 70 °C while the
element itself carries femtoamperes. In weak inversion each half conducts K(1 - exp(-v/UT)) from
its own terminal, and the series pair gives K·tanh(v/2UT), which is odd in the voltage across it,
so it neither rectifies nor makes even harmonics. Its small-signal conductance is G = K/2UT.

XMA's n-well, the well of its first diodes and of the settle device are driven by a follower of
the OTA input (ip/well_follower.spice), so no diffusion on the input sees a voltage across its
junction other than the follower's offset, and the well's own junction to the substrate is fed by
the follower instead of the input. XMA and the settle device share one diffusion on the input.
XMB's well is on the output b. The follower is a two-stage amplifier at 360 nA with an nfet_01v8
pair of 40/20 µm (800 µm², body on its tail in an isolated p-well, so the input capacitance is
20 fF), cascodes and a degenerated pfet_01v8_lvt mirror that hold the two sides' drains equal,
and Miller compensation with a nulling resistor.

The loops' currents come from ip/element_bias.spice: a 60 nA copy of ibias into fifteen pfet
units of 4 nA, which feed the second stage of every loop directly and two nfet diodes of ten units
each. hp_mode picks the reference of the first diode's sinks: one pfet unit in the monitoring band
or fifteen in series, a tenth of one, in the diagnostic band, each through a switch of 0.42/2 µm
whose leakage when off stays far under the other path. The element's G moves by 17 to 19 times
for that factor of ten, because the loop's diodes have a larger slope factor than the element at
zero bias. The bias, the loops and the two followers draw 0.8 µA.

A settle device (0.42/1 µm) bridges each element. While settle_n is low, a replica of ten settle
devices fed with one mirror unit of eight sets its gate, and while settle_n is high its gate is at
VDD. It is sized from its current in saturation, because with the inputs below the outputs the
device has its source on the output side.

Device sizes with their reasons are printed by ``make sizes`` and kept in design/sizes.csv, which a
test holds equal to the netlists.

Block figures
-------------

Each drawn leaf's own configuration holds one row on the leaf alone (leaf, extracted). The OTA's
figures below come from the model bench's OTA run, in which the OTA with its boosters, CMFB and
bias is open loop, loaded as in the channel (model, from the CI run's block runs).

.. list-table::
   :header-rows: 1

   * - Block figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - OTA DC gain, open loop (dB)
     - 111.7
     - 110.5
     - 111.0
     - model bench, OTA run
   * - OTA input capacitance Cp, outputs held (pF)
     - 2.81
     - 2.85
     - 2.75
     - model bench, OTA run
   * - Pseudo-resistor conductance G_pr at zero bias (pS)
     - 0.024
     - 0.00064
     - 2.45
     - model bench, pseudo_res run
   * - Cin / Cf as the kit's MIM model gives them (pF)
     - 58.82 / 0.5887
     - 66.32 / 0.6637
     - 51.78 / 0.5182
     - model bench, capacitor run
   * - booster_p DC gain (dB)
     - 36.5
     - 37.1
     - 35.7
     - leaf, signoff/booster_p.toml
   * - booster_n DC gain (dB)
     - 37.5
     - 37.2
     - 35.6
     - leaf, signoff/booster_n.toml
   * - CMFB common-mode gain (V/V)
     - 0.76
     - 0.72
     - 0.79
     - leaf, signoff/cmfb.toml
   * - Settle resistance, settle_n low (MΩ)
     - 42.8
     - 46.7
     - 41.4
     - extracted, CI run (settle bench)

Cf here includes the pseudo-resistor's own capacitance across it (about 0.45 fF), which makes
Cin/Cf 99.91 to 99.93. The rest of the gain's 0.01 to 0.035 dB below 40 dB is the loop gain and,
at 70 °C, the pseudo-resistor's conductance.

Model
-----

model/channel.py computes the channel at one corner from its blocks. With Zin = Rs + 1/(jωCin)
the electrode path, Yf = G_pr + jωCf the feedback, Cp the OTA's input capacitance and A(f) its
differential gain, the half circuit's node equation at the OTA input gives::

    G(f) = A / (Zin · (1/Zin + jωCp + Yf · (1 + A)))

which with Rs = 0 and G_pr = 0 is (Cin/Cf) / (1 + 1/(βA)) with β = Cf / (Cin + Cf + Cp). The
band edges are the -3 dB points of G(f) below and above 10 Hz, the high-pass one being
G_pr/(2πCf). The OTA's input noise from .noise is referred through 1 + Zin (jωCp + Yf), and each
pseudo-resistor's noise current through |Zin|. That current is what .noise gives for a lone
pseudo-resistor, plus 4kT·G_pr for its junctions, which ngspice's BSIM4 junctions do not make
(DR-9). The offset is the OTA's, which the pseudo-resistors' unity DC feedback passes to the
output. CMRR comes from a two-sided solve with each side's Rs, Cin, Cf and G_pr and the OTA's
common-mode to differential gain.

The model bench (``command = "build/venv/bin/python model/bench.py"`` in signoff/channel.toml)
runs at each CI corner through signoff's header and the leaves' netlists, in one run folder with
one ngspice thread. It measures the top's capacitors in an AC run (the leaves' netlist has no Cin
or Cf, LR-2), one pseudo-resistor (conductance, capacitances, .noise and a DC sweep), and the OTA
with its boosters, CMFB and bias (A(f), Cp with the outputs held, common-mode gains, offset and
.noise). It then runs closed_loop, band, noise and offset on the transistors at the same corner
and prints both. Any failed simulation stops it with a non-zero exit.

Model against transistors, extracted, CI run (model bench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold_low
     - fs_hot_low
   * - Gain at 10 Hz, model / transistors (dB)
     - 39.9910 / 39.9907
     - 39.9910 / 39.9910
     - 39.9649 / 39.9652
     - 39.9885 / 39.9883
     - 39.9704 / 39.9708
   * - Difference (dB), row model_gain ±0.1
     - +0.0003
     - +0.0001
     - -0.0004
     - +0.0002
     - -0.0005
   * - High-pass corner, model / transistors (Hz)
     - 0.00642 / 0.00640
     - 0.000154 / 0.000189
     - 0.7498 / 0.7500
     - 0.000174 / 0.000261
     - 0.6641 / 0.6642
   * - Low-pass corner, model / transistors (kHz)
     - 17.92 / 17.91
     - 16.19 / 16.17
     - 19.84 / 19.83
     - 18.24 / 18.22
     - 17.36 / 17.35
   * - Noise, model / transistors (µVrms)
     - 3.749 / 3.740
     - 3.645 / 3.636
     - 3.931 / 3.862
     - 3.657 / 3.648
     - 3.924 / 3.861
   * - Noise with junction noise, model (µVrms)
     - 3.751
     - 3.646
     - 4.179
     - 3.657
     - 4.118
   * - Offset, model / transistors (µV)
     - -0.00007 / -0.00006
     - -0.00001 / -0.00000
     - -0.0079 / -0.0079
     - +0.00000 / -0.00000
     - -0.0081 / -0.0081

The differences are under 0.1 % for the gain and the low-pass corner, and under 0.3 % for the
noise at 0 °C and 27 °C. At 70 °C the model's noise is 1.6 to 1.8 % above the noise bench's. At
0 °C the high-pass corner of the transistors is 23 to 50 % above the model's, because the
inputs' operating point sits 9 to 18 mV from the outputs' there (LR-5), where the pseudo-resistor
conducts more than at the zero bias that the model's run sets. Both are far under the 1 Hz limit.
The offsets are those of the nominal, unmatched circuit, under 0.01 µV, and the spread that
matters is in the mismatch table above. A 2x error in Cp would move the model's gain by 0.0001 dB,
in G_pr by 0.073 dB at ff_hot (0 at 0 °C), and half the OTA gain by 0.0025 dB (model, from the
CI run's parameters).

.. image:: noise_spectrum.png

The input noise density from the model at tt and ff_hot, with its contributions (model bench runs
of ``make model``). The OTA's noise dominates above 1 Hz at every corner. ngspice gives a lone pseudo-resistor
under 0.06 % of the 4kT·G_pr amplitude at every corner (project row pseudo_res_noise_share, at
most 10 %), so the added term counts nothing twice. At ff_hot the junctions add 1.42 µVrms in
quadrature, above the 1 µVrms that the noise budget books for them.

Crossings
---------

``make crossings`` runs closed_loop, ota_gain, band, headroom, noise, loop_dm, loop_cm,
loop_boost, startup, function and settle once at each crossing of the specification's ranges that
the CI corners leave out, on the same netlists as CI, and writes every figure with signoff's
verdict on its row to doc/crossings.csv (crossings). The crossings are ss at 1.62 V and 70 °C and
at 1.98 V and 0 °C (passives high), ff at 1.62 V and 70 °C and 0 °C (passives low), sf and fs at
1.62 V at 0 and 70 °C (passives typical), ss with low passives at 1.62 V and 0 °C, and ff with
high passives at 1.98 V and 70 °C. The first run found booster_p, booster_n, the CMFB and a PMOS
cascode out of saturation at the mixed and low-supply crossings, which the sizes above mend
(doc/design_notes.rst).

The present run meets every row at every crossing but two items, both listed in
signoff/pending with three recorded attempts each in the design notes:

- At fs_cold_low the gmin shift reads 25.4 % against 10 %. The two operating points of the band
  bench differ through the 0 °C rounding floor of the OTA inputs (LR-5), while every input
  common-mode row is met there.
- With a 150 mV peak interferer, three times the specified one, the function bench gives 38.56 to
  39.13 dB at the 70 °C crossings (38.56 dB at fs_hot_low). The settle device's drain junction
  across each pseudo-resistor conducts on the interferer's negative half and raises the
  high-pass corner towards 10 Hz. With the specified 50 mV every crossing meets the window, and
  at ss_cold the 150 mV interferer leaves the gain at 39.990 dB (CI, project row
  function_interferer).

The worst crossing figures of the specification's rows are in the README's table. The high-pass
corner reaches 0.750 Hz at ff, 1.62 V, 70 °C and the low-pass corner 15.4 kHz at ss, 1.62 V,
70 °C.

Mismatch distributions
----------------------

Extracted, CI run, 30 fixed-seed samples of transistors and capacitors at tt, ss_cold and ff_hot:

- CMRR at 50 Hz ranges from 77.3 to 119.8 dB at tt, 74.8 to 152.4 dB at ss_cold and 79.3 to
  126.2 dB at ff_hot. 12 of the 90 samples are under the 80 dB stretch.
- The OTA offset's mean ± 3σ is -0.95 to 1.24 mV at tt, and within 0.02 mV of that at the other
  two corners.
- The closed-loop gain at 10 Hz ranges over 0.007 dB at each corner (39.962 to 39.995 dB in all),
  and closed_loop prints each sample's Cin/Cf ratio error beside it.
- The input common mode of one cmrr sample at ss_cold reads -22.1 mV against the ±20 mV project
  row (signoff/pending, LR-5).

.. image:: gain_spread.png

The model's gain at 10 Hz over 200 channels, each with its own four capacitors drawn with the
kit's mismatch (seed 1) and the OTA and pseudo-resistor of tt (model, ``make records``): mean
39.9913 dB, σ 0.0017 dB, 39.9861 to 39.9955 dB. Two channels of one chip differ by σ 0.0026 dB.
The transistor samples above agree (39.987 to 39.994 dB at tt).

Long records
------------

``make records`` runs the model bench at every CI corner (``signoff sim signoff/channel.toml
model``) and model/records.py computes three records that CI cannot simulate into
doc/records.csv (model).

**Electrode drift.** Each electrode's offset drifts for one hour at half the differential rate,
the two in opposite directions. The charge at each OTA input gives
Cf du/dt = Cin dv_e/dt - I_pr(u), with u the voltage across the pseudo-resistor and I_pr the
pseudo-resistor's DC sweep at that corner, so its nonlinearity is kept. The largest output
excursion from the common mode after one hour (mV), or the time at which an output reaches the
±0.15 V swing:

.. list-table::
   :header-rows: 1

   * - Differential drift
     - tt
     - ss_cold
     - ff_hot
     - sf_cold_low
     - fs_hot_low
   * - 1 mV/h
     - 0.64
     - 22.7
     - 0.005
     - 19.8
     - 0.006
   * - 3 mV/h
     - 1.34
     - 35.0
     - 0.011
     - 32.6
     - 0.012
   * - 10 mV/h
     - 3.82
     - swing left after 25 min
     - 0.031
     - swing left after 27 min
     - 0.034
   * - 30 mV/h
     - 11.3
     - after 6.6 min
     - 0.089
     - after 6.7 min
     - 0.10
   * - 100 mV/h
     - 56.7
     - after 1.9 min
     - 0.30
     - after 1.9 min
     - 0.34

At 0 °C G_pr is below 1 fS and the pseudo-resistors bleed almost nothing, so the outputs integrate
a differential drift of 10 mV per hour out of their swing within half an hour. There the system
must assert settle_n to recentre the channel, which takes about 5 ms (startup and overload
benches). At 27 °C and above the channel follows a drift of 100 mV per hour.

**Electrode imbalance.** CMRR at 50 Hz with one electrode's resistance raised above 100 kΩ, with
no mismatch in the channel (the OTA's common-mode gains as the model bench found them):

.. list-table::
   :header-rows: 1

   * - Imbalance
     - 0.1 kΩ
     - 1 kΩ
     - 3 kΩ
     - 10 kΩ
     - 30 kΩ
     - 100 kΩ
   * - CMRR at tt (dB)
     - 139.9
     - 119.8
     - 110.3
     - 99.8
     - 90.3
     - 79.8

The other corners are within 0.5 dB of tt. The imbalance sets a bound of about 20 dB per decade,
which stays above the channel's own worst sample (74.8 dB, ss_cold) up to about 180 kΩ, and
the two add at worst in phase.

**Gain spread.** The 200-channel record above.

Faults
------

Each planted fault is a patch applied to a copy, whose first lines say that it is a deliberate
test bug, and signoff reruns the named row at every CI corner (CI run, faults check):

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Result
   * - cf_one_size_small
     - Cf drawn 16 x 16 µm for 17 x 17 µm in the channel top
     - gain_10hz
     - caught, 41.007 to 41.038 dB at every corner
   * - cf_one_size_small_model
     - the same patch
     - model_gain_10hz, the model's own gain
     - caught, 41.007 to 41.033 dB (the model reads the same lines)
   * - booster_n_swapped
     - booster_n's sense and reference exchanged on both instance lines of the top
     - ota_dc_gain
     - caught, 22.5 to 35.4 dB
   * - dropped_op_options
     - the operating-point options dropped from the configuration
     - input_cm_closed_loop
     - caught, -77.7 mV at sf_cold_low and 0 °C
   * - no_op_stepping
     - gmin and source stepping off
     - input_cm_closed_loop
     - not caught: 5 of 15 runs give no value (signoff/pending)
   * - pcas_well_on_vdd
     - a PMOS cascode's n-well on vdd in layout/draw.py
     - lvs (signoff/ota.toml)
     - caught

Operating point at tt
---------------------

From the headroom bench at rest (V), schematic, CI run of signoff/headroom.toml at tt:

.. list-table::
   :header-rows: 1

   * - in_p
     - tail
     - sn_p
     - gn_p
     - sp_p
     - gp_p
     - vref_n
     - vref_p
     - vload
     - vcmfb
   * - 0.908
     - 0.268
     - 0.544
     - 1.032
     - 1.457
     - 1.122
     - 0.550
     - 1.456
     - 0.556
     - 1.207

Layout
------

The four leaves are drawn by one gdstk script, layout/draw.py, from the W and L of their netlists,
and ``make layout`` writes build/gds/{cell}.gds. Each leaf has a configuration of its own in
signoff/ that requires zero errors in Magic's and KLayout's DRC, an LVS match and one row on the
leaf alone, simulated on its extracted netlist. All four end in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Matching
     - Area (µm²)
     - Extracted wiring (fF)
     - Own row, extracted
   * - ota
     - input pair ABBA over BAAB with a dummy at each row end, loads ABBAABBA with dummies, the two
       sides' cascodes mirrored, each PMOS cascode in an n-well on its source
     - 9062
     - 529
     - offset with ideal cascode gates, mean ± 3σ -1.25 / 1.19 mV (bound ±2)
   * - booster_p
     - pair ABBAABBA twice in an n-well on the tail, mirror side by side
     - 470
     - 94
     - DC gain 35.7 to 37.1 dB (at least 14)
   * - booster_n
     - pair ABBA, mirror side by side, MIM capacitor beside them
     - 1276
     - 81
     - DC gain 35.6 to 37.5 dB (at least 14)
   * - cmfb
     - each pair ABBA, tails and diodes side by side
     - 1503
     - 94
     - common-mode gain 0.72 to 0.79 V/V (0.37 to 1.6), rejection 41.4 dB or more

.. image:: layout_ota.png

.. image:: layout_booster_p.png

.. image:: layout_booster_n.png

.. image:: layout_cmfb.png

