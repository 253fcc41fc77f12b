# Design failures

Each failure met while building the first cut, with its cause and its fix.  Figures are from
`signoff sim` runs of this session (one bench at one corner) unless a line says otherwise.

1. **Uncascoded NMOS copies read 43% high.**  The VBP copy (gate VBN, drain at VBP about 0.75 V)
   carried 1.43 uA for 1 uA in the reference, and the fold sinks 5.06 uA for 4 uA; the whole macro
   drew 28.8 uA at tt.  Cause: sg13_lv NMOS in weak inversion at L = 1 to 2 um has a large drain
   dependence (DIBL): the reference sits at VDS = V_x (0.22 V), the copies far higher.  Fix: every
   NMOS copy is cascoded on VBNC like the reference, and the NMOS unit is 2u/2u.

2. **Stage-1 gain 65.6 dB at ff, 1.32 V, 85 C.**  Cause: O1, the stage-2 driver's VGS (0.316 V),
   sat only 53 mV above the fold node, so the output-side NMOS cascode was in triode.  Fix: the
   driver runs at twice the density (W/L 1, 8 uA), which lifts O1 to 0.38 V there; gm2 falls, so
   Cc went from 5 to 4.5 pF and Rz from 25 to 30 kohm.  Gain is now at least 78.3 dB.

3. **Sleep current 160 nA at ff, 1.32 V, 85 C (limit 100 nA).**  Cause: an off sg13_lv NMOS leaks
   about 8 nA per um of width there (a PMOS about 0.1 nA/um), and several NMOS stacks had VDD on
   their drain through an on switch: the fold cascode and sink under LG (96 nA), the cascoded copy
   under VBP (25 nA), the two inverters.  Fix: LG parks at VSS and VBPC at VDD (the load's lower
   devices on behind off cascodes), VBNC at VSS; the VBP and VBPC branches run at 0.5 uA (half the
   width of their NMOS stacks); the inverter's NMOS is a stack of two long devices.  76.6 nA now,
   the worst of five sleep states (the last full run).

4. **The plan's sleep states joined VDD to VSS through the input pair** (the second review's case 1):
   with LG and VBNC at VDD and O1 at VSS, a buffer sleeping with OUT low drew 92.8 uA at ff, 85 C.
   Fix: as in 3; the supply bench now holds OUT at 0 V, 0.3 V and VDD and INP at 0.3 V and 0 V.

5. **The VBNC generator's replica saturated during the start.**  With the replica lower device at
   4/5 of its saturated current, a 20 mV undershoot of VBP pushed more current into it than it could
   carry, and VBNC shot up to 0.92 V.  Fix: the replica carries half its saturated current (8 units
   at 1 uA); the diode above it is longer (1u/6u) to keep V_x.

6. **Boosting VBNC to VDD while PRE was high made the wake slow, and a weak boost did not start.**
   VBNC, pulled down only by its long diode, took 1.5 us to come back, so OUT settled 3.5 us after
   EN; a current-limited boost left VBNC 10% high until PRE fell and the fold nodes 175 mV high at
   that moment (with N_PRE = 1); a boost weaker still did not start the bias at ss, -40 C (OUT 1.8 mV
   off when READY rose).  Cause: the boost ran for as long as PRE, not for as long as the bias was
   dead.  Fix: a self-stopping kick in kavs_pd that compares a VBP copy with a VBN copy, and no
   longer involves PRE; N_PRE = 2 so that the shortest PRE (1.5 us) ends after the bias (at most
   0.93 us).  The kick also removed the zero-current operating point that an `op` could land in.

7. **The knee of the sinks read 0.19 V at every corner.**  The first knee (2% below a line fitted
   at 0.4 to 0.6 V) is fooled by a weak-inversion sink whose saturated current keeps bending up with
   VDS.  Fix (measurement): the knee is where gds comes within 2x its value at 0.5 V (80 mV at -40 C,
   121 mV at 85 C: it scales with temperature, as a weak-inversion knee should).

8. **The load's margin above its knee was negative** (the knee by the gds rule is 260 to 276 mV for
   the PMOS load, V_x,p was 0.18 to 0.23 V).  Fix, first attempt: the VBPC diode is longer (1u/16u),
   so V_x,p is 0.33 to 0.38 V at four corners.  At ff, 1.32 V, 85 C it stays 0.295 V (margin 19 mV,
   open in signoff/pending): there the load's VSG is only 0.305 V and the reference-side cascode is
   already at the edge of triode.  Halving the load's density (18u/2u) moved its knee by 11 mV only.

9. **A slow VBPC kept the bias outside 1% for 1.50 us at ss, -40 C.**  Cause: VBPC undershoots when
   its sink starts before VBP, and its long diode recovers it slowly into 40 um2 of cascode gates.
   Fix: the load cascodes are 10u/0.5u (a quarter of the gate area); the bias settles in 0.93 us.

10. **The swing bench's operating point landed in the bias's zero-current state** (OUT 0.017 V at a
    0.15 V target, VBNC 0.10 V) before the kick of 6 existed; the kick removed that state.

11. **d_cosim counted each clock edge twice** (found by a helper on the sequencer): with an unknown
    band between the adc_bridge's thresholds, Icarus saw 0-x-1 as two rising edges and PRE fell a
    cycle early.  Fix: one threshold at mid-supply.

12. **ivlng runs one sequencer in one ngspice process** (a second d_cosim instance crashed ngspice),
    so the wake bench's four cases share one kavs_seq in two episodes of one transient.

13. **A planted fault stopped applying** (the first clean-clone run of .ci/run): a comment edit in
    kavs_bias changed the lines around the reference diode, so the fault's patch no longer matched
    and the faults check failed with an error.  Fix: the patch regenerated against the current file;
    a patch's context lines follow the block's comments, so any edit there needs the patch checked
    (`patch -p1 --dry-run`), which the faults check does in every run.
