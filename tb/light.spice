* kavsleepamp light-load bench
*------------------------------------------------------------------------------
* light.spice  -  buffer loop gain with the sampling switch open
*------------------------------------------------------------------------------
* Between samples the array is cut off and OUT sees only its wiring and the
* switch (design review RV5-2).  Two 0.3 V unity-gain buffers, loops broken for
* AC by 1 GH / 1 F: 20 fF (the switch's drain alone) and 1 pF (wiring and a
* partly connected array) on OUT.  The post script prints pm_20f_deg,
* gm_20f_db, pm_1p_deg, gm_1p_db, ugb_20f_hz, ugb_1p_hz and the worse of
* each margin, pm_deg and gm_db.
.include ../cir/kavs_amp.spice
.include ibias.inc
VDD vdd 0 {vdd}
VCM cm 0 0.3

* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
* 20 fF on OUT
XI1 vdd ib1 ibias_fix
X1  vdd 0 ib1 cm inn1 out1 vdd 0 vdd ok1 kavs_amp
CF1 ok1 0 2f    ; a flop's input
CL1 out1 0 20f
LB1 out1 inn1 1e9
CB1 inn1 acs 1

* 1 pF on OUT
XI2 vdd ib2 ibias_fix
X2  vdd 0 ib2 cm inn2 out2 vdd 0 vdd ok2 kavs_amp
CF2 ok2 0 2f    ; a flop's input
CL2 out2 0 1p
LB2 out2 inn2 1e9
CB2 inn2 acs 1

VAC acs 0 DC 0 AC 1

.control
set num_threads=1
op
* both buffers must sit at their own 0.3 V operating point
let d1 = abs(v(out1) - 0.3)
let d2 = abs(v(out2) - 0.3)
if d1 > 0.01 or d2 > 0.01
  echo "light: a buffer is not at its 0.3 V operating point: off by $&d1 V and $&d2 V"
  quit 1
end
ac dec 40 1 10g
let h_20f = -v(out1)/v(inn1)
let h_1p = -v(out2)/v(inn2)
write light.raw h_20f h_1p
.endc
.end
