# Design failures

Each design failure met, with its cause and its fix.  Items 1 to 13 are from the first cut; 14 on
are from closing corners and mismatch (the second issue of the plan).  Figures are from `signoff
sim` runs on the schematic (one bench at one corner) of the session that met the failure, or from
the review scripts named in the item.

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

14. **The reference cascode sat in triode, so reference and copies ran at different VDS** (design
    review FC-1).  Cause: the reference's gate was tied to its own branch top, one weak-inversion
    VGS (0.2 to 0.35 V), which leaves its cascode no room.  Fix: a source follower XMNF lifts the
    branch top one VGS above VBN.  At 4u/1u it gave only 88 mV of room at ff, 85 C (review RV-3);
    at 0.5u/8u (4 uA/sq) the reference cascode is 171 to 596 mV above its knee at the five corners.

15. **A replica at 91% of its current made VBNC settle in 2.7 us** (bias bench, ff, 1.32 V, 85 C,
    against the project's 1.5 us).  Cause: near saturation the replica's output conductance is tiny,
    so VBNC's node (about 0.12 pF) had a 6.5 Mohm source (measured by an AC current into it): a
    0.8 us time constant, and the replica amplified the slow tails of VBN and VBP.  Fix: the replica
    at 85%, then 75% (item 20), with a larger density ratio K for the step; VBNC now settles within
    1.3 us at every corner.

16. **PRE's release kicked VBPC out of its 1% band** (1.3 to 1.6% at ss, where VBPC is only 0.14 to
    0.15 V).  Cause: O1's step couples through the output-side load cascode's gate-drain capacitance
    into a high-impedance VBPC.  Fix: a 0.07 pF MOS capacitor XCPC from VBPC to VDD and load cascodes
    of half the gate area; t_bias 1.0 to 1.2 us then (schematic); 0.95 to 1.47 us on the extracted
    core in the sign-off run of f2fc49d.

17. **The new bias generator slept at 146 nA** (ff, 1.32 V, 85 C, against 100 nA).  Cause, by each
    device's current in an operating point of the sleeping macro: the follower XMNF (an NMOS with VDD
    across it, 4u/1u), gate tunnelling of the loads (PMOS, 72 um2 with 1.32 V across their oxide:
    25 nA), the ENB-driven NMOS switches' gates (about 1.3 nA each), the load cascodes' leakage and the
    cascoded copies (7.7 nA per unit).  Fix: follower 0.5u/8u, NMOS switches 0.3u/0.3u, load cascodes
    13.5u wide, loads 20 um2 (3.375u/6u), the copies' cascodes 1 um long; 65.5 nA then (schematic), 67.1 nA on the extracted core in the
    sign-off run of f2fc49d.

18. **The buffer's loop gain fell to 73.5 dB at ff and ss, 85 C** (design review FC-2; the ac bench's
    gain at OUT = 0.3 V).  Cause: the driver (2u/2u) has a poor output resistance at VDS = 0.3 V, and
    the O1 window is narrow at 1.08 V.  Fix: the driver at the same density and 8u/8u; the buffer's
    loop gain is at least 77.7 dB (schematic; 77.9 dB extracted, sign-off run of f2fc49d).  Its gate capacitance on O1 then dropped the phase margin to 54.9
    deg at ff, 85 C; Rz went from 30 to 36 kohm (at least 65.6 deg
    on the schematic, 63.7 deg extracted in the sign-off run of f2fc49d).

19. **The start kick overshot VBNC to 0.77 V at ss, -40 C** (final 0.52 V) once the follower had
    raised IBIAS to 0.83 V there: the kick, sourced from IBIAS, ran until VBP's copy outweighed VBN's
    1/16-unit copy.  A kick sourced from VBN instead never started the bias at ss, -40 C (VBN 0.4 V is
    below a PMOS threshold).  Fix: a smaller kick (0.5u/2u) and a 1/67-unit VBN copy, so that the
    kick stops as soon as VBP's copy runs; k is parked low in sleep so that it fires at EN at once.

