* kavsleepamp sequencer cases bench
*------------------------------------------------------------------------------
* seqcases.spice  -  four wake cases around BIAS_OK, sequencers in d_cosim
*------------------------------------------------------------------------------
* Four 0.3 V unity-gain buffers with 5 pF, the whole macro in transistors,
* each woken by its own kavs_seq (tb/kavs_seq4.sv, one d_cosim) and each
* BIAS_OK back into its sequencer (design review FC-8).  EN at t_en, 10 ns
* after a clock edge; OUT starts at 0 V.
*   a  bias input absent all run (ibias_fix ion = 0), own supply: READY never
*      rises; the macro's current awake without its bias
*   b  bias input late, at t_ib (6 us after EN), then off from t_int for 1 us:
*      READY rises with OUT settled, falls soon after t_int, rises again
*      with OUT settled
*   c  EN low for 100 ns from t_off_c, 1.5 us into the wake-up (BIAS_OK is up
*      by then at every corner): READY rises once, with OUT settled
*   d  EN falls at t_off_d, 1.75 us after EN, while PRE is high at every corner
*      (PRE holds for the last 1 us before its fall, which comes 2.0 to 2.5 us
*      after EN, as the wake bench measures); own supply: READY never
*      rises, PRE falls with EN, the macro returns to its sleep current
* Writes seqcases.raw, seqcases.txt and seqcases_events.txt (every input event
* of d_cosim); kavs.post seqcases checks the events and ngspice's log for
* d_cosim hazards and prints the figures.
* Needs build/seq/kavs_seq4.vvp (make seq), opened by a path relative to $ROOT.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc

* --- timing: 2 MHz clock, edges at k x 500 ns ---
.param tclk=500n t_en=0.51u t_ib=6.51u t_int=16.51u t_ret=17.51u
.param t_off_c=2.01u t_on_c=2.11u t_off_d=2.26u tstop=28.52u vin=0.3
.csparam vdd={vdd}
.csparam vin={vin}
.csparam t_en={t_en}
.csparam t_ib={t_ib}
.csparam t_int={t_int}
.csparam t_ret={t_ret}
.csparam t_off_c={t_off_c}
.csparam t_on_c={t_on_c}
.csparam t_off_d={t_off_d}
.csparam tstop={tstop}
VDD vdd 0 {vdd}
VIN vin 0 {vin}

* --- logic inputs: clock, reset released, each case's EN (1 ns edges) ---
VCLK clk_a 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
VRST rst_a 0 {vdd}
VEN1 en1 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd})
VEN2 en2 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd})
VEN3 en3 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd} {t_off_c} {vdd} {t_off_c+1n} 0 {t_on_c} 0 {t_on_c+1n} {vdd})
VEN4 en4 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd} {t_off_d} {vdd} {t_off_d+1n} 0)

* --- four kavs_seq in one Icarus simulation; din is {clk, rst_n, en1..en4,
* bias_ok1..bias_ok4}.  One threshold at mid-supply (no unknown band).
* d_cosim's delay 1 ns: two inputs that change an output must come at least
* 1.5 ns apart (kavs.post checks seqcases_events.txt) ---
AADC [clk_a rst_a en1 en2 en3 en4 ok1 ok2 ok3 ok4]
+    [clk rst_n d_en1 d_en2 d_en3 d_en4 d_ok1 d_ok2 d_ok3 d_ok4] adcb
.model adcb adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=1n fall_delay=1n
ASEQ [clk rst_n d_en1 d_en2 d_en3 d_en4 d_ok1 d_ok2 d_ok3 d_ok4]
+    [d_pre1 d_pre2 d_pre3 d_pre4 d_rdy1 d_rdy2 d_rdy3 d_rdy4] seqmod
.model seqmod d_cosim delay=1n simulation="ivlng" sim_args=["build/seq/kavs_seq4.vvp"]
ADAC [d_pre1 d_pre2 d_pre3 d_pre4 d_rdy1 d_rdy2 d_rdy3 d_rdy4]
+    [pre_a1 pre_a2 pre_a3 pre_a4 rdy1 rdy2 rdy3 rdy4] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

