*------------------------------------------------------------------------------
* seq_model.spice  -  kavs_seq in d_cosim around the Verilog-A model
*------------------------------------------------------------------------------
* The sequencer's self-checking bench around the model (the specification's
* "The check"): thirteen 0.3 V unity-gain buffers of model/kavs_amp.va with 5 pF,
* each woken by its own kavs_seq (tb/kavs_seqm.sv, one d_cosim: ivlng runs one
* Verilog simulation a process), each BIAS_OK back into its sequencer.
* A template: tb/seq_model.py copies it into a run folder per fitted parameter
* set, beside seq_model_set.inc (.param vdd and t_es, .options temp, the
* .model card kavs_amp_fit of model/params/CORNER.json), runs it from the
* project root (the vvp and osdi paths are relative to it) and checks what it
* writes: seq_model.raw, seq_model.txt (the times below) and
* seq_model_events.txt (every input event of d_cosim).
*
*   case  OUT from  EN                                    IBIAS (1 uA, switched)
*   1     0 V       up 10 ns after an edge                on
*   2     VDD       up 10 ns after an edge                on
*   3     0 V       up 10 ns before an edge               on
*   4     VDD       up 10 ns before an edge               on
*   5     0 V       up mid-cycle (clock low)              on
*   6     VDD       up mid-cycle (clock low)              on
*   7     0 V       up 10 ns after an edge                absent all run
*   8     0 V       up 10 ns after an edge                late, interrupted, back
*   9     VDD       low for 100 ns, 1.5 us into the wake  on
*   10    0 V       falls 1.75 us after its rise (PRE     on
*                   high)
*   11    0 V       falls 3 us after its rise (PRE low,   on
*                   READY not yet up)
*   12    0 V       up at t_es: BIAS_OK 20 ns before an   on
*   13    VDD       edge, the shortest wake               on
* (tb/seq_model.py's CASES says the same, with what each case expects.)
* EN's phase reaches the count only through BIAS_OK, which rises 0.38 to 0.69 us
* after EN (the fitted sets of issue 11's class-AB stage): cases 12 and 13 put BIAS_OK's rise just before an edge, the
* shortest wake (EN to READY) there is.  t_es comes from the set's fitted
* t_bias_ok_us_model; the script checks where BIAS_OK really landed.
.include seq_model_set.inc
* Gear and reltol 1e-4, as the model bench's decks.  With the default
* trapezoidal steps ngspice backed a step up behind a d_cosim input (ss,
* 1.08 V, 85 C, case 8's BIAS_OK fall) and the Icarus shim reported a time
* reversal: the co-simulation cannot go back (doc/failures.md).
.options method=gear reltol=1e-4

* --- timing: 2 MHz clock, rising edges at k x 500 ns; EN edges 1 ns ---
* t_ea 10 ns after the edge at 0.5 us, t_eb 10 ns before it, t_em mid-cycle;
* t_es (the set file) 0.5 to 1 us.
* Case 8's bias 6 us after EN (the wake long over), off for 1 us from 16 us.
* Case 9's EN drop lands after BIAS_OK has risen at every fitted corner (0.38
* to 0.69 us after EN).  Over the fitted sets PRE falls 2.0 to 2.5 us after EN
* (at 2.5 or 3.0 us) and READY, N_RDY = 4 cycles later, 4.0 to 4.5 us after it
* (at 4.5 or 5.0 us): case 10's EN falls 1.75 us after its rise (10 ns after
* the clock's fall), with PRE high, case 11's 3.0 us after, between the two.
* tstop: 11 us after case 8's
* return, so the last 1 us gives every case's settled OUT.
.param tclk=500n t_ea=0.51u t_eb=0.49u t_em=0.75u
.param t_ib=6.51u t_int=16.51u t_ret=17.51u
.param t_off9=2.01u t_on9=2.11u t_off10=2.26u t_off11=3.51u
.param tstop=28.52u vin=0.3
.csparam vdd={vdd}
.csparam vin={vin}
.csparam tclk={tclk}
.csparam t_ea={t_ea}
.csparam t_eb={t_eb}
.csparam t_em={t_em}
.csparam t_es={t_es}
.csparam t_ib={t_ib}
.csparam t_int={t_int}
.csparam t_ret={t_ret}
.csparam t_off9={t_off9}
.csparam t_on9={t_on9}
.csparam t_off10={t_off10}
.csparam t_off11={t_off11}
.csparam tstop={tstop}
VDD vdd 0 {vdd}
VIN vin 0 {vin}

* --- logic inputs: clock, reset released, each case's EN ---
VCLK clk_a 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
VRST rst_a 0 {vdd}
VEN1  en1  0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd})
VEN2  en2  0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd})
VEN3  en3  0 PWL(0 0 {t_eb} 0 {t_eb+1n} {vdd})
VEN4  en4  0 PWL(0 0 {t_eb} 0 {t_eb+1n} {vdd})
VEN5  en5  0 PWL(0 0 {t_em} 0 {t_em+1n} {vdd})
VEN6  en6  0 PWL(0 0 {t_em} 0 {t_em+1n} {vdd})
VEN7  en7  0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd})
VEN8  en8  0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd})
VEN9  en9  0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd} {t_off9} {vdd} {t_off9+1n} 0
+                {t_on9} 0 {t_on9+1n} {vdd})
VEN10 en10 0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd} {t_off10} {vdd} {t_off10+1n} 0)
VEN11 en11 0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd} {t_off11} {vdd} {t_off11+1n} 0)
VEN12 en12 0 PWL(0 0 {t_es} 0 {t_es+1n} {vdd})
VEN13 en13 0 PWL(0 0 {t_es} 0 {t_es+1n} {vdd})

