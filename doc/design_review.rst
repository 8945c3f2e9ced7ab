Design review
=============

The plan of the channel was reviewed twice before and during the first cut. Each finding below
has a failing case, its severity, the fix that the design carries (or the reason for none) and the
bench or run that covers it. The run that gave each present result is named in the last column.
"CI" is ``signoff run`` of the named configuration in signoff/ (signoff/channel.toml where none is
named), whose figures are in build/signoff/NAME/spec/values.csv after a run. In signoff/channel.toml
the four drawn leaves (ota, booster_p, booster_n, cmfb) are simulated from their extracted layout,
and the bias, pseudo-resistors and capacitors from their schematic netlists. "sim" is ``signoff sim``
of one bench and "crossings" is ``make crossings`` (doc/crossings.csv). The five CI corners are tt,
ss_cold, ff_hot and the crossings sf_cold_low (sf, 1.62 V, 0 °C) and fs_hot_low (fs, 1.62 V, 70 °C).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - DR-1
     - With the pseudo-resistor wells on VDD, reverse-biased junctions and the default gmin push
       the OTA inputs 0.4 V or more above the output common mode, and the input pair cuts off.
     - blocks every row
     - Every stack device and the settle device sit in a well tied to their own source, so no
       junction on an OTA input is reverse-biased. gmin is 1e-18 in the configuration.
     - Every operating-point bench prints input_cm_error_mv, held to ±20 mV by a project row
       (input_cm_*). CI: met at every corner but one mismatch sample of cmrr at ss_cold, which
       reads -22.1 mV (listed in signoff/pending). At 0 °C this error is set by numerical rounding
       (LR-5 and the design notes).
   * - DR-2
     - A zero-biased junction across a 0.2 pF feedback capacitor puts f_HP above 1 Hz at ff_hot,
       and at ss_cold f_HP falls below the start of the sweep.
     - blocks hp_corner
     - Cf is one 17 x 17 µm unit (0.6 pF). The stack has two devices in separate wells. The band
       sweep starts at 1 nHz and its measure voids the run when there is no crossing.
     - band at every corner, and again with gmin ten times lower (project row gmin_shift, under
       10 %). The sweep has 100 points a decade, since the measure interpolates linearly between
       points. CI: f_HP 0.750 Hz at ff_hot and 0.19 mHz at ss_cold. The gmin shift is 0.30 % at
       tt, under 0.01 % hot, and 6.7 % and 8.2 % at the cold corners, where the two operating
       points differ by a few mV through rounding. It has read up to 30.6 % there with other
       netlists, so it is met today but not by a wide margin (LR-5).
   * - DR-3
     - With noise-sized loads on vcmfb and the mirror diode on the wrong drains, the CMFB loop has
       14 to 42° of margin or is positive.
     - blocks pm_cmfb
     - Each load is split into a fixed part on vload and a CMFB-driven part. The vcmfb diode sits
       on the vcm-sensing drains (see SR-2).
     - loop_cm at every corner with the loads at their noise size. CI: 78.0° at worst
       (ff_hot), crossing over at 411 to 478 kHz. loop_cm also steps vcm by 10 mV in a
       transient, and the project row cmfb_step_peak holds the output common mode's peak within
       120 % of its final step. CI: no overshoot at any corner (peak 100 %), settled within
       0.5 mV in 0.77 to 0.98 µs. The drawn cmfb's own configuration (signoff/cmfb.toml) holds
       its common-mode gain at 0.37 to 1.6 V/V with a positive sign (CI: 0.72 to 0.79 V/V).
   * - DR-4
     - The PMOS load at gm/ID 6 with vref_p = VDD - 0.25 V loses 10 to 20 dB of gain, and
       booster_n's diode side has no Vds.
     - blocks ota_dc_gain
     - Loads of 5/8 µm at 1 µA each, with vref_p about 0.3 V under the supply (raised from
       0.36 to 0.48 V for the PMOS cascodes at the high swing end).
     - headroom prints Vds - Vdsat of every stack, booster and CMFB device at rest and with the
       outputs at ±0.15 V (project rows saturation_rest and saturation_swing), and ota_gain.
       CI of signoff/headroom.toml (schematic, LR-1): least margin 96.7 mV at rest and 85.3 mV at
       the swing ends, both at sf_cold_low. crossings: 79.8 mV or more at every crossing (the high
       side's PMOS cascode at ss_hot_low). OTA gain
       106.5 dB at worst (sf_cold_low, 0 °C).
   * - DR-5
     - At ss_cold the lvt cascode with its well on VDD leaves booster_n's output device 0.03 V.
     - blocks ota_dc_gain at ss_cold
     - The lvt PMOS cascode well is on its source. The cascode is 80/0.5 µm near weak
       inversion, which also keeps booster_n's sense device saturated at sf and 0 °C.
     - The DR-4 printout at every corner, and ota_gain. CI and crossings: booster_n's sense
       devices keep 85 mV or more everywhere. OTA gain 110.5 dB or more at ss_cold.
   * - DR-6
     - Input devices at Vds 0.15 V: booster offset changes gds between the sides and CMRR falls
       to about 38 dB. A 50 mV interferer pushes the pair into triode at ss_cold.
     - blocks cmrr_50hz
     - vref_n comes from lvt followers of the two OTA inputs, so the input devices' drains follow
       the inputs' common mode and keep about 0.27 V of Vds. Booster pairs have 20 µm² or more.
       The function bench carries a 50 mV interferer.
     - cmrr with 30 samples at tt, ss_cold and ff_hot. CI: worst sample 75.3 dB (ss_cold,
       diagnostic band), 78.6 dB at tt. sf_cold_low is not sampled and reads lower.
       (Before the bench's drive was corrected, sim printed 69.3 dB for what was 63.3 dB.) The
       function bench at ss_cold with interferers of 0 and 150 mV peak (project row
       function_interferer). CI: 39.982 dB and 39.993 dB. crossings: 39.991 to 39.996 dB at
       150 mV peak. The model's imbalance record puts the CMRR from 100 kΩ of electrode
       imbalance at 79.5 dB or more (make records).
   * - DR-7
     - A strong settle switch is below threshold at ss_cold, or moves the feedback pole below
       the crossover.
     - blocks startup
     - A settle device in each pseudo-resistor with its gate on vsettle, a replica bias that gives
       it 30 to 100 MΩ while settle_n is low.
     - startup at every corner, loop_dm with settle_n low (pm_settle_deg), overload. CI:
       start-up 5.21 ms at worst, 113.5° with settle on, overload recovery 4.95 ms at worst.
   * - DR-8
     - A failed operating point silently becomes a transient one, and the AC figures are taken at
       a state that is not DC.
     - false figures
     - The DR-1 rows. We saw it happen at 0 °C (input_cm_error_mv of -303 mV) before the
       operating-point options were set, see the design notes.
     - The planted fault no_op_stepping turns gmin and source stepping off. CI: input_cm_error_mv
       reads -102 to +183 mV in the closed_loop runs that finish, but in 5 of 15 the transient
       operating point stops or runs past the bench's minute, which signoff does not count
       as a catch. Listed. The planted fault dropped_op_options drops the options that make the
       0 °C operating point converge, and is caught by input_cm_closed_loop.
   * - DR-9
     - .noise leaves out the junction noise of the pseudo-resistors, about 1 µVrms at ff_hot.
     - loses margin
     - The model adds 4kT·G_pr for the junctions, with G_pr from an AC run of one pseudo-resistor
       at the corner.
     - The model bench runs .noise of a lone pseudo-resistor at every corner beside 4kT·G_pr.
       CI: ngspice's noise is under 0.06 % of the term's amplitude everywhere (0.02 % at ff_hot,
       0.216 fA/√Hz for the term), held under 10 % by the project row pseudo_res_noise_share.
       With the term the model's noise is 4.18 µVrms at ff_hot against 3.93 without (1.42 µVrms
       in quadrature, above the 1 µVrms booked), under the 8 µVrms row (project row
       noise_junction) and over the 4 µVrms stretch (noise_junction_stretch, missed).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - SR-1
     - After power-up or an overload with both OTA inputs 150 mV under the output common mode,
       the settle device has its source on the output side and saturates near VT/R. At 100 MΩ
       that is 4 mV/ms into 62 pF, and 20 ms of settle leaves 66 mV that the pseudo-resistors
       take hours to remove. The startup row judges only the outputs.
     - blocks cmrr_50hz after start-up
     - The settle device is sized from its saturated current for about 30 MΩ.
     - startup prints input_cm_error_mv after release, held to ±20 mV at every corner by the
       project row input_cm_startup. The overload bench steps the electrodes' common mode by
       -300 mV, which leaves the inputs below the outputs. CI: -0.26 to 0.04 mV after release,
       recovery in 3.6 to 4.9 ms. The settle bench measures one pseudo-resistor on the bias
       (project rows settle_resistance, 30 to 100 MΩ, and settle_current_low, at least the
       0.47 nA that recovers 150 mV on 62 pF in 20 ms). CI: 35.8 to 55.5 MΩ, and 1.13 nA at
       worst with the input 150 mV under the output.
   * - SR-2
     - With the CMFB diode on the output-sensing drains, vcmfb is a high-impedance node and the
       CMFB loop crosses near 1.6 MHz with about 2° of margin.
     - blocks pm_cmfb
     - The vcmfb diode is on the drains that sense vcm and a twin diode on the output-sensing
       drains. The loop stays negative.
     - loop_cm at every corner. CI: 80.3° at 478 kHz at tt, 78.0° at worst.

Review of the corners, layout, model and faults
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - LR-1
     - Once the leaves are extracted, a bench that reads device parameters by instance name meets
       renamed devices and its run is voided. Only headroom does this.
     - blocks the saturation rows
     - headroom runs in signoff/headroom.toml, of kind models with the same five corners and no
       layout keys, so it simulates the schematic.
     - CI of signoff/headroom.toml: SIGNOFF PASS, saturation_rest 96.7 mV and saturation_swing
       85.3 mV at worst, at every corner with the leaves drawn.
   * - LR-2
     - $SIGNOFF_NETLIST holds only the listed leaves, so a model that reads Cin and Cf there finds
       only booster_n's capacitor.
     - blocks model_gain
     - The model bench measures Cin and Cf by an AC run of the top's own capacitor lines, taken
       from ip/channel.spice, at the corner.
     - CI, model bench: Cin 58.82, 66.32 and 51.78 pF and Cf 0.5887, 0.6637 and 0.5182 pF at tt,
       ss_cold and ff_hot. model_gain (model minus transistors at 10 Hz) is -0.0005 to
       +0.0003 dB at every corner, against ±0.1 dB. closed_loop also measures one Cin array and
       one Cf unit in every run (cin_cf_ratio_error_pct, 0 at every corner).
   * - LR-3
     - A circuit fault patched into a drawn leaf's netlist changes nothing simulated and only
       breaks LVS.
     - faults check fails
     - Circuit faults go into the schematic parts. The slip inside a drawn leaf patches
       layout/draw.py, with build = "make layout".
     - CI of signoff/ota.toml: the fault pcas_well_on_vdd (tests/faults/pcas_well_on_vdd.patch)
       is caught by lvs. CI of signoff/channel.toml: cf_one_size_small (Cf 16 x 16 µm in the
       top) is caught by gain_10hz (41.007 to 41.038 dB) and, in the model, by model_gain_10hz;
       booster_n_swapped (sense and reference exchanged on the top's instance lines) is caught
       by ota_dc_gain (22.5 to 35.4 dB).
   * - LR-4
     - A common-centroid placement slip that keeps the wiring passes LVS, and the kit's mismatch
       has no position term, so no row moves.
     - faults check fails
     - The layout fault is a wiring slip that LVS refuses: XMPCP's n-well strapped to the loads'
       ring on vdd instead of its source.
     - CI of signoff/ota.toml: LVS reports the pfet_01v8_lvt body on vdd instead of sp_p, and the
       faults group passes.
   * - LR-5
     - The cold inputs' operating point rests on rounding, and no simple element can lift it
       without breaking f_HP at ff_hot.
     - cold operating point stays on rounding
     - No such element. closed_loop, ota_gain, noise and cmrr solve their operating point again
       from starts 30 mV above and below the outputs, and project rows hold the spread:
       gain_start (0.01 dB), ota_gain_start (1 dB), noise_start (1 %), cmrr_start (2 dB, every
       mismatch sample).
     - CI: 0 dB, 0.002 dB, 0.002 % and 1.94 dB at worst. The 1.94 dB is in a sample at ss_cold
       whose CMRR is 111.8 dB; the worst sample (74.8 dB) moves by 0.29 dB. input_cm_cmrr misses
       by 2.1 mV in one sample at ss_cold (listed, with the attempts in the design notes).

The same review found the model's gain equation sound and put a 2x error in Cp or G_pr at about
0.03 dB of gain at 10 Hz. With the parameters of the CI run's model bench, twice Cp moves the
model's gain by 0.0001 dB at every corner and twice G_pr by 0.073 dB at ff_hot (nothing at 0 °C),
so G_pr is the parameter that the model needs right, and its run at each corner supplies it.

Review of the built channel and of the feedback element
-------------------------------------------------------

Runs outside the project on the channel with its leaves drawn found that the leakage
pseudo-resistor limited the product, and a review of the plan for its replacement added five
findings. The channel now carries the bias-set element of ip/pseudo_res.spice, whose gates are
held by replica loops below their own terminals, its bias with the band switch
(ip/element_bias.spice) and a follower for each input-side well (ip/well_follower.spice). The
figures in the last column are from the CI run unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - TR-1
     - At 70 °C a 3 mV peak differential tone at 10 Hz gave HD3 of -33 to -34 dB and 39.79 to
       39.84 dB of gain, and the inputs' common mode kept rising.
     - loses linearity at 70 °C
     - The element's conductance is set by a bias current, and its current is K·tanh(v/2UT),
       odd in the voltage across it (AR-1, AR-4).
     - thd at ff_hot in each band over five whole periods (rows thd_monitoring,
       thd_diagnostic, thd_gain_*, thd_drift_*): -58.74 dB in the monitoring band and
       -80.75 dB in the diagnostic band, 39.993 and 39.997 dB of gain, and the inputs' common
       mode moving 0.034 and 0.012 mV over the window. The monitoring band misses the -60 dB
       stretch. The model's linearity record (doc/records.csv) covers 0.5 to 5 mV at every
       corner in both bands (worst -57.6 dB monitoring and -79.1 dB diagnostic, at 2 mV), and
       its figure at ff_hot is held to the bench's by thd_model_monitoring (±1.5 dB, -0.43 dB)
       and thd_model_diagnostic (±6 dB, -1.64 dB).
   * - TR-2
     - The input-side n-wells leak to the substrate through a junction that neither the pfet
       model nor the extraction makes: 42 fA for 15 µm² at 70 °C, which put f_HP at 0.98 to
       1.12 Hz at ff_hot.
     - blocks hp_corner on silicon
     - Every input-side well is driven by a follower of its own input, so its junction to the
       substrate draws from the follower.
     - wells bench: the channel top with a ps2nw junction of 144 µm² and 80 µm on each
       input-side well (the planned well of the element's input side), 30 samples at ff_hot in
       each band. Monitoring band: f_HP 0.278 to 0.427 Hz and at most 1.9 mV across an
       element. Diagnostic band: f_HP 29.1 to 43.1 mHz and 8.4 to 14.4 mV of input common-mode
       error (met), but 7.4 to 16.4 mV across an element against ±10 mV (listed, see AR-2).
   * - TR-3
     - f_HP spanned 0.19 mHz to 0.75 Hz, neither ECG band, and 10 mV/h of electrode drift took
       an output out of its swing in 25 min at 0 °C.
     - no usable band over temperature
     - Two bands selected by hp_mode: diagnostic 5 to 50 mHz, monitoring 0.2 to 0.53 Hz.
     - band in both bands at every CI corner (hp_window_monitoring, hp_window_diagnostic, and
       hp_corner for both): monitoring 0.279 to 0.389 Hz, diagnostic 28.2 to 35.3 mHz, gmin
       shift under 0.002 %, and the low-pass corner 16.2 kHz or more. The cold operating point
       no longer rests on rounding: the start rows read 0 (cmrr_start 0.001 dB). Drift record
       in both bands: 10 mV/h stays inside the swing for an hour at every corner (model,
       doc/records.csv).
   * - AR-1
     - The settle device's drain on the output sat in a well on the input: a zero-biased junction
       of 1.62 pS across Cf at 70 °C, which no replica can subtract.
     - blocks both bands at 70 °C
     - The settle device now sits in the driven well with the element's input-side device, so
       its junction on the output reaches the follower and not the input.
     - band and thd at ff_hot as above; settle (35.7 to 55.5 MΩ, 0.80 nA or more at 150 mV),
       startup (3.3 to 4.8 ms, both bands) and overload, startup also in the diagnostic band
       (startup_diagnostic).
   * - AR-2
     - In the diagnostic band at 70 °C a driven well passes 1.62 pS times its follower's
       offset, so the follower's 3σ offset must stay near 0.6 to 1 mV, and the two sides'
       followers must match.
     - blocks the diagnostic band at 70 °C
     - Five-transistor followers with a 1600 µm² input pair a side in a p-well on their tail
       and a 6144 µm² mirror whose diode sits near the output at ff_hot; the element's
       input-side device and the settle device share one diffusion on the input. The
       diagnostic reference at nine units puts G at 101 to 129 fS over the CI corners (model
       bench), 113 to 119 fS at 70 °C.
     - follower_offset, 30 samples: 0.46 mV at ff_hot, but -3.51 mV at ss_cold and -1.99 mV at
       tt against 0.8 mV (listed). Four attempts are in the design notes, among them a
       cascoded follower that met 0.74 mV at every corner and was set aside because the
       channel's AC solution then depended on the solver's pivoting. wells bench in the
       diagnostic band at ff_hot: up to 16.4 mV against ±10 mV (listed), mostly a systematic
       +11 mV. The monitoring band stays within 1.9 mV.
   * - AR-3
     - A replica that set the element's well would need about 0.3 V between well and source,
       and the input-side junction would then leak 64 fA.
     - leakage budget at 70 °C
     - The replica loops set the gates only. Every input-side well follows its input.
     - wells bench as above.
   * - AR-4
     - A conductance rule of ±20 % is blind to rectification: a single pfet with a fixed gate
       rectifies and walks the inputs 107 mV off the outputs.
     - THD and input headroom
     - The two halves are alike, each gate referenced to its own outer terminal, so the current
       is odd. Rows from the element's DC sweep at every corner (model bench):
       element_h3_* at most 1 and element_rectified_* at most 1.
     - Third harmonic 0.16 of its limit at worst (monitoring, ff_hot) and 0.017 in the
       diagnostic band. Rectified current 0.57 of its limit in the monitoring band, but 1.20
       (ff_hot) and 1.27 (fs_hot_low) in the diagnostic band, where the junction of the
       element's middle diffusion outweighs its K (listed, three attempts in the design
       notes).
   * - AR-5
     - The thd bench cannot reach a steady state, and both bands on every row with the faults
       on closed_loop would take CI past 30 minutes.
     - CI time and a reproducible THD
     - thd runs at ff_hot in each band over a fixed window from the model's averaged balance;
       the start rows and the faults stay in the monitoring band, and the diagnostic runs of
       closed_loop, noise and cmrr skip the start reruns.
     - Clean-clone .ci/run at 7a4fd93: 27 minutes on eight cores (README).

The earlier rows DR-1, DR-2 and LR-5 name figures of the leakage pseudo-resistor. With the
bias-set element the inputs' operating point no longer rests on rounding at 0 °C: the start rows
read 0 at every corner, the gmin shift is under 0.002 %, and the largest input common-mode error
of the operating-point benches is 14.4 mV (wells, diagnostic band at ff_hot, 30 samples).