20. **Mismatch drove the 85% replica into saturation**: in a 10-sample fixed-seed run at tt one
    sample's V_x,n was 375 mV (the others 203 to 250 mV).  Cause: a 4.7 um2 replica, whose current
    sigma of a few percent reaches the 15% left before saturation.  Fix: the replica at 75% and at
    twice the current (2.67 units, 1 uA), with the step's diode at K = 20: margin sigma 5 mV.

21. **The load's reference-side cascode XMPA is out of saturation at ff, 85 C** (review RV-6;
    -186 mV against its knee by the gds rule, and below its knee at four of the five corners).
    Cause: its VSD is the load's VSG minus V_x,p; the gds-rule knee of the strong-inversion load is
    0.36 to 0.41 V and nearly flat with density, so VSG - V_x,p is about |VT| - 0.14 V - the margin.
    Tried: loads at 8 uA/sq (room at ff, 85 C, but the NMOS cascode under LG left saturation at ss,
    85 C: -101 mV); 5 uA/sq (-75 mV at ff, 85 C); the follower lift of the n side (no room at 1.08 V).
    Open: row bias_ref_casc_p in signoff/pending, with the analysis in the design review (RV-6).
    The same cause sets the two loads' VSD 12.6 mV apart at ff, 1.32 V, 85 C (0.6 to 3.1 mV at
    the other corners): row bias_ref_match_p (review RV5-4), also pending; no new attempt.

22. **The reference lower device sits 16.7 mV from a fold node at ff, 1.32 V, 85 C** (row
    bias_ref_match, at most 10).  Cause: the two fold cascodes' drains (LG at 0.77 V, O1 at 0.39 V)
    differ by 0.38 V there, and the cascodes' output conductance (not DIBL: 1 um and 2 um long
    cascodes gave the same 16 mV) moves their sources 13 mV apart; the reference's drain (IBIAS,
    0.49 V) cannot sit near both.  Tried: follower shift (0.5u/8u), cascodes 1 um and 2 um long.
    Open in signoff/pending with its best figure.

23. **A pure weak-inversion step cannot give the p side's margin.**  The gds-rule knee of the
    strong-inversion load (0.36 to 0.41 V) does not scale with UT, and a replica below saturation
    sits 0.2 V under it; a step of two weak-inversion devices gave V_x,p 0.19 to 0.24 V (margin -110
    to -130 mV).  Fix: replica near its knee + a weak-inversion step (the part that grows with
    temperature) + an rppd drop of about 0.22 V (the part that does not).  The p-side margin's ratio
    85 C / -40 C is therefore 1.05 to 1.29, not the 1.5 of PTAT (design review FC-3 and RV-5), and
    it follows the resistor corner: 49.6 mV at ss, 1.08 V, -40 C with fast resistors (doc/crossings.md).

24. **The planted circuit slip stopped reaching any bench once the core was drawn** (the first
    clean-clone run of this issue's CI: faults check failed, startup met at every corner with the
    slip in).  Cause: the slip patched cir/kavs_bias.spice, and the models configuration simulates
    the drawn core's extracted netlist, which a schematic patch does not change.  Fix: a circuit
    slip in kavs_pd, which stays schematic (kick_stop_on_vbn, caught by startup); the old slip stays
    in as a listed miss in signoff/pending, and kavs_core.toml plants it too, where LVS catches it
    (the drawn layout no longer matches the slipped schematic).

25. **The stock flow stopped at the power grid on a small core** (flow/run.sh, first floorplans of
    kavs_seq: PDN-0185, "Insufficient width (30.72 um) to add straps on layer TopMetal1", then
    52.92 um on TopMetal2 with a 54.7 x 56.7 um core).  Cause: the platform's grid puts 2.2 um
    TopMetal1 and TopMetal2 straps 13.6 um in from the core edge on a 75.6 um pitch, which needs a
    core of about 57 um each way; 590 um2 of cells alone would fit a 30 um core.  Fix: a fixed
    60.48 x 60.48 um core (16 rows of 126 sites, about 18% full) in a 95.04 x 98.28 um die; the
    core's lower edge on the row grid (18.90 um), which the floorplan had snapped.

