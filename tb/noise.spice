* kavsleepamp noise bench
*------------------------------------------------------------------------------
* noise.spice  -  input-referred noise of the open-loop amplifier
*------------------------------------------------------------------------------
* Leave KLU off in this deck: it breaks .noise.
.include ../cir/kavs_amp.spice
.include ibias.inc
VDD vdd 0 {vdd}
VCM cm 0 0.3
EMID mid 0 vdd 0 0.5

* DUT: open loop, 5 pF; INP = 0.3 V + AC, the noise input
VINP inp cm DC 0 AC 1
XI1 vdd ib ibias_fix
* AB tied to EN: awake as with READY up (class AB); PRE still resets the load gate
X1  vdd 0 ib inp inn out vdd 0 vdd ok kavs_amp
CF  ok 0 2f   ; a flop's input
CL  out 0 5p
* DC servo on INN: holds OUT at VDD/2, as in the ac bench
GINT 0 s out mid 1e-9
CINT s 0 1
RINT s 0 1e15
ESRV inn cm s 0 1
.control
set num_threads=1
op
* en_1k_nv, en_10k_nv in nV/rtHz, one point each; with pts_per_summary = 1
* the 10 kHz run's plot also holds each device's output noise density,
* written to noise_devices.txt in the run folder
noise v(out) VINP lin 1 1k 1k 1
let en_1k_nv = inoise_spectrum*1e9
if en_1k_nv <= 0
  echo "noise: no noise figure at 1 kHz"
  quit 1
end
echo "en_1k_nv = $&en_1k_nv"
noise v(out) VINP lin 1 10k 10k 1
let en_10k_nv = inoise_spectrum*1e9
if en_10k_nv <= 0
  echo "noise: no noise figure at 10 kHz"
  quit 1
end
echo "en_10k_nv = $&en_10k_nv"
print all > noise_devices.txt
* the input-referred spectrum, 10 Hz to 1 MHz, for the datasheet's plot (noise.raw)
noise v(out) VINP dec 10 10 1meg
setplot previous
let en_nv = inoise_spectrum*1e9
write noise.raw en_nv
.endc
.end