* --- thirteen kavs_seq in one Icarus simulation; din is {clk, rst_n, en1..en13,
* bias_ok1..bias_ok13}, dout {pre1..pre13, ready1..ready13}.  One threshold at
* mid-supply: an unknown band would give Icarus a 0-x-1, two edges.
* Delays, each set.  d_cosim 1 ns; ngspice 45's d_cosim drops or delays an
* output change still pending (within that 1 ns) when another input that
* changes an output reaches it first (doc/failures.md), and a shorter delay
* brings "time reversal" errors from the Icarus shim.  So no two such inputs
* may come within 1 ns: the bridges take 1 ns, BIAS_OK's 3 ns, since the model
* drops BIAS_OK with EN, within ps, and 2 ns behind EN its fall changes
* nothing (EN low has cleared all).  tb/seq_model.py reads every input event
* (eprint) and fails a run with two output-changing ones within 1.5 ns ---
AADC [clk_a rst_a en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13]
+    [clk rst_n d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13] adcb
.model adcb adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=1n fall_delay=1n
AOK  [ok1 ok2 ok3 ok4 ok5 ok6 ok7 ok8 ok9 ok10 ok11 ok12 ok13]
+    [d_ok1 d_ok2 d_ok3 d_ok4 d_ok5 d_ok6 d_ok7 d_ok8 d_ok9 d_ok10 d_ok11 d_ok12 d_ok13] adcok
.model adcok adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=3n fall_delay=3n
* Keep the vvp path lower case: ngspice 45 lowercases a .model card's strings.
ASEQ [clk rst_n d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13
+     d_ok1 d_ok2 d_ok3 d_ok4 d_ok5 d_ok6 d_ok7 d_ok8 d_ok9 d_ok10 d_ok11 d_ok12 d_ok13]
+    [d_pre1 d_pre2 d_pre3 d_pre4 d_pre5 d_pre6 d_pre7 d_pre8 d_pre9 d_pre10 d_pre11 d_pre12 d_pre13
+     d_rdy1 d_rdy2 d_rdy3 d_rdy4 d_rdy5 d_rdy6 d_rdy7 d_rdy8 d_rdy9 d_rdy10 d_rdy11 d_rdy12 d_rdy13] seqmod
.model seqmod d_cosim delay=1n simulation="ivlng" sim_args=["build/seq/kavs_seqm.vvp"]
ADAC [d_pre1 d_pre2 d_pre3 d_pre4 d_pre5 d_pre6 d_pre7 d_pre8 d_pre9 d_pre10 d_pre11 d_pre12 d_pre13
+     d_rdy1 d_rdy2 d_rdy3 d_rdy4 d_rdy5 d_rdy6 d_rdy7 d_rdy8 d_rdy9 d_rdy10 d_rdy11 d_rdy12 d_rdy13]
+    [pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13
+     rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 rdy8 rdy9 rdy10 rdy11 rdy12 rdy13] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

* --- the bias inputs: 1 uA out of VDD per volt on a control node (1 V on, 0 V
* off).  The model's IBIAS is rib to VSS awake (0.47 to 0.86 Mohm over the
* fitted sets, so IBIAS sits below VDD at every corner) and 1 kohm asleep ---
VON  ibon  0 1
VOFF iboff 0 0
VIBL ibl   0 PWL(0 0 {t_ib} 0 {t_ib+10n} 1 {t_int} 1 {t_int+10n} 0 {t_ret} 0 {t_ret+10n} 1)

* --- OUT held at 0 V or VDD by a bench switch until its case's first EN rise
* (the initial condition only: 100 ohm on, 1e15 off) ---
.model hold sw vt={-vdd/2} vh=0.01 ron=100 roff=1e15
VHA hla 0 PWL(0 0 {t_ea} 0 {t_ea+1n} {vdd})
VHB hlb 0 PWL(0 0 {t_eb} 0 {t_eb+1n} {vdd})
VHM hlm 0 PWL(0 0 {t_em} 0 {t_em+1n} {vdd})
VHS hls 0 PWL(0 0 {t_es} 0 {t_es+1n} {vdd})

