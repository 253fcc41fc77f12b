* kavsleepamp supply bench
*------------------------------------------------------------------------------
* supply.spice  -  supply current, enabled and disabled, from a transient
*------------------------------------------------------------------------------
* Each macro on a supply of its own, the drive buffers on VDRV, so that only
* the macros' currents count.  idd_on_ua includes the 1 uA bias input;
* idd_off_na is the worst of the five sleeping macros.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc
VDRV vdrv 0 {vdd}
VCM cm 0 0.3
* --- logic levels: EN up at 1 us, PRE high 1 us to 3 us (1 ns edges); sleep at 0 V ---
VEN en_l 0 PWL(0 0 1u 0 1.001u {vdd})
VPR pre_l 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
XDE  vdrv 0 en_l  en  kavs_drv
XDP  vdrv 0 pre_l pre kavs_drv
XDE0 vdrv 0 0     en0  kavs_drv
XDP0 vdrv 0 0     pre0 kavs_drv
* --- the input sources: 0.3 V and 0 V, one source impedance for each macro ---
XS1 cm inp1 0 kavs_src
XS2 cm inp2 0 kavs_src
XS3 cm inp3 0 kavs_src
XS4 cm inp4 0 kavs_src
XS5 0  inp5 0 kavs_src
XS6 0  inp6 0 kavs_src
* enabled: 0.3 V unity-gain buffer, 5 pF
VDD1 vdd1 0 {vdd}
XI1 vdd1 ib1 ibias_fix
X1  vdd1 0 ib1 inp1 out1 out1 en pre ok1 kavs_amp
CF1 ok1 0 2f   ; a flop's input
CL1 out1 0 5p
* disabled (bias off, EN = PRE = 0), buffers with OUT held: INP at 0.3 V, OUT
* low, at the input common mode and high.  Sleep is checked with OUT anywhere:
* with the plan's parking states, OUT low opened a path of on devices through
* the input pair (design review).
VDD2 vdd2 0 {vdd}
XI2 vdd2 ib2 ibias_fix ion=0
X2  vdd2 0 ib2 inp2 o2 o2 en0 pre0 ok2 kavs_amp
CF2 ok2 0 2f   ; a flop's input
VO2 o2 0 0
VDD3 vdd3 0 {vdd}
XI3 vdd3 ib3 ibias_fix ion=0
X3  vdd3 0 ib3 inp3 o3 o3 en0 pre0 ok3 kavs_amp
CF3 ok3 0 2f   ; a flop's input
VO3 o3 0 0.3
VDD4 vdd4 0 {vdd}
XI4 vdd4 ib4 ibias_fix ion=0
X4  vdd4 0 ib4 inp4 o4 o4 en0 pre0 ok4 kavs_amp
CF4 ok4 0 2f   ; a flop's input
VO4 o4 0 {vdd}
* disabled, INP at 0 V, OUT low and high
VDD5 vdd5 0 {vdd}
XI5 vdd5 ib5 ibias_fix ion=0
X5  vdd5 0 ib5 inp5 o5 o5 en0 pre0 ok5 kavs_amp
CF5 ok5 0 2f   ; a flop's input
VO5 o5 0 0
VDD6 vdd6 0 {vdd}
XI6 vdd6 ib6 ibias_fix ion=0
X6  vdd6 0 ib6 inp6 o6 o6 en0 pre0 ok6 kavs_amp
CF6 ok6 0 2f   ; a flop's input
VO6 o6 0 {vdd}
.control
set num_threads=1
save i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) v(out1)
tran 10n 20u
* each current averaged over 15 us to 20 us
meas tran ion avg i(vdd1) from=15u to=20u
meas tran ioff0 avg i(vdd2) from=15u to=20u
meas tran ioff03 avg i(vdd3) from=15u to=20u
meas tran ioffv avg i(vdd4) from=15u to=20u
meas tran ioffl0 avg i(vdd5) from=15u to=20u
meas tran ioffl1 avg i(vdd6) from=15u to=20u
meas tran vout find v(out1) at=20u
if ion = 0 or ioff0 = 0 or ioff03 = 0 or ioffv = 0 or ioffl0 = 0 or ioffl1 = 0
  echo "supply: a measure failed"
  quit 1
end
let idd_on_ua = -ion*1e6
let a = -ioff0*1e9
let b = -ioff03*1e9
let c = -ioffv*1e9
let d = -ioffl0*1e9
let e = -ioffl1*1e9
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
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_off_out0_na = $&a"
echo "idd_off_out03_na = $&b"
echo "idd_off_outvdd_na = $&c"
echo "idd_off_in0_out0_na = $&d"
echo "idd_off_in0_outvdd_na = $&e"
.endc
.end
