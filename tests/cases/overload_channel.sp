* Ideal channel for the overload bench: the outputs are standin_cm_gain times the electrode common
* mode and standin_dm_gain times the electrode difference (plus standin_cm_to_dm times the common
* mode), each through a high-pass that only recovers while settle_n is low, with time constants
* standin_cm_ms and standin_dm_ms. The OTA inputs sit standin_shift above the outputs.

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
EVS vsettle vss settle_n vss 1

* The recovery conductance scales with settle_n low, so it is 1 uF over the time constant with
* the fast settle on and 1 uF over 10^4 s with it off.
BCMIN cm_in vss v = (v(inp) + v(inn)) / 2
BCM cm_in cm_held i = v(cm_in, cm_held) * (1e-6 / ({standin_cm_ms} * 1e-3) * (1 - v(settle_n) / {vdd}) + 1e-10)
CCM cm_held vss 1u
BDMIN dm_in vss v = v(inp) - v(inn) + {standin_cm_to_dm} * v(cm_in)
BDM dm_in dm_held i = v(dm_in, dm_held) * (1e-6 / ({standin_dm_ms} * 1e-3) * (1 - v(settle_n) / {vdd}) + 1e-10)
CDM dm_held vss 1u

BOP outp vss v = v(vcm) + {standin_cm_gain} * v(cm_in, cm_held) + {standin_dm_gain} / 2 * v(dm_in, dm_held)
BON outn vss v = v(vcm) + {standin_cm_gain} * v(cm_in, cm_held) - {standin_dm_gain} / 2 * v(dm_in, dm_held)
BIP in_p vss v = (v(outp) + v(outn)) / 2 + {standin_shift}
EIN in_n vss in_p vss 1
.ends
