* kavsleepamp wake bench: the whole macro in transistors with kavs_seq in d_cosim (Icarus).
* Four 0.3 V unity-gain buffers, 5 pF each: OUT held at 0 V (cases 1, 3) or VDD (cases 2, 4) until
* its EN edge; cases 1, 2 woken 10 ns after a CLK rising edge (episode 1), cases 3, 4 10 ns before
* one (episode 2).  ivlng runs one sequencer a process, so one kavs_seq serves both episodes: its EN
* rises for episode 1, falls after 16 us, and rises again; each buffer takes PRE and READY only in
* its own episode, and its EN stays high once it rose.  Each case runs >= 16 us after its edge; the
* settled value is the mean of the run's last 1 us.  Writes wake.raw and wake.txt; kavs.post
* prints t_wake_us, t_ready_us, ready_err_mv, ready_margin_us, fold_peak_mv, t_pre_us (worst case).
* Needs build/seq/kavs_seq.vvp (make seq), opened by a path relative to $ROOT.
.include ../cir/kavs_amp.spice
.include ibias.inc
.param tclk=500n t1=2.01u tep=16u t2=20.49u tstop=36.5u
.csparam vdd={vdd}
.csparam t1={t1}
.csparam t2={t2}
.csparam tstop={tstop}
VDD vdd 0 {vdd}
VCM cm 0 0.3
* --- clock, reset, the sequencer's EN (two episodes), each buffer's EN ---
VCLK clk_a 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
VRST rst_a 0 {vdd}
VENS ens 0 PWL(0 0 {t1} 0 {t1+1n} {vdd} {t1+tep} {vdd} {t1+tep+1n} 0 {t2} 0 {t2+1n} {vdd})
VEN1 en12 0 PWL(0 0 {t1} 0 {t1+1n} {vdd})
VEN2 en34 0 PWL(0 0 {t2} 0 {t2+1n} {vdd})
* --- kavs_seq: one threshold at mid-supply (no unknown band: Icarus would count 0-x-1 as two edges)
AADC [clk_a rst_a ens] [clk rst_n en] adcb
.model adcb adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=1n fall_delay=1n
ASEQ [clk rst_n en] [pre ready] seqmod
.model seqmod d_cosim delay=1n simulation="ivlng" sim_args=["build/seq/kavs_seq.vvp"]
ADAC [pre ready] [pre_a ready_a] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
* PRE and READY of each episode (bench gating, ideal)
BP12 pre12 0 V = v(pre_a) * (time < {t1+tep} ? 1 : 0)
BR12 rdy12 0 V = v(ready_a) * (time < {t1+tep} ? 1 : 0)
BP34 pre34 0 V = v(pre_a) * (time > {t1+tep+1u} ? 1 : 0)
BR34 rdy34 0 V = v(ready_a) * (time > {t1+tep+1u} ? 1 : 0)
* --- four buffers; OUT held by a bench switch while its EN is low ---
.model hold sw vt={-vdd/2} vh=0.01 ron=100 roff=1e15
XI1 vdd ib1 ibias_fix
X1  vdd 0 ib1 cm o1 o1 en12 pre12 kavs_amp
C1  o1 0 5p
S1  o1 0 0 en12 hold
XI2 vdd ib2 ibias_fix
X2  vdd 0 ib2 cm o2 o2 en12 pre12 kavs_amp
C2  o2 0 5p
S2  o2 vdd 0 en12 hold
XI3 vdd ib3 ibias_fix
X3  vdd 0 ib3 cm o3 o3 en34 pre34 kavs_amp
C3  o3 0 5p
S3  o3 0 0 en34 hold
XI4 vdd ib4 ibias_fix
X4  vdd 0 ib4 cm o4 o4 en34 pre34 kavs_amp
C4  o4 0 5p
S4  o4 vdd 0 en34 hold
.control
set num_threads=1
set here = "$inputdir"
cd $ROOT
* ivlng hangs, not fails, on a vvp it cannot open: check first
set vvp_ok = `test -f build/seq/kavs_seq.vvp && echo 1 || echo 0`
if $vvp_ok = 0
  echo "wake: no build/seq/kavs_seq.vvp under the project root (make seq)"
  quit 1
end
save v(o1) v(o2) v(o3) v(o4) v(en12) v(en34) v(pre12) v(pre34) v(rdy12) v(rdy34) v(x1.xc.xf.fa) v(x1.xc.xf.fb) v(x2.xc.xf.fa) v(x2.xc.xf.fb) v(x3.xc.xf.fa) v(x3.xc.xf.fb) v(x4.xc.xf.fa) v(x4.xc.xf.fb)
tran 5n $&tstop 0 10n
cd $here
let out1 = v(o1)
let out2 = v(o2)
let out3 = v(o3)
let out4 = v(o4)
let en1 = v(en12)
let en2 = v(en12)
let en3 = v(en34)
let en4 = v(en34)
let pre1 = v(pre12)
let pre2 = v(pre12)
let pre3 = v(pre34)
let pre4 = v(pre34)
let ready1 = v(rdy12)
let ready2 = v(rdy12)
let ready3 = v(rdy34)
let ready4 = v(rdy34)
let fa1 = v(x1.xc.xf.fa)
let fb1 = v(x1.xc.xf.fb)
let fa2 = v(x2.xc.xf.fa)
let fb2 = v(x2.xc.xf.fb)
let fa3 = v(x3.xc.xf.fa)
let fb3 = v(x3.xc.xf.fb)
let fa4 = v(x4.xc.xf.fa)
let fb4 = v(x4.xc.xf.fb)
write wake.raw out1 out2 out3 out4 en1 en2 en3 en4 pre1 pre2 pre3 pre4 ready1 ready2 ready3 ready4 fa1 fb1 fa2 fb2 fa3 fb3 fa4 fb4
echo "vdd = $&vdd" > wake.txt
echo "t_en1 = $&t1" >> wake.txt
echo "t_en2 = $&t1" >> wake.txt
echo "t_en3 = $&t2" >> wake.txt
echo "t_en4 = $&t2" >> wake.txt
.endc
.end
