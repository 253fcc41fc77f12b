# Design review: findings and what covers them

The findings of the review of the plan (DR-1 to DR-11, in "kavsleepamp: design review of the plan")
and of the second review ("Design review: cases of the second review of the plan"), each with the test or run that covers it and its
status in the last full `signoff run signoff/kavsleepamp.toml` (the run named in README's table).
Rows named here are the project's own rows in signoff/kavsleepamp.toml unless they are the
specification's.

| finding | what is built | test or run | status today |
|---|---|---|---|
| DR-1 margin = VDsat + UT ln K | VBNC and VBPC from a replica lower device in triode under a diode at a higher density (kavs_bias) | bias bench at five corners: rows bias_margin_n, bias_margin_p (V_x of both sides against a replica's knee, gds within 2x) | NMOS met, 77 to 131 mV; PMOS met at four corners, 19 mV at ff, 85 C: open |
| DR-2 the extracted core in the models configuration | kavs_core is the listed cell with its three schematic files; decks include kavs_amp only | report.json's kavs_core.wiring_fF once drawn | not built yet: the core is not drawn (pending kavs_core_layout) |
| DR-3 the core's row on an extracted netlist | the bias bench reads node voltages only and starts from EN on kavs_amp | `signoff sim signoff/core.toml bias` once drawn | not built yet (second issue); the bench is ready for it except for the fold-node names, which the drawn core must label |
| DR-4 signed offset | tb/offset.spice prints vos_mv signed; as_printed in the configuration | row offset (sigma of 50 samples): 1.71 mV; pytest test_offset_signed_sigma | met |
| DR-5 sinks >= tail | 4 uA sinks against a 3.5 uA tail | row fold_peak (wake bench, <= 100 mV) | met, 31 to 55 mV |
| DR-6 slow-hot corner | five locked corners | ugb and wake at ss_1p08V_85C | met, 1.25 MHz and 2.63 us |
| DR-7 four wake cases | tb/wake.spice: OUT from 0 V and VDD, EN 10 ns after and before a CLK edge, settled value from >= 15 us, last exit from the 1 mV band, worst printed | row wake at five corners | met, at most 2.66 us |
| DR-8 READY before OUT settles | N_RDY = 5 from the worst case | rows ready_err (<= 1 mV), ready_margin (>= 0); the planted sequencer slip ready_one_early fails the logic bench | met: READY at least 1.37 us after OUT is within 1 mV |
| DR-9 bias start with parked gates | no branch waits on a parked cascode: a self-stopping kick starts VBNC; IBIAS from the PMOS mirror fixture tb/ibias.inc | rows bias_ibias (<= 1.08 V), bias_start; supply_off at ff, 85 C | met: IBIAS at most 0.38 V |
| DR-10 phase margin with the gm2 that O1 allows | Rz 30 kohm (rppd) with Cc 4.5 pF (cap_cmim) | ac bench at five corners prints pm_deg and pm_buf_deg | met, at least 71.5 deg; the Rz sweep is recorded in "Rz sweep (design review DR-10)" (`make rz-sweep`): 12 to 18 deg with Rz about 0.13 kohm, 46 to 64 deg at 15 kohm, 71.5 to 96 deg at the product's 30 kohm |
| DR-11 bias start within 1.5 us | the kick; N_PRE = 2 | row bias_start | met, at most 0.93 us |
| second review, case 1: sleep path through the input pair | EN=0 states changed ("Design failures", 3 and 4) | supply bench, OUT held at 0 V, 0.3 V, VDD, INP at 0.3 V and 0 V, worst judged by supply_off | fixed: 76.6 nA worst at ff, 1.32 V, 85 C |
