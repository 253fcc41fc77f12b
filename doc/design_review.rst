Design review table of kavsleepamp
==================================

Every finding of the project's design reviews, each with its severity, what was built or why nothing
was, the test or run that covers it, and its status now.  The reviews: the review of the plan
(DR-1 to DR-11, "kavsleepamp: design review of the plan"), the second review of the plan (case 1
below), the review of the first cut (FC-1 to FC-9, "Review of the first cut"), the review of the
planned bias-generator change (RV-1 to RV-10, section 4), and the two reviews of the bias-present
flag, of its plan (RV3-1 to RV3-6) and of the flag as built (RV4, section 5), the review of the
landed macro (RV5, section 6), the review of the plan for steps 4 to 6 (AR, section 7) and the two
reviews of the class-AB stage (RVAB and RVAB2, section 8), and findings read against the landed
macro (LF, section 9).  Severity: S serious,
M minor, L low; the plan's reviews used O (ordinary operation), L (limits and mode changes) and B
(budgets).

Figures named "extracted" come from the sign-off run of commit b04ff46 (sections 1 to 4 were first
written from the run of f2fc49d and brought up to date from this one), on
the macro with the drawn core's extracted netlist (the other blocks schematic, with
estimated wire loads); "schematic" from ``signoff sim`` runs of 2026-12-25 with ``--schematic`` or
before the core was drawn; "review" from the reviewer's scripts (section 4).

1. Review of the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status now
   * - DR-1 margin = VDsat + UT ln K
     - O, B
     - VBNC and VBPC from a replica lower device near its knee under a weak-inversion step (FC-3)
     - bias bench, rows bias_margin_n, bias_margin_p (five corners), bias_margin_n_mc,
       bias_margin_p_mc (10 fixed-seed samples); core bench, locked row core_margin
     - met: n 65 to 111 mV, p 67 to 98 mV (extracted); core_margin 65 to 89 mV (extracted)
   * - DR-2 the extracted core never simulated
     - O
     - kavs_core is the listed cell with its layout key in the models configuration; decks
       include kavs_amp only
     - every row of kavsleepamp.toml; report's kavs_core wiring figure
     - done: every row runs on the extracted core
   * - DR-3 the core's row on an extracted netlist
     - O
     - benches read node voltages only; the probed inner nets are labelled in the layout; the
       benches build the macro at deck level where they probe the core (signoff renames a
       probe only under a deck-level instance of the drawn cell)
     - kavs_core.toml, bench core, row core_margin
     - met at five corners
   * - DR-4 signed offset
     - O, L
     - tb/offset.spice prints vos_mv signed, as_printed in the configuration
     - row offset (sigma of 50 samples); pytest test_offset_signed_sigma
     - met: 1.44 mV (extracted core, 50 samples)
   * - DR-5 sinks >= tail
     - O
     - 4 uA sinks against a 3.5 uA tail
     - row fold_peak (wake bench)
     - met: 1.0 to 28.8 mV (extracted)
   * - DR-6 the slow-hot corner
     - L
     - five locked corners
     - ugb and wake at ss_1p08V_85C
     - met
   * - DR-7 four wake cases
     - L
     - tb/wake.spice: OUT from 0 V and VDD, EN 10 ns after and before a CLK edge, each case its
       own sequencer (FC-6)
     - row wake at five corners
     - met: at most 3.52 us (extracted, ss, -40 C)
   * - DR-8 READY before OUT settles
     - L
     - N_RDY = 5 from the worst case
     - rows ready_err, ready_margin; planted sequencer slip ready_one_early
     - met: READY at least 1.84 us after OUT is within 1 mV (extracted, ss, 85 C)
   * - DR-9 bias start with parked gates
     - L
     - a self-stopping kick (kavs_pd) fires at EN; a MOS capacitor on IBIAS
     - rows bias_ibias, bias_start, startup; supply_off
     - met: IBIAS at most 0.92 V
   * - DR-10 phase margin with the gm2 that O1 allows
     - B
     - Rz 36 kohm (rppd), Cc 4.5 pF (cap_cmim)
     - ac bench, row phase_margin; ``make rz-sweep`` ("Rz sweep (design review DR-10)")
     - met: at least 63.7 deg (extracted, ff, 85 C)
   * - DR-11 bias start within 1.5 us
     - B
     - the kick; N_PRE = 2; XCPC on VBPC ("Design failures", 15, 16, 19)
     - row bias_start
     - met: at most 1.47 us (extracted, ss, -40 C), little margin

