* kavsleepamp kick bench
*------------------------------------------------------------------------------
* kick.spice  -  the sampling array switched onto OUT
*------------------------------------------------------------------------------
* How a SAR ADC uses the buffer (design review RV5-1): two 0.3 V unity-gain
* buffers, awake from the operating point, each with 0.5 pF of wiring on OUT
* and a 5 pF sampling array behind a CMOS sampling switch of kit devices.
* The ADC's reset holds the array at 0 V (case 1) or VDD (case 2) while the
* switch is open; at t_rst the reset opens, at t_smp the switch closes and
* stays closed (the sampling phase).  AB is high (the macro awake, READY up).
* The run lasts 25 us: the settled value is OUT's mean over the last 1 us, 24 us
* after the kick, as the load gate's charge returns over several us (design
* review RVAB2-1: a window at 3 to 4 us read 0.57 mV off).  Writes kick.raw and
* kick.txt; kavs.post prints t_kick_us (t_smp to OUT's last exit from the 1 mV
* band around its settled value) and overshoot_pct (OUT's swing past settled, after its
* deepest point, over that depth), each the worse case, and both per case.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc
.param t_rst=0.9u t_smp=1u tstop=25u
.csparam vdd={vdd}
.csparam t_smp={t_smp}
.csparam tstop={tstop}
VDD  vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCM  cm 0 0.3

* --- the macro awake from DC: EN high, PRE low, through the drive buffers ---
XDE  vdrv 0 vdrv en  kavs_drv
XDP  vdrv 0 0    pre kavs_drv

* --- the ADC's switch control: phi rises at t_smp (1 ns edge) ---
VPHI phi_l 0 PWL(0 0 {t_smp} 0 {t_smp+1n} {vdd})
XDN  vdrv 0 phi_l phi  kavs_drv
XDB  vdrv 0 phi   phib kavs_inv

* --- the sampling switch: a transmission gate of minimum length, as a SAR's
* bootstrap-free switch.  Its resistance at 0.3 V, by a dc sweep of the pair
* alone: 297 ohm at tt, 1.2 V, 27 C (4.2u/8.4u gave 283, 2.5u/5u 504); about
* 190 to 580 ohm over the five corners, and up to 18 kohm near mid-supply at
* ss, 1.08 V, -40 C, which the array at VDD passes through ---
.subckt kavs_sw a b phi phib vdd vss
XMN a phi  b vss sg13_lv_nmos w=4u l=0.13u     ; carries the low side: about 300 ohm at 0.3 V, tt
XMP a phib b vdd sg13_lv_pmos w=8u l=0.13u     ; twice n: the high side
.ends kavs_sw

* --- the ADC's reset of the array: a bench switch, open from t_rst ---
VRST rst 0 PWL(0 1 {t_rst} 1 {t_rst+1n} 0)
.model rsw sw vt=0.5 vh=0.01 ron=10 roff=1e15

* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
* case 1: array reset to 0 V
XS1 cm inp1 0 kavs_src
XI1 vdd ib1 ibias_fix
X1  vdd 0 ib1 inp1 out1 out1 en pre en ok1 kavs_amp
CF1 ok1 0 2f       ; a flop's input
CW1 out1 0 0.5p    ; wiring to the array
XW1 out1 arr1 phi phib vdd 0 kavs_sw
CA1 arr1 0 5p      ; the sampling array
SR1 arr1 0 rst 0 rsw

* case 2: array reset to VDD
XS2 cm inp2 0 kavs_src
XI2 vdd ib2 ibias_fix
X2  vdd 0 ib2 inp2 out2 out2 en pre en ok2 kavs_amp
CF2 ok2 0 2f       ; a flop's input
CW2 out2 0 0.5p    ; wiring to the array
XW2 out2 arr2 phi phib vdd 0 kavs_sw
CA2 arr2 0 5p      ; the sampling array
SR2 arr2 vdd rst 0 rsw

.control
set num_threads=1
save v(out1) v(out2) v(arr1) v(arr2)
tran 1n $&tstop 0 5n
let out1 = v(out1)
let out2 = v(out2)
let arr1 = v(arr1)
let arr2 = v(arr2)
write kick.raw out1 out2 arr1 arr2
echo "vdd = $&vdd" > kick.txt
echo "t_smp = $&t_smp" >> kick.txt
.endc
.end