26. **Icarus refused the kit's cell Verilog** (the reset test on the routed netlist: 68 lines
    "sorry: ifnone with an edge-sensitive path is not supported", iverilog 13).  Cause: the kit's
    specify blocks pair each conditioned edge path with an `ifnone` one; every path delay there is
    0.0.  Fix: flow/run.sh simulates a run-time copy (build/flow/sim/) without the `ifnone` lines;
    the conditioned paths, the timing checks and their delayed signals stay.  That the zero-delay
    netlist does not race through its clock buffers is checked, not assumed: each count's PRE and
    READY edges on the routed netlist must equal the RTL's.

27. **READY came back high between clock edges after a short bias loss** (rtl/kavs_seq.sv, first
    cut of the bias_ok input; found by the routed netlist's reset bench run on a probe: BIAS_OK low
    from 6.8 to 7.4 us, READY high again at 7.4 us, between edges, until the count's clear two
    edges later).  Cause: READY was the counted flag AND the raw flag, while the count was cleared
    only through the flag's two-flop synchroniser; a loss seen by one or two edges let the old
    flag through when BIAS_OK returned.  Fix: BIAS_OK low clears the count, PRE's end and READY
    asynchronously (its release passes the synchroniser first), and READY is a flop output; the
    Icarus bench now drives losses of 0.1 to 4.1 cycles and glitches between edges, and checks
    that PRE rises and READY falls at once with each.

28. **The bias flag read "up" with no bias input** (kavs_pd, the review's plan of a full-drive NMOS
    leaker holding OKP low; build/hl runs nleak_*: OKP 0.81 V and BIAS_OK high at ff, 1.32 V, 85 C,
    0.66 V at tt).  Cause: gate tunnelling; an NMOS gate with 1.32 V across it leaks 3.8 nA/um2 at
    ff, 85 C, and a leaker of tens of nA needs about 500 um of 0.15 um gate, whose current flows into
    OKP.  Fix: a bias-free 23 nA reference from a long PMOS chain (gate current 10x lower and out of
    its channel, not into OKP), mirrored onto OKP as a fixed sink and a switched one.

29. **READY stayed high through a 1 us loss of the bias input** (kavs_pd, the ratio comparator
    alone; tt: OUT 245 mV off while READY was high).  Cause: after a loss VBP lags VBN, so the
    ratio of the PMOS unit's current to the NMOS fraction's grows (2.5 to 7.3 within 0.5 us) and a
    ratio-only flag never falls.  Fix: a level to fall at (the fixed sink, 0.07 to 0.33 uA of IBIAS
    on a slow ramp) and a loss detector: XFN's gate okz follows VBN only while the bias follower
    conducts (XFG), and a small VBP copy pulls okz up on a loss; READY falls 0.22 to 0.39 us after
    the loss.

30. **The first loss detector fell 0.87 us late at ss, -40 C, with OUT 150 mV off** (XFG's source
    at VSS).  Cause: after a loss the IBIAS node settles at 0.33 V there, where a long NMOS from
    VSS still carries 105 nA.  Fix: XFG's source on VBN, so it reads the follower's VGS (0.31 V or
    more with the input flowing, under 0.1 V after a loss).

31. **The flag never rose at ff, 1.32 V, 85 C** (a separate okz-gated pull-down on OKP).  Cause:
    okz rests at VBN, so the extra device held OKP at 0.13 V.  Fix: XFN itself is the okz-gated
    device; no second pull-down.

32. **The flag's first inverter leaked 4.2 nA asleep at ff, 1.32 V, 85 C.**  Fix: its NMOS as a
    stack of two long devices (2.0 nA).

33. **The model held ngspice to 0.1 ns steps** (model/kavs_amp.va, first cut: 132k points and
    5 minutes for a 15 us wake).  Cause: `t*ddt(x)` with a time constant t that moves with the bias
    state.  Fix: the state equation written as `tsc*((x - target)/t + ddt(x))`: 1.8k points.

34. **The ac fit traded the driver's gm against the output capacitance** (model/fit.py, fitted
    2 pF of its own at OUT with the 5 pF load on).  Fix: the unloaded output impedance added to the
    fit's inputs.

35. **The model's O1 fell 0.13 V below the transistors' during slew** (an exponential driver; slew
    error 5.5%).  Fix: a driver from weak to strong inversion, its slope fitted from a swept O1
    (slew error 1.9%).

