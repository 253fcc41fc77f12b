# kavsleepamp

A 1.2 V microwatt two-stage operational amplifier macro on IHP SG13G2 (sg13_lv devices only) for
battery-powered sensor chips: it drives a SAR ADC's 5 pF sampling array with at least 1 MHz of
unity-gain bandwidth from at most 25 uA, sleeps between conversions at under 100 nA, and wakes to
within 1 mV of its final value in at most 5 us.  Supplies 1.08 to 1.32 V, -40 to 85 C.

Every analog block is hand-written SPICE in transistors; the core (bias generator and first stage)
is drawn in Magic Tcl from the kit's device generators and checked in KLayout (DRC), Magic (DRC,
extraction) and netgen (LVS), and every row of the whole macro runs on its extracted netlist.  The
wake-up sequencer is SystemVerilog, co-simulated in ngspice and taken through the kit's stock
OpenROAD flow; a Verilog-A model, fitted at each corner from the macro's own runs, stands in for the
transistors in long records (duty cycling) and in the sequencer's own bench.  The datasheet is
[doc/datasheet.md](doc/datasheet.md).  What is not met stands in `signoff/pending`, which CI prints.

## Block diagram

```
  IBIAS 1 uA in --+                          EN --------------------------+
                  v                          CLK 2 MHz, RST_N             |
          +---------------+  VBP VBPC        +-------------------+        |
          | kavs_bias     |  VBN VBNC VPRE   | kavs_seq (SV,     |--READY |
          | margin bias   |----------+       |  d_cosim in bench)|        |
          +---------------+          |       +--------+----------+        |
                  |                  |           PRE  |   ^ BIAS_OK       |
                  |         +--------v----------------v---+---------------v--+
                  |         | kavs_pd: EN=0 parks every branch off; a self-    |
                  |         | stopping kick starts the bias; PRE=1 ties O1 to  |
                  |         | VPRE; BIAS_OK from a current-ratio flag          |
                  |         +------------------------+-------------------------+
  INP, INN -->+---v-----------+   O1    +-------------v---+
              | kavs_fc       |-------->| kavs_cs  <- AB  |----> OUT (5 pF)
              | PMOS in, fold,|         | NMOS CS, class- |
              | WS mirror load|         | AB load, Cc, Rz |
              +---------------+         +-----------------+
  kavs_core = kavs_bias + kavs_fc (drawn)   kavs_amp = kavs_core + kavs_cs + kavs_pd
```

| block | file | what it is |
|---|---|---|
| kavs_bias | cir/kavs_bias.spice | NMOS reference on IBIAS under its own cascode, its top lifted by a source follower; VBP from a cascoded copy; VBNC from a weak-inversion diode step (K = 20) on a replica sink at 75% of its current; VBPC from a weak-inversion step (K = 16) and an rppd drop on a replica load; VPRE, a replica of the stage-2 driver |
| kavs_fc | cir/kavs_fc.spice | PMOS pair (W/L 80, weak inversion) on a 3.5 uA tail, 4 uA fold sinks, NMOS cascodes, wide-swing PMOS cascode mirror load in strong inversion, self-biased from its reference side (LG) |
| kavs_cs | cir/kavs_cs.spice | NMOS common-source driver (8u/8u); class-AB PMOS load (16 fingers 1u/1u, 8 uA) whose gate follows O1 through 0.9 pF (cap_cmim) and holds its DC through 2 Mohm (rhigh) on a replica of two fingers at 1 uA, tied to it until AB (READY) and during PRE; Cc 4.0 pF (cap_cmim) in series with Rz 14 kohm (rppd) |
| kavs_pd | cir/kavs_pd.spice | EN=0 parking switches, the self-stopping start kick, the PRE switch from O1 to VPRE, the bias-present flag BIAS_OK (a PMOS copy of VBP against a fraction of an NMOS copy of VBN, a bias-free floor with hysteresis, a loss detector) |
| kavs_core, kavs_amp | cir/kavs_core.spice, cir/kavs_amp.spice | the core (bias + first stage, drawn: layout/kavs_core.tcl) and the whole macro |
| kavs_seq | rtl/kavs_seq.sv | PRE with EN at once, falling N_PRE = 2 cycles after the 2-flop-synchronised EN and BIAS_OK; READY N_RDY = 4 cycles later; EN low clears all, BIAS_OK low clears the count and READY (the wake restarts when it returns); through the stock OpenROAD flow by flow/run.sh |
| kavs_amp model | model/kavs_amp.va | Verilog-A for OpenVAF: gain, two poles and a zero, slew, swing, offset, supply current, a continuous wake-up state, the class-AB load and its AB pin; fitted per corner by model/fit.py in the sign-off bench `model` (model/bench.py) |

