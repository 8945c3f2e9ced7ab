Design notes
============

Failures met on the way to the first cut, each with its cause and the fix that the netlists now
carry. Figures are from ``signoff sim`` of the named bench on the schematic.

booster_p pair on pfet_01v8
   The first booster_p used a pfet_01v8 pair. Its weak-inversion Vsg of about 0.8 V (1 V at
   0 °C) put the booster's tail above what a 1.62 V supply leaves over the sense node, so the
   tail device went into triode. The pair became pfet_01v8_lvt with its well on VDD, whose body
   effect gives a Vsg between the two headroom bounds.

Mirror ratios through devices of different sizes
   The OTA tail and the load parts were first copies of bias diodes of other sizes, and their
   currents missed the targets. Every mirror now repeats one unit device (for example the ten
   tail units of the vtail diode), and vload comes from a replica of one load unit with its own
   cascode and its drain held at vref_p.

booster_n mirror
   With a pfet_01v8 mirror the booster_n diode took so much of the supply that the NMOS pair
   had no room under it. The mirror is now pfet_01v8_lvt.

References from one lvt device
   References taken from the Vgs of a single lvt device spread too far over the corners. vref_p is
   now the supply less the Vsg difference of a dense and a sparse pfet_01v8, and vref_n an lvt
   follower of vcm.

B-sources in the benches
   A behavioural source that computed input_cm_error_mv inside the netlist made the operating
   point fail to converge. The benches now compute every figure with ``let`` in the control
   section.

Operating point at 0 °C
   At 0 °C each pseudo-resistor conducts about 4e-16 S, and BSIM4 computes the currents of the
   stack to only about 1e-18 A there, so the OTA input nodes moved by several millivolts from one
   Newton step to the next. The operating point failed, ngspice fell back to a transient
   operating point, and closed_loop printed input_cm_error_mv = -303 mV with a gain 0.2 dB low.
   gmin stepping and source stepping failed too. The configuration now sets ``vntol=1e-3`` and
   ``itl1=3000``, and each bench gives ``.nodeset`` of the OTA inputs at vcm. With these the
   operating point converges at every corner and mismatch sample seen so far. The function gain
   at tt did not move (39.976 dB with and without the looser vntol). gmin stays at 1e-18.

   A floor remains. An off settle device at zero Vds is computed to conduct about ±1e-17 A,
   whatever its gate voltage, which is floating-point rounding in the model. Through the 1e15 Ω
   of the cold stack this leaves the OTA inputs up to about 20 mV from the outputs in the
   operating point at 0 °C (worst -19.9 mV in a cmrr sample at ss_cold, against the ±20 mV
   rows). The same rounding makes the band bench's two operating points differ by 16 mV at
   ss_cold, so the gmin row reads 30.6 % there. It is listed in signoff/pending.

booster_p sense device in triode
   The NMOS cascode (nfet_01v8, W = 60 µm) needed a Vgs of 0.64 V at tt because its source sits
   0.48 V above the substrate. Its gate then sat above booster_p's tail less a saturation
   voltage, and the booster's sense device ran 40 mV into triode (headroom bench). The OTA gain was
   98 dB at tt instead of 110 dB. The cascode is now nfet_01v8_lvt with W = 120 µm, and the
   booster_p pair is the longest lvt bin (W = 2.5 µm, L = 8 µm), which raises its Vsg. The least
   margin of that device was then 25 mV at ff_hot (see booster_p out of range at the mixed
   corners, below).

