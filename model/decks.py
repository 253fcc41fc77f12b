#------------------------------------------------------------------------------
# decks.py  -  the model bench's ngspice decks, transistors and model
#------------------------------------------------------------------------------
"""The model bench's decks, written into the run folder by model/bench.py.

One function a deck.  Each takes a Dut, which says what stands in the
macro's place: "tr", the transistors (the run's header and netlist, and
kavs_amp from cir/kavs_amp.spice), or "model", the Verilog-A model with its
fitted .model card.  The fixtures around the macro are the same for both,
from tb/ibias.inc and tb/drive.inc.  Every deck: 5 pF on OUT, 0.3 V input
common mode, `set num_threads=1`, gear and reltol 1e-4.  AB (the class-AB
enable) is tied to EN where the macro is simply awake (ac, step, swing) and
rises at READY's latest where the decks stand in for the sequencer (wake,
duty): until then the stage works in class A, as the sequencer has it.

Open-loop decks hold OUT with a DC servo on INN: an integrator of 1 nS into
1 F, leaky through 1 Tohm, so its DC gain is 1000 (OUT within a microvolt
of its level) and it is gone above 1e-10 Hz.  A leak of 1e15 ohm, as in
tb/ac.spice, left the model's operating point singular at the node.  INN
is the servo's tanh, within 0.5 V of the common mode: a linear servo let
an operating point put hundreds of volts on INN (transistors, ss, 85 C).
"""

import os
import re

CL = 5e-12          # F: the specification's load on OUT
VCM = 0.3           # V: the specification's input common mode

# The model's ports: the macro's, in its order (AB, the class-AB enable, before BIAS_OK).
MODEL_PORTS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT", "EN", "PRE", "AB", "BIAS_OK")
# kavs_amp_x: the transistor macro with O1, VPRE and the load's gate PG
# brought out and the second stage on a supply of its own (VDDS), for the
# fit's probes.
EXTRA_PORTS = ("O1", "VPRE", "VDDS", "PG")

# ---- wake: EN at T0, PRE falling TPRE later (the wake bench's fast case),
# AB rising WAKE_TAB after T0 (READY at its latest, DUTY_TREADY below: the
# sequencer holds AB low until READY, so the wake settles in class A), EN
# falling TON after T0; the settled value is OUT's mean over the last 1 us
# before EN falls ----
WAKE_T0, WAKE_TPRE, WAKE_TON, WAKE_TSTOP = 1e-6, 2e-6, 12e-6, 15e-6
# ---- step: OUT from 0.3 V to VDD - 0.25 V at STEP_T1, back at STEP_T2 ----
STEP_T1, STEP_T2, STEP_TSTOP = 1e-6, 6e-6, 11e-6

# ---- duty: one wake a period of 1 ms (1 kHz), DUTY_N periods.  Awake window
# a period: EN to READY at its latest for the sequencer's counts, read from
# rtl/kavs_seq.sv below (design review RV5-3): BIAS_OK's latest rise after EN,
# T_OK_MAX (the flag bench's worst, 1.08 us, rounded up), then N_PRE + 2 +
# N_RDY edges of the 2 MHz clock, the first of them at most a period after
# that rise; 1.1 + 8 x 0.5 = 5.1 us with N_PRE = 2, N_RDY = 4.  Plus 1 us for
# the SAR array to sample OUT (two cycles of the 2 MHz clock).  PRE falls 2 us
# after EN, as in the wake deck; AB rises at READY's latest and falls with EN.
# The 1 uA bias input is on while EN is high and counts in the average ----
SEQ_RTL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       "rtl", "kavs_seq.sv")
TCLK, T_OK_MAX = 500e-9, 1.1e-6


def seq_counts(path=SEQ_RTL):
    """(N_PRE, N_RDY): the sequencer's default counts, as its RTL declares them."""
    with open(path) as fh:
        text = fh.read()
    found = dict(re.findall(r"parameter\s+integer\s+(N_PRE|N_RDY)\s*=\s*(\d+)", text))
    if set(found) != {"N_PRE", "N_RDY"}:
        raise ValueError("%s: no default N_PRE and N_RDY" % path)
    return int(found["N_PRE"]), int(found["N_RDY"])


N_PRE, N_RDY = seq_counts()
DUTY_TPER, DUTY_TSAMPLE, DUTY_TEN, DUTY_N = 1e-3, 1e-6, 10e-6, 3
DUTY_TREADY = T_OK_MAX + (N_PRE + 2 + N_RDY) * TCLK
DUTY_TW = DUTY_TREADY + DUTY_TSAMPLE
WAKE_TAB = DUTY_TREADY