![The drawn core](doc/kavs_core_layout.png)

## Results

All rows with 5 pF on OUT, 0.3 V input common mode and AB high (class AB, as after READY), at the
five locked corners (the wake, bias and sequencer-case benches drive AB from READY, as the
sequencer does).  The locked rows
of the specification first (binding, model, sequencer and flow, stretch), then the project's own rows
from its design reviews (doc/design_review.rst).  The column "netlist" says what each row ran on:
"extracted core" where the core is its extracted netlist (Magic, capacitance only) with the other
blocks' schematics and their estimated wire loads; "model" for the Verilog-A model fitted at that
corner from extracted-core runs; "Icarus (logic); d_cosim with the model" for the sequencer's own
benches; "routed netlist (ORFS)" for the flow's rows; "layout" for a check on the drawn layout itself.  The second table is the drawn core's own
configuration; its row core_margin also runs on the extracted core.  The offset row's mismatch run
and the mismatch rows run on that same netlist.

<!-- results:begin -->
Generated by tools/results.py (`make results`) from the last sign-off runs; do not edit by hand.  A row run with mismatch samples shows its worst sample.

**kavsleepamp**

Made by `signoff run signoff/kavsleepamp.toml` (signoff 1.6c) on commit b8c2437, report of 2026-12-26 04:15 UTC; verdict SIGNOFF OPEN.

