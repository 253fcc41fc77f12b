* kavsleepamp supply bench
*------------------------------------------------------------------------------
* supply.spice  -  supply current, enabled and disabled, from a transient
*------------------------------------------------------------------------------
* Each macro on a supply of its own, the drive buffers on VDRV, so that only
* the macros' currents count.  idd_on_ua includes the 1 uA bias input;
* idd_off_na is the worst of the six sleeping macros.  The sleeping macros are
* built at deck level (as kavs_amp) so that the first stage's unparked nodes
* can be read asleep (design review RV5-6): fa and fb (the fold nodes) and
* tail (the pair's tail and n-well), printed for each at 20 us.  Macros 2 to 6
* sleep from the start (the operating point: a long sleep); macro 7 is awake
* from 1 us to 5 us and asleep for the last 15 us (a sleep after awake work).
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc
VDRV vdrv 0 {vdd}
VCM cm 0 0.3
* --- logic levels: EN up at 1 us, PRE high 1 us to 3 us (1 ns edges); sleep at 0 V;
* macro 7's EN down again at 5 us ---
VEN en_l 0 PWL(0 0 1u 0 1.001u {vdd})
VPR pre_l 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
VEN7 en7_l 0 PWL(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
XDE  vdrv 0 en_l  en  kavs_drv
XDP  vdrv 0 pre_l pre kavs_drv
XDE7 vdrv 0 en7_l en7 kavs_drv
XDE0 vdrv 0 0     en0  kavs_drv
XDP0 vdrv 0 0     pre0 kavs_drv
* --- the input sources: 0.3 V and 0 V, one source impedance for each macro ---
XS1 cm inp1 0 kavs_src
XS2 cm inp2 0 kavs_src
XS3 cm inp3 0 kavs_src
XS4 cm inp4 0 kavs_src
XS5 0  inp5 0 kavs_src
XS6 0  inp6 0 kavs_src
XS7 cm inp7 0 kavs_src
* enabled: 0.3 V unity-gain buffer, 5 pF
VDD1 vdd1 0 {vdd}
XI1 vdd1 ib1 ibias_fix
* AB tied to EN (awake as with READY up); asleep AB is low, as READY is
X1  vdd1 0 ib1 inp1 out1 out1 en pre en ok1 kavs_amp
CF1 ok1 0 2f   ; a flop's input
CL1 out1 0 5p
* disabled (bias off, EN = PRE = 0), buffers with OUT held: INP at 0.3 V, OUT
* low, at the input common mode and high.  Sleep is checked with OUT anywhere:
* with the plan's parking states, OUT low opened a path of on devices through
* the input pair (design review).
VDD2 vdd2 0 {vdd}
XI2  vdd2 ib2 ibias_fix ion=0
XC2  vdd2 0 ib2 inp2 o2 o1_2 vbp2 vbpc2 vbn2 vbnc2 vpre2 lg2 kavs_core
XCS2 vdd2 0 o1_2 o2 vbn2 vbnc2 en0 pre0 0 kavs_cs
XPD2 vdd2 0 en0 pre0 ib2 vbp2 vbpc2 vbn2 vbnc2 lg2 o1_2 vpre2 ok2 kavs_pd
XW2  0 o1_2 vbp2 vbpc2 vbn2 vbnc2 lg2 vpre2 ib2 inp2 o2 kavs_wires
CF2  ok2 0 2f   ; a flop's input
VO2 o2 0 0
VDD3 vdd3 0 {vdd}
XI3  vdd3 ib3 ibias_fix ion=0
XC3  vdd3 0 ib3 inp3 o3 o1_3 vbp3 vbpc3 vbn3 vbnc3 vpre3 lg3 kavs_core
XCS3 vdd3 0 o1_3 o3 vbn3 vbnc3 en0 pre0 0 kavs_cs
XPD3 vdd3 0 en0 pre0 ib3 vbp3 vbpc3 vbn3 vbnc3 lg3 o1_3 vpre3 ok3 kavs_pd
XW3  0 o1_3 vbp3 vbpc3 vbn3 vbnc3 lg3 vpre3 ib3 inp3 o3 kavs_wires
CF3  ok3 0 2f   ; a flop's input
VO3 o3 0 0.3
VDD4 vdd4 0 {vdd}
XI4  vdd4 ib4 ibias_fix ion=0
XC4  vdd4 0 ib4 inp4 o4 o1_4 vbp4 vbpc4 vbn4 vbnc4 vpre4 lg4 kavs_core
XCS4 vdd4 0 o1_4 o4 vbn4 vbnc4 en0 pre0 0 kavs_cs
XPD4 vdd4 0 en0 pre0 ib4 vbp4 vbpc4 vbn4 vbnc4 lg4 o1_4 vpre4 ok4 kavs_pd
XW4  0 o1_4 vbp4 vbpc4 vbn4 vbnc4 lg4 vpre4 ib4 inp4 o4 kavs_wires
CF4  ok4 0 2f   ; a flop's input
VO4 o4 0 {vdd}
* disabled, INP at 0 V, OUT low and high
VDD5 vdd5 0 {vdd}
XI5  vdd5 ib5 ibias_fix ion=0
XC5  vdd5 0 ib5 inp5 o5 o1_5 vbp5 vbpc5 vbn5 vbnc5 vpre5 lg5 kavs_core
XCS5 vdd5 0 o1_5 o5 vbn5 vbnc5 en0 pre0 0 kavs_cs
XPD5 vdd5 0 en0 pre0 ib5 vbp5 vbpc5 vbn5 vbnc5 lg5 o1_5 vpre5 ok5 kavs_pd
XW5  0 o1_5 vbp5 vbpc5 vbn5 vbnc5 lg5 vpre5 ib5 inp5 o5 kavs_wires
CF5  ok5 0 2f   ; a flop's input
VO5 o5 0 0
VDD6 vdd6 0 {vdd}
XI6  vdd6 ib6 ibias_fix ion=0
XC6  vdd6 0 ib6 inp6 o6 o1_6 vbp6 vbpc6 vbn6 vbnc6 vpre6 lg6 kavs_core
XCS6 vdd6 0 o1_6 o6 vbn6 vbnc6 en0 pre0 0 kavs_cs
XPD6 vdd6 0 en0 pre0 ib6 vbp6 vbpc6 vbn6 vbnc6 lg6 o1_6 vpre6 ok6 kavs_pd
XW6  0 o1_6 vbp6 vbpc6 vbn6 vbnc6 lg6 vpre6 ib6 inp6 o6 kavs_wires
CF6  ok6 0 2f   ; a flop's input
VO6 o6 0 {vdd}
* awake 1 us to 5 us as a 0.3 V buffer (PRE as macro 1, the bias input on with
* EN), then asleep: the sleep after awake work
VDD7 vdd7 0 {vdd}
VCT7 ctl7 0 PWL(0 0 1u 0 1.001u 1 5u 1 5.001u 0)   ; its bias input on with EN only
XI7  vdd7 ib7 ctl7 ibias_ctl
XC7  vdd7 0 ib7 inp7 o7 o1_7 vbp7 vbpc7 vbn7 vbnc7 vpre7 lg7 kavs_core
XCS7 vdd7 0 o1_7 o7 vbn7 vbnc7 en7 pre en7 kavs_cs
XPD7 vdd7 0 en7 pre ib7 vbp7 vbpc7 vbn7 vbnc7 lg7 o1_7 vpre7 ok7 kavs_pd
XW7  0 o1_7 vbp7 vbpc7 vbn7 vbnc7 lg7 vpre7 ib7 inp7 o7 kavs_wires
CF7  ok7 0 2f   ; a flop's input
CL7 o7 0 5p   ; OUT left to itself asleep, as the 5 pF load holds it
.control
set num_threads=1
save i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) v(out1)
+ v(xc2.xf.fa) v(xc3.xf.fa) v(xc4.xf.fa) v(xc5.xf.fa) v(xc6.xf.fa) v(xc7.xf.fa)
+ v(xc2.xf.fb) v(xc3.xf.fb) v(xc4.xf.fb) v(xc5.xf.fb) v(xc6.xf.fb) v(xc7.xf.fb)
+ v(xc2.xf.tail) v(xc3.xf.tail) v(xc4.xf.tail) v(xc5.xf.tail) v(xc6.xf.tail) v(xc7.xf.tail)
tran 10n 20u
* each current averaged over 15 us to 20 us
meas tran ion avg i(vdd1) from=15u to=20u
meas tran ioff0 avg i(vdd2) from=15u to=20u
meas tran ioff03 avg i(vdd3) from=15u to=20u
meas tran ioffv avg i(vdd4) from=15u to=20u
meas tran ioffl0 avg i(vdd5) from=15u to=20u
meas tran ioffl1 avg i(vdd6) from=15u to=20u
meas tran ioffa avg i(vdd7) from=15u to=20u
meas tran vout find v(out1) at=20u
if ion = 0 or ioff0 = 0 or ioff03 = 0 or ioffv = 0 or ioffl0 = 0 or ioffl1 = 0 or ioffa = 0
  echo "supply: a measure failed"
  quit 1
end
let idd_on_ua = -ion*1e6
let a = -ioff0*1e9
let b = -ioff03*1e9
let c = -ioffv*1e9
let d = -ioffl0*1e9
let e = -ioffl1*1e9
let f = -ioffa*1e9
let idd_off_na = a
if b > idd_off_na
  let idd_off_na = b
end
if c > idd_off_na
  let idd_off_na = c
end
if d > idd_off_na
  let idd_off_na = d
end
if e > idd_off_na
  let idd_off_na = e
end
if f > idd_off_na
  let idd_off_na = f
end
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_off_out0_na = $&a"
echo "idd_off_out03_na = $&b"
echo "idd_off_outvdd_na = $&c"
echo "idd_off_in0_out0_na = $&d"
echo "idd_off_in0_outvdd_na = $&e"
echo "idd_off_after_na = $&f"
* the unparked nodes asleep, at 20 us (each macro's name as its current's)
meas tran fa_out0_v find v(xc2.xf.fa) at=20u
meas tran fa_out03_v find v(xc3.xf.fa) at=20u
meas tran fa_outvdd_v find v(xc4.xf.fa) at=20u
meas tran fa_in0_out0_v find v(xc5.xf.fa) at=20u
meas tran fa_in0_outvdd_v find v(xc6.xf.fa) at=20u
meas tran fa_after_v find v(xc7.xf.fa) at=20u
meas tran fb_out0_v find v(xc2.xf.fb) at=20u
meas tran fb_out03_v find v(xc3.xf.fb) at=20u
meas tran fb_outvdd_v find v(xc4.xf.fb) at=20u
meas tran fb_in0_out0_v find v(xc5.xf.fb) at=20u
meas tran fb_in0_outvdd_v find v(xc6.xf.fb) at=20u
meas tran fb_after_v find v(xc7.xf.fb) at=20u
meas tran tail_out0_v find v(xc2.xf.tail) at=20u
meas tran tail_out03_v find v(xc3.xf.tail) at=20u
meas tran tail_outvdd_v find v(xc4.xf.tail) at=20u
meas tran tail_in0_out0_v find v(xc5.xf.tail) at=20u
meas tran tail_in0_outvdd_v find v(xc6.xf.tail) at=20u
meas tran tail_after_v find v(xc7.xf.tail) at=20u
.endc
.end