class Dut:
    """What stands in the macro's place in a deck.

    kind: "tr" or "model"; header: the run's $SIGNOFF_HEADER; includes: the
    lines that define it (netlist and kavs_amp, or the .model card); ports:
    kavs_amp's ports in order (transistors: as cir/kavs_amp.spice has them);
    osdi: the compiled model (kind "model").
    """

    def __init__(self, kind, header, includes, ports, osdi=None):
        if kind not in ("tr", "model"):
            raise ValueError("Dut kind must be 'tr' or 'model', got %r" % (kind,))
        self.kind, self.header, self.includes = kind, header, list(includes)
        self.ports, self.osdi = tuple(p.upper() for p in ports), osdi

    def line(self, name, nets, probe=False):
        """The instance line; nets maps port name to net.  probe: the
        transistors' kavs_amp_x, with O1, VPRE and VDDS as ports."""
        if probe and self.kind != "tr":
            raise ValueError("only the transistors have the probe variant")
        ports = self.ports + (EXTRA_PORTS if probe else ())
        missing = [p for p in ports if p not in nets and p != "BIAS_OK"]
        if missing:
            raise ValueError("no net given for port(s) %s of kavs_amp" % ", ".join(missing))
        nodes = [nets.get(p, "bok_" + name.lower()) for p in ports]
        if self.kind == "tr":
            return "X%s %s %s" % (name, " ".join(nodes), "kavs_amp_x" if probe else "kavs_amp")
        return "N%s %s kavs_amp_fit" % (name, " ".join(nodes))

    def head(self, title, root):
        lines = ["* kavsleepamp model bench: %s (%s)" % (title, "transistors" if self.kind == "tr"
                                                          else "Verilog-A model"),
                 ".include %s" % self.header,
                 ".options method=gear reltol=1e-4"]
        lines += [".include %s" % f for f in self.includes]
        lines += [".include %s/tb/ibias.inc" % root, ".include %s/tb/drive.inc" % root]
        return "\n".join(lines)

    def control(self):
        lines = [".control"]
        if self.kind == "model":
            lines.append("pre_osdi %s" % self.osdi)
        lines.append("set num_threads=1")
        return "\n".join(lines)


def _n(x):
    return "%.6g" % x


# ---- open loop: gain, poles and zero; the transistors add the fit's probes ----
def _servo(k, inn, out):
    """DC servo holding OUT at VDD/2 (see the module's note)."""
    return ("GINT%s 0 s%s %s mid 1e-9\nCINT%s s%s 0 1\nRINT%s s%s 0 1e12\n"
            "BSRV%s %s cm V = 0.5 * tanh(v(s%s) / 0.5)\n" % (k, k, out, k, k, k, k, k, inn, k))


