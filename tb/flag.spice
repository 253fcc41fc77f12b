* kavsleepamp flag bench
*------------------------------------------------------------------------------
* flag.spice  -  the bias-present flag BIAS_OK alone, three macros
*------------------------------------------------------------------------------
* Three 0.3 V unity-gain buffers with 5 pF, EN at t_en through drive.inc's
* buffer, PRE high for 1.5 us (the sequencer's shortest); BIAS_OK loaded by a
* flop's input.  Node voltages only, so that it also runs on the extracted core.
*   A  (XFA) the bias input's reference ramped 0 -> 1.2 uA -> 0 over 480 us (5 nA/us:
*      the bias follows within 1%): the IBIAS at which BIAS_OK rises and falls
*   B  a normal start at 1 uA: BIAS_OK's edges and its rise after EN; the
*      flag's awake current, read through the macro's own devices: B is built
*      at deck level (as kavs_amp) with its power-down block kavs_pd (XPDB) on
*      a supply of its own, VDDP, so idd_flag is everything kavs_pd draws from
*      VDD awake: the flag's pull-up XFU, reference XFR1..4, loss detector XFZU
*      and inverters, and with them the kick's pull-up XKP and the parking
*      switches' leakage (design review RV5-5)
*   C  (XFC) bias input absent (ibias_fix ion = 0), awake from t_en to the end: the
*      highest BIAS_OK and OKP, and the macro's supply current
* The post script (kavs.post flag) prints ib_up_ua, ib_dn_ua, hyst_ratio,
* ramp_edges, start_edges, t_flag_us, mid_ns, idd_na, absent_pct, absent_okp_v,
* absent_us and idd_absent_na.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc
.param ton=1u tpre=1.5u tr0=5u trp=245u tr1=485u tstop=500u tsb=20u
.csparam vdd={vdd}
.csparam ton={ton}
.csparam tr0={tr0}
.csparam trp={trp}
.csparam tr1={tr1}
.csparam tsb={tsb}
.csparam tstop={tstop}
VDD  vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCM  cm 0 0.3

* --- logic: EN and PRE (1 ns edges) through the drive buffer, shared ---
VEN en_l 0 PWL(0 0 {ton} 0 {ton+1n} {vdd})
VPR pre_l 0 PWL(0 0 {ton} 0 {ton+1n} {vdd} {ton+tpre} {vdd} {ton+tpre+1n} 0)
XDE vdrv 0 en_l en kavs_drv
XDP vdrv 0 pre_l pre kavs_drv

* --- A: the reference ramped, 1 V on ctl = 1 uA; IBIAS through VIBA ---
VCTL ctl 0 PWL(0 0 {tr0} 0 {trp} 1.2 {tr1} 0)
XIA  vdd iba_s ctl ibias_ctl
VIBA iba_s iba 0
XSA  cm inpa 0 kavs_src
* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
XFA  vdd 0 iba inpa oa oa en pre en oka kavs_amp
CA   oa 0 5p
CFA  oka 0 2f   ; a flop's input

* --- B: a normal start at 1 uA, built as kavs_amp (cir/kavs_amp.spice) with
* kavs_pd on VDDP ---
XIB  vdd ibb ibias_fix
XSB  cm inpb 0 kavs_src
XCB  vdd  0 ibb inpb ob o1b vbpb vbpcb vbnb vbncb vpreb lgb kavs_core
XCSB vdd  0 o1b ob vbnb vbncb en pre en kavs_cs
VDDP vddp 0 {vdd}
XPDB vddp 0 en pre ibb vbpb vbpcb vbnb vbncb lgb o1b vpreb okb kavs_pd
XWB  0 o1b vbpb vbpcb vbnb vbncb lgb vpreb ibb inpb ob kavs_wires
CB   ob 0 5p
CFB  okb 0 2f   ; a flop's input

* --- C: bias input absent, on a supply of its own ---
VDDC vddc 0 {vdd}
XIC  vddc ibc ibias_fix ion=0
XSC  cm inpc 0 kavs_src
XFC  vddc 0 ibc inpc oc oc en pre en okc kavs_amp
CC   oc 0 5p
CFC  okc 0 2f   ; a flop's input

.control
set num_threads=1
save v(en) v(oka) v(okb) v(okc) v(xfc.xp.okp) i(viba) i(vddp) i(vddc)
tran 5n $&tstop 0 50n
let en = v(en)
let ok_a = v(oka)
let ok_b = v(okb)
let ok_c = v(okc)
let okp_c = v(xfc.xp.okp)
let ib_a = i(viba)
let idd_flag = -i(vddp)
let idd_c = -i(vddc)
write flag.raw en ok_a ok_b ok_c okp_c ib_a idd_flag idd_c
echo "vdd = $&vdd" > flag.txt
echo "t_en = $&ton" >> flag.txt
echo "t_ramp0 = $&tr0" >> flag.txt
echo "t_peak = $&trp" >> flag.txt
echo "t_ramp1 = $&tr1" >> flag.txt
echo "t_settle = $&tsb" >> flag.txt
.endc
.end
