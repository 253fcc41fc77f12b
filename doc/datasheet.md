# kavsleepamp: 1.2 V, 1 MHz, 25 uA sleeping op amp for SAR ADC drivers

IHP SG13G2, sg13_lv devices only.  Product IP: a hard analog macro (transistor netlists, the core
drawn), a synthesisable wake-up sequencer, and a Verilog-A model for system simulation.

## 1. Description

kavsleepamp is a two-stage operational amplifier for battery-powered sensor chips.  It drives the
5 pF sampling array of a SAR ADC as a unity-gain buffer, with at least 1 MHz of unity-gain bandwidth
from at most 25 uA, and sleeps between conversions at under 100 nA.  From its enable edge it is back
within 1 mV of its settled output in at most 5 us, and a sequencer tells the ADC when (READY).

- Supply 1.08 to 1.32 V, temperature -40 to 85 C, one 1 uA bias current input.
- Folded-cascode first stage with a PMOS input pair (for the 0.3 V input common mode of the
  specification), wide-swing cascode mirrors biased by a margin generator whose margin grows with absolute
  temperature; NMOS common-source second stage, class AB: the PMOS load's gate follows O1 through
  a small cap_cmim and holds its DC on a replica, so that the load pulls up as hard as the driver
  lets go when the sampling array is switched onto OUT; Miller compensation (cap_cmim) and a
  nulling resistor (rppd).
- Sleep: every branch off through a gate parked at its rail; a self-stopping kick starts the bias at
  EN; PRE precharges the compensation node so that the output slews at once; AB (the sequencer's
  READY) holds the load in class A until the wake has settled.
- BIAS_OK: a bias-present flag that is high only when the whole bias loop runs; the sequencer holds
  READY low without it.

## 2. Block diagram

```
  IBIAS 1 uA in --+                          EN --------------------------+
                  v                          CLK 2 MHz, RST_N             |
          +---------------+  VBP VBPC        +-------------------+        |
          | kavs_bias     |  VBN VBNC VPRE   | kavs_seq (SV)     |--READY |
          | margin bias   |----------+       |                   |        |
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
  kavs_core = kavs_bias + kavs_fc (drawn)    kavs_amp = kavs_core + kavs_cs + kavs_pd
```

## 3. Pins

The analog macro kavs_amp (cir/kavs_amp.spice):

| pin | dir | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground; also the substrate |
| IBIAS | in | 1 uA bias current, sourced into the pin from VDD by the system's reference (a PMOS mirror output with real compliance; awake the pin sits at 0.48 to 0.83 V over the five corners and peaks at up to 0.94 V in the wake, section 6); shunted to VSS asleep |
| INP, INN | in | non-inverting and inverting inputs; specified at 0.3 V common mode |
| OUT | out | amplifier output, for a 5 pF load; high-impedance asleep |
| EN | in | enable, active high, from the system (CMOS levels to VDD); drives the macro directly |
| PRE | in | precharge, active high, from kavs_seq: ties the compensation node O1 to VPRE |
| AB | in | class-AB enable, active high, from kavs_seq's READY: low (and whenever PRE is high) the second stage's load gate is tied to its replica level, class A; high it follows O1's swings, class AB, for the sampling array's kick. Tied high, the macro still resets the load gate at every PRE, but the wake's last part then runs in class AB.  Held low, the stage stays in class A, and the bandwidth row (ugb) was seen to fail at slow, 1.08 V, 85 C |
| BIAS_OK | out | high when the bias loop runs (a PMOS copy of VBP outruns a fraction of an NMOS copy of VBN); low asleep and with IBIAS absent or the generator stalled; to kavs_seq's bias_ok |

The sequencer kavs_seq (rtl/kavs_seq.sv, synthesisable SystemVerilog; parameters N_PRE = 2,
N_RDY = 4):

| port | dir | description |
|---|---|---|
| clk | in | 2 MHz clock |
| rst_n | in | asynchronous reset, active low |
| en | in | the macro's EN, asynchronous to clk (two-flop synchroniser) |
| bias_ok | in | the macro's BIAS_OK, asynchronous (clears the count at once; its release is synchronised) |
| pre | out | to the macro's PRE |
| ready | out | high when OUT is within 1 mV of its settled value (at a 1 uA bias input): to the ADC |

## 4. Electrical characteristics

