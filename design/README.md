# Sizing

Transistors are sized with gm/ID. `gmid_sweep.py` runs ngspice on nfet_01v8, pfet_01v8 and pfet_01v8_lvt (tt, 27 C, one finger with W = 5 um, |Vds| = 0.45 V, Vsb = 0, |Vgs| from 0 to 1.8 V in 10 mV steps) and writes one table per device to `tables/`. The sweep takes a few seconds. `sizes.py` reads the targets in its `TARGETS` list, computes W with `gmid.py`, prints the sizes and writes `sizes.csv`. `tests/test_sizes.py` then checks every row against `ip/<block>.spice`.

```
python3 design/gmid_sweep.py     # tables, add --work DIR to keep the decks and logs
python3 design/sizes.py          # sizes.csv
```

| Column | Unit | Meaning |
|---|---|---|
| l | um | channel length |
| vgs | V | \|Vgs\| |
| id | A | \|Id\| of the 5 um device |
| gm_id | 1/V | gm/ID |
| id_w | A/um | current density |
| gm_gds | | intrinsic gain |
| vdsat | V | BSIM4 vdsat |
| ft | Hz | gm / (2 pi Cgg), with the overlap caps included in Cgg |
| noise | V^2 um^2/Hz | gate-referred flicker PSD at 1 Hz times W L |

Each target row gives either gm/ID and the drain current, or W directly for a switch, a mirror unit or a device sized by area. W is rounded to 0.01 um with a 0.42 um minimum, and every row needs a reason. A W row that also gives its current gets gm/ID, Vgs and Vdsat read back from the table at that current density, so the printed table shows where every biased device sits. Rows on nfet_01v8_lvt, or at a length the sweep does not cover, are W rows and show no operating point. Near weak inversion W moves by 2 to 9 % per 0.1 of gm/ID, so a gm/ID that reproduces a drawn W on the 0.01 um grid often needs two decimals. For example, `gmid.width("nfet_01v8", 2, 10, 5e-6)` returns about 2.07 um, and `gmid.lookup(...)` gives Vgs, Vdsat, ft, gm/gds and noise at the same point. Lookups use only the strong-inversion side of the gm/ID peak. Note that pfet_01v8 has a shoulder in moderate inversion (gm/ID of about 17.2 to 17.6 1/V at L of 2 um and above), and every device is flat near its peak, so a gm/ID that is reached at more than one Vgs is refused rather than guessed. Above the shoulder pfet_01v8 carries very little current (below 1 nA/um at gm/ID 20 and L = 2 um), so weak-inversion PMOS devices are better taken from pfet_01v8_lvt.

## CMFB gain against the common-mode loop

`cmfb_scale/loop_cm_scaled.sp` is loop_cm with the CMFB's small-signal output current multiplied by `cmfb_scale` and its operating point left as it is, so that the loop's margin can be read against the CMFB's gain. It backs the bounds of the cmfb_cm_gain row.

```
signoff sim design/cmfb_scale/scale.toml loop_cm_scaled --schematic -j 3 --at cmfb_scale=0.5,1,2,4,4.5,5
```

| cmfb_scale | Crossover | Margin | vcm step peak |
|---|---|---|---|
| 0.5 | 209 to 243 kHz | 84.2 to 86.3° | 100 % |
| 1 | 415 to 489 kHz | 78.3 to 82.5° | 100 % |
| 2 | 808 to 967 kHz | 67.2 to 74.4° | 100 to 101.5 % |
| 4 | 1.48 to 1.83 MHz | 49.4 to 59.2° | 106.6 to 115.9 % |
| 5 | 1.75 to 2.20 MHz | 42.7 to 52.8° | 111.8 to 122.1 % |

The ranges cover the five corners of the channel configuration. ff_hot is the worst and crosses 45° and 120 % near 4.6.
