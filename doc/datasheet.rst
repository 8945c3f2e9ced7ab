ECG channel datasheet
=====================

The channel amplifies the difference of two electrodes by 100 (40 dB) from below 1 Hz to beyond
16 kHz, blocks any electrode DC level with its 60 pF input capacitors, and drives 2 pF sampling
capacitors around a 0.9 V common mode. It runs from 1.62 to 1.98 V at 0 to 70 °C and draws
25 µA with its bias reference. The OTA is a telescopic cascode whose four cascodes are
gain-boosted, so its open-loop gain stays above 105 dB and the closed-loop gain within 0.05 dB of
40 dB at every corner and mismatch sample.

The feedback element's conductance is set by a bias current, and hp_mode selects one of two
high-pass bands: the diagnostic band (hp_mode low, f_HP 28.2 to 35.3 mHz over the CI corners) and
the monitoring band (hp_mode high, 0.279 to 0.389 Hz). At ff_hot a 3 mV peak tone at 10 Hz comes
out with -58.7 dB of THD in the monitoring band and -80.8 dB in the diagnostic band (extracted,
thd bench). Three rows are missed and listed in signoff/pending with their reasons: the well
follower's offset, the DC across an element in the diagnostic band at 70 °C, and the element's
rectified current in the diagnostic band. The two planted faults on the operating-point
options are not caught, and are listed too (see Faults).

Sources of the figures
----------------------

Each figure names where it comes from:

- **extracted**: the clean-clone CI run of this revision (``.ci/run`` in a fresh clone of commit
  7a4fd93, whose ``signoff run signoff/channel.toml`` gives these figures), in which the four drawn leaves (ota, booster_p, booster_n, cmfb) are
  simulated from their extracted layout, and the bias, the feedback elements with their bias and
  well followers, and the capacitors from their schematic netlists with junction areas and
  estimated wire capacitance. Its row figures are in build/signoff/channel/spec/values.csv after a
  run, and each bench's prints in the run folders beside it. signoff's own table calls these rows
  "on the schematic", because some cells are not drawn.
- **schematic**: ``signoff run signoff/headroom.toml`` (every block on its schematic, since the
  bench reads devices by instance name), in the same CI run.
- **leaf**: each drawn leaf's own configuration, ``signoff run signoff/LEAF.toml``, extracted, in
  the same CI run.
- **model**: model/channel.py with parameters from block runs at the same corner, printed by the
  model bench of the signoff run (build/signoff/channel/spec/model/CORNER/command.log), or the
  long records that model/records.py computes from the model bench (doc/records.csv).
- **crossings**: ``make crossings`` (doc/crossings.csv), the CI netlists at ten crossings of the
  ranges that CI does not run.

The CI corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C), ff_hot (ff, 1.98 V, 70 °C) and
two crossings kept as corners, sf_cold_low (sf, 1.62 V, 0 °C) and fs_hot_low (fs, 1.62 V, 70 °C),
where the booster ranges are tightest. The plots are made by ``make plots`` (doc/plots.py) and
the layout pictures by ``make layout-images`` (layout/render.py).

The Results, Block figures, Model, Mismatch distributions and Faults sections come from the
clean-clone CI run of this revision. The Long records section and the four plots
come from ``signoff sim`` runs of the model, band and function benches on this revision, through
model/records.py and doc/plots.py, and the Crossings section from ``make crossings`` on this
revision. The headroom figures, the leaf rows and the Layout section come from signoff/headroom.toml
and the leaf configurations in the same CI run.


Results
-------

