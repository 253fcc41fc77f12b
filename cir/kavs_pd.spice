*------------------------------------------------------------------------------
* kavs_pd.spice  -  power-down parking, start kick, O1 precharge, bias flag
*------------------------------------------------------------------------------
* EN=0: each branch off through a gate at its off rail; no path of on devices
* joins the rails (LG to VSS, not VDD: "Design failures", items 3 and 4).
.subckt kavs_pd VDD VSS EN PRE IBIAS VBP VBPC VBN VBNC LG O1 VPRE BIAS_OK

* local inverter
XIP  ENB   EN   VDD  VDD  sg13_lv_pmos  w=0.3u l=0.5u   ; drives switch gates and the flag's reference only
XIN1 ENB   EN   ni   VSS  sg13_lv_nmos  w=0.3u l=1u     ; stacked and long: little sleep leakage
XIN2 ni    EN   VSS  VSS  sg13_lv_nmos  w=0.3u l=1u     ; its stack partner

* EN=0 parking (on-resistance far below each node's own; NMOS small: their gates sit at VDD in sleep and leak)
XSBP VBP   EN   VDD  VDD  sg13_lv_pmos  w=0.5u l=0.5u   ; tail, stage-2 load, sources off
XSPC VBPC  EN   VDD  VDD  sg13_lv_pmos  w=0.5u l=0.5u   ; load cascodes off
XSLG LG    ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; load gate low, behind off cascodes
XSBN VBN   ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; sinks and copies off
XSIB IBIAS ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; reference and follower off, bias input shunted
XSO1 O1    ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; driver off, OUT high-impedance
XSNC VBNC  ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; fold cascodes off

* start kick: IBIAS into VBNC from EN until VBP's copy runs
* Source it from IBIAS: VBNC then never rises above the reference's top.
XKS  k     ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.5u   ; parks k low in sleep: the kick fires at EN
XKP  k     VBP  VDD  VDD  sg13_lv_pmos  w=1u   l=2u     ; one PMOS unit (0.25 uA saturated) against XKN: k high, the kick off
XKN  k     VBN  VSS  VSS  sg13_lv_nmos  w=0.15u l=10u  ; 1/67 of an NMOS unit: k rises as soon as VBP's copy runs
XKK  VBNC  k    IBIAS VDD sg13_lv_pmos  w=0.5u l=2u     ; the kick: small, so that VBNC does not overshoot far

* PRE=1: O1 to the driver's replica VGS
XPRE O1    PRE  VPRE VSS  sg13_lv_nmos  w=1u   l=0.13u  ; precharges O1, and Cc through Rz

* bias-present flag (FC-8): a ratio comparator on OKP, high only when the whole
* loop runs.  VBP carries current only when VBN and VBNC both work, so a VBN
* present with the loop dead reads low.  Both lines scale together in a start,
* so their undershoot does not toggle it; the sinks set a floor in current.
XFU  OKP   VBP  VDD  VDD  sg13_lv_pmos  w=1u   l=2u     ; one PMOS unit: 0.25 uA when the bias runs
XFN  OKP   okz  VSS  VSS  sg13_lv_nmos  w=0.5u l=8u     ; 1/8 of an NMOS unit by measurement (56 to 81 nA at VDD/2): ratio 3.2 to 4.5
* okz is VBN while the bias input flows: XFG (gate IBIAS, source VBN) is the
* follower XMNF's copy and conducts while it does.  On a loss of the bias
* input the follower stops at once, but VBP lags for microseconds: XFZU then
* pulls okz up and XFN pulls OKP down hard.
XFG  okz   IBIAS VBN VSS  sg13_lv_nmos  w=1u   l=1u     ; the follower's VGS (0.31 V or more) across it: okz 1 mV above VBN
XFZU okz   VBP  VDD  VDD  sg13_lv_pmos  w=0.3u l=8u     ; a small VBP copy, 20 to 29 nA: okz's pull-up on a loss; into VBN otherwise
XFZZ okz   ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u   ; parks okz low asleep
* floor: a bias-free reference, 23 nA at tt (12 to 43 nA over corners),
* mirrored onto OKP.  Strong-inversion PMOS (gate tunnelling 10x below an
* NMOS's, and out of its channel, not into OKP); gate on ENB: off asleep.
XFR1 VDD   ENB  fr1  VDD  sg13_lv_pmos  w=0.15u l=60u   ; four segments, 240 um: 23 nA at full drive
XFR2 fr1   ENB  fr2  VDD  sg13_lv_pmos  w=0.15u l=60u
XFR3 fr2   ENB  fr3  VDD  sg13_lv_pmos  w=0.15u l=60u
XFR4 fr3   ENB  okr  VDD  sg13_lv_pmos  w=0.15u l=60u
XFD  okr   okr  VSS  VSS  sg13_lv_nmos  w=1u   l=4u  ng=2  ; mirror diode, 8 um2: trip levels' sigma 12% (10 samples, tt)
XFF  OKP   okr  VSS  VSS  sg13_lv_nmos  w=1u   l=4u  ng=2  ; fixed sink, 1x: the flag falls below it (bias lost)
XFS  OKP   okr  fs   VSS  sg13_lv_nmos  w=0.5u l=4u         ; switched sink, 0.5x: on only while the flag is low
XFW  fs    OKB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u       ; its switch: 1.5x to rise, 1x to fall (hysteresis)
XFZ  OKP   ENB  VSS  VSS  sg13_lv_nmos  w=0.3u l=0.3u       ; parks OKP low asleep: BIAS_OK low, no device under full voltage and current
XFI1P OKB  OKP  VDD  VDD  sg13_lv_pmos  w=0.3u l=2u     ; first inverter, long: a slow OKP crossing draws little
XFI1N OKB  OKP  fi   VSS  sg13_lv_nmos  w=0.3u l=2u     ; off with VDD across it asleep: a stack of two long ones
XFI1M fi   OKP  VSS  VSS  sg13_lv_nmos  w=0.3u l=2u     ; its stack partner
XFI2P BIAS_OK OKB VDD VDD sg13_lv_pmos  w=0.5u l=0.5u   ; second inverter: drives the pin
XFI2N BIAS_OK OKB VSS VSS sg13_lv_nmos  w=0.3u l=0.5u   ; its NMOS

* wire loads: estimates, each for the metal2 length it assumes (about 0.1 fF/um)
CWEN  EN   VSS  3f   ; estimate, 30 um
CWENB ENB  VSS  2f   ; estimate, 20 um
CWK   k    VSS  1f   ; estimate, 10 um
CWPRE PRE  VSS  3f   ; estimate, 30 um
CWOKP OKP  VSS  1f   ; estimate, 10 um
CWOKB OKB  VSS  1f   ; estimate, 10 um
CWOKR okr  VSS  1f   ; estimate, 10 um
CWOKZ okz  VSS  2f   ; estimate, 20 um: from XFG, beside the bias, to the comparator
CWOK  BIAS_OK VSS 3f ; estimate, 30 um: to the macro's pin

.ends kavs_pd