| row | limit | unit | tt_1p20V_27C | ss_1p08V_m40C | ss_1p08V_85C | ff_1p32V_85C | ff_1p32V_m40C | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | &ge; 75 | dB | 83.92 | 86.33 | 80.32 | 81.65 | 88.17 | extracted core | pass |
| ugb | &ge; 1e+06 | Hz | 1.85e+06 | 2.34e+06 | 1.38e+06 | 1.63e+06 | 2.67e+06 | extracted core | pass |
| phase_margin | &ge; 55 | deg | 76.87 | 86.4 | 79.24 | 68.61 | 73.71 | extracted core | pass |
| supply_on | &le; 25 | uA | 21.99 |  |  |  |  | extracted core | pass |
| supply_off | &le; 100 | nA |  |  |  | 88.36 |  | extracted core | pass |
| wake | &le; 5 | us | 2.968 | 3.753 | 3.453 | 2.74 | 2.568 | extracted core | pass |
| offset | &le; 3 (sigma of 50 samples) | mV | 1.438 |  |  |  |  | extracted core | pass |
| buffer_tt | &le; 1 | mV | 0.3853 |  |  |  |  | extracted core | pass |
| buffer | &le; 3 | mV | 0.3853 | 0.09462 | 0.1494 | 1.045 | 0.5424 | extracted core | pass |
| startup | &le; 5 | us | 1.421 | 2.029 | 1.594 | 1.167 | 1.19 | extracted core | pass |
| model_ugb | &le; 10 | % | 0.812 | 1.384 | 0.6128 | 0.4811 | 0.9475 | model (fitted at the corner from extracted-core runs) | pass |
| logic_bench | &le; 0 |  | 0 |  |  |  |  | Icarus (logic); d_cosim with the model | pass |
| logic_reset | &le; 0 |  | 0 |  |  |  |  | Icarus (logic); d_cosim with the model | pass |
| flow_route | &le; 0 |  | 0 |  |  |  |  | routed netlist (ORFS) | pass |
| flow_setup | &ge; 0 | ns | 299.1 |  |  |  |  | routed netlist (ORFS) | pass |
| flow_hold | &ge; 0 | ns | 0.0746 |  |  |  |  | routed netlist (ORFS) | pass |
| noise | &le; 80 (stretch) | nV/rtHz | 109 |  |  |  |  | extracted core | stretch, missed |
| swing_gain | &ge; 60 (stretch) | dB |  | 70.04 |  |  |  | extracted core | stretch, met |
| ready_err | &le; 1 | mV | 0.00542 | 0.2192 | 0.1522 | 0.01075 | 0.00294 | extracted core | pass |
| ready_margin | &ge; 0 | us | 1.027 | 0.7402 | 0.5413 | 1.255 | 1.427 | extracted core | pass |
| t_ready | &le; 5 | us | 4.013 | 4.513 | 4.013 | 4.013 | 4.493 | extracted core | pass |
| fold_peak | &le; 100 | mV | 40.03 | 24.27 | 45.37 | 29.55 | 28.98 | extracted core | pass |
| bias_margin_n | &ge; 50 | mV | 89.05 | 86.5 | 111.3 | 88.96 | 64.55 | extracted core | pass |
| bias_margin_p | &ge; 50 | mV | 98.44 | 79.9 | 85.4 | 84.09 | 66.82 | extracted core | pass |
| bias_start | &le; 1.5 | us | 1.421 | 2.029 | 1.594 | 1.167 | 1.19 | extracted core | fail, open in signoff/pending |
| bias_ibias | &le; 1.08 | V | 0.8465 | 0.9403 | 0.8784 | 0.6695 | 0.7849 | extracted core | pass |
| bias_margin_n_mc | &ge; 50 (each of 10 samples) | mV | 72.57 |  |  |  |  | extracted core | pass |
| bias_margin_p_mc | &ge; 50 (each of 10 samples) | mV | 45.55 |  |  |  |  | extracted core | fail, open in signoff/pending |
| bias_ref_match | &le; 10 | mV | 5.139 | 3.209 | 3.539 | 17.11 | 9.595 | extracted core | fail, open in signoff/pending |
| bias_ref_casc_n | &ge; 0 | mV | 372.5 | 592.4 | 353.6 | 162.2 | 403.9 | extracted core | pass |
| bias_ref_casc_p | &ge; 0 | mV | -94.22 | 14.35 | -68.38 | -186.3 | -86.27 | extracted core | fail, open in signoff/pending |
| bias_ref_match_p | &le; 10 | mV | 1.863 | 0.547 | 0.965 | 12.61 | 3.113 | extracted core | fail, open in signoff/pending |
| gain_buf | &ge; 75 | dB | 81.99 | 85.24 | 77.6 | 78.01 | 86.14 | extracted core | pass |
| kick_settle | &le; 0.5 | us | 0.4486 | 0.4665 | 0.6025 | 0.44 | 0.3126 | extracted core | fail, open in signoff/pending |
| kick_overshoot | &le; 10 | % | 8.822 | 7.494 | 8.473 | 10.34 | 9.064 | extracted core | fail, open in signoff/pending |
| light_pm | &ge; 45 | deg | 94.29 | 105.9 | 94.38 | 85.44 | 94.52 | extracted core | pass |
| light_gm | &ge; 10 | dB | 20.83 | 17.29 | 22.02 | 23.73 | 19.02 | extracted core | pass |
| flag_trip_up | &le; 0.75 | uA | 0.2503 | 0.2047 | 0.1343 | 0.3349 | 0.4812 | extracted core | pass |
| flag_trip_down | &ge; 0.05 | uA | 0.1589 | 0.1266 | 0.06918 | 0.2593 | 0.3343 | extracted core | pass |
| flag_hyst | &ge; 1.15 |  | 1.576 | 1.617 | 1.942 | 1.292 | 1.44 | extracted core | pass |
| flag_ramp_edges | = 2 |  | 2 | 2 | 2 | 2 | 2 | extracted core | pass |
| flag_mid | &le; 500 | ns | 69.94 | 46.21 | 53.4 | 167.8 | 106.3 | extracted core | pass |
| flag_start | = 1 |  | 1 | 1 | 1 | 1 | 1 | extracted core | pass |
| flag_rise | &le; 1.5 | us | 0.4584 | 0.6675 | 0.4653 | 0.3807 | 0.4679 | extracted core | pass |
| flag_idd | &le; 190 | nA | 181.1 |  |  |  |  | extracted core | pass |
| flag_absent | &le; 10 | % | 0.000215 | 0.000122 | 0.000197 | 0.000586 | 0.000256 | extracted core | pass |
| seq_absent | &le; 0 |  | 0 | 0 | 0 | 0 | 0 | extracted core | pass |
| seq_absent_idd | &le; 1000 | nA | 28.96 | 19.02 | 40.21 | 446.4 | 46.94 | extracted core | pass |
| seq_late | = 2 |  | 2 | 2 | 2 | 2 | 2 | extracted core | pass |
| seq_loss | &le; 0.5 | us | 0.308 | 0.2955 | 0.3856 | 0.3232 | 0.2216 | extracted core | pass |
| seq_toggle | = 1 |  | 1 | 1 | 1 | 1 | 1 | extracted core | pass |
| seq_err | &le; 1 | mV | 0.00233 | 0.01851 | 0.01304 | 0.00638 | 0.00156 | extracted core | pass |
| seq_abort | &le; 0 |  | 0 | 0 | 0 | 0 | 0 | extracted core | pass |
| seq_abort_pre | &le; 5 | ns | 2.505 | 2.478 | 2.47 | 2.494 | 2.505 | extracted core | pass |
| seq_abort_sleep | &le; 100 | nA | 5.895 | 0.7838 | 6.442 | 87.81 | 11.71 | extracted core | pass |
| flow_reset | &le; 0 |  | 0 |  |  |  |  | routed netlist (ORFS) | pass |
| flow_reset_func | &le; 0 |  | 0 |  |  |  |  | routed netlist (ORFS) | pass |
| model_avg | &le; 0.249 | uA | 0.1273 | 0.1143 | 0.1243 | 0.2119 | 0.1366 | model (fitted at the corner from extracted-core runs) | pass |
| model_card_ugb | &le; 10 | % | 0.812 | 1.384 | 0.6128 | 0.4811 | 0.9475 | model (the committed card of the corner, model/params) against extracted-core runs | pass |

