ECG channel datasheet
=====================

The channel amplifies the difference of two electrodes by 100 (40 dB) from below 1 Hz to beyond
16 kHz, blocks any electrode DC level with its 60 pF input capacitors, and drives 2 pF sampling
capacitors around a 0.9 V common mode. It runs from 1.62 to 1.98 V at 0 to 70 °C and draws
23 µA with its bias reference.

Every figure on this page is from the schematic netlists under ip/ (junction areas and estimated
wire capacitance included, no extracted layout) in the CI run, ``signoff run
signoff/channel.toml``. The plots are made by ``make plots`` (doc/plots.py) from the band and
function benches.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
     - Specification
   * - Closed-loop gain at 10 Hz, 0 / 27 / 70 °C (dB)
     - 39.991 / 39.990 / 39.970
     - 39.991 / 39.991 / 39.975
     - 39.990 / 39.989 / 39.962
     - 40 ±0.3
   * - Transient gain at 10 Hz, function bench (dB)
     - 39.990
     - 39.991
     - 39.882
     - 40 ±0.3
   * - OTA DC gain, 0 / 27 / 70 °C (dB)
     - 113.6 / 112.0 / 107.8
     - 112.6 / 112.0 / 109.1
     - 112.2 / 109.8 / 105.0
     - ≥ 85
   * - Input noise, 0.5 to 250 Hz (µVrms)
     - 4.20
     - 4.07
     - 4.41
     - ≤ 8
   * - High-pass corner (Hz)
     - 0.0064
     - 0.00022
     - 0.757
     - ≤ 1
   * - Low-pass corner (kHz)
     - 18.1
     - 16.3
     - 20.0
     - ≥ 0.25
   * - Supply current (µA)
     - 23.3
     - 22.8
     - 23.7
     - ≤ 40 at tt
   * - Signal loop, margin and crossover
     - 113.9°, 926 kHz
     - 112.3°, 962 kHz
     - 116.9°, 846 kHz
     - ≥ 60°
   * - Signal loop with settle_n low
     - 113.5°
     - 111.9°
     - 116.4°
     - ≥ 60°
   * - CMFB loop, margin and crossover
     - 84.3°, 266 kHz
     - 85.1°, 233 kHz
     - 83.5°, 292 kHz
     - ≥ 45°
   * - booster_p loops (NMOS cascodes)
     - 76.3°, 2.7 MHz
     - 75.6°, 2.9 MHz
     - 80.1°, 2.4 MHz
     - ≥ 45°
   * - booster_n loops (PMOS cascodes)
     - 79.8°, 1.5 MHz
     - 81.9°, 1.3 MHz
     - 78.4°, 1.7 MHz
     - ≥ 45°
   * - Start-up, power-on to outputs within 5 mV (ms)
     - 3.77
     - 4.33
     - 3.26
     - ≤ 50
   * - Overload recovery, 300 mV common step (ms)
     - 3.68
     - 3.78
     - 3.17
     -
   * - Least Vds - Vdsat, outputs at ±0.15 V (mV)
     - 22.2
     - 6.3
     - 25.0
     - > 0 (project)

The mismatch rows take 30 samples at each corner. The worst CMRR at 50 Hz is 63.3 dB (tt; the
specification asks 60 dB, the stretch goal 80 dB). Offset as mean plus three sigma is 1.21 mV at
worst (ff_hot; limit 3 mV).

.. image:: closed_loop_response.png

.. image:: function_tt.png

The function bench drives 2 mVpp at 10 Hz on electrode offsets of +300 and -300 mV, with a 50 mV
peak 50 Hz common-mode interferer, all through 100 kΩ. The output difference is 200 mVpp.

Design
------

The OTA is a telescopic cascode with an NMOS input pair of 512 µm² a side (four fingers of
16/8 µm), which sets the flicker noise. Its tail is ten units of the 1 µA vtail diode. The NMOS
cascodes are nfet_01v8_lvt (120/1 µm) in weak inversion, because with 0.53 V on their source
a standard device's Vgs left booster_p's sense device in triode. The PMOS cascodes are
pfet_01v8_lvt with the well on their source. Each load has four fixed 5/5 µm units on vload and
one 10/5 µm part driven by the CMFB.

Each booster is a plain five-transistor amplifier at 1 µA. booster_p (for the NMOS cascodes) has
a pfet_01v8_lvt pair of 2.5/8 µm, the longest lvt bin, with its well on VDD, so that its Vsg
exceeds the cascode's Vgs by more than a saturation voltage. booster_n (for the PMOS cascodes) has
an nfet_01v8 pair of 1.6/13 µm and a 0.5 pF MIM capacitor on its output for a dominant pole.

The CMFB compares each output with vcm in its own 1/8 µm pair. The vcm-sensing drains feed the
vcmfb diode and the output-sensing drains a twin diode, which keeps the loop negative and vcmfb
a low-impedance node.

The bias derives every current from the 1 µA ibias through unit mirrors. vref_p is VDD less the
Vsg difference of a dense and a sparse pfet_01v8 (0.36 to 0.42 V below the supply). vref_n is an
lvt follower of vcm at 60 nA, which leaves the input devices about 0.27 V of Vds at tt.

Each pseudo-resistor is two minimum pfet_01v8 (0.42/2 µm) in series, each with gate, source and
well tied, so no junction on an OTA input is reverse-biased. A settle device (0.42/1 µm) bridges
each pseudo-resistor. While settle_n is low, a replica of nine settle devices fed with one mirror
unit sets its gate, and the settle bench measures 34.0 MΩ at tt, 37.2 MΩ at ss_cold and
32.8 MΩ at ff_hot. It is sized from its current in saturation, because with the inputs below the
outputs the device has its source on the output side. With the input 150 mV under the output it
still passes 1.43 nA at ss_cold, which recovers 150 mV on 62 pF in 6.5 ms. While settle_n is high
its gate is at VDD. The settle section draws about 0.1 µA while settle_n is low and leakage only
while it is high.

Device sizes with their reasons are printed by ``make sizes`` and kept in design/sizes.csv, which
a test holds equal to the netlists.

Operating point at tt
---------------------

From the headroom bench at rest (V):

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
   * - 0.910
     - 0.269
     - 0.534
     - 1.021
     - 1.386
     - 0.905
     - 0.543
     - 1.381
     - 0.610
     - 0.668

Not yet shown
-------------

No layout is drawn, so every figure is from the schematic. The Python model, the planted faults
of the specification, the pseudo-resistor junction noise (which .noise leaves out) and the runs
at the crossings of the supply and temperature ranges are not done yet. signoff/pending lists
them.
