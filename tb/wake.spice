* kavsleepamp wake bench
*------------------------------------------------------------------------------
* wake.spice  -  wake-up of eight buffers, sequencers in d_cosim
*------------------------------------------------------------------------------
* The whole macro in transistors, as eight 0.3 V unity-gain buffers with 5 pF,
* each woken by its own kavs_seq (tb/kavs_seq8.sv, one d_cosim).  Each
* macro's BIAS_OK goes back to its own kavs_seq (design review FC-8).  The
* cases differ in EN's phase to the clock, OUT's rail asleep, and the state
* in which sleep left the unparked nodes fa, fb (the fold nodes) and tail (the
* pair's tail and n-well), design review RV5-6:
*   case  asleep before the wake measured                  OUT asleep  EN
*   1     long sleep (the operating point with EN low)     0 V         t1
*   2     long sleep                                       VDD         t1
*   3     long sleep                                       0 V         t2
*   4     long sleep                                       VDD         t2
*   5     awake from t1, asleep 1 us from t_off (short)    0 V         t3
*   6     awake from t1, asleep 1 us from t_off (short)    VDD         t3
*   7     fa, fb and tail at 0 V (initial condition)       0 V         t1
*   8     fa, fb and tail at VDD (initial condition)       VDD         t1
* Cases 7 and 8 bound every state a sleep of any length can leave: the three
* nodes sit between the rails.  Writes wake.raw, wake.txt and wake_events.txt
* (every input event of d_cosim); kavs.post wake checks the events and
* ngspice's log for d_cosim hazards, and prints t_wake_us, t_ready_us,
* ready_err_mv, ready_margin_us, fold_peak_mv, t_pre_us, wake_case and
* out_err_mv (worst case each), then each case's t_wake and asleep fa, fb, tail.
* Needs build/seq/kavs_seq8.vvp (make seq), opened by a path relative to $ROOT.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc

* --- timing: 2 MHz clock, rising edges at k x 500 ns; EN 10 ns after the edge
* at 0.5 us (t1) and 10 ns before it (t2), so their PREs end at 2.5 us and
* 2.0 us at the earliest; cases 5 and 6 asleep again 10 ns after the edge at
* 6 us (READY is up by 5.0 us at every corner) and woken 10 ns after the edge at
* 7 us (t3); tstop 15 us after t1 (8.5 us after t3), and 10 ns to spare ---
.param tclk=500n t1=0.51u t2=0.49u t_off=6.01u t3=7.01u tstop=15.52u vin=0.3
.csparam vdd={vdd}
.csparam vin={vin}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tstop={tstop}
VDD vdd 0 {vdd}
VIN vin 0 {vin}

* --- logic inputs: clock, reset released, each case's EN (1 ns edges) ---
VCLK clk_a 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
VRST rst_a 0 {vdd}
VEN1 en1 0 PWL(0 0 {t1} 0 {t1+1n} {vdd})
VEN2 en2 0 PWL(0 0 {t1} 0 {t1+1n} {vdd})
VEN3 en3 0 PWL(0 0 {t2} 0 {t2+1n} {vdd})
VEN4 en4 0 PWL(0 0 {t2} 0 {t2+1n} {vdd})
VEN5 en5 0 PWL(0 0 {t1} 0 {t1+1n} {vdd} {t_off} {vdd} {t_off+1n} 0 {t3} 0 {t3+1n} {vdd})
VEN6 en6 0 PWL(0 0 {t1} 0 {t1+1n} {vdd} {t_off} {vdd} {t_off+1n} 0 {t3} 0 {t3+1n} {vdd})
VEN7 en7 0 PWL(0 0 {t1} 0 {t1+1n} {vdd})
VEN8 en8 0 PWL(0 0 {t1} 0 {t1+1n} {vdd})

* --- eight kavs_seq in one Icarus simulation behind one input and one output
* vector (tb/kavs_seq8.sv): ivlng runs one simulation a process; din is
* {clk, rst_n, en1..en8, bias_ok1..bias_ok8} ---
* Keep one threshold at mid-supply: an unknown band would give Icarus a 0-x-1,
* two edges.  d_cosim's delay 1 ns: two inputs that change an output must come
* at least 1.5 ns apart (kavs.post checks wake_events.txt).
AADC [clk_a rst_a en1 en2 en3 en4 en5 en6 en7 en8 ok1 ok2 ok3 ok4 ok5 ok6 ok7 ok8]
+    [clk rst_n d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8
+     d_ok1 d_ok2 d_ok3 d_ok4 d_ok5 d_ok6 d_ok7 d_ok8] adcb
.model adcb adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=1n fall_delay=1n
ASEQ [clk rst_n d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8
+     d_ok1 d_ok2 d_ok3 d_ok4 d_ok5 d_ok6 d_ok7 d_ok8]
+    [d_pre1 d_pre2 d_pre3 d_pre4 d_pre5 d_pre6 d_pre7 d_pre8
+     d_rdy1 d_rdy2 d_rdy3 d_rdy4 d_rdy5 d_rdy6 d_rdy7 d_rdy8] seqmod
.model seqmod d_cosim delay=1n simulation="ivlng" sim_args=["build/seq/kavs_seq8.vvp"]
ADAC [d_pre1 d_pre2 d_pre3 d_pre4 d_pre5 d_pre6 d_pre7 d_pre8
+     d_rdy1 d_rdy2 d_rdy3 d_rdy4 d_rdy5 d_rdy6 d_rdy7 d_rdy8]
+    [pre_a1 pre_a2 pre_a3 pre_a4 pre_a5 pre_a6 pre_a7 pre_a8
+     rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 rdy8] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

* --- eight buffers: EN and PRE through kit inverters (drive.inc), INP behind
* 10 kohm; OUT held at 0 V (odd cases) or VDD (even cases) by a bench switch
* while its EN is low.  Each macro built at deck level (as kavs_amp), so that
* the core's inner nets can be probed ---
.model hold sw vt={-vdd/2} vh=0.01 ron=100 roff=1e15
* AB (class-AB enable) from each case's READY through a drive buffer, as the
* sequencer drives it: the wake settles in class A.
XI1 vdd ib1 ibias_fix
XE1 vdd 0 en1    enp1  kavs_drv
XP1 vdd 0 pre_a1 prep1 kavs_drv
XS1 vin inp1 0 kavs_src
XC1  vdd 0 ib1 inp1 o1 o1_1 vbp1 vbpc1 vbn1 vbnc1 vpre1 lg1 kavs_core
XCS1 vdd 0 o1_1 o1 vbn1 vbnc1 enp1 prep1 abp1 kavs_cs
XA1 vdd 0 rdy1 abp1 kavs_drv
XPD1 vdd 0 enp1 prep1 ib1 vbp1 vbpc1 vbn1 vbnc1 lg1 o1_1 vpre1 ok1 kavs_pd
CF1  ok1 0 2f   ; a flop's input
XW1  0 o1_1 vbp1 vbpc1 vbn1 vbnc1 lg1 vpre1 ib1 inp1 o1 kavs_wires
C1  o1 0 5p
S1  o1 0 0 en1 hold
XI2 vdd ib2 ibias_fix
XE2 vdd 0 en2    enp2  kavs_drv
XP2 vdd 0 pre_a2 prep2 kavs_drv
XS2 vin inp2 0 kavs_src
XC2  vdd 0 ib2 inp2 o2 o1_2 vbp2 vbpc2 vbn2 vbnc2 vpre2 lg2 kavs_core
XCS2 vdd 0 o1_2 o2 vbn2 vbnc2 enp2 prep2 abp2 kavs_cs
XA2 vdd 0 rdy2 abp2 kavs_drv
XPD2 vdd 0 enp2 prep2 ib2 vbp2 vbpc2 vbn2 vbnc2 lg2 o1_2 vpre2 ok2 kavs_pd
CF2  ok2 0 2f   ; a flop's input
XW2  0 o1_2 vbp2 vbpc2 vbn2 vbnc2 lg2 vpre2 ib2 inp2 o2 kavs_wires
C2  o2 0 5p
S2  o2 vdd 0 en2 hold
XI3 vdd ib3 ibias_fix
XE3 vdd 0 en3    enp3  kavs_drv
XP3 vdd 0 pre_a3 prep3 kavs_drv
XS3 vin inp3 0 kavs_src
XC3  vdd 0 ib3 inp3 o3 o1_3 vbp3 vbpc3 vbn3 vbnc3 vpre3 lg3 kavs_core
XCS3 vdd 0 o1_3 o3 vbn3 vbnc3 enp3 prep3 abp3 kavs_cs
XA3 vdd 0 rdy3 abp3 kavs_drv
XPD3 vdd 0 enp3 prep3 ib3 vbp3 vbpc3 vbn3 vbnc3 lg3 o1_3 vpre3 ok3 kavs_pd
CF3  ok3 0 2f   ; a flop's input
XW3  0 o1_3 vbp3 vbpc3 vbn3 vbnc3 lg3 vpre3 ib3 inp3 o3 kavs_wires
C3  o3 0 5p
S3  o3 0 0 en3 hold
XI4 vdd ib4 ibias_fix
XE4 vdd 0 en4    enp4  kavs_drv
XP4 vdd 0 pre_a4 prep4 kavs_drv
XS4 vin inp4 0 kavs_src
XC4  vdd 0 ib4 inp4 o4 o1_4 vbp4 vbpc4 vbn4 vbnc4 vpre4 lg4 kavs_core
XCS4 vdd 0 o1_4 o4 vbn4 vbnc4 enp4 prep4 abp4 kavs_cs
XA4 vdd 0 rdy4 abp4 kavs_drv
XPD4 vdd 0 enp4 prep4 ib4 vbp4 vbpc4 vbn4 vbnc4 lg4 o1_4 vpre4 ok4 kavs_pd
CF4  ok4 0 2f   ; a flop's input
XW4  0 o1_4 vbp4 vbpc4 vbn4 vbnc4 lg4 vpre4 ib4 inp4 o4 kavs_wires
C4  o4 0 5p
S4  o4 vdd 0 en4 hold
XI5 vdd ib5 ibias_fix
XE5 vdd 0 en5    enp5  kavs_drv
XP5 vdd 0 pre_a5 prep5 kavs_drv
XS5 vin inp5 0 kavs_src
XC5  vdd 0 ib5 inp5 o5 o1_5 vbp5 vbpc5 vbn5 vbnc5 vpre5 lg5 kavs_core
XCS5 vdd 0 o1_5 o5 vbn5 vbnc5 enp5 prep5 abp5 kavs_cs
XA5 vdd 0 rdy5 abp5 kavs_drv
XPD5 vdd 0 enp5 prep5 ib5 vbp5 vbpc5 vbn5 vbnc5 lg5 o1_5 vpre5 ok5 kavs_pd
CF5  ok5 0 2f   ; a flop's input
XW5  0 o1_5 vbp5 vbpc5 vbn5 vbnc5 lg5 vpre5 ib5 inp5 o5 kavs_wires
C5  o5 0 5p
S5  o5 0 0 en5 hold
XI6 vdd ib6 ibias_fix
XE6 vdd 0 en6    enp6  kavs_drv
XP6 vdd 0 pre_a6 prep6 kavs_drv
XS6 vin inp6 0 kavs_src
XC6  vdd 0 ib6 inp6 o6 o1_6 vbp6 vbpc6 vbn6 vbnc6 vpre6 lg6 kavs_core
XCS6 vdd 0 o1_6 o6 vbn6 vbnc6 enp6 prep6 abp6 kavs_cs
XA6 vdd 0 rdy6 abp6 kavs_drv
XPD6 vdd 0 enp6 prep6 ib6 vbp6 vbpc6 vbn6 vbnc6 lg6 o1_6 vpre6 ok6 kavs_pd
CF6  ok6 0 2f   ; a flop's input
XW6  0 o1_6 vbp6 vbpc6 vbn6 vbnc6 lg6 vpre6 ib6 inp6 o6 kavs_wires
C6  o6 0 5p
S6  o6 vdd 0 en6 hold
XI7 vdd ib7 ibias_fix
XE7 vdd 0 en7    enp7  kavs_drv
XP7 vdd 0 pre_a7 prep7 kavs_drv
XS7 vin inp7 0 kavs_src
XC7  vdd 0 ib7 inp7 o7 o1_7 vbp7 vbpc7 vbn7 vbnc7 vpre7 lg7 kavs_core
XCS7 vdd 0 o1_7 o7 vbn7 vbnc7 enp7 prep7 abp7 kavs_cs
XA7 vdd 0 rdy7 abp7 kavs_drv
XPD7 vdd 0 enp7 prep7 ib7 vbp7 vbpc7 vbn7 vbnc7 lg7 o1_7 vpre7 ok7 kavs_pd
CF7  ok7 0 2f   ; a flop's input
XW7  0 o1_7 vbp7 vbpc7 vbn7 vbnc7 lg7 vpre7 ib7 inp7 o7 kavs_wires
C7  o7 0 5p
S7  o7 0 0 en7 hold
XI8 vdd ib8 ibias_fix
XE8 vdd 0 en8    enp8  kavs_drv
XP8 vdd 0 pre_a8 prep8 kavs_drv
XS8 vin inp8 0 kavs_src
XC8  vdd 0 ib8 inp8 o8 o1_8 vbp8 vbpc8 vbn8 vbnc8 vpre8 lg8 kavs_core
XCS8 vdd 0 o1_8 o8 vbn8 vbnc8 enp8 prep8 abp8 kavs_cs
XA8 vdd 0 rdy8 abp8 kavs_drv
XPD8 vdd 0 enp8 prep8 ib8 vbp8 vbpc8 vbn8 vbnc8 lg8 o1_8 vpre8 ok8 kavs_pd
CF8  ok8 0 2f   ; a flop's input
XW8  0 o1_8 vbp8 vbpc8 vbn8 vbnc8 lg8 vpre8 ib8 inp8 o8 kavs_wires
C8  o8 0 5p
S8  o8 vdd 0 en8 hold
* cases 7 and 8: the unparked nodes at the rails when the run starts
.ic v(xc7.xf.fa)=0 v(xc7.xf.fb)=0 v(xc7.xf.tail)=0
.ic v(xc8.xf.fa)={vdd} v(xc8.xf.fb)={vdd} v(xc8.xf.tail)={vdd}

.control
set num_threads=1
set here = "$inputdir"
cd $ROOT
* ivlng hangs, not fails, on a vvp it cannot open: check first
set vvp_ok = `test -f build/seq/kavs_seq8.vvp && echo 1 || echo 0`
if $vvp_ok = 0
  echo "wake: no build/seq/kavs_seq8.vvp under the project root (make seq)"
  quit 1
end
save v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8)
+ v(ok1) v(ok2) v(ok3) v(ok4) v(ok5) v(ok6) v(ok7) v(ok8)
+ v(enp1) v(enp2) v(enp3) v(enp4) v(enp5) v(enp6) v(enp7) v(enp8)
+ v(prep1) v(prep2) v(prep3) v(prep4) v(prep5) v(prep6) v(prep7) v(prep8)
+ v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(rdy5) v(rdy6) v(rdy7) v(rdy8)
+ v(xc1.xf.fa) v(xc2.xf.fa) v(xc3.xf.fa) v(xc4.xf.fa) v(xc5.xf.fa) v(xc6.xf.fa) v(xc7.xf.fa) v(xc8.xf.fa)
+ v(xc1.xf.fb) v(xc2.xf.fb) v(xc3.xf.fb) v(xc4.xf.fb) v(xc5.xf.fb) v(xc6.xf.fb) v(xc7.xf.fb) v(xc8.xf.fb)
+ v(xc1.xf.tail) v(xc2.xf.tail) v(xc3.xf.tail) v(xc4.xf.tail) v(xc5.xf.tail) v(xc6.xf.tail) v(xc7.xf.tail) v(xc8.xf.tail)
tran 5n $&tstop 0 10n
cd $here
* EN and PRE as the macro's pins see them, after the inverter buffers
let out1 = v(o1)
let en1 = v(enp1)
let pre1 = v(prep1)
let ready1 = v(rdy1)
let fa1 = v(xc1.xf.fa)
let fb1 = v(xc1.xf.fb)
let tail1 = v(xc1.xf.tail)
let bias_ok1 = v(ok1)
let out2 = v(o2)
let en2 = v(enp2)
let pre2 = v(prep2)
let ready2 = v(rdy2)
let fa2 = v(xc2.xf.fa)
let fb2 = v(xc2.xf.fb)
let tail2 = v(xc2.xf.tail)
let bias_ok2 = v(ok2)
let out3 = v(o3)
let en3 = v(enp3)
let pre3 = v(prep3)
let ready3 = v(rdy3)
let fa3 = v(xc3.xf.fa)
let fb3 = v(xc3.xf.fb)
let tail3 = v(xc3.xf.tail)
let bias_ok3 = v(ok3)
let out4 = v(o4)
let en4 = v(enp4)
let pre4 = v(prep4)
let ready4 = v(rdy4)
let fa4 = v(xc4.xf.fa)
let fb4 = v(xc4.xf.fb)
let tail4 = v(xc4.xf.tail)
let bias_ok4 = v(ok4)
let out5 = v(o5)
let en5 = v(enp5)
let pre5 = v(prep5)
let ready5 = v(rdy5)
let fa5 = v(xc5.xf.fa)
let fb5 = v(xc5.xf.fb)
let tail5 = v(xc5.xf.tail)
let bias_ok5 = v(ok5)
let out6 = v(o6)
let en6 = v(enp6)
let pre6 = v(prep6)
let ready6 = v(rdy6)
let fa6 = v(xc6.xf.fa)
let fb6 = v(xc6.xf.fb)
let tail6 = v(xc6.xf.tail)
let bias_ok6 = v(ok6)
let out7 = v(o7)
let en7 = v(enp7)
let pre7 = v(prep7)
let ready7 = v(rdy7)
let fa7 = v(xc7.xf.fa)
let fb7 = v(xc7.xf.fb)
let tail7 = v(xc7.xf.tail)
let bias_ok7 = v(ok7)
let out8 = v(o8)
let en8 = v(enp8)
let pre8 = v(prep8)
let ready8 = v(rdy8)
let fa8 = v(xc8.xf.fa)
let fb8 = v(xc8.xf.fb)
let tail8 = v(xc8.xf.tail)
let bias_ok8 = v(ok8)
write wake.raw out1 en1 pre1 ready1 fa1 fb1 tail1 bias_ok1 out2 en2 pre2 ready2 fa2 fb2 tail2 bias_ok2 out3 en3 pre3 ready3 fa3 fb3 tail3 bias_ok3 out4 en4 pre4 ready4 fa4 fb4 tail4 bias_ok4 out5 en5 pre5 ready5 fa5 fb5 tail5 bias_ok5 out6 en6 pre6 ready6 fa6 fb6 tail6 bias_ok6 out7 en7 pre7 ready7 fa7 fb7 tail7 bias_ok7 out8 en8 pre8 ready8 fa8 fb8 tail8 bias_ok8
* every input event that d_cosim saw, for the post script's hazard check
eprint clk rst_n d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_ok1 d_ok2 d_ok3 d_ok4 d_ok5 d_ok6 d_ok7 d_ok8 > wake_events.txt
echo "vdd = $&vdd" > wake.txt
echo "vin = $&vin" >> wake.txt
echo "t_en1 = $&t1" >> wake.txt
echo "t_en2 = $&t1" >> wake.txt
echo "t_en3 = $&t2" >> wake.txt
echo "t_en4 = $&t2" >> wake.txt
echo "t_en5 = $&t3" >> wake.txt
echo "t_en6 = $&t3" >> wake.txt
echo "t_en7 = $&t1" >> wake.txt
echo "t_en8 = $&t1" >> wake.txt
.endc
.end
