* Ideal channel for the startup bench: the output common mode follows vcm through one pole of
* standin_cm_ms and sits standin_cm_offset above it. The output difference is held at standin_dm
* while settle_n is low and decays with standin_dm_ms after release, to standin_dm_final. The OTA
* inputs sit standin_shift above the outputs.

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
EVS vsettle vss settle_n vss 1

* output common mode
RCM vcm cm {standin_cm_ms * 1e3}
CCM cm vss 1u

* output difference
BDM dm_drive vss v = {standin_dm} * (1 - v(settle_n) / {vdd})
RDM dm_drive dm {standin_dm_ms * 1e3}
CDM dm vss 1u

BOP outp vss v = v(cm) + {standin_cm_offset} + (v(dm) + {standin_dm_final}) / 2
BON outn vss v = v(cm) + {standin_cm_offset} - (v(dm) + {standin_dm_final}) / 2
BIP in_p vss v = (v(outp) + v(outn)) / 2 + {standin_shift}
EIN in_n vss in_p vss 1
.ends