Input devices at 0.21 V
   vref_n, an lvt follower of vcm with 0.25 µA, left the input devices 0.21 V of Vds, where the
   plan asks for 0.3 V. At 60 nA the follower's Vgs is smaller and the input devices get 0.27 V.
   The worst CMRR sample rose from 53.6 dB to 63.7 dB at ff_hot together with the cascode change
   (figures corrected for the cmrr bench's drive, see below).

CMFB at 1.62 V and 0 °C
   With the outputs at ±0.15 V at ss_cold, the pfet_01v8 diodes of the CMFB (W = 5 µm, L = 5 µm,
   1 µA) needed a Vsg of 1.24 V, and the pair that senses the high output went 55 mV into
   triode. The output common mode then rose 39 mV. The diodes and the CMFB-driven load parts
   became W = 10 µm, the tails W = 8 µm for a lower saturation voltage, and the pairs W = 1 µm,
   L = 8 µm for a linear range near the swing. The least margin was then 6 mV at ss_cold and the
   common-mode shift at the swing ends 8 mV (see CMFB pair at sf and 0 °C, below).

booster_n loops unstable
   loop_boost gave -31° of phase margin on both booster_n loops at tt, and a kick in a transient
   grew into a 1 Vpp oscillation near 13 MHz on gp_p. The booster output drives only the lvt
   cascode's gate, whose capacitance is bootstrapped by its source, so the loop had no dominant
   pole. A 0.5 pF MIM capacitor from each booster_n output to VDD gives it one. The loops now
   cross at 1.5 MHz with 80° of margin.

Signal loop crossover
   The plan put the signal loop's crossover near 45 kHz. loop_dm finds it near 0.9 MHz, because
   above about 27 Hz the 100 kΩ electrode resistance, not Cin, sets the feedback divider, and
   the feedback factor rises until 1/(2π·100 kΩ·0.6 pF) = 2.65 MHz. The margin is 114°, so no
   change was made, but the cascode and sense-node poles must stay well above 1 MHz.

Measures across plots in the band bench
   A ``meas`` that named a vector of an earlier AC plot (the -3 dB level) found nothing after the
   second AC run. The level and the first corner are now carried in shell variables.

Settle sink switched on its gate
   The first settle bias switched the gate of its nfet sink between ibias and ground. At each
   settle_n edge the grounding device turned on before the pass device opened, which shorted the
   ibias line for a fraction of a microsecond. In a scratch transient outside CI, ibias fell from 0.67 V to 0.28 V and vref_p rose to
   1.79 V. With the netlists of that time the booster_n loops then oscillated and the transient
   stalled. The sink gate now stays on ibias and a switch in its drain turns it on and off. The
   disturbance on ibias is now 2 to 7 mV.

Settle replica at six diodes
   With six diodes in the settle mirror the settle device showed 28 to 32 MΩ, under the 30 MΩ
   floor at tt and ff_hot (a scratch run of one pseudo-resistor on the bias, outside CI). A
   seventh diode lowered the current per replica copy to about 0.9 nA. The settle bench then gave
   34.0 MΩ at tt, 37.2 MΩ at ss_cold and 32.8 MΩ at ff_hot, and a project row holds it within
   30 to 100 MΩ.

Bias current over its budget
   The plan books 3 µA for the bias with ibias. A scratch run outside CI put the bias at about
   7.6 µA, in the existing mirrors and not in the settle section. The channel's 23.3 µA still meets the 40 µA limit, and
   the mirrors have not been trimmed yet.

High-pass corner at ff_hot, two attempts
   f_HP is 0.757 Hz at ff_hot, under the 1 Hz limit but above the plan's 0.5 Hz. At 70 °C the
   zero-biased drain junction of the settle device, which bridges the whole pseudo-resistor,
   conducts more than the two-device stack it bridges (about 1.4 pS against 0.8 pS in a scratch
   run of one pseudo-resistor, outside CI).

   We tried a settle pair, one device in series with another and each in its own well, so that
   the junctions add in series. With five replica copies it gave 37 to 42 MΩ and f_HP = 0.50 Hz
   at ff_hot (settle and band benches). With a middle node of its own, the pair left that node
   with nothing but junctions at zero bias, and at 0 °C the operating point fell back to a
   transient one (input_cm_error_mv = -578 mV, OTA gain 53 dB at ss_cold). Sharing the stack's
   middle node instead still failed the 0 °C operating point at tt (-107 mV) and at ss_cold in
   the CI run. Both were taken out, and the single settle device stands. A pair needs an
   operating point at 0 °C that does not rest on sub-femtoampere currents first.

Departures from the plan's device targets
   The sizing script reads these operating points back from the gm/ID tables (tt, 27 °C), and
   they differ from the plan's targets. The input pair runs at gm/ID 19 (plan 10 to 15) with a
   Vgs of 0.58 V before body effect. Its 512 µm² a side sets the flicker noise either way, the
   higher gm/ID lowers the thermal noise, and the headroom bench shows every stack device
   saturated at every corner. The PMOS loads run at gm/ID 10.4 (plan about 8), which adds load
   noise, and the total stays at 4.4 µVrms at worst. The booster_n pair runs at gm/ID 10.5 (plan
   about 8), so its output floor is about 60 mV higher than planned, and its sense devices keep
   46 mV of margin at ss_cold. None of these was changed for the first cut.

CMRR bench 6 dB high
   The cmrr bench drove 1 V differentially (ac 0.5 and -0.5) but only 0.5 V of common mode
   (both sources at ac 0.5), and divided the two output differences as if both drives were 1 V.
   Every CMRR figure it printed was 6.02 dB high, so the worst of 30 samples at tt was 63.3 dB
   and not 69.3 dB. The bench now divides each output by its own drive, read at the electrodes,
   and drives the common mode with 1 V. tests/test_benches.py runs the bench's sources and control
   section in plain ngspice on an ideal channel with a known differential and common-mode gain,
   which must read 80, 60 and 40 dB to 0.01 dB. On that stand-in the old bench read 86.02 dB
   for 80 dB.

booster_p out of range at the mixed corners
   The first run of ``make crossings`` put booster_p's sense device 112 mV into triode at fs,
   1.62 V, 70 °C, 39 mV at fs, 1.62 V, 0 °C and 27 mV at ff, 1.62 V, 70 °C (headroom bench).
   The sense device keeps Vsd = Vsg(pair) - Vgs(NMOS cascode), so its margin is a PMOS threshold
   against an NMOS one. In this kit the fs corner is a slow NMOS with a fast PMOS. Its vth0
   moves by 27 mV for nfet_01v8, 37 mV for pfet_01v8 and 150 mV for pfet_01v8_lvt, against
   15 to 19 mV at ss and ff, and heat lowers the PMOS threshold more. So the lvt pair's margin
   spread from +250 mV at sf, 0 °C to -114 mV at fs, 70 °C. No lvt pair size closed it: W/L from 0.6/8
   to 40/1 left fs, 70 °C between -105 and -136 mV. A standard-VT pfet_01v8 pair in weak
   inversion with its n-well on the tail (80/0.5 µm) puts the window in the middle. Its sense
   device keeps 100 mV or more and the booster's tail 99 mV or more at every corner and crossing.

booster_n out of range at sf and 0 °C
   booster_n's sense device keeps Vds = Vgs(pair) - Vsg(PMOS cascode), and at sf, 1.62 V,
   0 °C it ran 38 mV into triode. Pair sizes from 8/4 to 40/0.5 µm changed little. The PMOS
   cascode at 80/0.5 µm, near weak inversion, lowers its Vsg and leaves the sense device 85 mV or
   more at every corner and crossing.

PMOS cascode at the high swing end
   With the outputs at ±0.15 V the PMOS cascode of the high side was 8 mV in triode at ss, 1.62 V,
   70 °C, where vref_p sat 0.48 V under the supply. The vref_p follower XMPF is now 10 µm wide
   instead of 40 µm, which raises vref_p to about 0.3 V under the supply. The cascode now keeps
   79.8 mV or more at every crossing (ss, 1.62 V, 70 °C, after the loads grew to L = 8 µm) and the
   loads 118 mV or more.

CMFB pair at sf and 0 °C
   The pair that senses the high output went 52 mV into triode at sf, 1.62 V, 0 °C, because the
   pfet_01v8 diodes needed 1.22 V of Vsg there and left their drains at 0.40 V. The diodes and the
   two CMFB-driven load parts are now pfet_01v8_lvt (still 10/5 µm, 1:1), and the pairs are 4/8 µm
   in moderate inversion, which lowers their Vgs and gives the tails room at the low output. The
   odd-order nonlinearity of the two pairs cancels for a differential swing, so the wider pairs
   do not shift the sensed common mode. Every CMFB device keeps 100 mV or more. The CMFB loop
   margin moved from 83.5° to 77.9° at worst.

Settle resistance at sf and 0 °C
   Adding sf, 1.62 V, 0 °C as a corner found the settle device at 28.6 MΩ, under the 30 MΩ row.
   An eighth mirror diode and a tenth replica copy scale the replica current down, and the settle
   bench now gives 35.8 to 55.5 MΩ over the five corners. Start-up takes 5.2 ms at worst.

CMRR from the booster_p reference
   With the corrected cmrr bench the worst of 30 samples at tt was 63.3 dB. booster_p held the
   input devices' drains at vref_n, a follower of vcm, while their gates followed the electrodes'
   common mode, so their Vds moved with it. vref_n now comes from two lvt followers whose gates
   sit on the OTA inputs, so the drains follow the inputs' common mode. The worst sample rose to
   76.7 dB at tt and 73.4 dB at ss_cold (cmrr bench, sim).

CMRR stretch attempt: a longer tail
   To reach the 80 dB stretch row we tried the OTA tail units and the vtail diode at L = 8 µm
   instead of 4 µm, for twice the tail's output resistance. The worst sample fell from 76.7 to
   74.2 dB at tt and from 72.5 to 72.3 dB at ss_cold (cmrr bench, sim), so the tail does not set
   the worst samples now. The change was not kept. The stretch row stays missed at 74.6 dB.

Noise stretch attempt: longer load units
   At tt .noise put 67 % of the output noise power in the input pair and 31 % in the eight fixed
   load units. In strong inversion a load's flicker current noise goes as 1/L² at a fixed current
   and width, so the load units and every copy of them in the bias are now 5/8 µm instead of
   5/5 µm. The noise fell from 4.06 to 3.69 µVrms at tt and from 4.26 to 3.85 µVrms at worst,
   and every binding row still holds at every corner and crossing, so the change was kept. The
   loads keep 118 mV or more of margin.

Noise bench integrated to 223 Hz
   The noise bench swept ``dec 20 0.5 250``, whose last point is 223 Hz, so inoise_total covered
   0.5 to 223 Hz. The known-answer test on a resistor found it (1.922 µVrms for the 2.034 µVrms of
   1 MΩ over 249.5 Hz). The sweep is now linear, 500 points from 0.5 to 250 Hz, which ngspice
   integrates exactly for a power-law spectrum. The channel's noise rose by 1.4 % (3.74 µVrms at
   tt).