* --- four buffers: EN and PRE through kit inverters (drive.inc), INP behind
* 10 kohm, OUT held at 0 V by a bench switch until its first EN edge ---
.model hold sw vt={-vdd/2} vh=0.01 ron=100 roff=1e15
VH   hl 0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd})
* case a: no bias input, on VDDA
VDDA vdda 0 {vdd}
XI1  vdda ib1 ibias_fix ion=0
XE1  vdd 0 en1    enp1  kavs_drv
XP1  vdd 0 pre_a1 prep1 kavs_drv
XS1  vin inp1 0 kavs_src
* AB from each case's READY through a drive buffer, as the sequencer drives it
XB1  vdd 0 rdy1 abp1 kavs_drv
XA1  vdda 0 ib1 inp1 o1 o1 enp1 prep1 abp1 ok1 kavs_amp
CF1  ok1 0 2f   ; a flop's input
C1   o1 0 5p
S1   o1 0 0 hl hold
* case b: the bias reference late and interrupted (1 V on ctl = 1 uA)
VCTL ctl 0 PWL(0 0 {t_ib} 0 {t_ib+10n} 1 {t_int} 1 {t_int+10n} 0 {t_ret} 0 {t_ret+10n} 1)
XI2  vdd ib2 ctl ibias_ctl
XE2  vdd 0 en2    enp2  kavs_drv
XP2  vdd 0 pre_a2 prep2 kavs_drv
XS2  vin inp2 0 kavs_src
XB2  vdd 0 rdy2 abp2 kavs_drv
XA2  vdd 0 ib2 inp2 o2 o2 enp2 prep2 abp2 ok2 kavs_amp
CF2  ok2 0 2f   ; a flop's input
C2   o2 0 5p
S2   o2 0 0 hl hold
* case c: EN toggled low for 100 ns
XI3  vdd ib3 ibias_fix
XE3  vdd 0 en3    enp3  kavs_drv
XP3  vdd 0 pre_a3 prep3 kavs_drv
XS3  vin inp3 0 kavs_src
XB3  vdd 0 rdy3 abp3 kavs_drv
XA3  vdd 0 ib3 inp3 o3 o3 enp3 prep3 abp3 ok3 kavs_amp
CF3  ok3 0 2f   ; a flop's input
C3   o3 0 5p
S3   o3 0 0 hl hold
* case d: EN falls before READY; on VDDD (the bias mirror on VDD: only the
* macro's own current counts)
VDDD vddd 0 {vdd}
XI4  vdd ib4 ibias_fix
XE4  vdd 0 en4    enp4  kavs_drv
XP4  vdd 0 pre_a4 prep4 kavs_drv
XS4  vin inp4 0 kavs_src
XB4  vdd 0 rdy4 abp4 kavs_drv
XA4  vddd 0 ib4 inp4 o4 o4 enp4 prep4 abp4 ok4 kavs_amp
CF4  ok4 0 2f   ; a flop's input
C4   o4 0 5p
S4   o4 0 0 hl hold

.control
set num_threads=1
set here = "$inputdir"
cd $ROOT
* ivlng hangs, not fails, on a vvp it cannot open: check first
set vvp_ok = `test -f build/seq/kavs_seq4.vvp && echo 1 || echo 0`
if $vvp_ok = 0
  echo "seqcases: no build/seq/kavs_seq4.vvp under the project root (make seq)"
  quit 1
end
save v(o1) v(o2) v(o3) v(o4) v(enp1) v(enp2) v(enp3) v(enp4) v(prep1) v(prep2) v(prep3) v(prep4) v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(ok1) v(ok2) v(ok3) v(ok4) i(vdda) i(vddd)
tran 5n $&tstop 0 10n
cd $here
* EN and PRE as the macro's pins see them, after the drive buffers
let out1 = v(o1)
let out2 = v(o2)
let out3 = v(o3)
let out4 = v(o4)
let en1 = v(enp1)
let en2 = v(enp2)
let en3 = v(enp3)
let en4 = v(enp4)
let pre1 = v(prep1)
let pre2 = v(prep2)
let pre3 = v(prep3)
let pre4 = v(prep4)
let ready1 = v(rdy1)
let ready2 = v(rdy2)
let ready3 = v(rdy3)
let ready4 = v(rdy4)
let bias_ok1 = v(ok1)
let bias_ok2 = v(ok2)
let bias_ok3 = v(ok3)
let bias_ok4 = v(ok4)
let idd_a = -i(vdda)
let idd_d = -i(vddd)
write seqcases.raw out1 out2 out3 out4 en1 en2 en3 en4 pre1 pre2 pre3 pre4 ready1 ready2 ready3 ready4 bias_ok1 bias_ok2 bias_ok3 bias_ok4 idd_a idd_d
* every input event that d_cosim saw, for the post script's hazard check
eprint clk rst_n d_en1 d_en2 d_en3 d_en4 d_ok1 d_ok2 d_ok3 d_ok4 > seqcases_events.txt
echo "vdd = $&vdd" > seqcases.txt
echo "vin = $&vin" >> seqcases.txt
echo "t_en = $&t_en" >> seqcases.txt
echo "t_ib = $&t_ib" >> seqcases.txt
echo "t_int = $&t_int" >> seqcases.txt
echo "t_ret = $&t_ret" >> seqcases.txt
echo "t_off_c = $&t_off_c" >> seqcases.txt
echo "t_on_c = $&t_on_c" >> seqcases.txt
echo "t_off_d = $&t_off_d" >> seqcases.txt
.endc
.end
