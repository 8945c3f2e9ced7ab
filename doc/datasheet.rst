ECG channel datasheet
=====================

The channel amplifies the difference of two electrodes by 100 (40 dB) from below 1 Hz to beyond
16 kHz, blocks any electrode DC level with its 60 pF input capacitors, and drives 2 pF sampling
capacitors around a 0.9 V common mode. It runs from 1.62 to 1.98 V at 0 to 70 °C and draws
25 µA with its bias reference.

Unless a figure says otherwise it is from the CI run ``signoff run signoff/channel.toml``, in
which the four drawn leaves (ota, booster_p, booster_n, cmfb) are simulated from their extracted
layout and the bias, pseudo-resistors and capacitors from their schematic netlists, with junction
areas and estimated wire capacitance. Headroom figures are from ``signoff run
signoff/headroom.toml``, which keeps every block on its schematic because the bench reads devices
by instance name. No figure on this page is from the model, which is not built yet. The plots are
made by ``make plots`` (doc/plots.py) from the band and function benches and by ``make
layout-images`` (layout/render.py) from the GDS.

Performance
-----------

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C), ff_hot (ff, 1.98 V, 70 °C) and
two crossings kept as corners, sf_cold_low (sf, 1.62 V, 0 °C) and fs_hot_low (fs, 1.62 V, 70 °C),
where the booster ranges are tightest.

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
     - 39.990 / 39.991 / 39.971
     - 40 ±0.3
   * - Transient gain at 10 Hz, function bench (dB)
     - 39.991
     - 39.991
     - 39.887
     - 39.988
     - 39.900
     - 40 ±0.3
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
   * - High-pass corner (Hz)
     - 0.0064
     - 0.00019
     - 0.757
     - 0.00030
     - 0.671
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
     - 71.1°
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
ff_hot.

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

The CMRR stretch row is missed. The noise stretch row is met at every corner and crossing.

.. image:: closed_loop_response.png

.. image:: function_tt.png

The function bench drives 2 mVpp at 10 Hz on electrode offsets of +300 and -300 mV, with a 50 mV
peak 50 Hz common-mode interferer, all through 100 kΩ. The output difference is 200 mVpp. With
the interferer at 150 mV peak the gain holds at ss_cold (39.990 dB), but at the hot crossings it
falls to 38.6 to 39.1 dB, because the pseudo-resistors see the interferer across them and their
conductance rises with it (doc/crossings.csv).

Crossings
---------

``make crossings`` runs closed_loop, ota_gain, band, headroom, noise, loop_dm, loop_cm,
loop_boost, startup, function and settle once at each crossing of the specification's ranges that
the CI corners leave out, on the same netlists as CI, and writes every figure with signoff's
verdict on its row to doc/crossings.csv. The crossings are ss at 1.62 V and 70 °C and at 1.98 V and
0 °C (passives high), ff at 1.62 V and 70 °C and 0 °C (passives low), sf and fs at 1.62 V at 0 and
70 °C (passives typical), ss with low passives at 1.62 V and 0 °C, and ff with high passives at
1.98 V and 70 °C. The first run found booster_p, booster_n, the CMFB and a PMOS cascode out of
saturation at the mixed and low-supply crossings, which the sizes below mend (doc/design_notes.rst).
What the present run leaves is listed in signoff/pending: the 0 °C operating-point floor at
fs_cold_low and the 150 mV interferer at the hot crossings.

Design
------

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

Each pseudo-resistor is two minimum pfet_01v8 (0.42/2 µm) in series, each with gate, source and
well tied, so no junction on an OTA input is reverse-biased. A settle device (0.42/1 µm) bridges
each pseudo-resistor. While settle_n is low, a replica of ten settle devices fed with one mirror
unit of eight sets its gate, and the settle bench measures 35.8 to 55.5 MΩ over the corners. It is
sized from its current in saturation, because with the inputs below the outputs the device has its
source on the output side. With the input 150 mV under the output it still passes 1.13 nA at
worst, which recovers 150 mV on 62 pF in 8.2 ms. While settle_n is high its gate is at VDD.

Device sizes with their reasons are printed by ``make sizes`` and kept in design/sizes.csv, which a
test holds equal to the netlists.

Operating point at tt
---------------------

From the headroom bench at rest (V), schematic:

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

Not yet shown
-------------

The Python model, its agreement with the transistors, the two planted circuit faults and the
pseudo-resistor junction noise (which .noise leaves out) are not done yet. signoff/pending lists
them with every other open item.