Cold operating point against its start
   At 0 °C the OTA inputs' operating point still moves by up to about 20 mV with any change to
   the netlist (for example -10.0 mV in closed_loop and -21.6 mV in ota_gain on the same corner,
   whose netlists differ by the capacitor check alone). A tighter vntol or reltol moved it further
   (-78 and -72 mV in a scratch run of closed_loop at sf, 1.62 V, 0 °C), and abstol did not move
   it, so it is rounding in the model and not a convergence limit. closed_loop, ota_gain, noise
   and cmrr now solve their operating point again from starts 30 mV above and below the outputs
   (``alterparam start_shift`` and ``reset``), and project rows hold the spread of each figure.

Layout
------

Failures met while drawing the four leaves in layout/draw.py, with signoff's DRC (Magic and
KLayout), LVS and extraction on each leaf's own configuration.

Estimated wire capacitors in LVS
   The first LVS of booster_p stopped on "the schematic holds ideal elements", the CW* wire
   estimates in ip/booster_p.spice. Each drawn leaf's netlist has lost them, because its
   extracted netlist now carries the wiring.

Implants of neighbouring tap rings
   KLayout flagged nsdm.1 where two ntap rings 0.34 µm apart each carried their implant 0.125 µm
   past the tap, leaving 0.09 µm between them. A ring's implant now reaches half the gap, so the
   implants of neighbouring rings touch.