* --- thirteen buffers: the model, INP behind 10 kohm and 20 fF (kavs_src of
* tb/drive.inc, written out: no kit device in this deck), INN on OUT, 5 pF,
* AB from its sequencer's READY (class A until READY), BIAS_OK into a flop's 2 fF ---
.subckt buf vdd ctl inp out en pre ab ok
GIB vdd ib ctl 0 1u                 ; the switched 1 uA bias input
RS  inp inpx 10k                    ; the source's Thevenin resistance, as kavs_src
CWI inpx 0 20f                      ; estimate: 200 um of route, as kavs_src
NA  vdd 0 ib inpx out out en pre ab ok kavs_amp_fit
CL  out 0 5p                        ; the specification's load
CF  ok 0 2f                         ; a flop's input
.ends buf
X1  vdd ibon  vin o1  en1  pre1 rdy1 ok1 buf
S1  o1  0   0 hla hold
X2  vdd ibon  vin o2  en2  pre2 rdy2 ok2 buf
S2  o2  vdd 0 hla hold
X3  vdd ibon  vin o3  en3  pre3 rdy3 ok3 buf
S3  o3  0   0 hlb hold
X4  vdd ibon  vin o4  en4  pre4 rdy4 ok4 buf
S4  o4  vdd 0 hlb hold
X5  vdd ibon  vin o5  en5  pre5 rdy5 ok5 buf
S5  o5  0   0 hlm hold
X6  vdd ibon  vin o6  en6  pre6 rdy6 ok6 buf
S6  o6  vdd 0 hlm hold
X7  vdd iboff vin o7  en7  pre7 rdy7 ok7 buf
S7  o7  0   0 hla hold
X8  vdd ibl   vin o8  en8  pre8 rdy8 ok8 buf
S8  o8  0   0 hla hold
X9  vdd ibon  vin o9  en9  pre9 rdy9 ok9 buf
S9  o9  vdd 0 hla hold
X10 vdd ibon  vin o10 en10 pre10 rdy10 ok10 buf
S10 o10 0   0 hla hold
X11 vdd ibon  vin o11 en11 pre11 rdy11 ok11 buf
S11 o11 0   0 hla hold
X12 vdd ibon  vin o12 en12 pre12 rdy12 ok12 buf
S12 o12 0   0 hls hold
X13 vdd ibon  vin o13 en13 pre13 rdy13 ok13 buf
S13 o13 vdd 0 hls hold

.control
pre_osdi build/model/kavs_amp.osdi
set num_threads=1
set here = "$inputdir"
* ivlng hangs, not fails, on a vvp it cannot open: tb/seq_model.py checks
* build/seq/kavs_seqm.vvp before it starts this deck from the project root
save v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(o9) v(o10) v(o11) v(o12) v(o13)
+ v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13)
+ v(pre1) v(pre2) v(pre3) v(pre4) v(pre5) v(pre6) v(pre7) v(pre8) v(pre9) v(pre10) v(pre11) v(pre12) v(pre13)
+ v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(rdy5) v(rdy6) v(rdy7) v(rdy8) v(rdy9) v(rdy10) v(rdy11) v(rdy12) v(rdy13)
+ v(ok1) v(ok2) v(ok3) v(ok4) v(ok5) v(ok6) v(ok7) v(ok8) v(ok9) v(ok10) v(ok11) v(ok12) v(ok13)
tran 5n $&tstop 0 10n
cd $here
write seq_model.raw
* every input event that d_cosim saw, for the script's spacing check
eprint clk rst_n d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_ok1 d_ok2 d_ok3 d_ok4 d_ok5 d_ok6 d_ok7 d_ok8 d_ok9 d_ok10 d_ok11 d_ok12 d_ok13 > seq_model_events.txt
echo "vdd = $&vdd" > seq_model.txt
echo "vin = $&vin" >> seq_model.txt
echo "tclk = $&tclk" >> seq_model.txt
echo "t_ea = $&t_ea" >> seq_model.txt
echo "t_eb = $&t_eb" >> seq_model.txt
echo "t_em = $&t_em" >> seq_model.txt
echo "t_es = $&t_es" >> seq_model.txt
echo "t_ib = $&t_ib" >> seq_model.txt
echo "t_int = $&t_int" >> seq_model.txt
echo "t_ret = $&t_ret" >> seq_model.txt
echo "t_off9 = $&t_off9" >> seq_model.txt
echo "t_on9 = $&t_on9" >> seq_model.txt
echo "t_off10 = $&t_off10" >> seq_model.txt
echo "t_off11 = $&t_off11" >> seq_model.txt
echo "tstop = $&tstop" >> seq_model.txt
quit 0
.endc
.end
