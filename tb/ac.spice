* kavsleepamp ac bench: open-loop gain with OUT held at VDD/2 by a DC servo, and the loop gain
* of the 0.3 V unity-gain buffer (loop broken for AC by 1 GH / 1 F).  5 pF on each OUT.
.include ../cir/kavs_amp.spice
.include ibias.inc
VDD vdd 0 {vdd}
VCM cm 0 0.3
EMID mid 0 vdd 0 0.5
* --- open loop: INP = 0.3 V + AC; INN = 0.3 V + servo integrator output ---
VINP inp1 cm DC 0 AC 1
XI1 vdd ib1 ibias_fix
X1  vdd 0 ib1 inp1 inn1 out1 vdd 0 kavs_amp
CL1 out1 0 5p
GINT 0 s out1 mid 1e-9
CINT s 0 1
RINT s 0 1e15
ESRV inn1 cm s 0 1
* --- buffer loop gain: INN fed from OUT at DC, from VAC at AC ---
XI2 vdd ib2 ibias_fix
X2  vdd 0 ib2 cm inn2 out2 vdd 0 kavs_amp
CL2 out2 0 5p
LB  out2 inn2 1e9
CB  inn2 acs 1
VAC acs 0 DC 0 AC 1
.control
set num_threads=1
option method=gear reltol=1e-4
op
print v(out1) v(x1.o1) v(out2) v(x1.xc.xf.fa) v(x1.xc.xf.fb) v(x1.lg) v(x1.xc.xf.xpa) v(x1.xc.xf.tail) v(x1.vbn) v(x1.vbnc) v(x1.vbp) v(x1.vbpc) v(x1.xc.xb.xr) v(x1.xc.xb.yn) v(x1.xc.xb.yp) v(x1.vpre) v(ib1) i(vdd)
ac dec 20 0.1 100meg
let h_ol = v(out1)
let h_buf = -v(out2)/v(inn2)
write ac.raw h_ol h_buf
let g = db(h_ol)
meas ac gain_db find g at=0.1
meas ac ugb_hz when g=0 fall=1
let ph = 180/pi*cph(h_ol)
meas ac phu find ph when g=0 fall=1
let pm_deg = 180+phu
print pm_deg
let gb = db(h_buf)
meas ac ugb_buf when gb=0 fall=1
let phb = 180/pi*cph(h_buf)
meas ac phub find phb when gb=0 fall=1
let pm_buf = 180+phub
print pm_buf
.endc
.end