def ac(dut, root, vdd):
    """A: open loop, AC at INP (both kinds).  Transistors only: B and C, an AC
    current into O1 with PRE low and high (v1's impedance, PRE's path); D, an
    AC current into OUT with no load (the output impedance); E, the driver's
    transfer, O1 swept with OUT held at VDD/2 and the second stage on VDSE;
    F and G, the first stage's full current out of and into O1, O1 swept;
    H, the load's current against its gate PG, swept, the driver off.  B also
    gives PG over O1 (the class-AB coupling) and PG's DC level, the replica's
    gate pd."""
    tr = dut.kind == "tr"
    d = [dut.head("open-loop ac", root), """
VDD vdd 0 {vdd}
VCM cm 0 %s
EMID mid 0 vdd 0 0.5

* A: open loop, AC at INP
VINP inpa cm DC 0 AC 1
XIA vdd iba_s ibias_fix
VMIA iba_s iba 0
%s
CLA outa 0 %s
%s""" % (_n(VCM), dut.line("A", dict(VDD="vdd", VSS="0", IBIAS="iba", INP="inpa", INN="inna",
                                     OUT="outa", EN="vdd", PRE="0", AB="vdd")), _n(CL),
         _servo("A", "inna", "outa"))]
    if tr:
        for k, pre in (("B", "0"), ("C", "vdd")):
            d.append("""* %s: INP at DC, PRE %s, an AC current into O1
XI%s vdd ib%s ibias_fix
%s
CL%s out%s 0 %s
II%s 0 o1%s DC 0 AC 1
%s""" % (k, "high" if pre == "vdd" else "low", k, k,
                dut.line(k, dict(VDD="vdd", VSS="0", IBIAS="ib" + k, INP="cm", INN="inn" + k,
                                 OUT="out" + k, EN="vdd", PRE=pre, AB="vdd", O1="o1" + k,
                                 VPRE="vpre" + k, VDDS="vdd", PG="pg" + k), probe=True),
                k, k, _n(CL), k, k, _servo(k, "inn" + k, "out" + k)))
        d.append("""* D: INP at DC, no load, an AC current into OUT
XID vdd ibD ibias_fix
%s
IID 0 outD DC 0 AC 1
%s""" % (dut.line("D", dict(VDD="vdd", VSS="0", IBIAS="ibD", INP="cm", INN="innD", OUT="outD",
                             EN="vdd", PRE="0", AB="vdd")), _servo("D", "innD", "outD")))
        d.append("""* E: O1 forced (swept by dc), OUT held at VDD/2
XIE vdd ibE ibias_fix
VDSE vdsE 0 {vdd}
%s
VO1E o1E 0 0.4
VOUTE outE mid 0
""" % dut.line("E", dict(VDD="vdd", VSS="0", IBIAS="ibE", INP="cm", INN="cm", OUT="outE",
                           EN="vdd", PRE="0", AB="vdd", O1="o1E", VPRE="vpreE", VDDS="vdsE", PG="pgE"),
                 probe=True))
        for k, sign in (("F", "+"), ("G", "-")):
            d.append("""* %s: O1 forced (swept by dc), OUT held at VDD/2, INP 0.2 V %s INN: the first
* stage's whole current %s O1, against O1's voltage
XI%s vdd ib%s ibias_fix
VIN%s inp%s cm %s0.2
%s
VO1%s o1%s 0 0.4
VOUT%s out%s mid 0
""" % (k, "above" if sign == "+" else "below", "out of" if sign == "+" else "into", k, k, k, k,
       sign, dut.line(k, dict(VDD="vdd", VSS="0", IBIAS="ib" + k, INP="inp" + k, INN="cm",
                              OUT="out" + k, EN="vdd", PRE="0", AB="vdd", O1="o1" + k, VPRE="vpre" + k,
                              VDDS="vdd", PG="pg" + k), probe=True), k, k, k, k))
        d.append("""* H: the load's gate PG forced (swept by dc), O1 at 0 V (the driver off), OUT
* held at VDD/2: the load's current, into VOUTH, against its gate
XIH vdd ibH ibias_fix
%s
VO1H o1H 0 0
VPGH pgH 0 0.5
VOUTH outH mid 0
""" % dut.line("H", dict(VDD="vdd", VSS="0", IBIAS="ibH", INP="cm", INN="cm", OUT="outH",
                           EN="vdd", PRE="0", AB="vdd", O1="o1H", VPRE="vpreH", VDDS="vdd",
                           PG="pgH"), probe=True))
    d.append(dut.control())
    d.append("""op
let v_out = v(outa)
let v_ib = v(iba)
let i_ib = i(vmia)
echo "v_out = $&v_out" > ac.txt
echo "v_ib = $&v_ib" >> ac.txt
echo "i_ib = $&i_ib" >> ac.txt""")
    if tr:
        d.append("""let v_o1 = v(xa.o1)
let v_pre = v(xa.vpre)
let v_pg = v(pgb)
echo "v_o1 = $&v_o1" >> ac.txt
echo "v_pre = $&v_pre" >> ac.txt
echo "v_pg = $&v_pg" >> ac.txt""")
    d.append("""ac dec 20 0.1 100meg
let h_out = v(outa)""")
    if tr:
        d.append("""let h_o1 = v(xa.o1)
let z_o1 = v(o1b)
let z_pre = v(o1c)
let z_out = v(outd)
let h_pg = v(pgb) / v(o1b)
write ac.raw h_out h_o1 z_o1 z_pre z_out h_pg
* the driver: the second stage's supply (load and the load's replica, from
* VDSE) less what VOUTE takes; at O1 = 0 V, the driver off, that is the replica's
dc VO1E 0 %s 2m
let i_drv = -i(vdse) - i(voute)
write drv.raw i_drv
* the load against its gate, the driver off
dc VPGH 0 %s 2m
let i_ld = i(vouth)
write ld.raw i_ld
* the first stage's current out of O1 (INP high) and into it (INP low)
dc VO1F 0 %s 5m
let i_sink = -i(vo1f)
write v1n.raw i_sink
dc VO1G 0 %s 5m
let i_src = i(vo1g)
write v1p.raw i_src""" % (_n(0.5 * vdd), _n(vdd), _n(vdd), _n(vdd)))
    else:
        d.append("write ac.raw h_out")
    d.append(".endc\n.end\n")
    return "\n".join(d)


