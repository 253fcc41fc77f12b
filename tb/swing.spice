* kavsleepamp swing bench
*------------------------------------------------------------------------------
* swing.spice  -  open-loop DC gain across the output swing
*------------------------------------------------------------------------------
.include ../cir/kavs_amp.spice
.include ibias.inc
VDD vdd 0 {vdd}
VCM cm 0 0.3
VMID mid 0 0.6

* DUT: open loop, 5 pF, input common mode 0.3 V
VINP inp cm DC 0 AC 1
XI1 vdd ib ibias_fix
* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
X1  vdd 0 ib inp inn out vdd 0 vdd ok kavs_amp
CF  ok 0 2f   ; a flop's input
CL  out 0 5p
* DC servo on INN: holds OUT at VMID
GINT 0 s out mid 1e-9
CINT s 0 1
RINT s 0 1e15
ESRV inn cm s 0 1
.control
set num_threads=1
op
let vv = v(vdd)
set vvs = "$&vv"
set gminv = "1000"
* seven OUT levels, 0.15 V to VDD - 0.15 V; gain_min_db is the lowest gain.
* Each gain is a one-point AC run at 0.1 Hz, far below the dominant pole.
foreach k 0 1 2 3 4 5 6
  let tgt = 0.15 + $k*($vvs - 0.3)/6
  alter vmid dc = $&tgt
  op
  let tgt = 0.15 + $k*($vvs - 0.3)/6
  let vo = v(out)
  if abs(vo - tgt) > 1e-3
    echo "swing: the servo did not hold OUT at $&tgt V: OUT sat at $&vo V"
    quit 1
  end
  set tgts = "$&tgt"
  ac lin 1 0.1 0.1
  let g = db(v(out))
  echo "swing: OUT $tgts V, gain $&g dB"
  let gm = $gminv
  if g < gm
    set gminv = "$&g"
  end
end
let gain_min_db = $gminv
if gain_min_db > 999
  echo "swing: no gain measured"
  quit 1
end
echo "gain_min_db = $&gain_min_db"
.endc
.end
