* kavsleepamp wake bench
*------------------------------------------------------------------------------
* wake.spice  -  wake-up of four buffers, sequencers in d_cosim
*------------------------------------------------------------------------------
* The whole macro in transistors, as four 0.3 V unity-gain buffers with 5 pF,
* each woken by its own kavs_seq.  Writes wake.raw and wake.txt; kavs.post
* prints t_wake_us, t_ready_us, ready_err_mv, ready_margin_us, fold_peak_mv,
* t_pre_us, wake_case and out_err_mv (worst case each).
* Each macro's BIAS_OK goes back to its own kavs_seq (design review FC-8).
* Needs build/seq/kavs_seq4.vvp (make seq), opened by a path relative to $ROOT.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc

* --- timing: 2 MHz clock, rising edges at k x 500 ns; EN 10 ns after the edge
* at 0.5 us (t1, cases 1, 2) and 10 ns before it (t2, cases 3, 4), so their PREs
* end at 2.5 us and 2.0 us; asleep until then from the operating point; tstop
* 15 us after t1, and 10 ns to spare ---
.param tclk=500n t1=0.51u t2=0.49u tstop=15.52u vin=0.3
.csparam vdd={vdd}
.csparam vin={vin}
.csparam t1={t1}
.csparam t2={t2}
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

* --- four kavs_seq in one Icarus simulation behind one input and one output
* vector (tb/kavs_seq4.sv): ivlng runs one simulation a process; din is
* {clk, rst_n, en1..en4, bias_ok1..bias_ok4} ---
* Keep one threshold at mid-supply: an unknown band would give Icarus a 0-x-1,
* two edges.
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
* 10 kohm; OUT held at 0 V (cases 1, 3) or VDD (cases 2, 4) by a bench switch
* while its EN is low (the initial condition only) ---
.model hold sw vt={-vdd/2} vh=0.01 ron=100 roff=1e15
XI1 vdd ib1 ibias_fix
XE1 vdd 0 en1    enp1  kavs_drv
XP1 vdd 0 pre_a1 prep1 kavs_drv
XS1 vin inp1 0 kavs_src
* case 1: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC1  vdd 0 ib1 inp1 o1 o1_1 vbp1 vbpc1 vbn1 vbnc1 vpre1 lg1 kavs_core
XCS1 vdd 0 o1_1 o1 vbp1 prep1 enp1 kavs_cs
XPD1 vdd 0 enp1 prep1 ib1 vbp1 vbpc1 vbn1 vbnc1 lg1 o1_1 vpre1 ok1 kavs_pd
CF1  ok1 0 2f   ; a flop's input
XW1  0 o1_1 vbp1 vbpc1 vbn1 vbnc1 lg1 vpre1 ib1 inp1 o1 kavs_wires
C1  o1 0 5p
S1  o1 0 0 en1 hold
XI2 vdd ib2 ibias_fix
XE2 vdd 0 en2    enp2  kavs_drv
XP2 vdd 0 pre_a2 prep2 kavs_drv
XS2 vin inp2 0 kavs_src
* case 2: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC2  vdd 0 ib2 inp2 o2 o1_2 vbp2 vbpc2 vbn2 vbnc2 vpre2 lg2 kavs_core
XCS2 vdd 0 o1_2 o2 vbp2 prep2 enp2 kavs_cs
XPD2 vdd 0 enp2 prep2 ib2 vbp2 vbpc2 vbn2 vbnc2 lg2 o1_2 vpre2 ok2 kavs_pd
CF2  ok2 0 2f   ; a flop's input
XW2  0 o1_2 vbp2 vbpc2 vbn2 vbnc2 lg2 vpre2 ib2 inp2 o2 kavs_wires
C2  o2 0 5p
S2  o2 vdd 0 en2 hold
XI3 vdd ib3 ibias_fix
XE3 vdd 0 en3    enp3  kavs_drv
XP3 vdd 0 pre_a3 prep3 kavs_drv
XS3 vin inp3 0 kavs_src
* case 3: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC3  vdd 0 ib3 inp3 o3 o1_3 vbp3 vbpc3 vbn3 vbnc3 vpre3 lg3 kavs_core
XCS3 vdd 0 o1_3 o3 vbp3 prep3 enp3 kavs_cs
XPD3 vdd 0 enp3 prep3 ib3 vbp3 vbpc3 vbn3 vbnc3 lg3 o1_3 vpre3 ok3 kavs_pd
CF3  ok3 0 2f   ; a flop's input
XW3  0 o1_3 vbp3 vbpc3 vbn3 vbnc3 lg3 vpre3 ib3 inp3 o3 kavs_wires
C3  o3 0 5p
S3  o3 0 0 en3 hold
XI4 vdd ib4 ibias_fix
XE4 vdd 0 en4    enp4  kavs_drv
XP4 vdd 0 pre_a4 prep4 kavs_drv
XS4 vin inp4 0 kavs_src
* case 4: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC4  vdd 0 ib4 inp4 o4 o1_4 vbp4 vbpc4 vbn4 vbnc4 vpre4 lg4 kavs_core
XCS4 vdd 0 o1_4 o4 vbp4 prep4 enp4 kavs_cs
XPD4 vdd 0 enp4 prep4 ib4 vbp4 vbpc4 vbn4 vbnc4 lg4 o1_4 vpre4 ok4 kavs_pd
CF4  ok4 0 2f   ; a flop's input
XW4  0 o1_4 vbp4 vbpc4 vbn4 vbnc4 lg4 vpre4 ib4 inp4 o4 kavs_wires
C4  o4 0 5p
S4  o4 vdd 0 en4 hold