booster_p after its pair changed
   With the pair moved to pfet_01v8 with its bulk on the tail, the first drawing failed LVS (the
   pair's well was on vdd) and, once split, nwell.2a. The pair now sits in an n-well of its own on
   the tail, 1.27 µm from the tail device's well on vdd, as sixteen fingers ABBAABBA twice.

Substrate taps too far in the input pair
   Magic's LU.2 (n-diffusion within 15 µm of a p-tap) failed in the OTA's two-row input pair,
   whose 16 µm fingers left the middle of the upper row 16.6 µm from the ring. A substrate tap
   strip now runs between the two rows.

Dummies in the layout test
   tests/test_layout.py counted the input pair's and the loads' dummy fingers as gate width
   (192 against 128 µm for the input pair). Every terminal of a dummy is on one net, and signoff's
   LVS drops such a device, so the test now leaves cells named as dummies out of the count.

Metal 3 area in a via stack
   booster_n's out stack left a 0.38 µm met3 pad between via2 and via3, 0.144 µm² against the
   0.24 µm² of m3.6. The stack function now grows such a pad to the minimum area.

Fingers against one device
   The drawn leaves model a little differently from their one-device schematics, because BSIM4
   bins and scales by finger width. The CMFB's gain is 2.5 % lower drawn (its pairs are 2 µm
   fingers), and the boosters' gains 0.3 to 0.55 dB higher. In both cases a schematic split into
   the drawn fingers gives the extracted figure to 0.01 %, so the wiring is not the cause.

Model and bench measurements
----------------------------

Failures met while building the model bench (model/bench.py and its decks in model/decks/) and
while giving each bench's measurement a known-answer test on an ideal stand-in (tests/).

The OTA's input capacitance through its DC feedback
   The model's OTA deck closes each output on the opposite input at DC only and drives the inputs
   through 1 F. With 1e12 H inductors for the DC path, the inductor loaded the output at 1 mHz
   (6 GΩ against an output resistance near 1e10 Ω). With 1e18 H the input's admittance came out
   with a negative real part and Cp near zero, and the model's noise was 4 % under the
   transistors'. The DC path is now 1e15 Ω, whose current the deck takes out. Cp then read
   6.2 pF at 10 Hz against 2.8 pF above 100 Hz, and the model's noise came out 5.7 % over. The
   output swings A times the input in that run, so a few attofarads from an output back to an
   input look like picofarads at the input, while in the channel that coupling sits in parallel
   with Cf and is negligible there. Cp is now read with the outputs held at AC ground (2.81 pF at
   tt), and the model's noise is within 0.3 % of the noise bench at tt (3.749 against
   3.740 µVrms, model bench, sim).

Noise plot names
   ngspice numbers the plots of a noise analysis after every plot made before it in the same
   run, so ``setplot noise1`` found no plot after two AC runs. The decks take the spectrum with
   ``setplot previous`` instead.

Corners read between sweep points
   ``meas ... when`` reads a crossing by linear interpolation in frequency between sweep points.
   At 10 points a decade the band bench read the high-pass corner up to 1.3 % high, and the gmin
   shift up to 1.4 points off, on a stand-in with a known pole (a failing 10 % gmin row read
   9.7 %). The sweeps now have 100 points a decade. At ff_hot f_HP reads 0.750 Hz instead of
   0.757 Hz, and the band bench takes 16 s instead of a few.