2. Second review of the plan
----------------------------

Case 1: a sleeping buffer with OUT low joins VDD to VSS through the input pair (S).  The plan parked
LG and VBNC at VDD and O1 at VSS; a buffer sleeping with OUT low drew 92.8 uA at ff, 1.32 V, 85 C on a
copy with the plan's states.  Fix: VBNC and LG park at VSS, VBPC at VDD ("Design failures", 3 and
4).  Test: the supply bench holds OUT at 0 V, 0.3 V and VDD with INP at 0.3 V and 0 V; the locked
row supply_off judges the worst.  Status: met, 71.5 nA at ff, 1.32 V, 85 C (extracted, with the bias flag).

3. Review of the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status now
   * - FC-1 reference cascodes in triode
     - S
     - a source follower lifts the reference's top one VGS above VBN (0.5u/8u at 4 uA/sq);
       cascodes 1 um long; the p side's loads in strong inversion
     - rows bias_ref_match (at most 10 mV), bias_ref_casc_n, bias_ref_casc_p (each at least
       0 mV above its knee)
     - n side met: the reference cascode 162 mV or more above its knee (extracted).  bias_ref_match 3.2 to
       9.6 mV, but 17.1 mV at ff, 1.32 V, 85 C; bias_ref_casc_p below its knee at four corners;
       both open in signoff/pending ("Design failures", 21 and 22; RV-6)
   * - FC-2 the O1 window at 85 C
     - S
     - V_x,p near the load's knee; the driver 8u/8u at 8 uA/sq (long for its output resistance)
     - ac bench: row gain_buf (at least 75 dB), casc_n_mv and casc_p_mv printed
     - met: gain_buf 77.9 dB or more (extracted); casc_p_mv below its knee at ss (gain holds)
   * - FC-3 the margin from two weak-inversion devices
     - S
     - n side: diode at K = 20 on a replica sink at 75%; p side: a weak-inversion step (K = 16)
       plus an rppd drop on a replica load at 80% (a pure step cannot reach the strong-inversion
       load's knee, "Design failures", 23)
     - bias bench: margins at five corners, margin_ratio_n and margin_ratio_p (85 C over -40 C)
     - n ratio 1.29 at ss, 1.38 at ff, p ratio 1.06 and 1.26 (extracted; PTAT reads 1.54): the n side grows
       with temperature, the p side mostly does not (its rppd part is flat)
   * - FC-4 noise 112 nV/rtHz
     - M
     - sinks and loads as sized for offset and headroom; stretch row
     - noise bench; each device's share in noise_devices.txt
     - 109 nV/rtHz (stretch, missed): pair 49.5%, sinks 39.8%, loads 10.5% (schematic)
   * - FC-5 estimated wire loads
     - S
     - a capacitor on every net of kavs_cs and kavs_pd and on kavs_amp's nets between blocks
       (kavs_wires), each marked with its assumed length; the core's from extraction
     - every row
     - done
   * - FC-6 ideal sources and gating
     - S
     - tb/drive.inc: EN and PRE through kit-device inverters, INP through 10 kohm; the wake bench
       holds four sequencers in one Icarus wrapper (tb/kavs_seq4.sv) behind one input and one
       output vector
     - wake, supply, bias benches at every corner
     - done
   * - FC-7 the main function unguarded
     - S
     - wake prints out_err_mv
     - locked rows buffer_tt, buffer; startup on bias.t_bias_us
     - met: 0.37 mV at tt, at most 1.02 mV (extracted)
   * - FC-8 a missing bias input, READY rises
     - M
     - the bias-present flag BIAS_OK in kavs_pd, reviewed before it was built (section 5), and
       the sequencer's READY held by it
     - benches flag and seqcases (rows flag_*, seq_*), the logic bench
     - met: see section 5
   * - FC-9 comments that contradict the design
     - M
     - comments corrected; house banners on every source file; one documents folder, doc/
     - read at this review
     - done

4. Review of the planned bias-generator change
----------------------------------------------

One reviewer, given only the specification and the planned change (the netlists as they stood
before sizing), worked worst corners in simulation with its own scripts (17 corners: the five and
twelve crossings).  Its findings, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status now
   * - RV-1 sleep current 160 nA
     - S
     - follower 0.5u/8u, NMOS switches 0.3u/0.3u, load cascodes narrower, loads 20 um2, copies'
       cascodes 1 um long ("Design failures", 17)
     - row supply_off
     - met: 71.5 nA (extracted, ff, 1.32 V, 85 C, with the bias flag)
   * - RV-2 O1 leaves its window at ss, 85 C (73.8 dB)
     - M
     - the long driver (FC-2)
     - row gain_buf
     - met
   * - RV-3 reference cascode in triode at ff, 85 C
     - M
     - the follower at 4 uA/sq (its reviewer's own what-if)
     - row bias_ref_casc_n
     - met: 162 mV or more above its knee (extracted)
   * - RV-4 the VBPC copy's cascode in triode at 1.08 V
     - M
     - none: removing it made VBPC follow VDD (p margin 40 mV at ss, -40 C, 100 mV at 1.32 V);
       in triode at 1.08 V the cascode only stops cascoding, and the margin it sets is measured
     - rows bias_margin_p, bias_margin_p_mc
     - accepted; margins met
   * - RV-5 p margin below 50 mV with fast resistors at cold
     - M
     - none beyond the step's K = 16: the rppd drop follows the resistor corner
     - ``make crossings`` (doc/crossings.md)
     - open: 49.6 mV at ss, 1.08 V, -40 C with fast resistors (schematic); signoff/pending
   * - RV-6 load-side reference cascode in triode at ff, 85 C
     - M
     - analysis ("Design failures", 21): VSG(load) - V_x,p is about ``|VT|`` - 0.14 V - the margin,
       and the gds-rule knee hardly moves with density, so no density closes both ss, 85 C (the
       NMOS cascode under LG) and ff, 85 C; a follower lift has no room at 1.08 V
     - row bias_ref_casc_p
     - open: signoff/pending, best figure
   * - RV-7 reference match 12.4 mV at tt
     - L
     - cascodes 1 um long; the remaining mismatch at ff, 85 C is the cascodes' output
       conductance, not DIBL ("Design failures", 22)
     - row bias_ref_match
     - met at tt (5.1 mV); open at ff, 85 C (17.1 mV)
   * - RV-8 the kick does not fire when the bias arrives late at ff, 85 C
     - L
     - k parked low in sleep, the VBN copy that holds it low 1/67 of a unit
     - review scripts rerun on the final netlists: bias 9 us after EN, five corners
     - held: each corner reaches its operating point, the kick ends at 0 nA
   * - RV-9 the bias fixture cannot follow a supply ramp
     - L
     - tb/ibias.inc's diode supply copies VDD
     - review scripts, VDD ramp 0 to 1.08 V over 100 us, five corners
     - held: each corner reaches its 1.08 V operating point
   * - RV-10 VBL and VPRE not parked in sleep
     - L
     - none: each is a diode node inside the generator, held within a threshold of its rail by
       its own diode, and gates only generator devices whose branches are off
     - supply bench (sleep current), review scripts (no second state)
     - accepted

Also rerun on the final netlists with the reviewer's scripts (schematic, five corners): start from
EN, EN glitched low for 40 ns, 13 forced starting states as transients and as ``.nodeset``
solutions: every case reaches the one operating point of its corner (same VBNC, OUT and supply
current), and the kick's current ends at 0 nA.

5. Review of the planned bias-present flag (FC-8)
-------------------------------------------------

One fresh reviewer, given the specification and the planned change (a unit NMOS sink on VBN against
an always-on weak PMOS pull-up, an inverter to BIAS_OK; the sequencer's READY gated by the
synchronised flag), applied it to scratch copies of the schematic and worked the five corners and one
crossing (fs, 1.32 V, -40 C) in simulation, with the sequencer in d_cosim.  It did not run the
project's own benches, the extracted core or more than 10 mismatch draws.  Its findings, and what was
built instead:

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status
   * - RV3-1 the flag says "up" with the generator dead: VBN follows IBIAS whatever the loop does
       (kick slip: READY at 5.0 us with OUT 0.3 V off at ss, -40 C)
     - S
     - the flag compares currents, not a level: one PMOS unit on VBP (carries current only when VBN
       and VBNC both work) against a fraction of an NMOS unit on VBN
     - rows flag_rise and startup; kick_stop_on_vbn planted on a copy
     - met: with the kick slip at ss, 1.08 V, -40 C, BIAS_OK and READY never rose in the flag and seqcases benches (``signoff sim`` on a copy); the fault entry is caught by startup (sign-off run of b04ff46)
   * - RV3-2 the always-on pull-up costs 151 to 577 nA awake and trips at 240 to 767 nA of IBIAS
       (a bias input 25% low read "absent" at ff, -40 C)
     - S
     - no always-on pull-up: the ratio decides, and a weak leaker holds the node only while the
       flag is low
     - rows flag_trip_up, flag_idd
     - met: trips up at 0.14 to 0.48 uA, 156 nA awake at tt (run of b04ff46); a low input reads present (RV4-1)
   * - RV3-3 no hysteresis: a mid-level flag drawing up to 8.7 uA, and the flag toggling in every
       start at ff, -40 C and ss, -40 C (VBN undershoots 8 to 12%)
     - S
     - the leaker is switched off by the flag itself (rise and fall thresholds apart); a ratio is
       not moved by an undershoot common to both lines
     - rows flag_hyst, flag_ramp_edges, flag_start, flag_mid
     - met: hysteresis ratio 1.30 to 2.01, one edge in every start, mid-level at most 168 ns (run of b04ff46)
   * - RV3-4 READY gated by the flag alone rises before OUT is within 1 mV when the bias arrives late
       (32.5 mV at tt) and stays high 0.96 us after the bias is lost
     - S
     - the sequencer holds its count, PRE and READY clear while the synchronised flag is low, so
       the wake restarts when the bias returns; READY = counted flag AND the flag itself, so it falls
       at once
     - the logic bench (bias absent, late, lost at every count and with READY high, glitches,
       random); bench seqcases: rows seq_late, seq_loss, seq_err, seq_toggle, seq_abort
     - met: READY falls 0.22 to 0.39 us after a loss, every READY rise within 0.0001 mV (run of b04ff46); the window before the fall is RV4-3
   * - RV3-5 18.9 nA more sleep current at ff, 1.32 V, 85 C (a sink's drain at VDD)
     - M
     - asleep, the flag's node is parked at VSS and both its legs are off
     - row supply_off
     - met: 71.5 nA at ff, 1.32 V, 85 C with the flag (run of b04ff46; 67.1 nA before it, run of f2fc49d)
   * - RV3-6 the logic benches break on the new port
     - M
     - the Icarus bench drives BIAS_OK as the macro gives it; the wake bench's wrapper takes one
       BIAS_OK per sequencer
     - rows logic_bench, logic_reset, wake
     - done: logic_bench 0 failures, wake met at the five corners (run of b04ff46)

Found on the way, in the circuit as it was: awake with IBIAS absent the macro drew 435 nA at ff,
1.32 V, 85 C and its nodes drifted on leakage (OUT between 0 and 0.29 V); the kick disarmed itself
after 0.1 to 1 ms with no bias, and a bias arriving 150 us to 1.2 ms late still started within 1.7 us.

The flag as built differs from the plan above in three places, each forced by simulation ("Design
failures", 28 to 31): the leaker is a bias-free 23 nA reference from a long PMOS chain mirrored onto
OKP (a full-drive NMOS leaker's gate current held the flag high with no bias); a fixed sink gives the
flag a level to fall at, since a ratio alone never falls on a loss (VBP lags VBN); and a loss
detector (okz, a copy of VBN that holds only while the bias follower conducts) pulls the NMOS
fraction's gate up on a loss.  So a second fresh reviewer, given the specification and the flag as
built, worked it (RV4).  It ran the project's benches through ``signoff sim`` on the extracted core
at the five corners and seven crossings, 30 mismatch draws of the flag bench, and its own decks on the
schematic: forced starting states, supply ramps with EN high, a scaled bias input, a slow EN edge and
abrupt losses.  It did not run its hand decks on the extracted core, supply ramps at ff, 85 C, or
leakage under mismatch.  It found no second operating point (five forced states at four corners
each settled to the right one) and every flag row met.  Its findings:

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status
   * - RV4-1 a bias input 60 to 70% low reads "present" (the flag trips up at 0.136 to 0.482 uA,
       0.129 to 0.584 uA under mismatch), and at 0.3 to 0.4 uA READY rose with OUT 3.9 to 119 mV
       off
     - M
     - none in the circuit: the specification fixes the bias input at 1 uA, and the flag's job
       (FC-8) is a missing or collapsed bias; an absolute trip at 0.5 uA would need an absolute
       reference that the macro does not have.  The datasheet asks for 0.75 to 1.5 uA, says that
       READY's 1 mV holds at a 1 uA bias input (at 0.75 uA READY was seen to rise before OUT was
       within 1 mV: slow, 1.08 V, -40 C, OUT left at VDD) and that no other row was run away from
       1 uA
     - row flag_trip_up (a bias input 25% low reads present); reviewer's wake_ib runs
     - accepted, stated in the datasheet's known limits
   * - RV4-2 a supply ramp with EN already high: READY rose at VDD 0.59 to 0.95 V (OUT up to
       287 mV off at ss, 85 C, 100 us ramp)
     - M
     - none in the circuit: the specification's supply is 1.08 to 1.32 V, and no row runs below
       it; the datasheet states that EN rises only once VDD is within its range (the system's
       power-on reset)
     - reviewer's seqx cases 1 and 2
     - accepted, stated in the datasheet
   * - RV4-3 after an abrupt loss of the bias input READY stays high 0.25 to 0.3 us with OUT 55 to
       66 mV off
     - L
     - none beyond the loss detector: READY falls within the row's half clock period; the window is
       stated in the datasheet
     - row seq_loss; seqcases prints b_stale_mv
     - accepted, stated in the datasheet
   * - RV4-4 (measured, no fault) XFZU's 20 to 29 nA into VBN lowers ref_casc_n by 6 to 9 mV and
       raises ref_match by 0.15 to 0.38 mV (9.59 mV at ff, -40 C against 10)
     - L
     - none: every bias row keeps its status
     - rows bias_ref_casc_n, bias_ref_match
     - see section 4 (RV-7) and the results tables

6. Review of the landed macro (RV5)
-----------------------------------

One reader measured the landed macro (main aa288ae) as a designer would: the sampling switch and
array on OUT, light loads, input range, rppd corners, with CI from a clean clone and a reading of
the benches and the datasheet ("Review of the landed macro").  Figures marked "run" come from
the sign-off run of commit 28c6593 (the run of b8c2437, which README's results tables name, gave
the same figures); "bench" from ``signoff sim``
runs of the bench named, five corners, during the work.

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status now
   * - RV5-1 the sampling array's kick overshoots 24 to 34% and takes 0.75 to 1.11 us
     - S
     - stage 2 class AB (section 8): the load's gate follows O1 through XCAB; Rz 14 kohm, Cc
       4.0 pF
     - new bench kick (array reset to 0 V and to VDD behind a kit CMOS switch, 0.5 pF wiring,
       25 us), project rows kick_settle (at most 0.5 us), kick_overshoot (at most 10%)
     - open, in the pending list with the best figures: 0.60 us at ss, 1.08 V, 85 C and 10.3%
       at ff, 1.32 V, 85 C (run; class A 0.83 to 1.11 us, 24 to 31%, bench); three attempts in
       "Design failures", item 51
   * - RV5-2 light-load stability thin (7.4 dB of gain margin at 1 pF, ss, -40 C)
     - M
     - Rz near (1 + CL/Cc)/gm2_eff: the zero no longer lifts the light-load crossover
     - new bench light (20 fF and 1 pF), rows light_pm (at least 45 deg), light_gm (at least
       10 dB); kavs.measure.gain_margin with its pytest case
     - met (run)
   * - RV5-3 READY 5.01 to 5.51 us after EN
     - S
     - N_RDY from the wake bench's settling: 3 on the class-A stage, 4 on the class-AB stage
       held in class A until READY (RVAB2-8)
     - project row t_ready (at most 5 us) beside ready_margin; make logic; model bench
     - met (run)
   * - RV5-4 the p-side technique only partly realised
     - M
     - none in the drawn core: no row is redefined; the bias bench prints the p-side margin's
       two parts (step, rppd drop) and the replica's share
     - project row bias_ref_match_p (at most 10 mV)
     - open at ff, 1.32 V, 85 C (12.6 mV), in the pending list; met at four corners
   * - RV5-5 the flag's awake current read on copied replicas
     - M
     - the flag bench builds macro B at deck level with kavs_pd on its own supply
     - row flag_idd
     - met: 181.1 nA at tt against 190 (bench); the replica row is gone from the pending list
   * - RV5-6 fa, fb and tail unparked asleep, never measured
     - M
     - none added: the supply and wake benches print the three nodes asleep; the wake runs from
       a long sleep, from a sleep 1 us after awake work and from the three nodes forced to either
       rail ("Design failures", item 44)
     - wake (eight cases), supply
     - met: the wake moved by at most 23 ns between those states on the class-A stage (bench);
       on the class-AB stage the wake row takes the worst of the eight cases (run)

7. Review of the plan for steps 4 to 6 (AR)
--------------------------------------------

One fresh reviewer with only the specification and the plan ("Review of the plan for steps 4 to
6"), by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status now
   * - AR-1 a class-A stage 2 cannot meet the kick target
     - S
     - class AB by a quasi-floating load gate (section 8)
     - kick bench, rows kick_settle, kick_overshoot
     - built; the rows stay open (RV5-1)
   * - AR-2 the CM loop faster than the differential loop; VCMC adds a pole
     - S
     - a quarter of each load on VCMC, the rest on a fixed line
     - CM loop gain at 5 pF, 1 pF and 20 fF, every corner
     - planned, fully differential version
   * - AR-3 the gain -1 bench halves the UGB and adds a feedback pole
     - S
     - gain and UGB on the amplifier; phase margin on the gain -1 loop with about 1 pF across
       Rin and Rf
     - the fully differential benches
     - planned, fully differential version
   * - AR-4 the current budgets were already spent
     - M
     - class AB keeps stage 2 at 8 uA quiescent (the replica adds 1 uA)
     - rows supply_on, supply_off
     - met: supply_on and supply_off (run); the sleep figure is above the 85 nA budget though
       within the specification's 100 nA ("Design failures", item 54)
   * - AR-5 rppd sense resistors large and slow
     - M
     - rhigh with at least 1 pF across each
     - the fully differential benches
     - planned, fully differential version

8. Reviews of the class-AB stage (RVAB, RVAB2)
----------------------------------------------

Two fresh reviewers, each given only the specification and a plan, worked the worst corners with
the project's benches through ``signoff sim`` on a prototype of the plan in their own copy, plus
probe decks of their own.  The first plan (RVAB): PG tied to VBP while PRE, held at VBP by 1 Mohm
of rhigh, Rz kept at 36 kohm.  The second (RVAB2): PG's DC from its own replica, tied to it until
AB (READY), Rz 14 kohm, Cc 3.5 pF, RB 1 Mohm.  Neither ran the offset mismatch run, the model or
the layout.  The stage as built differs from the second plan where its findings led: RB 2 Mohm,
Cc 4.0 pF, the tie also while PRE, an EN switch in the replica's sink stack, N_RDY = 4.

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status now
   * - RVAB-1 Rz 36 kohm with class AB: 32.5 deg at ss, -40 C (5 pF), 12.4 deg with 1 pF
     - S
     - Rz 14 kohm
     - rows phase_margin, light_pm, light_gm
     - met (run)
   * - RVAB-2 PG discharged into VBP: bias start 5.6 to 7 us, wake 4.6 to 6.8 us
     - S
     - PG's DC from its own replica (two load fingers, cascoded 1 uA sink), not from VBP
     - rows wake, bias_start
     - wake met (run); bias_start open (RVAB2-4)
   * - RVAB-3 PG released at PRE's fall while OUT slews: 0.87 mV off at READY
     - S
     - PG tied until READY through the new pin AB; the wake settles in class A
     - rows ready_err, ready_margin
     - met (run)
   * - RVAB-4 the kick target not met with a corrected Rz (0.61 us, 12.4%)
     - S
     - three attempts ("Design failures", item 51)
     - rows kick_settle, kick_overshoot
     - open (RV5-1)
   * - RVAB-5 PG's time constant 2.5 to 3 times the plan's (the loop multiplies CAB)
     - M
     - designed with it; the kick bench's settled value taken 24 us after the kick (RVAB2-1)
     - kick bench
     - done
   * - RVAB-6 PG pushed 80 to 155 mV above VDD in the VDD kick
     - M
     - none: the coupling stays at about 0.65; the charge the well junctions and RB take returns
       within the kick bench's 25 us, which counts it
     - kick bench
     - accepted
   * - RVAB-7 unbalanced charge injection at PRE's fall
     - M
     - the tie now opens at READY, after the wake has settled; OUT moves 0.1 to 0.4 mV there
     - wake bench (ready_err)
     - met (run)
   * - RVAB-8 less UGB margin with the corrected Rz (1.19 MHz at ss, 85 C)
     - M
     - Rz 14 kohm and Cc 4.0 pF
     - row ugb
     - met (run)
   * - RVAB-9 the plan's netlist incomplete (rhigh's body, the unsized inverter)
     - L
     - both drawn in cir/kavs_cs.spice with their reasons
     - reading
     - done
   * - RVAB-10 the model needs its class-AB term
     - L
     - the model's gate state, coupling and hold, fitted per corner ("Design failures", 45 to
       49)
     - row model_ugb; the model bench's printed wake error
     - model_ugb met (run); the wake error misses by 12 to 14% at tt and ss, -40 C (item 48)
   * - RVAB2-1 a slow tail through RB after a large kick, hidden by the bench's 3 to 4 us window
       (1.38 us to the true value at ff, 85 C)
     - S
     - the kick bench runs 25 us; RB 2 Mohm (a larger RB shortens the tail and grows the
       overshoot)
     - kick bench
     - the bench is fixed; the rows stay open (RV5-1)
   * - RVAB2-2 kick_settle fails at ss, 85 C (0.55 us)
     - S
     - see RV5-1
     - row kick_settle
     - open
   * - RVAB2-3 kick overshoot 10.4% at ff, 85 C
     - S
     - see RV5-1
     - row kick_overshoot
     - open
   * - RVAB2-4 bias_start 1.98 us at ss, -40 C and 1.56 us at ss, 85 C
     - S
     - three attempts ("Design failures", item 53), none kept
     - row bias_start
     - open, in the pending list with its figure
   * - RVAB2-5 with AB tied high PG is released at EN
     - S
     - the tie also holds while PRE is high (TIE = PRE or not AB), so a macro with AB tied high
       still starts each wake from the replica's level; the benches without a sequencer tie AB
       to EN, the bias bench raises it at READY's time
     - rows startup, bias_start, wake
     - done; bias_start open (RVAB2-4)
   * - RVAB2-6 seqcases case d refused: BIAS_OK a clock earlier, EN fell after PRE
     - S
     - case d's EN falls 1.75 us after its rise, inside PRE at every corner
     - seqcases rows
     - met (run)
   * - RVAB2-7 sleep current 84.1 nA against the 85 nA budget
     - M
     - an EN switch in the replica's sink stack, long devices in the tie's logic
     - row supply_off
     - met against the specification's 100 nA; above the project's 85 nA budget (item 54)
   * - RVAB2-8 READY margin 0.30 us at ss, 85 C with N_RDY = 3
     - M
     - N_RDY = 4
     - rows ready_margin, t_ready
     - met (run)
   * - RVAB2-9 VPRE no longer tracks O1's settled level (-6.8 to +7.8 mV)
     - L
     - none: VPRE comes from the drawn core; the wake meets its rows with it
     - wake bench
     - accepted
   * - RVAB2-10 the stage-2 current under mismatch not shown (the replica is 2 um2)
     - L
     - none yet: the offset bench's 50 draws include the replica's devices; no kick or supply
       run under mismatch
     - row offset
     - open as a note

9. Findings read against the landed macro (LF)
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 6 30 25 25

   * - finding
     - sev.
     - fix, or reason for none
     - test or run
     - status
   * - LF-1 the committed model cards, stale, missed the transistors' UGB by up to 11.3%
     - S
     - cards made again from the sign-off run of d37aa7b ("Design failures", item 57)
     - row model_card_ugb
     - met (run of b8c2437)
   * - LF-2 datasheet: READY at 0.75 uA, IBIAS's level, the absent-bias current, AB's state in the rows
     - M
     - the datasheet and README corrected
     - bias bench (ib_c), row seq_absent_idd
     - done
