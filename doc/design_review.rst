Design review
=============

The plan of the channel was reviewed twice before and during the first cut. Each finding below
has a failing case, its severity, the fix that the design carries (or the reason for none) and the
bench or run that covers it. Results are from the schematic. The run that gave each result is
named in the last column: "CI" is ``signoff run signoff/channel.toml`` (the figures are in
``build/signoff/channel/report.json`` after a run) and "sim" is ``signoff sim`` of one bench.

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
       (input_cm_*). CI: met at every corner, worst -19.9 mV in a cmrr mismatch sample at
       ss_cold. At 0 °C this error is set by numerical rounding, see the design notes.
   * - DR-2
     - A zero-biased junction across a 0.2 pF feedback capacitor puts f_HP above 1 Hz at ff_hot,
       and at ss_cold f_HP falls below the start of the sweep.
     - blocks hp_corner
     - Cf is one 17 x 17 µm unit (0.6 pF). The stack has two devices in separate wells. The band
       sweep starts at 1 nHz and its measure voids the run when there is no crossing.
     - band at every corner, and again with gmin ten times lower (project row gmin_shift, under
       10 %). CI: f_HP 0.757 Hz at ff_hot and 0.2 mHz at ss_cold. The gmin shift is 0.01 % at
       ff_hot and 1.6 % at tt but 30.6 % at ss_cold, where the two operating points differ by
       16 mV through rounding (listed in signoff/pending).
   * - DR-3
     - With noise-sized loads on vcmfb and the mirror diode on the wrong drains, the CMFB loop has
       14 to 42° of margin or is positive.
     - blocks pm_cmfb
     - Each load is split into a fixed part on vload and a CMFB-driven part. The vcmfb diode sits
       on the vcm-sensing drains (see SR-2).
     - loop_cm at every corner with the loads at their noise size. CI: 83.5° at worst
       (ff_hot). loop_cm also steps vcm by 10 mV in a transient, and the project row
       cmfb_step_peak holds the output common mode's peak within 120 % of its final step.
       CI: no overshoot at any corner (peak 100 %). sim: settled within 0.5 mV in 1.7 µs at tt.
   * - DR-4
     - The PMOS load at gm/ID 6 with vref_p = VDD - 0.25 V loses 10 to 20 dB of gain, and
       booster_n's diode side has no Vds.
     - blocks ota_dc_gain
     - Loads at gm/ID near 10 with vref_p = VDD - 0.35 V to 0.42 V over corners.
     - headroom prints Vds - Vdsat of every stack, booster and CMFB device at rest and with the
       outputs at ±0.15 V (project rows saturation_rest and saturation_swing), and ota_gain.
       CI: least margin 27.4 mV at rest (ff_hot) and 6.3 mV at the swing ends (ss_cold). OTA
       gain 105.0 dB at worst (ff_hot, 70 °C).
   * - DR-5
     - At ss_cold the lvt cascode with its well on VDD leaves booster_n's output device 0.03 V.
     - blocks ota_dc_gain at ss_cold
     - The lvt PMOS cascode well is on its source. booster_n pair at gm/ID near 10.
     - The DR-4 printout at ss_cold, and ota_gain at ss_cold. CI: booster_n sense devices keep
       46 mV or more at ss_cold. OTA gain 109.1 dB at ss_cold, 70 °C.
   * - DR-6
     - Input devices at Vds 0.15 V: booster offset changes gds between the sides and CMRR falls
       to about 38 dB. A 50 mV interferer pushes the pair into triode at ss_cold.
     - blocks cmrr_50hz
     - vref_n is lifted so that the input devices keep about 0.27 V. Booster pairs have 20 µm²
       or more. The function bench carries a 50 mV interferer.
     - cmrr with 30 samples at every corner. sim: worst sample 63.3 dB (tt). The function bench
       at ss_cold with interferers of 0 and 150 mV peak (project row function_interferer).
       CI: 39.991 dB and 39.994 dB.
   * - DR-7
     - A strong settle switch is below threshold at ss_cold, or moves the feedback pole below
       the crossover.
     - blocks startup
     - A settle device in each pseudo-resistor with its gate on vsettle, a replica bias that gives
       it 30 to 100 MΩ while settle_n is low.
     - startup at every corner, loop_dm with settle_n low (pm_settle_deg), overload. CI:
       start-up 4.33 ms at worst, 111.9° with settle on, overload recovery 3.78 ms at worst.
   * - DR-8
     - A failed operating point silently becomes a transient one, and the AC figures are taken at
       a state that is not DC.
     - false figures
     - The DR-1 rows. We saw it happen at 0 °C (input_cm_error_mv of -303 mV) before the
       operating-point options were set, see the design notes.
     - The planted fault no_op_stepping turns gmin and source stepping off. CI: input_cm_error_mv
       reads -159 to +161 mV in 7 of 9 closed_loop runs, but the transient operating point stops
       at 27 °C at ss_cold and ff_hot, which signoff does not count as a catch. Listed. The
       planted fault dropped_op_options drops the options that make the 0 °C operating point
       converge; input_cm_error_mv then reads -307 to -727 mV at 0 °C.
   * - DR-9
     - .noise leaves out the junction noise of the pseudo-resistors, about 1 µVrms at ff_hot.
     - loses margin
     - The model adds 4kT·G for the junctions.
     - Not built yet (model). Listed.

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
       -300 mV, which leaves the inputs below the outputs. CI: 0.03 to 0.06 mV after release,
       recovery from the step in 3.2 to 3.8 ms. The settle bench measures one pseudo-resistor on
       the bias (project rows settle_resistance, 30 to 100 MΩ, and settle_current_low, at least
       the 0.47 nA that recovers 150 mV on 62 pF in 20 ms). CI: 32.8 to 37.2 MΩ, and 1.43 nA at
       worst with the input 150 mV under the output.
   * - SR-2
     - With the CMFB diode on the output-sensing drains, vcmfb is a high-impedance node and the
       CMFB loop crosses near 1.6 MHz with about 2° of margin.
     - blocks pm_cmfb
     - The vcmfb diode is on the drains that sense vcm and a twin diode on the output-sensing
       drains. The loop stays negative.
     - loop_cm at every corner. CI: 84.3° at 266 kHz at tt, 83.5° at worst.
