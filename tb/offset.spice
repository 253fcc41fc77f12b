* kavsleepamp offset bench
*------------------------------------------------------------------------------
* offset.spice  -  input offset of the 0.3 V buffer, one mismatch draw
*------------------------------------------------------------------------------
* Print vos_mv signed: the offset row takes the sigma of 50 seeded runs, and
* |x| would read it low.
.include ../cir/kavs_amp.spice
.include ibias.inc
VDD vdd 0 {vdd}
VCM cm 0 0.3

* woken as the sequencer does: EN at 1 us, PRE for 2 us
VEN en 0 PWL(0 0 1u 0 1.01u {vdd})
VPR pre 0 PWL(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)

* DUT: 0.3 V unity-gain buffer, 5 pF
XI1 vdd ib ibias_fix
* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
X1  vdd 0 ib cm out out en pre en ok kavs_amp
CF  ok 0 2f   ; a flop's input
CL  out 0 5p
.control
set num_threads=1
save v(out) v(cm)
tran 10n 12u
* vos_mv = OUT - INP, each averaged over the run's last 1 us
meas tran vo avg v(out) from=11u to=12u
meas tran vi avg v(cm) from=11u to=12u
if vi = 0 or vo = 0
  echo "offset: a measure failed"
  quit 1
end
let vos_mv = (vo-vi)*1000
echo "vos_mv = $&vos_mv"
.endc
.end