Offset with the outputs at a rail
   In unity feedback, outputs stuck at a rail tie the inputs together, and the offset bench read
   0 mV, which passes the ±3 mV row. The bench now prints no offset when the output common mode
   is more than 100 mV from vcm (the CMFB holds it within tens of millivolts).

Margins of a loop of the wrong sign
   loop_dm, loop_cm and loop_boost take the margin as 180° plus the phase at the crossover. A loop
   of the wrong sign starts near +180° and read as margins of 241° to 272° on stand-ins, which
   pass the rows. A margin of 180° or more now prints nothing. In loop_boost, ngspice's ``if`` did
   not expand the loop's vector name and took the else branch silently, so the value is copied to
   a plain vector first. loop_cm also read the settling of its 10 mV step against the value at
   60 µs, so an output still moving read as settled, and it now prints its step figures only when
   the step has arrived within 0.5 mV.

Junction noise at ff_hot
   The model adds 4kT·G_pr for each pseudo-resistor. At ff_hot G_pr is 2.45 pS, and the term takes
   the model's noise from 3.93 to 4.18 µVrms (model bench, CI), which misses the 4 µVrms stretch
   that .noise alone meets. ngspice's own noise of a lone pseudo-resistor is under 0.06 % of the
   term's amplitude at every corner, so the term counts nothing twice. The 8 µVrms row holds
   with the term. The stretch would need G_pr lower at 70 °C, which the high-pass corner allows
   (0.75 Hz against 1 Hz) but the 0 °C operating point does not (LR-5).

150 mV interferer at the hot crossings, three attempts
   With a 50 Hz common-mode interferer of 150 mV peak (three times the specified 50 mV), the
   function bench reads 38.56 to 39.13 dB at the 70 °C crossings. The OTA inputs follow the
   electrodes' common mode through Cin while the CMFB holds the outputs, so the interferer lies
   across each pseudo-resistor. A scratch sweep of one pseudo-resistor at ff and 70 °C (outside
   CI) showed that the stack levels off near 65 fA either way, and that the settle device's drain
   junction, a single diode across the pseudo-resistor, carries 1.85 pA at -150 mV. Over the sine
   its mean conductance rises from 2.4 to 13.4 pS, and f_HP moves towards 10 Hz.

   Each attempt below held the window at the hot crossings and broke a 0 °C row (function with
   150 mV at the hot crossings, band, settle and closed_loop at tt, ss_cold, ff_hot and
   sf_cold_low, ``signoff sim`` in a scratch copy; closed_loop without mismatch samples). Each was
   taken out.

   1. Settle device's well on the stack's middle node, so its junction path crosses two junctions
      in series. 39.887 to 39.914 dB hot and f_HP 0.503 Hz at ff_hot, but gmin_shift 42.8 % at
      ss_cold and the input common mode -47.6 mV at sf_cold_low and 0 °C.
   2. Every well on the middle node, so each junction path is back to back. 39.968 to 39.978 dB
      hot and f_HP 0.502 Hz, but a steady -28 to -36 mV input common-mode error at 0 °C at every
      corner.
   3. As 2, with the stack at twice the minimum width. 39.945 to 39.952 dB hot and f_HP 0.604 Hz,
      but the 0 °C input common mode at +60.2 mV at tt and -62.8 mV at sf_cold_low, and gmin_shift
      14.8 % at ss_cold.

   The settle junction that the interferer forward-biases at 70 °C is the same element that holds
   the inputs' 0 °C operating point, and each change that removes it moves that operating point
   out of ±20 mV. The best figure stays 38.56 dB (fs_hot_low) on the present design, which
   signoff/pending lists. A fix needs a 0 °C operating point that does not rest on sub-femtoampere
   currents (LR-5).

Cold operating-point rows, three attempts
   The rows input_cm_cmrr (one mismatch sample at ss_cold, -22.1 mV) and, at the crossing
   fs_cold_low, gmin_shift rest on the same floor: at 0 °C an off settle device at zero Vds is
   computed to conduct about ±1e-17 A, which is rounding in the model. The attempts are recorded
   above: vntol and itl1 with nodesets (the operating point converges, and the floor of about
   ±20 mV remains), a tighter vntol or reltol (-78 and -72 mV in a scratch run at sf, 1.62 V,
   0 °C), and abstol (no change). The settle pair of the high-pass attempts and the three
   interferer attempts moved the floor but never under it. LR-5 shows that no element can lift
   the cold inputs off rounding and still keep f_HP at ff_hot under 1 Hz. The best figures are
   -22.1 mV for input_cm_cmrr (CI) and a gmin_shift of 25.4 % at fs_cold_low (crossings).

Feedback element held by a bias current
---------------------------------------