All rows with 5 pF on OUT, 0.3 V input common mode and AB high (class AB, as after READY), at the
five corners of the specification (the wake, bias and sequencer-case benches drive AB from READY,
as the sequencer does):
typical (tt, 1.2 V, 27 C), slow cold (ss, 1.08 V, -40 C), slow hot (ss, 1.08 V, 85 C), fast hot
(ff, 1.32 V, 85 C) and fast cold (ff, 1.32 V, -40 C); slow corners with the kit's worst-case resistor
and capacitor corners, fast ones with the best case.  The column "netlist" says what each figure ran
on: "extracted core" is the whole macro in transistors with the drawn core's extracted netlist
(Magic, capacitance only) and the other blocks' schematics with estimated wire loads; "model" the
Verilog-A model fitted at that corner; the logic rows ran in Icarus and on the routed netlist.  The
tables are generated from the sign-off runs they name (tools/results.py); README.md carries the same.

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

Between the corners: doc/pvt.md holds the ac and wake benches over a grid of supply (1.08, 1.2,
1.32 V) and temperature (-40, 27, 85 C) at tt, ss and ff (`make pvt`, run on 1d7da91, the
class-A stage 2; not rerun on the class-AB stage): every figure there met its row.

**The p side's bias (design review RV5-4).**  The loads' wide-swing cascode takes its margin as
kavs_bias builds it: the reference side's VSD, VDD - V(xpa), is the replica load XMRP's VSD plus the
rppd drop plus the weak-inversion step (VSG of the step device XMBP at 16 times the density of the
load cascode XMPA, less VSG of XMPA).  The bias bench prints each part against the load's knee (gds
within 2x its value at 0.5 V), so that rep_p + drop_p + step_p is the reference side's margin, and
the new project row bias_ref_match_p: the two loads' VSD difference, |V(xpa) - V(xpb)|, at the
0.3 V buffer's operating point, at most 10 mV as the n side's bias_ref_match.  Figures from
`signoff sim signoff/kavsleepamp.toml bias --corner C -j 1 --samples 0` at each corner, at commit
addbb15, extracted core (the row is now in the results table above, from the run it names):

| figure | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ss, 1.08 V, 85 C | ff, 1.32 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|---|---|
| bias_ref_match_p, loads' VSD difference (mV, at most 10) | 1.83 | 0.59 | 1.19 | 12.58 (open in signoff/pending) | 3.10 |
| step_p, VSG(XMBP) - VSG(XMPA) (mV) | 127.7 | 103.9 | 141.1 | 134.5 | 103.4 |
| drop_p, the rppd drop (mV) | 217.1 | 219.7 | 219.2 | 202.1 | 197.3 |
| rep_p, replica load XMRP's VSD less the knee (mV) | -246.4 | -243.0 | -274.0 | -252.5 | -233.9 |
| reference side's margin, the sum (mV) | 98.4 | 80.7 | 86.3 | 84.1 | 66.9 |
| step_ratio_p, the step at 85 C over -40 C (same process, supply) | 1.36 | 1.36 | 1.36 | 1.30 | 1.30 |

The drop is larger than the whole margin at every corner: the replica load sits 234 to 274 mV below
the knee, and the step and the drop together put the load 67 to 98 mV above it.  The step grows 1.30
to 1.36 times from -40 C to 85 C, short of the 1.54 of a step proportional to absolute temperature
("The drop the lower device did not need", section "The cost is in the bias"), and the drop moves 197 to
220 mV over the corners; the margin as a whole grows 1.06 to 1.29 times
(margin_ratio_p).  The two loads' VSD match within 3.1 mV except at ff, 1.32 V, 85 C, where the
reference-side cascode XMPA is deepest out of saturation (row bias_ref_casc_p: -186 mV against its
knee, -68 to -94 mV at tt, ss 85 C and ff -40 C) and the reference side's VSD
is 12.6 mV the smaller: the reference-side cascode is there to hold both lower devices at one VDS
("Cascode and wide-swing mirrors", section "Match the reference side, then size by measurement"),
and it does not at that corner.

## 5. Wake-up and power-down

The sequencer's timing is set by counts of its 2 MHz clock (N_PRE = 2, N_RDY = 4); the analog
times below are the extracted-core figures of the wake, flag, bias and seqcases benches in the
sign-off run that section 4 names (commit b8c2437), over the five corners.  From EN until READY
the sequencer holds AB low, so the second stage's load gate stays tied to its replica and the wake
settles in class A; READY releases it (OUT moves 0.1 to 0.4 mV there, design review RVAB2).