36. **The model woke 14% early** (its bias state fitted to the supply current).  Cause: the kick
    and the flag draw current before the second stage's load is up.  Fix: the bias state fitted to
    the second stage's load current, and the precharge value follows the bias.

37. **The swing fit counted the first stage twice** (7.2 dB at ss, 1.08 V, 85 C).  Fix: the swing
    fit includes the first stage at each level's O1, with gm1 and g1 corrected at the quiescent O1.

38. **The fit crashed under the planted sleep slip** (awake minus sleep current negative).  Fix:
    the model draws its sleep current only while asleep.

39. **The model bench's co-simulation dropped READY's fall** (tb/seq_model.spice, a scratch RTL
    with N_RDY = 1, ff, 1.32 V, -40 C, case 11: READY stayed high 24 us after EN fell).  Cause:
    ngspice 45's d_cosim drops or delays an output change that is still pending (within its
    `delay`) when another input that changes an output reaches it first.  The model drops BIAS_OK
    with EN, within picoseconds; BIAS_OK's event came 44 ps before EN's, so READY's fall (from
    BIAS_OK) was lost when EN's (which moves PRE) followed.  Reproduced alone with kavs_seq.vvp:
    EN 0.1 to 0.34 ns after BIAS_OK loses READY's fall, 0.3 to 0.6 ns delays it, 0.7 ns or EN first
    is right; the window scales with `delay`, but a delay under 0.3 ns brings "time reversal"
    errors from the Icarus shim.  Fix: d_cosim keeps 1 ns; BIAS_OK's adc_bridge takes 3 ns, the
    others 1 ns, so EN's fall comes 2 ns first and BIAS_OK's fall then changes nothing; the bench
    reads every d_cosim input event (eprint) and counts a failure for two output-changing inputs
    (a clock rise, an EN edge, a BIAS_OK fall) within 1.5 ns that are not at one time.

40. **The Icarus shim reported a time reversal in the model bench** (ss, 1.08 V, 85 C, case 8's
    BIAS_OK fall at 16.55 us: "XSPICE time is behind vtime").  Cause: with the default
    trapezoidal steps ngspice backed a step up behind a d_cosim input that Icarus had already
    run; the co-simulation cannot go back.  Fix: gear and reltol 1e-4, as the model bench's
    decks; the bench counts any such message of d_cosim or the shim in ngspice's log as a
    failure.

41. **READY came 5.01 to 5.51 us after EN, past the specification's 5 us** (design review RV5-3).
    Cause: N_RDY = 5 waited 2.5 us after PRE's fall although OUT is within 1 mV 0.5 to 1.0 us
    after it.  Fix: N_RDY = 3, from the wake bench's settling (the count's comment in
    rtl/kavs_seq.sv gives the figures and the margin); project row t_ready (wake.t_ready_us at
    most 5 us) beside ready_margin; the model's duty cycle takes EN to READY at its new latest.

42. **The flag's awake current was read on copied replicas** (design review RV5-5: tb/flag.spice
    held copies of XFU, XFZU and XFR1..4 at the macro's node voltages, so a resize in kavs_pd
    reached no figure).  Fix: the flag bench builds macro B at deck level with kavs_pd on a
    supply of its own; row flag_idd reads everything kavs_pd draws from VDD awake (the flag with
    the kick's pull-up and the parking leakage: 181.1 nA at tt against the replicas' 156.2 nA).

43. **The wake and sequencer cases benches did not check d_cosim's input timing** (item 39: a
    change pending within d_cosim's 1 ns delay can be lost, and leaves no message).  Fix: both
    decks write every d_cosim input event (eprint); their post scripts fail the bench on two
    output-changing inputs within 1.5 ns, on a d_cosim or shim timing message in ngspice's log,
    or on a log or table they cannot read (kavs.post dcosim_scan, which tb/seq_model.py now
    uses too).  A BIAS_OK fall counts only while its case's EN and reset are high: after EN's
    fall it changes no output.  First run: eprint's table ends in a Messages and a Statistics
    section, which the first reader took for rows; it now reads them as sections, and any
    message fails the bench.