# ---- slew: a large step through a capacitive inverting gain of -1 ----
def step(dut, root):
    """INP at 0.3 V; 2 pF in, 2 pF back (1 Gohm sets DC), so OUT rests at 0.3 V
    and steps to VDD - 0.25 V and back while the input common mode stays put."""
    return "\n".join([dut.head("large step", root), """
.param t1=%s t2=%s vstep={vdd-0.55}
VDD vdd 0 {vdd}
VCM cm 0 %s
VSTP vin 0 PWL(0 0 {t1} 0 {t1+1n} {-vstep} {t2} {-vstep} {t2+1n} 0)
XI vdd ib ibias_fix
%s
CIN vin inn 2p
CF inn out 2p
RF inn out 1g
CL out 0 %s
""" % (_n(STEP_T1), _n(STEP_T2), _n(VCM),
       dut.line("1", dict(VDD="vdd", VSS="0", IBIAS="ib", INP="cm", INN="inn", OUT="out",
                          EN="vdd", PRE="0", AB="vdd")), _n(CL)),
        dut.control(), """tran 2n %s 0 5n
write step.raw v(out)
.endc
.end
""" % _n(STEP_TSTOP)])


# ---- wake-up, supply on and off ----
def wake(dut, root):
    """EN, PRE and AB as the sequencer drives them (AB rises WAKE_TAB after EN).
    W1: 0.3 V buffer, OUT held at 0 V while EN is low: the wake-up.
    W2: the same, OUT held at 0.3 V, so that it barely moves; its BIAS_OK.
    Transistors: kavs_amp_x, the second stage's load on VDS2, whose current
    (a copy on VBP, as the tail) gives the bias state.
    W3 to W5 (transistors): asleep throughout, bias input off, OUT held at
    0 V, 0.3 V and VDD: the sleep current.  Bias inputs and the EN and PRE
    drivers hang from VDDB, so each VDDn carries one macro's current."""
    tr = dut.kind == "tr"
    d = [dut.head("wake-up and supply", root), """
.param t0=%s tpre=%s tab=%s ton=%s vin=%s
VDDB vddb 0 {vdd}
VIN vin 0 {vin}
VEN en_l 0 PWL(0 0 {t0} 0 {t0+1n} {vdd} {t0+ton} {vdd} {t0+ton+1n} 0)
VPR pre_l 0 PWL(0 0 {t0} 0 {t0+1n} {vdd} {t0+tpre} {vdd} {t0+tpre+1n} 0)
VAB ab_l 0 PWL(0 0 {t0+tab} 0 {t0+tab+1n} {vdd} {t0+ton} {vdd} {t0+ton+1n} 0)
XDE vddb 0 en_l en kavs_drv
XDP vddb 0 pre_l pre kavs_drv
XDA vddb 0 ab_l ab kavs_drv
.model hold sw vt={-vdd/2} vh=0.01 ron=100 roff=1e15

* W1: wake-up from OUT at 0 V
VDD1 vdd1 0 {vdd}
XI1 vddb ib1 ibias_fix
XS1 vin inp1 0 kavs_src
%s
C1 out1 0 %s
S1 out1 0 0 en_l hold

* W2: OUT held at VIN while asleep
VDD2 vdd2 0 {vdd}
%s
XI2 vddb ib2 ibias_fix
XS2 vin inp2 0 kavs_src
%s
C2 out2 0 %s
S2 out2 vin 0 en_l hold
""" % (_n(WAKE_T0), _n(WAKE_TPRE), _n(WAKE_TAB), _n(WAKE_TON), _n(VCM),
       dut.line("1", dict(VDD="vdd1", VSS="0", IBIAS="ib1", INP="inp1", INN="out1",
                          OUT="out1", EN="en", PRE="pre", AB="ab")), _n(CL),
       "VDS2 vds2 0 {vdd}" if tr else "* (the model's second stage shares VDD2)",
       dut.line("2", dict(VDD="vdd2", VSS="0", IBIAS="ib2", INP="inp2", INN="out2",
                          OUT="out2", EN="en", PRE="pre", AB="ab", O1="o1_2", VPRE="vpre2",
                          VDDS="vds2", PG="pg2"), probe=tr), _n(CL))]
    saves = ["v(out1)", "v(out2)", "i(vdd1)", "i(vdd2)"]
    if "BIAS_OK" in dut.ports:
        saves.append("v(bok_2)")
    if tr:
        for k, vo in (("3", "0"), ("4", "{vin}"), ("5", "{vdd}")):
            d.append("""* W%s: asleep, bias input off, OUT held
VDD%s vdd%s 0 {vdd}
XI%s vddb ib%s ibias_fix ion=0
XS%s vin inp%s 0 kavs_src
%s
VO%s o%s 0 %s
""" % (k, k, k, k, k, k, k,
       dut.line(k, dict(VDD="vdd" + k, VSS="0", IBIAS="ib" + k, INP="inp" + k, INN="o" + k,
                        OUT="o" + k, EN="0", PRE="0", AB="0")), k, k, vo))
        saves += ["i(vds2)", "v(o1_2)", "i(vdd3)", "i(vdd4)", "i(vdd5)"]
    d.append(dut.control())
    d.append("""save %s
tran 5n %s 0 10n
write wake.raw %s
.endc
.end
""" % (" ".join(saves), _n(WAKE_TSTOP), " ".join(saves)))
    return "\n".join(d)