| step | what happens | time from EN's rise |
|---|---|---|
| EN rises | the parking switches let go; the kick starts the bias; PRE rises with EN, no clock: O1 held at VPRE, the driver's replica VGS; the load's gate is pulled from VDD to its replica level by the replica's 1 uA | 0 |
| BIAS_OK rises | the PMOS copy of VBP outruns the NMOS fraction and the floor (row flag_rise) | 0.38 to 0.67 us |
| bias up | every bias line within 1% of its final value (row startup; project row bias_start, at most 1.5 us: missed at the slow corners, section 9) | 1.17 to 2.03 us |
| PRE falls | on the 4th clock edge after BIAS_OK's rise (5th when it lands in the first flop's capture window): 1.5 to 2.0 us after it | 2.01 to 2.51 us |
| OUT within 1 mV | OUT slews and settles in class A (row wake, at most 5 us) | 2.57 to 3.75 us |
| READY rises | N_RDY = 4 cycles after PRE falls; never before OUT is within 1 mV (rows ready_err, ready_margin: 0.54 to 1.43 us after it); AB rises with it | 4.01 to 4.51 us (row t_ready, at most 5 us) |

The wake bench wakes each corner's macro from every state sleep can leave the first stage's
unparked nodes in (design review RV5-6): fa, fb (the fold nodes) and tail (the pair's tail and
n-well) after a long sleep (fa and fb within a few mV of VSS, tail 5 to 56 mV with OUT low and
0.21 to 0.36 V with OUT high), 1 us after awake work (up to 0.35 V on fa and 0.65 V on fb and
tail), and all three at either rail.  The wake time moves by at most 23 ns between these states;
the row takes the worst.

Power-down: EN low clears PRE and READY at once and parks every bias and cascode gate at its off
rail; OUT goes high-impedance and the macro draws its sleep current (row supply_off, at fast, 1.32 V,
85 C, the worst).  EN low before READY (seqcases case d): READY never rises, PRE falls with EN within
a few ns, and the macro is back at its sleep current.  EN toggled low for 100 ns during the wake-up
(case c): the wake starts again and READY rises once, with OUT within 1 mV.

Bias input: with IBIAS absent BIAS_OK stays low, PRE stays high and READY never rises (seqcases case
a, flag bench: BIAS_OK below 10% of VDD for 499 us); the macro then draws less than 1 uA (row
seq_absent_idd).  The row's figure in section 4 is the mean over the bench's last 5 us, 23 to 28 us
after EN, and the current was still rising then (at fast, 1.32 V, 85 C, from 437 to 449 nA in
1 us means over the last 10 us of that run).  With IBIAS arriving late, the count starts from
BIAS_OK's rise; if IBIAS is lost while awake, BIAS_OK falls within 0.22 to 0.39 us (row seq_loss), READY falls with it and PRE rises again,
and the wake restarts from its count when the input returns (case b).  In the window between the
loss and READY's fall OUT can move by tens of mV (section 9).

The flag's levels on a slow ramp of IBIAS, awake: it rises at 0.14 to 0.48 uA (row flag_trip_up: a bias
input 25% low still reads present) and falls at 0.07 to 0.33 uA, with hysteresis (rows flag_trip_down,
flag_hyst, flag_ramp_edges, flag_start, flag_mid).

## 6. Application

**Driving the SAR array.**  Use the macro as a unity-gain buffer (OUT to INN), the signal on INP at
0.3 V common mode, the SAR ADC's 5 pF sampling array on OUT.  Sample only while READY is high.
Gain against output level is in the curves (section 10); the stretch row swing_gain gives the lowest
gain from 0.15 V to VDD - 0.15 V at slow, 1.08 V, -40 C.

**Bias input.**  IBIAS takes 1 uA sourced from VDD by a PMOS mirror output of the system's
reference.  Awake, as a 0.3 V buffer, the pin sits at 0.65 V at tt, 1.2 V, 27 C, 0.83 V at ss,
1.08 V, -40 C, 0.69 V at ss, 1.08 V, 85 C, 0.48 V at ff, 1.32 V, 85 C and 0.63 V at ff, 1.32 V,
-40 C (the bias bench's operating point, ib_c).  During the wake it peaks at up to 0.94 V (row
bias_ibias, 0.67 to 0.94 V), so the source needs its compliance down to VDD less that: 0.14 V at
ss, 1.08 V, -40 C.  Asleep the pin is shunted to VSS, so the source needs compliance to VSS too.
The 1 uA counts in the supply current.

