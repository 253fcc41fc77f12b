* kavsleepamp sequencer co-simulation bench
*------------------------------------------------------------------------------
* seq_cosim.spice  -  kavs_seq's RTL in ngspice, Icarus through d_cosim
*------------------------------------------------------------------------------
* Needs build/seq/kavs_seq.vvp (make seq).  Runs from any folder: .control
* changes to the project root (this deck's folder's parent, or
* ngspice -D seq_root=ROOT -b tb/seq_cosim.spice), against which the vvp path
* resolves.  Prints name = number lines; a failed measure prints no number;
* it and every failed check count in cosim_failures, and exit status is 1.

.param vdd=1.2      $ analog supply: 1.08 / 1.2 / 1.32 V at the corners
.param tclk=500n    $ 2 MHz bench clock
.param n_pre=2      $ the counts the vvp was built with (SEQ_N_PRE, SEQ_N_RDY):
.param n_rdy=3      $ the checks and the EN timing below follow them
* EN pulse 1: up at 2.01 us, 10 ns after a clock edge; down one cycle after
* READY's latest time.  Pulse 2: up 2.5 cycles later (clock low phase), down
* 1.5 cycles later, before PRE can fall.  Both falls are 10 ns after an edge.
.param t_on1=2.01u
.param t_off1={t_on1 + (n_pre + n_rdy + 3)*tclk}
.param t_on2={t_off1 + 2.5*tclk}
.param t_off2={t_on2 + 1.5*tclk}
.param t_stop={t_off2 + 2*tclk}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam n_pre={n_pre}
.csparam n_rdy={n_rdy}
.csparam t_on2={t_on2}
.csparam t_stop={t_stop}

* ---- Analog stimulus ----
* Clock rising edges at 0, 0.5 us, 1 us, ... (1 ns edges).
vclk clk_a 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
vrst rst_a 0 {vdd}
* BIAS_OK held high: this bench checks the count from EN alone (the flag's
* cases run with the macro in tb/seqcases.spice).
vbok bok_a 0 {vdd}
ven en_a 0 PWL(0 0 {t_on1} 0 {t_on1+1n} {vdd} {t_off1} {vdd} {t_off1+1n} 0
+              {t_on2} 0 {t_on2+1n} {vdd} {t_off2} {vdd} {t_off2+1n} 0)

* ---- Analog to digital ----
* One threshold at mid-supply: in_low = in_high leaves no band where the
* bridge outputs unknown, which Icarus would see as a 0->x->1 double edge.
aadc [clk_a rst_a en_a bok_a] [clk rst_n en bias_ok] adcb
.model adcb adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=1n fall_delay=1n

* ---- The sequencer: ports in the module's order, inputs then outputs ----
* Keep the vvp path lower case: ngspice 45 lowercases a .model card's strings
* (the root given to cd keeps its case).
adut [clk rst_n en bias_ok] [pre ready] seqmod
.model seqmod d_cosim delay=1n simulation="ivlng" sim_args=["build/seq/kavs_seq.vvp"]

* ---- Digital to analog, with a small RC load on each copy ----
adac [pre ready] [pre_d ready_d] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n
rpre pre_d pre_a 1k      $ 1k and 100 fF: 0.1 ns, a light load next to the 1 ns edges
cpre pre_a 0 100f
rrdy ready_d ready_a 1k
crdy ready_a 0 100f

.control
set num_threads=1
* The project root: the relative vvp path in seqmod resolves against it.
if $?seq_root
  echo "seq_root given: $seq_root"
else
  set seq_root = "$inputdir/.."
end
cd $seq_root
* ivlng 45 can hang, not fail, on a vvp it cannot open: check first.
set vvp_ok = `test -f build/seq/kavs_seq.vvp && echo 1 || echo 0`
if $vvp_ok = 0
  echo "error: no build/seq/kavs_seq.vvp under $seq_root (make seq)"
  quit 1
end

tran 1n $&t_stop 0 1n

let vh = vdd/2
let nfail = 0

meas tran t_pre_rise TRIG v(en_a) VAL=$&vh RISE=1 TARG v(pre_a) VAL=$&vh RISE=1
meas tran t_pre_fall TRIG v(en_a) VAL=$&vh RISE=1 TARG v(pre_a) VAL=$&vh FALL=1
meas tran t_ready    TRIG v(en_a) VAL=$&vh RISE=1 TARG v(ready_a) VAL=$&vh RISE=1
meas tran t_clr_rdy  TRIG v(en_a) VAL=$&vh FALL=1 TARG v(ready_a) VAL=$&vh FALL=1
meas tran t_clr_pre  TRIG v(en_a) VAL=$&vh FALL=2 TARG v(pre_a) VAL=$&vh FALL=2
* READY must stay low through pulse 2 (EN drops before the count ends).
meas tran rdy_max2 MAX v(ready_a) FROM=$&t_on2 TO=$&t_stop

* A vector that a failed meas did not make has no length: the test is false.
if length(t_pre_rise) > 0
  let t_pre_rise_ns = t_pre_rise*1e9
  print t_pre_rise_ns
  if t_pre_rise_ns > 5
    echo "error: PRE rose more than 5 ns after EN"
    let nfail = nfail + 1
  end
else
  echo "error: meas t_pre_rise failed"
  let nfail = nfail + 1
end

* PRE falls N_PRE cycles after the synchronised EN: on the (n_pre+2)th clock
* edge after EN, so between (n_pre+1) and (n_pre+2) periods after EN, plus
* the bridges' few ns.
if length(t_pre_fall) > 0
  let t_pre_fall_us = t_pre_fall*1e6
  print t_pre_fall_us
  if t_pre_fall < (n_pre+1)*tclk or t_pre_fall > (n_pre+2)*tclk + 5n
    echo "error: PRE fell outside its window"
    let nfail = nfail + 1
  end
else
  echo "error: meas t_pre_fall failed"
  let nfail = nfail + 1
end

* READY rises exactly n_rdy periods after PRE falls (both on clock edges).
if length(t_ready) > 0
  let t_ready_us = t_ready*1e6
  print t_ready_us
  if length(t_pre_fall) > 0
    if abs(t_ready - t_pre_fall - n_rdy*tclk) > 2n
      echo "error: READY did not rise n_rdy cycles after PRE fell"
      let nfail = nfail + 1
    end
  end
else
  echo "error: meas t_ready failed"
  let nfail = nfail + 1
end

* EN low clears at once: no clock edge lies within 5 ns of either EN fall.
if length(t_clr_rdy) > 0
  let t_clear_ready_ns = t_clr_rdy*1e9
  print t_clear_ready_ns
  if t_clear_ready_ns > 5
    echo "error: READY not cleared at once by EN low"
    let nfail = nfail + 1
  end
else
  echo "error: meas t_clr_rdy failed"
  let nfail = nfail + 1
end

if length(t_clr_pre) > 0
  let t_clear_pre_ns = t_clr_pre*1e9
  print t_clear_pre_ns
  if t_clear_pre_ns > 5
    echo "error: PRE not cleared at once by EN low"
    let nfail = nfail + 1
  end
else
  echo "error: meas t_clr_pre failed"
  let nfail = nfail + 1
end

if length(rdy_max2) > 0
  if rdy_max2 > 0.1*vdd
    echo "error: READY rose during EN pulse 2, which ends mid-count"
    let nfail = nfail + 1
  end
else
  echo "error: meas rdy_max2 failed"
  let nfail = nfail + 1
end

let cosim_failures = nfail
print cosim_failures
if nfail > 0
  quit 1
end
quit 0
.endc
.end
