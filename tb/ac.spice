* kavsleepamp ac bench
*------------------------------------------------------------------------------
* ac.spice  -  open-loop gain, buffer loop gain, output-side cascodes
*------------------------------------------------------------------------------
* DUT 1: open loop, OUT held at VDD/2 by a DC servo on INN.
* DUT 2: the 0.3 V unity-gain buffer, its loop broken for AC by 1 GH / 1 F.
* Replicas of DUT 2's output-side cascodes XMCB and XMPB at its node voltages,
* swept in |VDS|, give their knees (gds within 2x its value at 0.5 V).
* 5 pF on each OUT.  The post script prints gain_db, ugb_hz, pm_deg,
* ugb_buf_hz, pm_buf_deg, gain_buf_db, casc_n_mv, casc_p_mv.
.include ../cir/kavs_amp.spice
.include ibias.inc
VDD vdd 0 {vdd}
VCM cm 0 0.3
EMID mid 0 vdd 0 0.5

* DUT 1: INP = 0.3 V + AC; INN = 0.3 V + the servo integrator
VINP inp1 cm DC 0 AC 1
XI1 vdd ib1 ibias_fix
* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
X1  vdd 0 ib1 inp1 inn1 out1 vdd 0 vdd ok1 kavs_amp
CF1 ok1 0 2f   ; a flop's input
CL1 out1 0 5p
GINT 0 s out1 mid 1e-9
CINT s 0 1
RINT s 0 1e15
ESRV inn1 cm s 0 1

* DUT 2: INN fed from OUT at DC, from VAC at AC
XI2 vdd ib2 ibias_fix
* DUT 2: the macro built at deck level (as kavs_amp), so that the core's inner nets can be probed
XC2  vdd 0 ib2 cm inn2 o1_2 vbp2 vbpc2 vbn2 vbnc2 vpre2 lg2 kavs_core
XCS2 vdd 0 o1_2 out2 vbn2 vbnc2 vdd 0 vdd kavs_cs
XPD2 vdd 0 vdd 0 ib2 vbp2 vbpc2 vbn2 vbnc2 lg2 o1_2 vpre2 ok2 kavs_pd
CF2  ok2 0 2f   ; a flop's input
XW2  0 o1_2 vbp2 vbpc2 vbn2 vbnc2 lg2 vpre2 ib2 cm inn2 kavs_wires
CL2 out2 0 5p
LB  out2 inn2 1e9
CB  inn2 acs 1
VAC acs 0 DC 0 AC 1

* replicas of DUT 2's output-side cascodes
ECNS scn 0 xc2.xf.fb 0 1
ECNG gcn 0 vbnc2 0 1
XRCN dcn gcn scn 0 sg13_lv_nmos w=18u l=1u ng=3          ; XMCB
VRCN dcn scn 0.3
ECPS scp 0 xc2.xf.xpb 0 1
ECPG gcp 0 vbpc2 0 1
XRCP dcp gcp scp vdd sg13_lv_pmos w=13.5u l=0.5u ng=9    ; XMPB
VRCP scp dcp 0.3

.control
set num_threads=1
op
* the servo's operating point must be the intended one: OUT at VDD/2 and INN
* near the common mode (a linear servo can find a far one), else no figure
let dout = abs(v(out1) - v(mid))
let dinn = abs(v(inn1) - 0.3)
if dout > 1e-3
  echo "ac: the servo did not hold OUT at VDD/2: off by $&dout V"
  quit 1
end
if dinn > 0.05
  echo "ac: the servo put INN $&dinn V from the common mode"
  quit 1
end
let vds_cb = v(o1_2) - v(xc2.xf.fb)
let vsd_pb = v(xc2.xf.xpb) - v(o1_2)
echo "vds_cb = $&vds_cb" > ac.txt
echo "vsd_pb = $&vsd_pb" >> ac.txt
ac dec 20 0.1 100meg
let h_ol = v(out1)
let h_buf = -v(out2)/v(inn2)
write ac.raw h_ol h_buf
set appendwrite
dc VRCN 0 0.6 2m
let icb = -i(VRCN)
write ac.raw icb
dc VRCP 0 0.6 2m
let ipb = -i(VRCP)
write ac.raw ipb
.endc
.end