Failures met while replacing the leakage pseudo-resistor by the bias-set element of
ip/pseudo_res.spice (two pfet_01v8 in series, each gate a translinear loop below its own outer
terminal) with its bias in ip/element_bias.spice. Unless named otherwise, the figures come from
scratch ngspice runs of one element with its bias at the five CI corners and four crossings (ss
and sf at 1.62 V and 70 °C, ff and fs at 1.62 V and 0 °C), with the well held on a by an ideal
source, outside CI. The two sections above on the 150 mV interferer and on the cold operating
point describe the pseudo-resistor that this element replaced.

Element device at L = 20 µm
   pfet_01v8 at W = 0.42 µm and L = 20 µm stops ngspice at every ss corner: the bin that it falls
   in has a negative Pclm there, which the BSIM4 parameter check refuses. The element devices are
   L = 16 µm, the longest length that passes at every corner.

pfet_01v8_lvt element
   The low-VT device was set aside before any netlist. Its Vth mismatch is 10.89 mV·µm against
   5.856 mV·µm for pfet_01v8, and at 70 °C it conducts the element's 60 to 80 fA with its gate
   at or above its source, where no diode-connected replica can sit.

One replica diode
   A diode replica at the element's current density would carry 15 pA in the monitoring band and
   1.5 pA in the diagnostic one, where the drain junctions of a wide replica leak several pA at
   70 °C. Each gate is instead set by a loop of three stages (a diode down from the terminal, a
   follower up, a diode down to the gate), whose current density ratio puts the element's density
   far under each stage's own. The stages carry 0.04 to 4 nA.

Gate loops in other width bins
   With the loop's diodes at W = 40 µm and its followers at W = 4 µm, the element (W = 0.42 µm)
   tracked the loop at the CI corners but not at the crossings: G ran from 0.13 pS (ss, 70 °C)
   to 1.07 pS (fs, 0 °C), a factor of 8. The kit models each width bin with its own parameters,
   and the narrow bin moves differently over process. Every loop device is now W = 0.42 µm at
   L = 8 µm (the same bin as the element), repeated where more current is needed, and G spans
   1.5 to 1 over all nine.

Band switch leakage
   The two switches that pick the diagnostic or monitoring reference were minimum length. The
   one that is off leaked 1.17 nA at ff, 70 °C, three times the 0.39 nA diagnostic reference, so
   the diagnostic f_HP read 0.12 and 0.14 Hz at the hot corners with a fast NMOS. At L = 2 µm
   the off switch leaks 0.45 fA there.

Ten units for a tenth
   The diagnostic reference was a stack of ten series units of the monitoring one, and carried
   1/6.9 of it, since only the bottom unit sees the drain voltage. Fifteen units give 1/9.3 to
   1/9.6, and the band switch scales the reference by ten. The element's G moves by 17 to 19
   times for that factor, because the loop's diode has a larger slope factor than the element at
   zero bias. Both bands sit inside their windows with it.

Follower stand-in at 1 kΩ
   While the well followers were designed, a behavioural stand-in with a 1 kΩ output drove the
   wells in scratch runs. closed_loop then read 39.965, 39.971 or 39.985 dB from one operating
   point depending on the solver's pivot settings, since the 1 mS source beside femtosiemens
   nodes left the AC matrix badly conditioned. At 1 MΩ the three starts agreed. No stand-in is
   in the product.

Shared node between the two well followers
   In the wells bench's 30 samples at ff_hot the two followers' offsets read -2.0 and +1.6 mV,
   -0.9 and +0.5 mV and so on, always opposite, against 0.21 mV of sigma in the follower's own
   bench, and the diagnostic band's element DC reached ±290 mV. The follower's Miller
   compensation node was named null, which ngspice keeps as one global node across subcircuit
   instances, so the two followers' nulling resistors were tied together and about 2.5 nA ran
   from one first stage into the other. The node is now zn. In the same 30 samples the offsets
   have 0.17 mV of sigma, and the element DC stays within ±0.45 mV (monitoring) and ±6.0 mV
   (diagnostic) (``signoff sim`` of wells at ff_hot, schematic).

