# kavsleepamp: 1.2 V, 1 MHz, 25 uA sleeping op amp for SAR ADC drivers

IHP SG13G2, sg13_lv devices only.  Product IP: a hard analog macro (transistor netlists, the core
drawn), a synthesisable wake-up sequencer, and a Verilog-A model for system simulation.

## 1. Description

kavsleepamp is a two-stage operational amplifier for battery-powered sensor chips.  It drives the
5 pF sampling array of a SAR ADC as a unity-gain buffer, with at least 1 MHz of unity-gain bandwidth
from at most 25 uA, and sleeps between conversions at under 100 nA.  From its enable edge it is back
within 1 mV of its settled output in at most 5 us, and a sequencer tells the ADC when (READY).

- Supply 1.08 to 1.32 V, temperature -40 to 85 C, one 1 uA bias current input.
- Folded-cascode first stage with a PMOS input pair (input common mode down to 0 V at 0.3 V CM
  use), wide-swing cascode mirrors biased by a margin generator whose margin grows with absolute
  temperature; NMOS common-source second stage with Miller compensation (cap_cmim) and a nulling
  resistor (rppd).
- Sleep: every branch off through a gate parked at its rail; a self-stopping kick starts the bias at
  EN; PRE precharges the compensation node so that the output slews at once.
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
              | kavs_fc       |-------->| kavs_cs         |----> OUT (5 pF)
              | PMOS in, fold,|         | NMOS CS, PMOS   |
              | WS mirror load|         | load, Cc + Rz   |
              +---------------+         +-----------------+
  kavs_core = kavs_bias + kavs_fc (drawn)    kavs_amp = kavs_core + kavs_cs + kavs_pd