**kavs_core**

Made by `signoff run signoff/kavs_core.toml` (signoff 1.6c) on commit b8c2437, report of 2026-12-26 04:00 UTC; verdict SIGNOFF PASS.

- drc: pass, no violation
- lvs: pass, 37 devices and 12 ports match
- pex: pass, 639.7 fF and 0 resistors of wiring in build/signoff/kavs_core/netlists/kavs_core.spice

| row | limit | unit | tt_1p20V_27C | ss_1p08V_m40C | ss_1p08V_85C | ff_1p32V_85C | ff_1p32V_m40C | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| core_margin | &ge; 50 | mV | 89.05 | 79.91 | 85.4 | 84.09 | 64.55 | extracted core | pass |
| magic_drc | &le; 0 |  | 0 |  |  |  |  | layout | pass |
| lu_b_violations | &le; 0 |  | 0 |  |  |  |  | layout | pass |
| wide_space_violations | &le; 0 |  | 0 |  |  |  |  | layout | pass |
<!-- results:end -->

## Open items

What is not met or not yet done, as `signoff/pending` lists it (CI prints the list; the datasheet's
section 9 carries the same, with the known limits of use):

- `kavsleepamp:spec:bias_ref_match`: 17.1 mV at ff_1p32V_85C (at most 10; 3.2 to 9.6 mV at the other corners, extracted core, sign-off run of b8c2437): the two fold cascodes' drains (LG 0.77 V, O1 0.39 V) move their sources 13 mV apart there, so the reference (drain at IBIAS, 0.49 V) cannot sit within 10 mV of both; three attempts in "Design failures", item 22; the flag's 20 to 29 nA into VBN adds 0.15 to 0.38 mV (design review RV4-4)
- `kavsleepamp:spec:bias_ref_casc_p`: -186 mV at ff_1p32V_85C (at least 0; best +14 mV at ss_1p08V_m40C, -94 mV at tt; sign-off run of b8c2437): the load's reference-side cascode XMPA has VSG(load) - V_x,p, less than its knee by the gds rule, at four of five corners; three attempts in "Design failures", item 21, analysis in the design review (RV-6)
- `kavsleepamp:spec:bias_ref_match_p`: 12.6 mV at ff_1p32V_85C (at most 10; 0.55 to 3.1 mV at the other corners; sign-off run of b8c2437): the load's reference-side cascode XMPA is deepest out of saturation there (row bias_ref_casc_p: -186 mV against its knee, -68 to -94 mV at three other corners), so it needs more VSG for its current and lifts V(xpa): the reference-side load XMLA has 12.6 mV less VSD than XMLB; the same cause as bias_ref_casc_p, three attempts in "Design failures", item 21; not redesigned here (the core is drawn); the design review (RV5-4) puts the buffer offset from it at about 0.04 mV
- `crossings`: recorded by `make crossings` in doc/crossings.md (run on 2a71d3c, the class-A stage 2; not rerun on the class-AB stage), on the schematic: margin_p 49.6 mV at ss, 1.08 V, -40 C with fast resistors (the rppd drop, review RV-5); ref_match 31.1 mV at ff, 1.32 V, 85 C with slow resistors; ref_casc_p below zero at nine of ten crossings; every other figure there meets its row
- `noise`: stretch row, printed and gating nothing: 109 nV/rtHz at 10 kHz at tt_1p20V_27C against 80; at 10 kHz the input pair gives 49.5% of the noise power, the fold sinks 39.8%, the loads 10.5% (schematic run, tt)
- `kavsleepamp:faults:ref_gate_on_drain`: a listed miss: the slip patches cir/kavs_bias.spice, which is now drawn, and this configuration simulates the drawn core's extracted netlist, so a schematic-only slip there reaches no bench (its run: startup met at every corner); the circuit slip of this configuration is now kick_stop_on_vbn in kavs_pd, which stays schematic; in kavs_core.toml the same patch is caught by LVS
- `kavsleepamp:spec:kick_settle`: 0.60 us at ss_1p08V_85C (at most 0.5; 0.31 to 0.47 us at the other corners; sign-off run of b8c2437; the array reset to VDD, pulled down by the driver, which class AB does not help; class A gave 0.83 to 1.11 us): the kick's time trades against its overshoot through Cc and RB; three attempts in "Design failures", item 51 (design review RV5-1, RVAB2-2)
- `kavsleepamp:spec:kick_overshoot`: 10.34% at ff_1p32V_85C (at most 10; 7.5 to 9.1% at the other corners; sign-off run of b8c2437; class A gave 24 to 31%): an integrating loop answers the array's charge with a lobe that balances what the slewing first stage put on Cc; three attempts in "Design failures", item 51 (design review RV5-1, RVAB2-3)
- `kavs_amp`: the drawn macro's configuration (signoff/kavs_amp.toml) is not built yet: kavs_cs and kavs_pd are not drawn, so the locked file kavs_amp.limits.toml has no configuration that includes it
- `kavs_fd`: the fully differential version is not built yet: no cir/ blocks, benches or configuration include the locked file kavs_fd.limits.toml
- `kavsleepamp:spec:bias_start`: 2.03 us at ss_1p08V_m40C (at most 1.5), 1.59 us at ss_1p08V_85C (1.17 to 1.42 us at the other corners; sign-off run of b8c2437; class A met it with 1.47 us): the wake settles in class A with the load's gate pulled down from VDD by the replica's 1 uA, so at the slow corners OUT is still off when PRE falls and the first stage's slew moves VBPC past its 1% band; three attempts in "Design failures", item 53 (design review RVAB2-4)
- `kavsleepamp:spec:bias_margin_p_mc`: 45.6 mV at tt_1p20V_27C, sample 4 of 10 (sign-off run of b8c2437; at least 50; the other nine 66 to 125 mV; 75.9 mV worst before stage 2 changed): the fixed-seed draws of the bias bench's probed macro follow the woken macro's devices in the netlist, and kavs_cs gained 17 devices, so sample 4 is a new draw of the p-side margin, not re-centred; the nominal margin_p is unchanged (98.4 mV at tt)