# ---- swing: open-loop gain with OUT held at each level ----
def swing_levels(vdd):
    """OUT levels of the swing sweep: near each rail, and mid-supply."""
    lo = [0.08, 0.12, 0.16, 0.22, 0.3]
    return lo + [0.5 * vdd] + [vdd - v for v in reversed(lo)]


def swing(dut, root, vdd):
    d = [dut.head("swing", root), """
VDD vdd 0 {vdd}
VCM cm 0 %s
VMID mid 0 %s
VINP inp cm DC 0 AC 1
XI vdd ib ibias_fix
%s
CL out 0 %s
%s""" % (_n(VCM), _n(0.5 * vdd),
        dut.line("1", dict(VDD="vdd", VSS="0", IBIAS="ib", INP="inp", INN="inn", OUT="out",
                           EN="vdd", PRE="0", AB="vdd")), _n(CL), _servo("", "inn", "out")), dut.control(),
         "echo \"n = %d\" > swing.txt" % len(swing_levels(vdd))]
    # one op and a one-point ac at 0.1 Hz (far below p1) a level
    for k, v in enumerate(swing_levels(vdd)):
        d.append("""alter vmid dc = %s
op
let vo = v(out)
echo "vo_%d = $&vo" >> swing.txt
ac lin 1 0.1 0.1
let g = db(v(out))
echo "gain_%d = $&g" >> swing.txt""" % (_n(v), k, k))
    d.append(".endc\n.end\n")
    return "\n".join(d)


# ---- duty cycle at 1 kHz: the model's average supply current ----
def duty(dut, root):
    if dut.kind != "model":
        raise ValueError("the duty deck runs on the model")
    return "\n".join([dut.head("duty cycle at 1 kHz", root), """
.param tper=%s ten=%s tw=%s tpre=%s tab=%s
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VIN vin 0 %s
VEN en_l 0 PULSE(0 {vdd} {ten} 1n 1n {tw} {tper})
VPR pre_l 0 PULSE(0 {vdd} {ten} 1n 1n {tpre} {tper})
VAB ab_l 0 PULSE(0 {vdd} {ten+tab} 1n 1n {tw-tab} {tper})
XDE vdrv 0 en_l en kavs_drv
XDP vdrv 0 pre_l pre kavs_drv
XDA vdrv 0 ab_l ab kavs_drv
* the 1 uA bias input, on while EN is high, drawn from VDD
BIB vdd ib I = 1u * v(en_l) / v(vdd)
XS vin inp 0 kavs_src
%s
CL out 0 %s
""" % (_n(DUTY_TPER), _n(DUTY_TEN), _n(DUTY_TW), _n(WAKE_TPRE), _n(DUTY_TREADY), _n(VCM),
       dut.line("1", dict(VDD="vdd", VSS="0", IBIAS="ib", INP="inp", INN="out", OUT="out",
                          EN="en", PRE="pre", AB="ab")), _n(CL)),
        dut.control(), """save i(vdd) v(out)
tran 10n %s 0 1u
write duty.raw i(vdd) v(out)
.endc
.end
""" % _n(DUTY_N * DUTY_TPER)])
