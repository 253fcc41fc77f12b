* kavsleepamp bias bench: the bias from EN, and the cascoded lower devices' margin over their knee.
* Node voltages only (labelled nets of the schematic), no device parameters, so it can run on an
* extracted core.  DUT 1 is woken: EN at 1 us, PRE for 1.5 us (the shortest the sequencer gives:
* EN just before a CLK edge, N_PRE = 2); t_bias_us is the last time a bias line (VBN, VBNC, VBP,
* VBPC) is outside 1% of its final value; vibias_max_v the highest IBIAS (the fixture's compliance
* shows a start that fails); idd_peak_ua the peak supply current.  DUT 2 is enabled at DC: a replica
* of a fold sink (gate on DUT 2's VBN) and of a load lower device (gate on its LG) are swept in VDS;
* knee = where the current comes within 2% of its saturation line (fit 0.4..0.6 V).  margin_min_mv
* = V_x (the lower of the two fold nodes, DUT 1's final) - knee; margin_p_mv the same for the load
* (VDD - the higher of its two lower devices' drains).
.include ../cir/kavs_amp.spice
.include ibias.inc
.param ton=1u tpre=1.5u tstop=8u
.csparam vdd={vdd}
.csparam ton={ton}
VDD vdd 0 {vdd}
VCM cm 0 0.3
VEN en 0 PWL(0 0 {ton} 0 {ton+1n} {vdd})
VPR pre 0 PWL(0 0 {ton} 0 {ton+1n} {vdd} {ton+tpre} {vdd} {ton+tpre+1n} 0)
XI1 vdd ib1 ibias_fix
X1  vdd 0 ib1 cm o1 o1 en pre kavs_amp
C1  o1 0 5p
* DUT 2, enabled at DC, and the replicas (kit devices, as in the blocks)
XI2 vdd ib2 ibias_fix
X2  vdd 0 ib2 cm o2 o2 vdd 0 kavs_amp
C2  o2 0 5p
ERN grn 0 x2.vbn 0 1
XRN drn grn 0 0 sg13_lv_nmos w=32u l=2u ng=16
VRN drn 0 0.3
ERP grp 0 x2.lg 0 1
XRP drp grp vdd vdd sg13_lv_pmos w=18u l=2u ng=18
VRP vdd drp 0.3
.control
set num_threads=1
save v(en) v(x1.vbn) v(x1.vbnc) v(x1.vbp) v(x1.vbpc) v(x1.xc.xf.fa) v(x1.xc.xf.fb) v(x1.xc.xf.xpa) v(x1.xc.xf.xpb) v(ib1) i(vdd) i(vrn) i(vrp)
tran 5n 8u 0 10n
let vbn = v(x1.vbn)
let vbnc = v(x1.vbnc)
let vbp = v(x1.vbp)
let vbpc = v(x1.vbpc)
* the lower of the two sides' V_x (reference and output side), point by point
let vxa = v(x1.xc.xf.fa)
let vxb = v(x1.xc.xf.fb)
let vx = vxa*(vxa le vxb) + vxb*(vxa gt vxb)
let vxpa = vdd - v(x1.xc.xf.xpa)
let vxpb = vdd - v(x1.xc.xf.xpb)
let vxp = vxpa*(vxpa le vxpb) + vxpb*(vxpa gt vxpb)
let ibias = v(ib1)
* the supply current of DUT 1 alone: the shared VDD also feeds DUT 2 (constant) and the replicas
let idd = -i(vdd)
let idd = idd - idd[0]
write bias.raw en vbn vbnc vbp vbpc vx vxp ibias idd
set appendwrite
dc VRN 0 0.6 2m
let ir = -i(VRN)
write bias.raw ir
dc VRP 0 0.6 2m
let irp = -i(VRP)
write bias.raw irp
echo "vdd = $&vdd" > bias.txt
echo "t_en = $&ton" >> bias.txt
.endc
.end
