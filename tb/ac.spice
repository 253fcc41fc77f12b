* kavsleepamp ac bench: open-loop gain with OUT held at VDD/2 by a DC servo, and the loop gain
* of the 0.3 V unity-gain buffer (loop broken for AC by 1 GH / 1 F).  5 pF on each OUT.
* Writes ac.raw; kavs.post measures gain_db, ugb_hz, pm_deg, ugb_buf_hz, pm_buf_deg from it.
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
op
ac dec 20 0.1 100meg
let h_ol = v(out1)
let h_buf = -v(out2)/v(inn2)
write ac.raw h_ol h_buf
.endc
.end