Extracted, the clean-clone CI run of this revision. Figures are for the
monitoring band (hp_mode high) unless a row names the diagnostic band.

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
     - 39.985 / 39.965 / 39.963
     - 39.964 / 39.962 / 39.965
     - 40.013 / 40.018 / 40.016
     - 39.963 / 39.961 / 39.962
     - 39.969 / 39.965 / 39.966
     - 40 ±0.3
   * - Closed-loop gain at 10 Hz, diagnostic band, 0 / 27 / 70 °C (dB)
     - 39.983 / 39.980 / 40.007
     - 39.981 / 39.979 / 39.988
     - 39.990 / 40.010 / 40.004
     - 39.981 / 39.979 / 39.989
     - 39.983 / 39.980 / 39.987
     - 40 ±0.3
   * - Transient gain at 10 Hz, function bench (dB)
     - 39.989
     - 39.987
     - 39.986
     - 39.984
     - 39.988
     - 40 ±0.3
   * - Model minus transistors, gain at 10 Hz (dB)
     - +0.028
     - +0.027
     - -0.026
     - +0.026
     - +0.026
     - ±0.1
   * - OTA DC gain, 0 / 27 / 70 °C (dB)
     - 109.9 / 111.0 / 111.6
     - 109.9 / 111.1 / 111.9
     - 108.8 / 109.8 / 110.2
     - 105.6 / 108.3 / 110.3
     - 108.1 / 108.8 / 108.5
     - ≥ 85
   * - Input noise, 0.5 to 250 Hz, from .noise, monitoring / diagnostic (µVrms)
     - 3.89 / 3.91
     - 3.76 / 3.78
     - 4.12 / 4.15
     - 3.85 / 3.88
     - 4.09 / 4.10
     - ≤ 8 (stretch 4, monitoring)
   * - Input noise with the element's 4kT·G, model, monitoring / diagnostic (µVrms)
     - 3.83 / 3.76
     - 3.72 / 3.65
     - 4.05 / 3.94
     - 3.75 / 3.66
     - 4.01 / 3.93
     - ≤ 8 (stretch 4)
   * - High-pass corner, monitoring band (Hz)
     - 0.301
     - 0.369
     - 0.344
     - 0.389
     - 0.279
     - 0.2 to 0.53
   * - High-pass corner, diagnostic band (mHz)
     - 28.2
     - 32.4
     - 35.3
     - 28.9
     - 32.2
     - 5 to 50
   * - Low-pass corner, lower of the two bands (kHz)
     - 17.9
     - 16.2
     - 19.6
     - 18.2
     - 17.2
     - ≥ 0.25
   * - Supply current (µA)
     - 25.0
     -
     -
     -
     -
     - ≤ 40 at tt
   * - Signal loop margin, settle_n high / low
     - 115.9° / 115.4°
     - 114.3° / 113.9°
     - 119.1° / 118.6°
     - 114.8° / 114.2°
     - 119.8° / 119.3°
     - ≥ 60°
   * - CMFB loop margin
     - 80.2°
     - 82.2°
     - 77.9°
     - 81.5°
     - 78.6°
     - ≥ 45°
   * - booster_p loops (NMOS cascodes), lower side
     - 71.7°
     - 71.2°
     - 71.9°
     - 72.3°
     - 71.0°
     - ≥ 45°
   * - booster_n loops (PMOS cascodes), lower side
     - 80.6°
     - 81.9°
     - 79.4°
     - 80.9°
     - 81.0°
     - ≥ 45°
   * - Start-up, power-on to settled outputs, monitoring / diagnostic (ms)
     - 4.03 / 4.05
     - 4.63 / 4.67
     - 3.49 / 3.49
     - 3.33 / 3.37
     - 4.82 / 4.83
     - ≤ 50
   * - Overload recovery (ms)
     - 4.31
     - 5.11
     - 3.63
     - 3.77
     - 4.90
     -
   * - Least Vds - Vdsat at rest / outputs at ±0.15 V (mV), schematic
     - 140.3 / 132.9
     - 125.5 / 115.4
     - 157.9 / 103.0
     - 97.2 / 85.3
     - 101.6 / 97.0
     - > 0 (project)

The closed_loop runs at 0, 27 and 70 °C put the OTA inputs within -1.8 to +1.3 mV of the
outputs, against the ±20 mV of input_cm_closed_loop, and at each corner's own temperature its
three operating-point starts agree (gain_start, 0 dB).

The thd bench runs at ff_hot alone, where the element conducts most and least linearly, with a
3 mV peak tone at 10 Hz. Each band's inputs start where the element's current averages to zero
under the tone, at the 16.9 mV (monitoring) and 32.3 mV (diagnostic) that the model bench finds
at ff_hot and signoff/channel.toml sets. The inputs drift by 0.034 and 0.012 mV over the window,
well inside their row.

.. list-table::
   :header-rows: 1

   * - Figure at ff_hot
     - Monitoring
     - Diagnostic
     - Specification
   * - THD at 10 Hz, 3 mV peak (dB)
     - -58.7
     - -80.8
     - ≤ -40 (stretch -60)
   * - Third harmonic (dB)
     - -58.9
     - -81.0
     -
   * - Gain at 10 Hz with 3 mV peak (dB)
     - 39.993
     - 39.997
     - 40 ±0.3
   * - OTA inputs' common-mode drift over the window (mV)
     - 0.034
     - 0.012
     - ±0.25 (project)