```

## 3. Pins

The analog macro kavs_amp (cir/kavs_amp.spice):

| pin | dir | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground; also the substrate |
| IBIAS | in | 1 uA bias current, sourced into the pin from VDD by the system's reference (a PMOS mirror output with real compliance; the pin sits near 0.5 V); shunted to VSS asleep |
| INP, INN | in | non-inverting and inverting inputs; specified at 0.3 V common mode |
| OUT | out | amplifier output, for a 5 pF load; high-impedance asleep |
| EN | in | enable, active high, from the system (CMOS levels to VDD); drives the macro directly |
| PRE | in | precharge, active high, from kavs_seq: ties the compensation node O1 to VPRE |
| BIAS_OK | out | high when the bias loop runs (a PMOS copy of VBP outruns a fraction of an NMOS copy of VBN); low asleep and with IBIAS absent or the generator stalled; to kavs_seq's bias_ok |

The sequencer kavs_seq (rtl/kavs_seq.sv, synthesisable SystemVerilog; parameters N_PRE = 2,
N_RDY = 5):

| port | dir | description |
|---|---|---|
| clk | in | 2 MHz clock |
| rst_n | in | asynchronous reset, active low |
| en | in | the macro's EN, asynchronous to clk (two-flop synchroniser) |
| bias_ok | in | the macro's BIAS_OK, asynchronous (clears the count at once; its release is synchronised) |
| pre | out | to the macro's PRE |
| ready | out | high when OUT is within 1 mV of its settled value: to the ADC |

## 4. Electrical characteristics

All rows with 5 pF on OUT and 0.3 V input common mode, at the five corners of the specification:
typical (tt, 1.2 V, 27 C), slow cold (ss, 1.08 V, -40 C), slow hot (ss, 1.08 V, 85 C), fast hot
(ff, 1.32 V, 85 C) and fast cold (ff, 1.32 V, -40 C); slow corners with the kit's worst-case resistor
and capacitor corners, fast ones with the best case.  The column "netlist" says what each figure ran
on: "extracted core" is the whole macro in transistors with the drawn core's extracted netlist
(Magic, capacitance only) and the other blocks' schematics with estimated wire loads; "model" the
Verilog-A model fitted at that corner; the logic rows ran in Icarus and on the routed netlist.  The
tables are generated from the sign-off runs they name (tools/results.py); README.md carries the same.

<!-- results:begin -->
<!-- results:end -->

## 5. Wake-up and power-down

The sequencer's timing is set by counts of its 2 MHz clock (N_PRE = 2, N_RDY = 5); the analog
times below are the extracted-core figures of the wake, flag, bias and seqcases benches in the
sign-off run that section 4 names.

| step | what happens | time from EN's rise |
|---|---|---|
| EN rises | the parking switches let go; the kick starts the bias; PRE rises with EN, no clock: O1 held at VPRE, the driver's replica VGS | 0 |
| bias up | every bias line within 1% of its final value (row startup; project row bias_start) | «t_bias» |
| BIAS_OK rises | the PMOS copy of VBP outruns the NMOS fraction and the floor (row flag_rise) | «t_flag» |
| PRE falls | on the 4th clock edge after BIAS_OK's rise (5th when it lands in the first flop's capture window): 1.5 to 2.0 us after it | «t_pre» |
| OUT within 1 mV | OUT slews at about 0.6 to 0.8 V/us and settles (row wake, at most 5 us) | «t_wake» |
| READY rises | N_RDY = 5 cycles after PRE falls; never before OUT is within 1 mV (rows ready_err, ready_margin) | «t_ready» |

Power-down: EN low clears PRE and READY at once and parks every bias and cascode gate at its off
rail; OUT goes high-impedance and the macro draws its sleep current (row supply_off, at fast, 1.32 V,
85 C, the worst).  EN low before READY (seqcases case d): READY never rises, PRE falls with EN within
a few ns, and the macro is back at its sleep current.  EN toggled low for 100 ns during the wake-up
(case c): the wake starts again and READY rises once, with OUT within 1 mV.

Bias input: with IBIAS absent BIAS_OK stays low, PRE stays high and READY never rises (seqcases case
a, flag bench: BIAS_OK below 10% of VDD for 499 us); the macro then draws «a_idd» (row
seq_absent_idd).  With IBIAS arriving late, the count starts from BIAS_OK's rise; if IBIAS is lost
while awake, BIAS_OK falls within «b_fall» (row seq_loss), READY falls with it and PRE rises again,
and the wake restarts from its count when the input returns (case b).  In the window between the
loss and READY's fall OUT can move by tens of mV (section 9).

The flag's levels on a slow ramp of IBIAS, awake: it rises at «ib_up» (row flag_trip_up: a bias
input 25% low still reads present) and falls at «ib_dn», with hysteresis (rows flag_trip_down,
flag_hyst, flag_ramp_edges, flag_start, flag_mid).

## 6. Application

**Driving the SAR array.**  Use the macro as a unity-gain buffer (OUT to INN), the signal on INP at
0.3 V common mode, the SAR ADC's 5 pF sampling array on OUT.  Sample only while READY is high.
Gain against output level is in the curves (section 10); the stretch row swing_gain gives the lowest
gain from 0.15 V to VDD - 0.15 V at slow, 1.08 V, -40 C.

**Bias input.**  IBIAS takes 1 uA sourced from VDD by a PMOS mirror output of the system's
reference; the pin sits near 0.5 V awake and is shunted to VSS asleep, so the source needs
compliance to VSS.  The 1 uA counts in the supply current.

**Duty cycling.**  Between conversions hold EN low.  Per conversion the macro is awake from EN's
rise to the end of sampling: EN to READY, at most 5 us (the sequencer's READY comes «t_ready» after
EN), plus the SAR array's sampling window, taken here as 1 us (two cycles of the 2 MHz clock): 6 us
awake per period.  At 1 kHz the average supply current, bias input included, simulated on the
Verilog-A model fitted at each corner over three periods (row model_avg, at most 0.249 uA: the
specification's 25 uA for 6 us and 100 nA for the rest of the millisecond):

«avg_table»

**Sequencer.**  kavs_seq is synthesisable SystemVerilog; flow/run.sh takes it through the kit's
stock OpenROAD flow (rows flow_route, flow_setup, flow_hold; «flow_cells» cells on a
95.04 x 98.28 um die, 2 MHz with a 5% derate at the slow and fast corners).  EN and BIAS_OK are
asynchronous to its clock and are synchronised inside.

## 7. Layout

The drawn core (kavs_bias and kavs_fc) is «core_w» x «core_h» um, drawn in Magic Tcl from the
kit's device generators (layout/kavs_core.tcl): the input pair common-centroid with dummies, the sinks
interdigitated, cascodes and loads in rows, the rppd chain with its EXTBlock fix.  Its own
configuration, signoff/kavs_core.toml, gives KLayout DRC, Magic DRC, netgen LVS and the core margin
on the extracted netlist at five corners (second table of section 4).  kavs_cs (the driver, its
load, Cc 4.5 pF cap_cmim and Rz 36 kohm rppd) and kavs_pd are delivered as schematics with their
estimated wire loads: the integrator draws them beside the core (section 9).

![The drawn core](kavs_core_layout.png)

## 8. The Verilog-A model

model/kavs_amp.va is the macro's behavioural model for OpenVAF, with the macro's pins (VDD VSS
IBIAS INP INN OUT EN PRE BIAS_OK).  It carries the DC gain, two poles and the Miller zero, slew,
output swing, input offset (parameter vos), the supply current awake and asleep, the bias input's
current, BIAS_OK, and a continuous wake-up state driven by EN and PRE; it is written with ddt and
plain state equations only.

Use: `make model` compiles it to build/model/kavs_amp.osdi; in ngspice load it with
`pre_osdi build/model/kavs_amp.osdi` in .control, include one corner's card from model/params/
(CORNER.lib, `.model kavs_amp_fit kavs_amp ...`, or the same figures in CORNER.json) and instance
it as `N1 vdd 0 ibias inp inn out en pre bias_ok kavs_amp_fit`.

Every parameter is fitted by model/fit.py from the macro's own transistor runs made in the same
sign-off run at the same corner (open-loop ac, a large step, the wake-up, the supply currents, the
swing sweep); the bench `model` then simulates the model in the same benches and compares.  Its
figures at the five corners, against the transistors with the extracted core:

«model_table»

Not modelled: noise, mismatch (vos is one fixed number), the supply rejection, the kick's and the
flag's inner timing beyond the fitted start-up, and behaviour outside 0 to VDD on the inputs.

## 9. Known limits

Every row not met, as signoff/pending lists it (the README and CI print the same list):

«pending_list»

Also, plainly:
- Only the core is drawn.  kavs_cs and kavs_pd run as schematics with estimated wire loads; their
  layout is the integrator's, and their extracted capacitance is not in any figure here.
- On a loss of the bias input while awake, READY falls «b_fall» after the loss; in that window OUT
  can move by «b_move» (seqcases case b): a conversion sampled then is not protected.
- bias_start (every bias line within 1% in 1.5 us) is met with little margin at slow, 1.08 V,
  -40 C («t_bias_ss»).
- The noise row is a stretch row and is missed (section 4).

## 10. Curves

Made by tools/plots.py (`make plots`) from the raw files of the sign-off run that section 4 names;
each plot's caption names its run.

| curve | file |
|---|---|
| open-loop gain and phase, five corners | ![](bode_open_loop.png) |
| loop gain of the 0.3 V unity-gain buffer | ![](bode_buffer.png) |
| the four wake-up cases (OUT from 0 V and VDD, EN after and before a clock edge), tt and ss -40 C | ![](wake_cases.png) |
| input offset, 50 fixed-seed mismatch samples | ![](offset_hist.png) |
| input-referred noise | ![](noise.png) |
| bias start from EN | ![](bias_start.png) |
| open-loop gain against output voltage | ![](gain_vs_vout.png) |
| the drawn core | ![](kavs_core_layout.png) |