44. **fa, fb and tail had never been seen asleep** (design review RV5-6: no parking device).
    Measured (supply and wake benches, five corners): after a long sleep fa and fb sit within a
    few mV of VSS and tail at 5 to 56 mV (OUT low) or 0.21 to 0.36 V (OUT high, INN with it);
    1 us after awake work fa keeps up to 0.35 V and fb and tail up to 0.65 V (less at fast,
    85 C, where leakage pulls them down within the microsecond).  The wake bench now wakes from
    each of these and from all three at either rail; the wake time moves by at most 23 ns
    between them, as PRE holds O1 until they have settled.  No parking device added.

45. **The model's bias state, fitted to the class-AB stage's load current, came up 0.6 us late**
    (issue 11, tt, 1.2 V, 27 C: td 0.85 us, BIAS_OK's trip clipped at b = 0.05, the model's wake
    25.6% slower than the transistors', 2.65 against 2.11 us).  Cause: the load no longer copies
    the tail on VBP; it follows the replica's gate pd, which with PG tied to it (AB low) is about
    1 pF, CAB included, pulled down from VDD by the replica's 1 uA sink while O1's precharge
    couples it back up through CAB: the load turns on 0.6 us after the bias lines.  A first fit
    of that delay as a plain slew of PG (no replica current, no O1) left rms 0.078 and drove the
    bias state's lag to zero.  Fix: the model's gate state x follows dx/dt = kab dv1/dt -
    b irep (1 - F(x)) / cpg while AB is low (sink against replica, O1's coupling in); td is read
    where the core's current stays above half its final value, and tw, tb and cpg are fitted to
    the load's current with the transistors' own O1 driving the gate equation (rms 0.004 to
    0.011 at four corners, 0.086 at ss, -40 C; cpg 0.96 to 1.15 pF; tw and tb at the fit's
    5 ns floor: the bias state is a step at td); BIAS_OK also waits for the start-up clock
    past cok, read at the transistors' flag rise (model within 0.02 us of the transistors').
    Wake error 0.16% to 13.8% over the five corners (the remaining miss: item 48).

46. **The model's step deck found an operating point with OUT at 9.26 V** (ff, 1.32 V, -40 C,
    ngspice "timestep too small" at the first edge).  Cause: the Early factors 1 -+ lam (vo -
    VDD/2) of load and driver cross zero 1/lam (8.6 V) above mid-supply, where both currents
    vanish: a second solution of the model's equations, which the new x node's start let the
    operating point find.  Fix: Early factors e^(-+lam (vo - VDD/2)), the same slope at
    mid-supply and never zero; the swing fit's gain and i2q's read at 0.3 V follow them.

47. **The fit of PG's coupling failed its bound at ff, 1.32 V, 85 C** (rms 0.066, bound 0.05).
    Cause: at 85 C PG keeps 0.18% of O1's swing at DC, in antiphase (leakage against the 2 Mohm
    hold); fitted from 1% of the plateau up, that term bent the band's lower end.  Fix: the fit
    starts at 10% of the plateau (rms 0.0006 to 0.034 over the five corners).

48. **The model's wake still misses the transistors' by 12 to 14% at tt and at ss, -40 C**
    (open).  At tt the transistors overshoot to 0.398 V and ring 1.07 mV below the settled
    value as PRE falls, just out of the 1 mV band (wake-up 2.11 us); the model overshoots to
    0.362 V and rings 0.36 mV below (1.82 us).  At ss, -40 C the transistors' load current
    creeps from 45% to 97% of its final value over 1.4 us after it turns on, which neither the
    bias state's single lag nor O1's coupling follows (fit rms 0.086 against 0.15).  Not fixed.  In the
    sign-off run of 28c6593, on the stage as built (the tie also while PRE, the EN switch in the
    replica's stack), the miss is 5.7 to 20.1% over the five corners, the model early.

49. **The model's sequencer bench failed case 11 at four of five fitted sets** (make logic on the
    class-AB sets: READY rose at 4.0 us, before case 11's EN fall at 4.01 us; case 10's EN fell
    6 ns after PRE, not with PRE high).  Cause: with the load off VBP, the bias lines start
    faster and BIAS_OK rises 0.38 to 0.69 us after EN (was 0.57 to 1.1 us), so PRE falls and
    READY comes a clock earlier than tb/seq_model.spice's case times assumed.  Fix: case 10's EN
    falls 1.75 us after its rise, case 11's 3.0 us after (PRE falls at 2.5 or 3.0 us, READY
    at 4.0 or 4.5 us over the sets); make logic then reads failures = 0.

