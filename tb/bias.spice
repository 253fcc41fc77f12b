* kavsleepamp bias bench
*------------------------------------------------------------------------------
* bias.spice  -  bias start from EN, margins, reference match
*------------------------------------------------------------------------------
* Node voltages only (labelled nets), so that it also runs on the extracted core.
* DUT 1, woken: EN at 1 us and PRE for 1.5 us (the sequencer's shortest), both
* through drive.inc's buffer; INP behind its source impedance.  The post script
* gives t_bias_us (last exit of VBN, VBNC, VBP, VBPC from 1% of final),
* vibias_max_v and idd_peak_ua.
* DUT 2, enabled at DC as a 0.3 V buffer: kit-device replicas at its node
* voltages, swept in VDS, give each knee (gds within 2x its value at 0.5 V):
*   ir    fold sink (gate VBN)             margin_min_mv  = min V_x,n - knee
*   irp   load (gate LG)                   margin_p_mv    = min V_x,p - knee
*   ircn  reference cascode XMN1C          ref_casc_n_mv  = its VDS - knee
*   ircp  reference-side load cascode XMPA ref_casc_p_mv  = its VSD - knee
* ref_match_mv: worst |reference lower device's VDS - its copies'| (FC-1).
* The two margins again at -40 C and 85 C (same process and supply) give
* margin_ratio_n and margin_ratio_p (FC-3: PTAT reads about 1.5).
* p side (RV5-4): ref_match_p_mv = |V(xpa) - V(xpb)|, the two loads' VSD
* difference; the reference-side margin split as kavs_bias builds it,
*   VDD - xpa = VSD(XMRP) + (yp - zp) + (zp - xpa)
*   rep_p_mv   replica load XMRP's VSD less the load's knee
*   drop_p_mv  the rppd drop, yp - zp
*   step_p_mv  the weak-inversion step VSG(XMBP) - VSG(XMPA) = zp - xpa
* and step_ratio_p (the step at 85 C over that at -40 C).
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc
.param ton=1u tpre=1.5u
.csparam vdd={vdd}
.csparam ton={ton}
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCM cm 0 0.3

* DUT 1, woken
VEN en_l 0 PWL(0 0 {ton} 0 {ton+1n} {vdd})
VPR pre_l 0 PWL(0 0 {ton} 0 {ton+1n} {vdd} {ton+tpre} {vdd} {ton+tpre+1n} 0)
XDE vdrv 0 en_l en kavs_drv
XDP vdrv 0 pre_l pre kavs_drv
XS1 cm inp1 0 kavs_src
XI1 vdd ib1 ibias_fix
X1  vdd 0 ib1 inp1 o1 o1 en pre en ok1 kavs_amp
CF1 ok1 0 2f   ; a flop's input
C1  o1 0 5p

* DUT 2, enabled at DC
XS2 cm inp2 0 kavs_src
XI2 vdd ib2 ibias_fix
* DUT 2: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC2  vdd 0 ib2 inp2 o2 o1_2 vbp2 vbpc2 vbn2 vbnc2 vpre2 lg2 kavs_core
XCS2 vdd 0 o1_2 o2 vbn2 vbnc2 vdrv vdrv kavs_cs
XPD2 vdd 0 vdrv 0 ib2 vbp2 vbpc2 vbn2 vbnc2 lg2 o1_2 vpre2 ok2 kavs_pd
CF2  ok2 0 2f   ; a flop's input
XW2  0 o1_2 vbp2 vbpc2 vbn2 vbnc2 lg2 vpre2 ib2 inp2 o2 kavs_wires
C2  o2 0 5p

* replicas at DUT 2's node voltages (E-sources copy them)
ERN  grn 0 vbn2 0 1
XRN  drn grn 0 0 sg13_lv_nmos w=16u l=2u ng=8           ; fold sink
VRN  drn 0 0.3
ERP  grp 0 lg2 0 1
XRP  drp grp vdd vdd sg13_lv_pmos w=3.375u l=6u ng=9    ; load
VRP  vdd drp 0.3
ECNS scn 0 xc2.xb.xr 0 1
ECNG gcn 0 vbnc2 0 1
XRCN dcn gcn scn 0 sg13_lv_nmos w=8u l=1u ng=2          ; reference cascode XMN1C
VRCN dcn scn 0.3
ECPS scp 0 xc2.xf.xpa 0 1
ECPG gcp 0 vbpc2 0 1
XRCP dcp gcp scp vdd sg13_lv_pmos w=13.5u l=0.5u ng=9   ; reference-side load cascode XMPA
VRCP scp dcp 0.3

.control
set num_threads=1
save v(en) v(x1.vbn) v(x1.vbnc) v(x1.vbp) v(x1.vbpc) v(ib1) i(vdd) i(vrn) i(vrp) i(vrcn) i(vrcp)
+ v(xc2.xf.fa) v(xc2.xf.fb) v(xc2.xb.xr) v(xc2.xf.xpa) v(xc2.xf.xpb) v(ib2) v(lg2)
+ v(xc2.xb.zp) v(xc2.xb.yp)
tran 5n 8u 0 10n
let vbn = v(x1.vbn)
let vbnc = v(x1.vbnc)
let vbp = v(x1.vbp)
let vbpc = v(x1.vbpc)
let ibias = v(ib1)
* DUT 1's supply current alone: DUT 2 and the replicas are constant
let idd = -i(vdd)
let idd = idd - idd[0]
write bias.raw en vbn vbnc vbp vbpc ibias idd
set appendwrite
echo "vdd = $&vdd" > bias.txt
echo "t_en = $&ton" >> bias.txt
* DUT 2 at the corner's temperature (tag c), then at -40 C and 85 C
op
let fa_c = v(xc2.xf.fa)
let fb_c = v(xc2.xf.fb)
let xr_c = v(xc2.xb.xr)
let xpa_c = v(xc2.xf.xpa)
let xpb_c = v(xc2.xf.xpb)
let ib_c = v(ib2)
let lg_c = v(lg2)
let zp_c = v(xc2.xb.zp)
let yp_c = v(xc2.xb.yp)
echo "fa_c = $&fa_c" >> bias.txt
echo "fb_c = $&fb_c" >> bias.txt
echo "xr_c = $&xr_c" >> bias.txt
echo "xpa_c = $&xpa_c" >> bias.txt
echo "xpb_c = $&xpb_c" >> bias.txt
echo "ib_c = $&ib_c" >> bias.txt
echo "lg_c = $&lg_c" >> bias.txt
echo "zp_c = $&zp_c" >> bias.txt
echo "yp_c = $&yp_c" >> bias.txt
dc VRN 0 0.6 2m
let ir_c = -i(VRN)
write bias.raw ir_c
dc VRP 0 0.6 2m
let irp_c = -i(VRP)
write bias.raw irp_c
dc VRCN 0 0.6 2m
let ircn_c = -i(VRCN)
write bias.raw ircn_c
dc VRCP 0 0.6 2m
let ircp_c = -i(VRCP)
write bias.raw ircp_c
option temp=-40
op
let fa_m40 = v(xc2.xf.fa)
let fb_m40 = v(xc2.xf.fb)
let xr_m40 = v(xc2.xb.xr)
let xpa_m40 = v(xc2.xf.xpa)
let xpb_m40 = v(xc2.xf.xpb)
let ib_m40 = v(ib2)
let lg_m40 = v(lg2)
let zp_m40 = v(xc2.xb.zp)
let yp_m40 = v(xc2.xb.yp)
echo "fa_m40 = $&fa_m40" >> bias.txt
echo "fb_m40 = $&fb_m40" >> bias.txt
echo "xr_m40 = $&xr_m40" >> bias.txt
echo "xpa_m40 = $&xpa_m40" >> bias.txt
echo "xpb_m40 = $&xpb_m40" >> bias.txt
echo "ib_m40 = $&ib_m40" >> bias.txt
echo "lg_m40 = $&lg_m40" >> bias.txt
echo "zp_m40 = $&zp_m40" >> bias.txt
echo "yp_m40 = $&yp_m40" >> bias.txt
dc VRN 0 0.6 2m
let ir_m40 = -i(VRN)
write bias.raw ir_m40
dc VRP 0 0.6 2m
let irp_m40 = -i(VRP)
write bias.raw irp_m40
option temp=85
op
let fa_85 = v(xc2.xf.fa)
let fb_85 = v(xc2.xf.fb)
let xr_85 = v(xc2.xb.xr)
let xpa_85 = v(xc2.xf.xpa)
let xpb_85 = v(xc2.xf.xpb)
let ib_85 = v(ib2)
let lg_85 = v(lg2)
let zp_85 = v(xc2.xb.zp)
let yp_85 = v(xc2.xb.yp)
echo "fa_85 = $&fa_85" >> bias.txt
echo "fb_85 = $&fb_85" >> bias.txt
echo "xr_85 = $&xr_85" >> bias.txt
echo "xpa_85 = $&xpa_85" >> bias.txt
echo "xpb_85 = $&xpb_85" >> bias.txt
echo "ib_85 = $&ib_85" >> bias.txt
echo "lg_85 = $&lg_85" >> bias.txt
echo "zp_85 = $&zp_85" >> bias.txt
echo "yp_85 = $&yp_85" >> bias.txt
dc VRN 0 0.6 2m
let ir_85 = -i(VRN)
write bias.raw ir_85
dc VRP 0 0.6 2m
let irp_85 = -i(VRP)
write bias.raw irp_85
.endc
.end