**Duty cycling.**  Between conversions hold EN low.  Per conversion the macro is awake from EN's
rise to the end of sampling: EN to READY, at most 5 us (the sequencer's READY comes 4.01 to 4.51 us after
EN; the duty run takes its latest for the counts, 1.1 us for BIAS_OK and 8 clock periods: 5.1 us),
plus the SAR array's sampling window, taken here as 1 us (two cycles of the 2 MHz clock): 6.1 us
awake per period.  At 1 kHz the average supply current, bias input included, simulated on the
Verilog-A model fitted at each corner over three periods (row model_avg, at most 0.249 uA: the
specification's 25 uA for 6 us and 100 nA for the rest of the millisecond), from the sign-off run
that section 4 names: 0.127 uA at tt, 1.2 V, 27 C; 0.114 at ss, 1.08 V, -40 C; 0.124 at ss, 1.08 V,
85 C; 0.212 at ff, 1.32 V, 85 C; 0.137 at ff, 1.32 V, -40 C.  The average counts the 1 uA bias
input while EN is high; the row supply_on (21.99 uA at typical) counts it too.

**Sampling the array.**  Close the SAR's sampling switch onto OUT only after READY.  The array,
charged to whatever the last conversion left, kicks OUT; the class-AB load pulls it back.  The kick
bench (the array reset to 0 V or to VDD, 5 pF behind a kit CMOS switch of about 300 ohm, 0.5 pF of
wiring) in the sign-off run of section 4: OUT back within 1 mV of its settled value 0.31 to 0.60 us
after the switch closes, overshoot 7.5 to 10.3% (project rows kick_settle, at most 0.5 us, and
kick_overshoot, at most 10%: both missed at one corner, section 9; class A took 0.83 to 1.11 us with
24 to 31%).  Give the sampling window at least 0.7 us.  With the switch open the buffer keeps 85
deg of phase margin and 17 dB of gain margin with 20 fF to 1 pF on OUT (rows light_pm, light_gm).

**Sequencer.**  kavs_seq is synthesisable SystemVerilog; flow/run.sh takes it through the kit's
stock OpenROAD flow (rows flow_route, flow_setup, flow_hold; 35 cells on a
95.04 x 98.28 um die, 2 MHz with a 5% derate at the slow and fast corners).  EN and BIAS_OK are
asynchronous to its clock and are synchronised inside.

## 7. Layout

The drawn core (kavs_bias and kavs_fc) is 101.2 x 78.1 um, drawn in Magic Tcl from the
kit's device generators (layout/kavs_core.tcl): the input pair common-centroid with dummies, the sinks
interdigitated, cascodes and loads in rows, the rppd chain with its EXTBlock fix.  Its own
configuration, signoff/kavs_core.toml, gives KLayout DRC, Magic DRC, netgen LVS and the core margin
on the extracted netlist at five corners (second table of section 4).  kavs_cs (the driver, its
class-AB load with its coupling capacitor, hold resistor, replica and tie, Cc 4.0 pF cap_cmim and
Rz 14 kohm rppd) and kavs_pd are delivered as schematics with their
estimated wire loads: the integrator draws them beside the core (section 9).

![The drawn core](kavs_core_layout.png)

## 8. The Verilog-A model

model/kavs_amp.va is the macro's behavioural model for OpenVAF, with the macro's pins (VDD VSS
IBIAS INP INN OUT EN PRE AB BIAS_OK).  It carries the DC gain, two poles and the Miller zero, slew,
output swing, input offset (parameter vos), the supply current awake and asleep, the bias input's
current, BIAS_OK, a continuous wake-up state driven by EN and PRE, and the class-AB load: its
gate's state, coupled from O1 above 1/(2 pi tab) while AB is high, tied to the replica while AB
is low and parked asleep, and the load's current against it; it is written with ddt and plain
state equations only.

Use: `make model` compiles it to build/model/kavs_amp.osdi; in ngspice load it with
`pre_osdi build/model/kavs_amp.osdi` in .control, include one corner's card from model/params/
(CORNER.lib, `.model kavs_amp_fit kavs_amp ...`, or the same figures in CORNER.json) and instance
it as `N1 vdd 0 ibias inp inn out en pre ab bias_ok kavs_amp_fit`, AB from the sequencer's READY.
The cards are made by `make model-params` from the sign-off run named in each card's header
(d37aa7b); the run of b8c2437 below fits the same parameters, each equal to the card's.  Every
sign-off run holds the committed card of each corner against its transistors in the open-loop
deck (project row model_card_ugb, at most the specification's 10%).

Every parameter is fitted by model/fit.py from the macro's own transistor runs made in the same
sign-off run at the same corner (open-loop ac, a large step, the wake-up, the supply currents, the
swing sweep); the bench `model` then simulates the model in the same benches and compares.  Its
figures at the five corners, against the transistors with the extracted core:

| figure | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ss, 1.08 V, 85 C | ff, 1.32 V, 85 C | ff, 1.32 V, -40 C |
|---|---|---|---|---|---|
| UGB, transistors / model (MHz) | 1.847 / 1.832 | 2.338 / 2.306 | 1.385 / 1.376 | 1.635 / 1.627 | 2.669 / 2.644 |
| UGB error, row model_ugb (at most 10%) | 0.81% | 1.38% | 0.61% | 0.48% | 0.95% |
| UGB error of the committed card, row model_card_ugb (at most 10%) | 0.81% | 1.38% | 0.61% | 0.48% | 0.95% |
| phase margin, transistors / model (deg) | 76.9 / 77.0 | 86.4 / 86.4 | 79.2 / 79.4 | 68.6 / 69.1 | 73.7 / 73.9 |
| slew error (worse edge) | 1.0% | 1.2% | 1.4% | 1.3% | 1.0% |
| wake-up, transistors / model (us, PRE falling 2 us after EN) | 2.32 / 1.87 | 2.68 / 2.53 | 2.79 / 2.23 | 1.98 / 1.65 | 1.80 / 1.56 |
| wake-up error | 19.3% | 5.7% | 20.1% | 16.8% | 13.5% |

(Model bench of the sign-off run of b8c2437.)  The UGB, phase margin and slew follow the transistors
within 1.4%, 0.5 deg and 1.4%.  The wake-up does not: the model wakes 5.7 to 20.1% early.  The
transistors ring as PRE falls and, cold, their load comes on slowly as the replica pulls the load's
gate down; the model's gate state follows neither closely ("Design failures", item 48).  Use the
transistor figures of section 5 for wake-up timing.

Not modelled: noise, mismatch (vos is one fixed number), the supply rejection, the kick's and the
flag's inner timing beyond the fitted start-up, and behaviour outside 0 to VDD on the inputs.

## 9. Known limits

Every row not met and every open item, as signoff/pending lists them (CI prints the same list):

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

Also, plainly:
- Only the core is drawn.  kavs_cs and kavs_pd run as schematics with estimated wire loads; their
  layout is the integrator's, and their extracted capacitance is not in any figure here.
- On a loss of the bias input while awake, READY falls 0.22 to 0.39 us after the loss; in that window OUT
  can move by 35 to 82 mV (seqcases case b): a conversion sampled then is not protected.
- Every figure here is at a 1 uA bias input; keep it within 0.75 to 1.5 uA.  BIAS_OK tells a
  missing or collapsed bias, not a low one: it reads "present" from 0.14 to 0.48 uA up (0.13 to
  0.58 uA under mismatch).  Review runs of the wake (design review RV4-1) saw READY rise with OUT
  4 to 119 mV off at 0.3 to 0.4 uA.  READY's 1 mV holds at a 1 uA bias input: at 0.75 uA READY was
  seen to rise before OUT was within 1 mV (slow, 1.08 V, -40 C, OUT left at VDD).  No other row was
  run away from 1 uA.
- Raise EN only once VDD is within 1.08 to 1.32 V (the system's power-on reset): with EN high
  through a supply ramp, READY rose at VDD 0.59 to 0.95 V in a review run (RV4-2).
- The model's wake time misses the transistors' by 5.7 to 20.1% (early) over the five corners (its
  fit follows neither the transistors' ring as PRE falls nor the load's slow turn-on;
  "Design failures", item 48); its UGB, and that of the committed cards, is within 1.4% at every
  corner (rows model_ugb, model_card_ugb).
- Asleep the macro draws 88.4 nA at fast, 1.32 V, 85 C (row supply_off, at most 100 nA), above
  the project's own 85 nA budget ("Design failures", item 54).
- The noise row is a stretch row and is missed (section 4).

## 10. Curves

Made by tools/plots.py (`make plots`) from the raw files of the sign-off run that section 4 names;
each plot's caption names its run.

| curve | file |
|---|---|
| open-loop gain and phase, five corners | ![](bode_open_loop.png) |
| loop gain of the 0.3 V unity-gain buffer | ![](bode_buffer.png) |
| four wake-up cases (OUT from 0 V and VDD, EN after and before a clock edge, from a long sleep), tt and ss -40 C | ![](wake_cases.png) |
| the sampling array's kick: OUT after the switch closes onto the array reset to 0 V and to VDD, at the slowest corner (ss, 1.08 V, 85 C) and at the one that overshoots most (ff, 1.32 V, 85 C); dotted: the 1 mV band, dashed: the 0.5 us target | ![](kick.png) |
| input offset, 50 fixed-seed mismatch samples | ![](offset_hist.png) |
| input-referred noise | ![](noise.png) |
| bias start from EN | ![](bias_start.png) |
| open-loop gain against output voltage | ![](gain_vs_vout.png) |
| the drawn core | ![](kavs_core_layout.png) |