Rectified current in the diagnostic band, three attempts
   At 70 °C the element conducts more with the output above the input than below it: at ff, 70 °C
   its current levels off at +62 fA one way and -78 fA the other in the monitoring band. With the
   output above the input, XMB's middle diffusion is reverse-biased to its well on the output and
   its junction current runs through XMA into the OTA input. With the output below, the twin
   junction of XMA's middle diffusion draws from the well follower, not from the input. Over the
   10 Hz swing with the 50 mV interferer the mean current is about 0.6 fA from the junction plus
   0.08 K. The monitoring band stays at 0.52 to 0.57 of its 10 mV x G limit, but the diagnostic
   element's K of 4 to 6 fA leaves it over. Each attempt below is a scratch sweep of one element
   with its bias at nine corners and crossings (well on an ideal copy of a), outside CI.

   1. As built: -0.89 to -1.09 fA at the four 70 °C corners against limits of 0.65 to 0.80 fA.
      The model bench gives element_rectified_diagnostic_ratio 1.30 (ff_hot) and 1.37
      (fs_hot_low), and 0.04 to 0.16 at the other corners.
   2. The last sinks of the gate loops at three series units instead of four, which raises G by
      1.4 times in both bands: -1.18 to -1.44 fA against 0.90 to 1.12 fA (1.24 to 1.29 of the
      limit), with the monitoring band's f_HP up to 0.50 Hz at ss_cold. Not kept.
   3. hp_mode scaling the last sinks instead of the first, which moves G by 16 times instead of
      18: -0.90 to -1.11 fA against 0.66 to 0.84 fA. Not kept.

   The junction current of a minimum diffusion at 70 °C is fixed by the kit, and the diagnostic
   element's K is fixed by its band, so the ratio stays at about 1.3 with two devices in series.
   The rectified current moves the inputs by about 14 mV under a full-scale 10 Hz signal in the
   diagnostic band at 70 °C. signoff/pending lists the row.

Two-stage well follower and the 0 °C operating point
   The first follower was a two-stage amplifier with an 800 µm² nfet_01v8 input pair on an
   isolated p-well, nfet_01v8_lvt cascodes, a degenerated and cascoded pfet_01v8_lvt mirror and
   Miller compensation. It met 0.56 mV of |mean| + 3σ at 70 °C in its own bench, and in the wells
   bench the diagnostic band's element DC stayed within ±6.0 mV. With it in the channel, though,
   neither gmin nor source stepping solved the operating point of closed_loop at tt and 0 °C, and
   ngspice fell back to a transient operating point that left the inputs 85 mV above the outputs.
   Nodesets on all of its nodes did not help, and an ideal follower in its place converged at
   once. The follower is now a five-transistor stage with the same input pair, whose operating
   point converges at every corner seen, and whose mirror drains sit at different voltages. Its
   offset is 0.995 mV of |mean| + 3σ at ff_hot (follower_offset, listed), and in the diagnostic
   band at 70 °C it leaves up to 32 mV across an element (wells, listed).

Operating-point options for the bias-set element
   The old options (``itl1=3000 vntol=1e-3``) were set for the 0 °C inputs of the leakage
   pseudo-resistor. With the new element the direct solution fails and dynamic gmin stepping
   fails too, because of the gate loop referenced to the output, so each operating point takes
   true gmin stepping (3 to 9 s). itl1 is back at its default, which halves that time with the
   same results. ``gminsteps=3`` cut it further but hung the offset bench at ss_cold in one
   mismatch sample and sent several wells samples to ngspice's transient fallback, so it was
   taken out. The configuration keeps ``gmin=1e-18 vntol=1e-3``.