The other rows, as the least and greatest figure over the five corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least to greatest
     - Specification
   * - Gain at 10 Hz after hp_mode switches to the diagnostic band, 2 mV peak tone (dB)
     - 39.994 to 39.997
     - 40 ±0.3
   * - Gain at 10 Hz after hp_mode switches back to the monitoring band (dB)
     - 39.987 to 39.991
     - 40 ±0.3
   * - Largest output excursion from the common mode through both switches (mV)
     - 105.8 to 110.0
     - ≤ 150
   * - Supply of the elements' bias, gate loops and well followers (µA)
     - 0.30 to 0.36
     - ≤ 2
   * - Settle resistance, settle_n low (MΩ)
     - 35.7 to 55.5
     - 30 to 100 (project)
   * - Settle current, OTA input 150 mV under the output (nA)
     - 0.80 to 1.13
     - ≥ 0.47 (project)
   * - Output common-mode peak after a 10 mV vcm step (% of the step)
     - 100.0
     - ≤ 120 (project)
   * - High-pass corner moved by gmin ten times lower (%)
     - 0 to 0.002
     - ≤ 10 (project)
   * - OTA input minus output common mode, benches without mismatch (mV)
     - -6.4 to +10.8
     - ±20 (project)
   * - Transient gain at ss_cold with no / a 150 mV peak 50 Hz interferer (dB)
     - 39.982 / 39.993
     - 40 ±0.3 (project)

The input common mode moves most in the diagnostic band at 70 °C. Without mismatch the band bench
leaves the inputs 10.8 mV above the outputs at ff_hot and 6.4 mV below them at fs_hot_low, against
1.3 mV in the monitoring band.

The mismatch rows take 30 fixed-seed samples of transistors and capacitors at tt, ss_cold and
ff_hot (extracted, the clean-clone CI run of this revision). sf_cold_low and fs_hot_low are not
sampled, and CMRR reads lower at sf_cold_low than at these three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Specification
   * - CMRR at 50 Hz, worst sample, monitoring / diagnostic (dB)
     - 78.6 / 78.6
     - 75.4 / 75.3
     - 81.1 / 81.6
     - ≥ 60 (stretch 80, monitoring)
   * - OTA input offset, mean - 3σ / mean + 3σ (mV)
     - -0.95 / 1.24
     - -0.97 / 1.25
     - -0.95 / 1.24
     - ±3
   * - Closed-loop gain at 10 Hz, least / greatest sample (dB)
     - 39.961 / 39.969
     - 39.960 / 39.969
     - 40.013 / 40.019
     - 40 ±0.3 (project)
   * - Well follower offset, mean - 3σ / mean + 3σ, 2 nA load (mV)
     - -1.99 / -1.18
     - -3.51 / -2.70
     - -0.46 / +0.35
     - ±0.8 (project)

The wells bench adds each input-side n-well's junction to the substrate at its planned 144 µm²
and 80 µm and takes the 30 samples at ff_hot, where the junctions and the followers' offsets
count most:

.. list-table::
   :header-rows: 1

   * - Figure at ff_hot, 30 samples
     - Monitoring
     - Diagnostic
     - Specification
   * - DC across each feedback element (mV)
     - 0.9 to 1.9
     - 7.4 to 16.4
     - ±10 (project)
   * - High-pass corner with the well junctions
     - 0.278 to 0.427 Hz
     - 29.1 to 43.1 mHz
     - the band's window
   * - OTA input minus output common mode (mV)
     - 1.0 to 1.6
     - 8.4 to 14.4
     - ±20 (project)

Three rows are missed, and each is listed in signoff/pending:

- follower_offset reads -3.51 mV at ss_cold and -1.99 mV at tt against ±0.8 mV. Its sigma is
  0.13 mV at every corner, and the miss is the mean (-3.1 mV at ss_cold, -1.6 mV at tt), which
  the mirror's Vds difference leaves at the cold and typical corners. At ff_hot it is met.
- wells_element_dc reads up to 16.4 mV across an element in the diagnostic band at ff_hot, with
  45 of the 60 values over 10 mV. The monitoring band stays within 1.9 mV.
- element_rectified_diagnostic reads 1.20 at ff_hot and 1.27 at fs_hot_low against at most 1
  (model, from the element's DC sweep). The other corners read 0.03 to 0.11.

The stretch rows that are missed are noise_stretch (4.12 µVrms at ff_hot and 4.09 µVrms at
fs_hot_low, .noise, monitoring band), noise_junction_stretch (4.05 and 4.01 µVrms, model,
monitoring band), cmrr_stretch (75.4 dB at ss_cold, 10 of the 90 samples under 80 dB) and
thd_stretch_monitoring (-58.7 dB). In the diagnostic band the model's noise with 4kT·G (3.94 µVrms
at worst) and the THD (-80.8 dB) meet their stretch rows. The diagnostic band's .noise figure has
no stretch row, and it reads 4.15 µVrms at ff_hot.

.. image:: band_response.png