50. **The class-AB stage as first planned failed its review** (design review RVAB-1 to RVAB-3:
    the load's gate PG tied to VBP while PRE, held at VBP by 1 Mohm, Rz kept at 36 kohm).  With
    the coupled load stage 2's gm at high frequency is 2.4 times the driver's, so Rz = 36 kohm
    left 32.5 deg at ss, 1.08 V, -40 C with 5 pF and 12 deg with 1 pF; PG, parked at VDD, was
    discharged into VBP, whose only pull-down is 0.5 uA, so the bias start took 5.6 to 7 us and
    the wake 4.6 to 6.8 us; and PG, released at PRE's fall while OUT still slewed, left OUT
    0.87 mV off at READY.  Fix: Rz 14 kohm; PG's DC from its own replica (two load fingers at
    1 uA, cascoded sink), not from VBP; PG tied to it until READY through the new pin AB, and
    during PRE whatever AB does (a second review, RVAB2, then worked this).

51. **The kick rows are not met: the kick's time against its overshoot** (project rows
    kick_settle, at most 0.5 us, and kick_overshoot, at most 10%).  Cause: an integrating loop
    answers a charge step at OUT with a lobe of the opposite sign whose area balances what the
    first stage, slewing, put on Cc during the dip; the lobe is about SR x t_dip / e, and it
    decays at the loop's crossover.  A smaller Cc shortens the tail and grows the lobe.  Three
    attempts, each on the five corners (kick bench):
    1. The planned stage (32u/2u load, CAB 0.9 pF, RB 1 Mohm to VBP), Rz 10 to 26 kohm, CAB 0.6
       to 3 pF, Cc 3.5 to 4.5 pF: at best 0.49 to 0.54 us with 10.5 to 11.6% at ff, 85 C; a
       bypass capacitor across Rz and a 10 uA stage 2 gave nothing; a shorter driver is ruled
       out by the buffer gain at ff, 85 C.
    2. A load of 16 fingers 1u/1u (gate area a quarter: PG follows O1 by 0.84 to 0.87, the
       model's fit on the stage as built, against 0.64 measured on 32u/2u): overshoot 8.6% at ff, 85 C, time 0.54 us at ss, 1.08 V, 85 C (the array at
       VDD, pulled down by the driver, which class AB does not help).  8u/0.5u moved the
       quiescent point and gave 0.87 us.
    3. With the replica and the honest 25 us settling window (item 52), RB 1, 2, 4 and
       10 Mohm against Cc 3.5, 4.0 and 4.5 pF: the charge RB carries during the kick damps the
       overshoot, so a larger RB shortens the tail and grows the overshoot (10 Mohm: 12.8 to
       14.3%).  Kept RB 2 Mohm, Cc 4.0 pF: 0.62 us at ss, 1.08 V, 85 C and 10.4% at ff, 1.32 V,
       85 C (Cc 3.5 pF: 0.53 us and 11.7%; 4.5 pF: 0.70 us and 9.3%), all with the bench's first,
       504 ohm switch (item 55); with the 300 ohm switch, the sign-off run of 28c6593: 0.60 us and
       10.3%.
    Both rows stay in the open list with their best figures.  Class A gave 0.83 to 1.11 us and
    24 to 34%.

52. **The kick bench's settled value hid a 1.2 mV tail** (design review RVAB2-1: its last 1 us
    was 3 to 4 us, and the charge a kick drives through RB returns over RB times the loop's
    Miller-multiplied CAB: 1.9 us at ff, 85 C in the review's probe with 1 Mohm; the model's fit
    gives 1.2 to 2.7 us for the 2 Mohm built).  At ff, 1.32 V, 85 C the time read 0.42 us against 1.38 us
    to the true final value.  Fix: the run lasts 25 us and the settled value is its last 1 us;
    RB 2 Mohm (1 Mohm gave that tail).