## Sign-off

The project needs `signoff`, the machine's tested sign-off command: `signoff run
signoff/kavsleepamp.toml` runs every bench at every corner, the fixed-seed mismatch run, the
planted faults and the lock check, and its last line is the verdict.  Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its
reason.  The limits are the specification's, locked in `signoff/kavsleepamp.limits.toml`.

Also needed: ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog, OpenVAF,
OpenROAD-flow-scripts with the ihp-sg13g2 platform (`FLOW_HOME`), the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Magic, netgen and KLayout (with a Python that imports its `klayout` module,
named by `PYTHON_EXE`), GNU make, and Python 3.11; `make` installs the Python packages of
`requirements.txt` itself.

## Set up and run

```
make
make test
```

`make` installs the Python packages it needs (`make deps`), builds the sequencer for d_cosim, the
model (OpenVAF) and the core's layout, signs off every configuration in `signoff/`, and writes the
results tables here and in the datasheet and the datasheet's curves (`make results`, `make plots`).
`make test` is what CI runs (`.ci/run`): the packages, the build, pytest, then `signoff run` whole on
each configuration.  While designing, one bench at one corner:
`signoff sim signoff/kavsleepamp.toml wake --corner ss_1p08V_85C`.  Outside CI: `make pvt` (the ac and
wake benches over supply and temperature, doc/pvt.md), `make crossings`, `make rz-sweep`.

## Files

- `cir/` the blocks, one a file, with the reason for each size beside the device
- `layout/kavs_core.tcl` the core's layout (Magic Tcl); `layout/extblock.py` the rppd's EXTBlock;
  `layout/magic_drc.tcl`, `layout/rules.py` the project's own layout checks; `mk/layout.mk`, `mk/checks.mk`
- `tb/` the benches (plain ngspice decks), the bias fixture `tb/ibias.inc`, the logic drive and signal
  source `tb/drive.inc`, the sequencer's benches, the eight-sequencer wrapper of the wake bench
  (`tb/kavs_seq8.sv`) and the four-sequencer wrapper of the sequencer cases bench (`tb/kavs_seq4.sv`)
- `rtl/kavs_seq.sv`, `mk/seq.mk` the sequencer and its build; `tb/kavs_seq_tb.sv` its Icarus bench,
  `tb/seq_model.spice` with `tb/seq_model.py` its bench around the model in d_cosim,
  `tb/kavs_seq_reset_tb.sv` the reset test that also runs on the routed netlist
- `flow/` the sequencer's stock OpenROAD flow (`flow/run.sh`, its config, SDC and OpenSTA script), `mk/flow.mk`
- `model/` the Verilog-A model, its fit (`model/fit.py`), the model bench (`model/bench.py`,
  `model/decks.py`) and the committed cards (`model/params/`, made by `tools/model_params.py` from
  the sign-off run that each names, and held to the transistors by row model_card_ugb); `mk/model.mk`
- `kavs/` the measuring code (raw reader, UGB and phase margin, settling, offset sigma, worst case,
  knee), called by the benches as post scripts; `tests/` its pytest tests, `tests/cases/` their inputs
  (made by `tests/cases/make_cases.py`), `tests/faults/` the planted faults
- `signoff/` the two configurations (kavsleepamp.toml of kind models, kavs_core.toml of kind analog for
  the drawn core), the locked limits' copies, the pending list
- `tools/` the results tables, the curves (`make plots`), the supply and temperature grid (`make pvt`),
  the Rz sweep (`make rz-sweep`), the crossings (`make crossings`), the layout picture (`make layout-png`)
- `doc/datasheet.md` the datasheet and its curves (PNG); `doc/design_review.rst` every review finding
  with its test and status; `doc/failures.md` each design failure with its cause and fix;
  `doc/crossings.md`, `doc/rz_sweep.md`, `doc/pvt.md` the recorded sweeps