The band bench at three corners in both bands (solid monitoring, dashed diagnostic, extracted,
``signoff sim`` of band on this revision) and the model at the same corners (dotted, from this
revision's model bench runs).

.. image:: function_tt.png

The function bench at tt (extracted, ``signoff sim`` of function on this revision) drives 2 mVpp
at 10 Hz on electrode offsets of +300 and -300 mV, with a 50 mV peak 50 Hz common-mode interferer,
all through 100 kΩ. The output difference is 200 mVpp.

Sizing choices
--------------

The OTA is a telescopic cascode with an NMOS input pair of 512 µm² a side (four fingers of
16/8 µm), which sets the flicker noise. Its tail is ten units of the 1 µA vtail diode. The NMOS
cascodes are nfet_01v8_lvt (120/1 µm) in weak inversion, because with 0.53 V on their source a
standard device's Vgs left booster_p's sense device in triode. The PMOS cascodes are
pfet_01v8_lvt (80/0.5 µm) near weak inversion with the well on their source, whose low Vsg keeps
booster_n's sense device saturated at sf and 0 °C. Each load has four fixed 5/8 µm units on vload,
long for low flicker noise, and one pfet_01v8_lvt 10/5 µm part driven by the CMFB. With the
leakage pseudo-resistor, .noise at tt put about two thirds of the output noise power in the input
pair (Design notes, section "Noise stretch attempt: longer load units").

Each booster is a plain five-transistor amplifier at 1 µA. booster_p (for the NMOS cascodes) has a
pfet_01v8 pair of 80/0.5 µm in weak inversion with its well on the pair's tail. Its sense device
keeps Vsd = Vsg(pair) - Vgs(NMOS cascode), and a standard-VT pair in its own well tracks the NMOS
cascode over the mixed corners, where the kit moves pfet_01v8_lvt by 150 mV. booster_n (for the
PMOS cascodes) has an nfet_01v8 pair of 1.6/13 µm and a 0.5 pF MIM capacitor on its output for a
dominant pole. The drawn boosters give 35.6 to 37.5 dB of DC gain (leaf, CI runs of
signoff/booster_p.toml and signoff/booster_n.toml), against the 12.3 dB a side that an 85 dB OTA
needs.

The CMFB compares each output with vcm in its own 4/8 µm pair in moderate inversion. The
vcm-sensing drains feed the vcmfb diode and the output-sensing drains a twin diode, which keeps
the loop negative and vcmfb a low-impedance node. The diodes are pfet_01v8_lvt, 1:1 with the
CMFB-driven load parts, so that the pairs keep their saturation at 1.62 V and 0 °C.

The bias derives every current from the 1 µA ibias through unit mirrors. vref_p is VDD less the
Vsg difference of a dense and a sparse pfet_01v8, about 0.3 V below the supply. vref_n comes from
two lvt followers whose gates sit on the OTA inputs, so booster_p holds the input devices' drains
at a level that follows the inputs' common mode. When it was made, with the leakage
pseudo-resistor, that change raised the worst CMRR sample at tt from 63.3 to 77.3 dB.

Each feedback element is two pfet_01v8 of 0.42/16 µm in series, XMA from the OTA input a and
XMB from the opposite output b, which meet at a node mid. Each device's gate is held a fixed Vsg
below its own outer terminal by a loop of three stages referenced to that terminal: ten diodes
down from it, four followers back up, and ten diodes down to the gate, all pfet_01v8 of 0.42/8 µm,
in the element's own width bin, so that the loop tracks the element over process and temperature.
The loop's Vsg puts the element's current density at the ratio of the three stages' densities, so
its currents (0.07 to 4 nA) stay well above the junction leakage of its nodes at 70 °C while the
element itself carries femtoamperes. In weak inversion each half conducts K(1 - exp(-v/UT)) from
its own terminal, and the series pair gives K·tanh(v/2UT), which is odd in the voltage across it,
so it neither rectifies nor makes even harmonics. Its small-signal conductance is G = K/2UT. At
70 °C the junction of XMB's middle diffusion to its well on the output spoils that symmetry a
little, which is the rectified current of element_rectified_diagnostic above.

XMA's n-well, the well of its first diodes and of the settle device are driven by a follower of
the OTA input (ip/well_follower.spice), so no diffusion on the input sees a voltage across its
junction other than the follower's offset, and the well's own junction to the substrate is fed by
the follower instead of the input. XMA and the settle device share one diffusion on the input.
XMB's well is on the output b. The follower is a five-transistor stage at 125 nA from the
booster_n bias line. Its nfet_01v8 pair has two 40/20 µm units a side (1600 µm²) in an isolated
p-well tied to the tail, so the pair's gate-to-body capacitance is bootstrapped and stays off the
OTA input. Its pfet_01v8 mirror has four strings of three 32/16 µm units a side (6144 µm², W/L of
8/3). That W/L puts the diode side near the output's 0.9 V at ff_hot, where the well junctions
leak most, so the pair and the mirror see almost no Vds difference there. At the lower supplies
of tt and ss_cold the diode side sits below the output, and that Vds difference sets the
follower's mean offset in the mismatch table above (follower_offset, missed). A cascoded
follower met the offset row at every corner but made the channel's AC solution depend on the
solver's pivoting, so it was not kept (Design notes, section "Well follower offset, four
attempts").

The loops' currents come from ip/element_bias.spice: a 60 nA copy of ibias into fifteen pfet
units of 4 nA, which feed the second stage of every loop directly and two nfet diodes of ten units
each. hp_mode picks the reference of the first diode's sinks: one pfet unit in the monitoring band
or nine in series, about a sixth of one, in the diagnostic band, each through a switch of 0.42/2 µm
whose leakage when off stays far under the other path. The element's G moves by 9.0 to 13.5 times
between the bands (model bench, element run at the five corners), more than the reference does,
because the loop's diodes have a larger slope factor than the element at zero bias. The bias, the
loops and the two followers draw 0.30 to 0.36 µA.

A settle device (0.42/1 µm) bridges each element. While settle_n is low, a replica of ten settle
devices fed with one mirror unit of eight sets its gate, and while settle_n is high its gate is at
VDD. It is sized from its current in saturation, because with the inputs below the outputs the
device has its source on the output side.

Device sizes with their reasons are printed by ``make sizes`` and kept in design/sizes.csv, which a
test holds equal to the netlists.

Block figures
-------------

Each drawn leaf's own configuration holds one row on the leaf alone (leaf, extracted, in the same
CI run). The other figures below come from the model bench's block runs
in the clean-clone CI run of this revision. In the OTA run the OTA with its
boosters, CMFB and bias is open loop, loaded as in the channel. In the element run one element
with its bias has its well on an ideal copy of its input side.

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
     - 2.78
     - 2.82
     - 2.73
     - model bench, OTA run
   * - Element conductance G at zero bias, monitoring band (pS)
     - 1.10
     - 1.47
     - 1.13
     - model bench, element run
   * - Element conductance G at zero bias, diagnostic band (fS)
     - 103
     - 129
     - 119
     - model bench, element run
   * - Element capacitance across it, monitoring band (fF)
     - 0.11
     - 0.08
     - 0.15
     - model bench, element run
   * - Cin / Cf as the kit's MIM model gives them (pF)
     - 58.82 / 0.5882
     - 66.32 / 0.6632
     - 51.78 / 0.5178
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
     - 41.3
     - extracted, settle bench
   * - Well follower supply current, first mismatch sample (nA)
     - 123
     - 118
     - 128
     - extracted, follower_offset bench