.control
set num_threads=1
set here = "$inputdir"
cd $ROOT
* ivlng hangs, not fails, on a vvp it cannot open: check first
set vvp_ok = `test -f build/seq/kavs_seq4.vvp && echo 1 || echo 0`
if $vvp_ok = 0
  echo "wake: no build/seq/kavs_seq4.vvp under the project root (make seq)"
  quit 1
end
save v(o1) v(o2) v(o3) v(o4) v(ok1) v(ok2) v(ok3) v(ok4) v(enp1) v(enp2) v(enp3) v(enp4) v(prep1) v(prep2) v(prep3) v(prep4) v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(xc1.xf.fa) v(xc1.xf.fb) v(xc2.xf.fa) v(xc2.xf.fb) v(xc3.xf.fa) v(xc3.xf.fb) v(xc4.xf.fa) v(xc4.xf.fb)
tran 5n $&tstop 0 10n
cd $here
* EN and PRE as the macro's pins see them, after the inverter buffers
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
let fa1 = v(xc1.xf.fa)
let fb1 = v(xc1.xf.fb)
let fa2 = v(xc2.xf.fa)
let fb2 = v(xc2.xf.fb)
let fa3 = v(xc3.xf.fa)
let fb3 = v(xc3.xf.fb)
let fa4 = v(xc4.xf.fa)
let fb4 = v(xc4.xf.fb)
let bias_ok1 = v(ok1)
let bias_ok2 = v(ok2)
let bias_ok3 = v(ok3)
let bias_ok4 = v(ok4)
write wake.raw out1 out2 out3 out4 en1 en2 en3 en4 pre1 pre2 pre3 pre4 ready1 ready2 ready3 ready4 fa1 fb1 fa2 fb2 fa3 fb3 fa4 fb4 bias_ok1 bias_ok2 bias_ok3 bias_ok4
echo "vdd = $&vdd" > wake.txt
echo "vin = $&vin" >> wake.txt
echo "t_en1 = $&t1" >> wake.txt
echo "t_en2 = $&t1" >> wake.txt
echo "t_en3 = $&t2" >> wake.txt
echo "t_en4 = $&t2" >> wake.txt
.endc
.end
