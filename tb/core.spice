* kavsleepamp core bench
*------------------------------------------------------------------------------
* core.spice  -  the drawn core's lowest lower-device margin
*------------------------------------------------------------------------------
* The core as drawn (extracted under kavs_core.toml), loaded by its next stage:
* the second stage and the power-down network, as a 0.3 V unity-gain buffer
* with 5 pF, enabled.  Node voltages only.  Replicas of a fold sink (gate VBN)
* and of a load (gate LG) at the core's node voltages, swept in |VDS|, give
* each knee (gds within 2x its value at 0.5 V); the post script prints
* margin_n_mv, margin_p_mv and margin_mv, the lowest of the four lower devices'
* |VDS| above its knee.
.include ../cir/kavs_amp.spice
.include ibias.inc
.include drive.inc
.csparam vdd={vdd}
VDD vdd 0 {vdd}
VCM cm 0 0.3
XS  cm inp 0 kavs_src
XI  vdd ib ibias_fix
* the core under test: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC  vdd 0 ib inp out o1_ vbp vbpc vbn vbnc vpre lg kavs_core
XCS vdd 0 o1_ out vbn vbnc vdd vdd kavs_cs
XPD vdd 0 vdd 0 ib vbp vbpc vbn vbnc lg o1_ vpre ok kavs_pd
CF  ok 0 2f   ; a flop's input
XW  0 o1_ vbp vbpc vbn vbnc lg vpre ib inp out kavs_wires
CL  out 0 5p

* replicas
ERN  grn 0 vbn 0 1
XRN  drn grn 0 0 sg13_lv_nmos w=16u l=2u ng=8           ; fold sink
VRN  drn 0 0.3
ERP  grp 0 lg 0 1
XRP  drp grp vdd vdd sg13_lv_pmos w=3.375u l=6u ng=9    ; load
VRP  vdd drp 0.3

.control
set num_threads=1
save i(vrn) i(vrp) v(xc.xf.fa) v(xc.xf.fb) v(xc.xf.xpa) v(xc.xf.xpb)
op
let fa = v(xc.xf.fa)
let fb = v(xc.xf.fb)
let xpa = v(xc.xf.xpa)
let xpb = v(xc.xf.xpb)
echo "vdd = $&vdd" > core.txt
echo "fa = $&fa" >> core.txt
echo "fb = $&fb" >> core.txt
echo "xpa = $&xpa" >> core.txt
echo "xpb = $&xpb" >> core.txt
dc VRN 0 0.6 2m
let ir = -i(VRN)
write core.raw ir
set appendwrite
dc VRP 0 0.6 2m
let irp = -i(VRP)
write core.raw irp
.endc
.end