Cin and Cf are the same 17 x 17 µm unit, so Cin/Cf is 100.00 in the capacitor run. The element's
own capacitance across Cf makes it 99.97 to 99.99, and in the model the loop gain takes another
0.006 to 0.010 dB, so the model's gain is 0.008 to 0.011 dB below 40 dB.

Model
-----

model/channel.py computes the channel at one corner from its blocks. With Zin = Rs + 1/(jωCin)
the electrode path, Yf = G + jωCf the feedback, G the element's conductance in the selected band,
Cp the OTA's input capacitance and A(f) its differential gain, the half circuit's node equation at
the OTA input gives the gain::

    H(f) = A / (Zin · (1/Zin + jωCp + Yf · (1 + A)))

which with Rs = 0 and G = 0 is (Cin/Cf) / (1 + 1/(βA)) with β = Cf / (Cin + Cf + Cp). The band
edges are the -3 dB points of H(f) below and above 10 Hz, the high-pass one being near
G/(2πCf). The OTA's input noise from .noise is referred through 1 + Zin (jωCp + Yf), and each
element's noise current through the magnitude of Zin. At each frequency that current is the
larger of what .noise gives for a lone element and 4kT·G, the whole noise of the element at zero
bias, where it is in thermal equilibrium. ngspice's BSIM4 junctions make no noise (design
review, DR-9), so .noise alone gives only part of it. The offset is the OTA's, which the
element's unity DC feedback passes to the output. CMRR comes from a two-sided solve with each
side's Rs, Cin, Cf and G and the OTA's common-mode to differential gain. For distortion and drift
the element's DC sweep in its band takes the place of G, and harmonic balance gives the THD at
10 Hz.