53. **The bias start misses its 1.5 us at the slow corners** (project row bias_start, DR-11;
    class A met it with 1.47 us at ss, 1.08 V, -40 C).  Cause: the wake now settles in class A
    with the load's gate pulled down from VDD by the replica's 1 uA, so at ss the load is slow
    to come on, OUT is still 0.1 V off when PRE falls, and the first stage's slew moves VBPC
    (0.13 V, its 1% band 1.3 mV) by 4% through the cascodes' gates.  Three attempts at
    ss, 1.08 V, -40 C and 85 C (bias bench, AB at READY's time): (1) the old load's gate area
    back on VBP as a MOS capacitor: 2.24 and 1.77 us; (2) a PRE-time boost of the replica
    (four more fingers and a cascoded 2 uA sink, so its level holds): 1.70 and 1.95 us, its
    switch-off at PRE's fall moving VBN, VBNC and VBPC by 0.5 to 4%, and the wake 0.3 us slower
    (OUT from VDD is pulled down by the driver against the load, which the boost brought on
    sooner); (3) a boost by a long PRE-gated NMOS, no bias-line gates: 1.71 and 1.81 us, BIAS_OK a
    clock later and the wake 4.59 us at ss, -40 C.  None kept; the row stays open with its
    figure.

54. **The sleep current rose to 91 nA at ff, 1.32 V, 85 C** (against 71.5 nA, the project's
    budget 85 nA, the specification's 100 nA; design review RVAB2-7).  Cause: asleep the tie holds
    the replica's gate pd at VDD, across its off sink stack (10 nA), and the tie's logic adds
    three gates.  Fix: an EN-gated long switch in the sink stack (0.5u/2u) and 2 um lengths in
    the logic's devices that sit with VDD across them: 88.4 nA.  Still above the budget; the
    specification's row is met.

55. **The kick bench's sampling switch was 504 ohm, not the 300 ohm it claimed** (found reading the
    change before it landed: its comment gave 300 ohm at VGS 0.9 V, never simulated).  A dc sweep
    of the transmission gate alone at 0.3 V: 504 ohm at tt, 1.2 V, 27 C with 2.5u/5u.  Fix:
    4u/8u, 297 ohm at tt (190 to 580 ohm over the five corners, up to 18 kohm near mid-supply at
    ss, 1.08 V, -40 C); the kick figures moved by at most 0.02 us and 0.1%.

56. **One wake run stopped on "timestep too small"** (ff, 1.32 V, 85 C, at the EN edge of cases 5
    to 8, on a variant with Cc 4.0 pF, RB 2 Mohm and the tie released by AB alone, before the
    PRE term and the EN switch were added).  Not understood; the same deck with Cc 3.5 pF ran,
    and every wake run of the stage as built (the sign-off runs of 260d827 and 28c6593 at five corners and
    bench runs at three) finished.  Recorded as a risk to watch, not fixed.

57. **The committed model cards missed the transistors' unity-gain bandwidth by up to 11.3%**
    (the specification's 10% at each corner).  Cause: model/params was last made (`make
    model-params`) from a run at 3a38987, the class-AB prototype; stage 2 changed after it (Cc
    from 3.5 to 4.0 pF, the replica's EN switch, the PRE tie) and the cards were not made again.
    Each sign-off run refits the model and judged only that fit (row model_ugb), so nothing held
    the cards that users and the sequencer's d_cosim cases load against the transistors.  Fix:
    the model bench also runs the committed card of its corner in the open-loop deck, beside the
    transistors of the same run (project row model_card_ugb, at most 10%).  On the old cards the
    sign-off run of d37aa7b gave 10.41% at tt, 8.96% at ss, -40 C, 11.28% at ss, 85 C, 10.85% at
    ff, 85 C and 9.21% at ff, -40 C, the model optimistic; single-corner runs of the model bench
    (`signoff sim`) on the same tree gave the same figures and the card's phase margin 3.8 to 5.0
    deg low.
    The cards were made again from that run; with them the sign-off run of b8c2437 gave 0.48 to
    1.38% (each corner equal to the fit's own model_ugb, the fit equal to the cards parameter for
    parameter), and the logic bench's d_cosim cases passed on them.