Well follower offset, four attempts
   follower_offset holds each follower to 0.8 mV of |mean| + 3σ over 30 samples with a 2 nA load.
   Each attempt was run with ``signoff sim`` of follower_offset at the five CI corners,
   30 samples, schematic, and the cascoded ones also in a scratch copy of closed_loop at ss_cold
   from its three starts and three pivot thresholds (``pivrel`` 1e-5, 1e-3 and 0.1), outside CI.

   1. The five-transistor stage as first built: -4.60 mV at ss_cold and 0.995 mV at ff_hot.
      Without mismatch it reads -3.69 mV at ss_cold, -1.85 mV at tt and +0.09 mV at ff_hot. The
      diode side of its mirror sits at VDD - Vsg (0.59 V at ss_cold) and the output side at the
      input's 0.9 V, so the pair and the mirror see about 0.3 V of Vds difference, and both
      errors pull the output low.
   2. nfet_01v8_lvt cascodes over the pair (gates on in), pfet_01v8_lvt cascodes over the mirror
      (gates on the mirror's diode node), a 0.8 µA tail, two pair units of 40/20 µm and eight
      mirror units of 128/4 µm a side: 0.70 to 0.74 mV at worst over the five corners, and the
      wells rows met in a full ``signoff run`` of signoff/channel.toml. In that run, though, the
      start rows failed: gain_start 0.0186 dB at ss_cold and cmrr_start 32.3 dB at ss_cold. The
      three starts reach one operating point (within 0.2 µV on every node but the idle settle
      amplifier's 0.36 mV), yet the AC gain reads 39.966, 39.972, 39.990, 39.997 or 40.015 dB
      with the start and the pivot threshold. With either cascode pair alone the spread stays, and
      with neither it goes, as it does with an ideal follower of gain 1e6 in its place (40.015 dB
      from every start) or with gmin at 1e-15. The cascoded output node, about 1e-12 S before the
      loop closes, leaves the channel's AC matrix too ill-conditioned for the solver at the
      project's gmin of 1e-18. Not kept.
   3. The same with short cascodes (40/0.5 and 16/1 µm, or 10/0.15 and 4/0.35 µm), to lower
      their gain: 0.74 mV with one closed_loop pivot threshold still off by 0.025 dB, or a
      sigma of 2.8 mV at ss_cold with the shortest ones. Not kept.
   4. The five-transistor stage again, with two pair units of 40/20 µm a side (1600 µm², in an
      isolated p-well on tail) and a mirror of four strings of three 32/16 µm units a side
      (6144 µm², W/L of 8/3), at the same 125 nA: sigma 0.13 mV, and the diode side now sits
      near the output at ff_hot, where the junctions leak most, so the 3σ band there runs from
      -0.46 to +0.35 mV. The mean is still -3.1 mV at ss_cold, -1.6 mV at tt and -2.2 mV at
      fs_hot_low (3σ bands down to -3.51, -1.99 and -2.60 mV), so the row stays listed. The
      closed_loop scratch deck gives 39.964 dB from every start and pivot threshold, and the
      clean-clone CI run reads gain_start 0 dB and cmrr_start 0.001 dB. Kept.

   At 0 and 27 °C the junction across which the offset lies conducts a thousandth or less of
   its 70 °C value, so the offset there moves the element's DC by well under a millivolt. The
   fs_hot_low figure is a 70 °C one, and the wells bench, which runs at ff_hot alone, does not
   see it.

   follower_offset loads the follower with 2 nA. In the channel the well draws only the first
   stage of the element's gate loop, 68 pA in the diagnostic band and 430 pA in the monitoring
   band at ff_hot (scratch operating point of the band deck, outside CI), so there the follower
   sits 1.22 and 1.01 mV above its input, and the bench's 2 nA hides about 1.2 mV of that at
   ff_hot. With 70 pA in the bench the kept follower reads +1.32 mV at ff_hot, -0.68 mV at
   fs_hot_low, -0.34 mV at tt and -1.89 mV at ss_cold without mismatch. Those 1.2 mV across the
   input diffusion's junction are the systematic part of the DC that the wells bench leaves
   across the diagnostic element (about 11 mV). Longer mirror strings move the whole set by a
   few tenths of a millivolt: the spread over the supply range stays about 2 mV at 70 °C.

Diagnostic reference at nine units
   With the fifteen-unit reference the diagnostic band's G sat at 66 to 81 fS, well under the
   band's ceiling, and the junction of the element's input diffusion (about 1.6 pS at 70 °C)
   turned each 0.1 mV of follower offset into 2 mV across the element. Shorter stacks raise the
   diagnostic G. Each stack below was run with the last follower of the section above, band at
   the five CI corners and wells at ff_hot in the diagnostic band with 30 samples (leaves
   extracted): nine and ten units with ``signoff sim``, eight units in a whole ``signoff run`` of
   signoff/channel.toml. The fifteen-unit figures are those of the clean-clone CI run of the
   previous revision, with its five-transistor follower of 800 µm².

   .. list-table::
      :header-rows: 1

      * - Units
        - band, diagnostic f_HP
        - wells, f_HP
        - wells, DC across an element
      * - 15 (as first built)
        - 15.9 to 19.2 mHz
        - 15.4 to 22.3 mHz
        - up to 31.9 mV
      * - 8
        - 31.6 to 41.6 mHz
        - 34.6 to 50.6 mHz, over the 50 mHz ceiling
        - up to 12.8 mV
      * - 9 (kept)
        - 28.2 to 35.3 mHz
        - 29.1 to 43.1 mHz
        - 7.4 to 16.4 mV
      * - 10
        - 25.1 to 31.3 mHz
        - 25.4 to 38.4 mHz
        - 6.5 to 16.6 mV

   Nine units keep both windows with the wells' junctions counted. The DC across the element
   is positive in every sample, about 11 mV on average with a sigma of 2 mV, so most of it is
   not the followers' mismatch. wells_element_dc stays listed. The monitoring band is unchanged.

Runs and tools
--------------

closed_loop's time bound under load
   A whole ``signoff run`` of signoff/channel.toml started beside a crossings sweep (a load of
   about 30 on eight cores) lost 11 of the 15 closed_loop runs at set temperatures to the bench's
   one-minute bound, and so gain_10hz and input_cm_closed_loop had no value. Alone under a whole
   run's load those runs, with their start reruns, took 11 to 58 s. The bound is now two
   minutes, and whole runs are not started beside other simulations.

Crossings sweep stopped by one time-out
   crossings/run.py raised an error on the line with which signoff reports a run that passed its
   time bound, and the whole sweep stopped without writing doc/crossings.csv. Such a line is now a
   row with no value and its reason, and the runner's tests cover it.

make plots stopped at the model bench
   ``signoff sim`` of the model bench exits 1 when one of its rows is missed
   (element_rectified_diagnostic), so make stopped before model/records.py. The model target now
   goes on, and records.py fails by itself on a missing or garbled file of the run.