The model bench (``command = "build/venv/bin/python model/bench.py"`` in signoff/channel.toml)
runs at each CI corner through signoff's header and the leaves' netlists, in one run folder with
one ngspice thread. It measures the top's capacitors in an AC run (the leaves' netlist has no Cin
or Cf, design review LR-2), one element in each band with its well on an ideal copy of its input
side (conductance, capacitances, .noise and a DC sweep), and the OTA with its boosters, CMFB and
bias (A(f), Cp with the outputs held, common-mode gains, offset and .noise). It then runs
closed_loop, band in both bands, noise and offset on the transistors at the same corner, and at
ff_hot the thd bench in both bands started at the balance that the model finds, and prints both.
The model has no well follower. Any failed simulation stops it with a non-zero exit.

Model against transistors, extracted, the clean-clone CI run of this revision
(model bench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold_low
     - fs_hot_low
   * - Gain at 10 Hz, model / transistors (dB)
     - 39.9922 / 39.9646
     - 39.9909 / 39.9643
     - 39.9897 / 40.0161
     - 39.9887 / 39.9627
     - 39.9912 / 39.9657
   * - Difference (dB), row model_gain ±0.1
     - +0.0276
     - +0.0265
     - -0.0264
     - +0.0260
     - +0.0255
   * - High-pass corner, monitoring band, model / transistors (Hz)
     - 0.298 / 0.301
     - 0.353 / 0.369
     - 0.347 / 0.344
     - 0.368 / 0.389
     - 0.275 / 0.279
   * - High-pass corner, diagnostic band, model / transistors (mHz)
     - 28.0 / 28.2
     - 31.0 / 32.4
     - 36.6 / 35.3
     - 27.4 / 28.9
     - 30.6 / 32.2
   * - Low-pass corner, model / transistors (kHz)
     - 17.94 / 17.94
     - 16.20 / 16.21
     - 19.75 / 19.62
     - 18.26 / 18.24
     - 17.29 / 17.27
   * - Noise, element from .noise, model / transistors (µVrms)
     - 3.749 / 3.892
     - 3.646 / 3.759
     - 3.931 / 4.123
     - 3.657 / 3.852
     - 3.924 / 4.087
   * - Noise with the element's 4kT·G, model, monitoring / diagnostic (µVrms)
     - 3.830 / 3.757
     - 3.725 / 3.652
     - 4.047 / 3.943
     - 3.749 / 3.664
     - 4.005 / 3.933
   * - Offset, model / transistors (µV)
     - -0.00007 / -0.00005
     - -0.00001 / -0.00000
     - -0.0079 / -0.0079
     - +0.00000 / -0.00000
     - -0.0081 / -0.0081

At ff_hot the model gives -59.2 dB of THD in the monitoring band and -82.4 dB in the diagnostic
band, 0.4 and 1.6 dB under the thd bench's -58.7 and -80.7 dB (rows thd_model_monitoring, ±1.5 dB,
and thd_model_diagnostic, ±6 dB). The thd bench there starts from the model's balance, 16.9 mV in
the monitoring band and 32.3 mV in the diagnostic band.

The low-pass corners agree within 0.7 % and the high-pass corners within 6 %, with the
transistors higher at 0 °C. The gain does not agree as closely. The transistors' gain is 0.026 to
0.028 dB under the model's at four corners and 0.026 dB over it at ff_hot, where it reads
40.016 dB, above the 40 dB that Cin/Cf = 100 allows with an ideal OTA, and the noise from .noise
is 3.0 to 5.1 % above the model's. The runs read here do not show the cause of either. The model
holds each well on an ideal copy of the input, so it carries neither the followers' noise nor
their offset. The gain row holds with 0.07 dB to spare. The offsets are those of the nominal,
unmatched circuit, under 0.01 µV, and the spread that matters is in the mismatch table above.

.. image:: noise_spectrum.png

The input noise density from the model at tt and ff_hot in the monitoring band, with its
contributions (model bench runs of this revision, drawn by doc/plots.py). The OTA's noise
dominates above 1 Hz at both corners. ngspice gives a lone element 6.4 to 7.1 % of the 4kT·G
amplitude in the monitoring band (project row pseudo_res_noise_share, at most 10 %) and 4.8 to
27 % in the diagnostic band. The model takes the larger of the two at each frequency and never
their sum, so nothing counts twice. At ff_hot 4kT·G takes the model's noise from 3.93 to
4.05 µVrms in the monitoring band and from 3.93 to 3.94 µVrms in the diagnostic band.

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
(Design notes, sections on booster_p, booster_n, the PMOS cascode and the CMFB pair).

On this revision (crossings, ``make crossings``, leaves extracted as in CI, no mismatch) every row
that these benches feed holds at all ten crossings but one:

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over the ten crossings
   * - High-pass corner, monitoring band
     - 0.269 Hz (ff, passives high) to 0.472 Hz (ss, passives low)
   * - High-pass corner, diagnostic band
     - 22.1 mHz (fs, 0 °C) to 41.4 mHz (ss, passives low)
   * - Low-pass corner
     - 15.4 kHz (ss, 1.62 V, 70 °C) or more
   * - Closed-loop gain at 10 Hz, 0 to 70 °C, both bands
     - 39.95 to 40.02 dB
   * - Transient gain at 10 Hz, function bench
     - 39.974 to 39.996 dB
   * - OTA DC gain
     - 105.6 dB or more
   * - Input noise, .noise, both bands
     - 3.74 to 4.16 µVrms
   * - Phase margins, signal / CMFB / boosters
     - 113.5° / 77.9° / 70.9° or more
   * - Start-up
     - 2.6 to 5.8 ms
   * - Settle resistance, settle_n low
     - 35.3 to 56.5 MΩ
   * - Least saturation margin (headroom, schematic)
     - 79.8 mV at the swing ends, 97.2 mV at rest
   * - gmin shift of f_HP
     - 0.42 % or less

The one miss is gain_start at ss, 1.98 V, 0 °C: 0.0248 dB between the three operating-point starts
against 0.01 dB. The starts reach one operating point (input common mode within 0.1 µV), and the
AC gain reads 40.016 or 39.991 dB, the solver's pivot ambiguity that the Design notes describe
under the well follower's offset. It is listed in signoff/pending. The noise stretch row (4 µVrms)
misses at five hot or high-passive crossings, up to 4.14 µVrms. With mismatch the monitoring
corner at ss, 1.62 V, 0 °C with low passives can rise above 0.53 Hz, though not to the
specification's 1 Hz.

Mismatch distributions
----------------------

Extracted, the clean-clone CI run of this revision, 30 fixed-seed samples of
transistors and capacitors at tt, ss_cold and ff_hot:

- CMRR at 50 Hz ranges from 78.6 to 105.5 dB at tt, 75.4 to 100.5 dB at ss_cold and 81.1 to
  98.8 dB at ff_hot in the monitoring band, and from 75.3 to 119.3 dB over the three corners in
  the diagnostic band. 10 of the 90 samples in each band are under 80 dB, the monitoring band's
  stretch. Over the three operating-point starts each sample's CMRR moves by 0.001 dB at most.
- The OTA offset's mean ± 3σ is -0.95 to 1.24 mV at tt, and within 0.02 mV of that at the other
  two corners.
- The closed-loop gain at 10 Hz ranges over 0.006 to 0.010 dB at each corner (39.960 to
  40.019 dB in all), and closed_loop prints each sample's Cin/Cf ratio error beside it.
- The well follower's offset has a sigma of 0.13 mV at each corner around a mean of -1.58 mV at
  tt, -3.11 mV at ss_cold and -0.06 mV at ff_hot.
- Every cmrr sample in the monitoring band keeps the OTA inputs within -0.01 to +1.6 mV of the
  outputs.

.. image:: gain_spread.png

The model's gain at 10 Hz over 200 channels, each with its own four capacitors drawn with the
kit's mismatch (seed 1) and the OTA and monitoring-band element of tt (model, doc/records.csv of
this revision): mean 39.9924 dB, σ 0.0017 dB, 39.9873 to 39.9967 dB. Two channels of one chip
differ by σ 0.0026 dB. The transistor samples at tt spread over a similar 0.008 dB, but 0.027 dB
lower (39.961 to 39.969 dB), which is the model's offset from the transistors in the Model
section.

Long records
------------

``make records`` runs the model bench at every CI corner (``signoff sim signoff/channel.toml
model``) and model/records.py computes four records that CI cannot simulate into
doc/records.csv (model). The present file comes from this revision's model bench runs, in both
bands.

**Linearity.** THD at 10 Hz against the peak differential input, from each band's element sweep
by harmonic balance (dB, monitoring / diagnostic):

.. list-table::
   :header-rows: 1

   * - Peak input
     - tt
     - ss_cold
     - ff_hot
     - sf_cold_low
     - fs_hot_low
   * - 1 mV
     - -64.9 / -85.6
     - -62.1 / -83.1
     - -67.2 / -89.2
     - -62.1 / -84.5
     - -69.0 / -90.6
   * - 2 mV
     - -59.4 / -80.0
     - -58.0 / -79.1
     - -59.4 / -81.4
     - -57.6 / -80.1
     - -61.6 / -83.3
   * - 3 mV
     - -59.9 / -80.5
     - -58.9 / -80.0
     - -59.2 / -82.4
     - -58.4 / -81.0
     - -61.5 / -84.6
   * - 5 mV
     - -62.5 / -83.1
     - -61.8 / -83.0
     - -61.4 / -86.3
     - -61.2 / -83.8
     - -63.9 / -88.9

The THD is highest near 2 mV peak in both bands, -57.6 dB at worst in the monitoring band
(sf_cold_low) and -79.1 dB in the diagnostic band (ss_cold).

**Electrode drift.** Each electrode's offset drifts for one hour at half the differential rate,
the two in opposite directions. The charge at each OTA input gives
Cf du/dt = Cin dv_e/dt - I(u), with u the voltage across the element and I its DC sweep in the
band at that corner, so its nonlinearity is kept. The largest output excursion from the common
mode within the hour (mV, monitoring / diagnostic):

.. list-table::
   :header-rows: 1

   * - Differential drift
     - tt
     - ss_cold
     - ff_hot
     - sf_cold_low
     - fs_hot_low
   * - 1 mV/h
     - 0.008 / 0.081
     - 0.006 / 0.071
     - 0.014 / 0.061
     - 0.006 / 0.083
     - 0.008 / 0.088
   * - 10 mV/h
     - 0.074 / 0.79
     - 0.063 / 0.71
     - 0.071 / 0.61
     - 0.060 / 0.81
     - 0.081 / 0.73
   * - 100 mV/h
     - 0.74 / 7.8
     - 0.63 / 7.1
     - 0.65 / 6.1
     - 0.60 / 8.0
     - 0.80 / 7.3

The element's conductance is set by its bias and not by leakage, so it bleeds a drift off at
0 °C as well as at 70 °C. Every output stays within the ±0.15 V swing for the hour at every rate,
corner and band, and the channel follows 100 mV per hour of drift without settle_n.

**Electrode imbalance.** CMRR at 50 Hz in the monitoring band with one electrode's resistance
raised above 100 kΩ, with no mismatch in the channel (the OTA's common-mode gains as the model
bench found them):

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
     - 119.9
     - 110.3
     - 99.9
     - 90.3
     - 79.9

The other corners are within 0.4 dB of tt. The imbalance sets a bound of about 20 dB per decade,
which stays above the worst sample of the mismatch run (75.3 dB, ss_cold, diagnostic band) up to
about 170 kΩ, and the two add at worst in phase.

**Gain spread.** The 200-channel record above.

Faults
------

Each planted fault is a patch applied to a copy, whose first lines say that it is a deliberate
test bug, and signoff reruns the named row at every CI corner (the faults check of the signoff
run of signoff/channel.toml on this revision):

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Result
   * - cf_one_size_small
     - Cf drawn 16 x 16 µm for 17 x 17 µm in the channel top
     - gain_10hz
     - caught, 40.994 to 41.069 dB
   * - cf_one_size_small_model
     - the same patch
     - model_gain_10hz, the model's own gain
     - caught, 41.027 to 41.037 dB (the model reads the same lines)
   * - booster_n_swapped
     - booster_n's sense and reference exchanged on both instance lines of the top
     - ota_dc_gain
     - caught, -86.2 to 34.3 dB
   * - dropped_op_options
     - vntol=1e-3 dropped from the configuration's operating-point options
     - input_cm_closed_loop
     - not caught: with ngspice's defaults the inputs stay within -1.8 to +1.3 mV of the outputs
       (listed)
   * - no_op_stepping
     - gmin and source stepping off
     - input_cm_closed_loop
     - not caught: 6 of the 15 runs give no value (five stop before their first figure, one at
       the bench's two-minute bound after it), and of the ten first operating points that print,
       nine are 81 to 435 mV off and one 13.4 mV (listed)
   * - pcas_well_on_vdd
     - a PMOS cascode's n-well on vdd in layout/draw.py
     - lvs (signoff/ota.toml)
     - caught (leaf, in the same CI run)

The faults check counts three of the five channel faults as caught. dropped_op_options changes
nothing that any row sees, because ngspice's own defaults solve the same operating point with the
present element and follower, and no_op_stepping leaves runs without a value, which is no catch.
Both are listed in signoff/pending, and neither is made catchable by weakening the design.

Operating point at tt
---------------------

From the headroom bench at rest (V), schematic, signoff/headroom.toml at tt in the clean-clone CI
run of this revision.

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
     - 1.031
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
leaf alone, simulated on its extracted netlist. All four end in SIGNOFF PASS in the clean-clone CI
run of this revision.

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
