//------------------------------------------------------------------------------
// kavs_amp.va  -  behavioural model of the kavsleepamp macro
//------------------------------------------------------------------------------
// A two-stage Miller amplifier in state equations, for OpenVAF (continuous
// time only: ddt and plain state equations, no cross, timer or transition).
// Ports as the macro's, BIAS_OK and AB included.  Every parameter above the model
// constants is fitted per corner by model/fit.py from transistor runs
// (model/bench.py, model/params/CORNER.json); the defaults are round figures
// near typical, for a run without a fit, not a corner's.
//
//   bias state b (0 asleep, 1 at the nominal bias input) scales every current;
//                 it switches on td after EN (over tw, then a lag tb)
//   first stage   i1 = b i1max tanh(gm1 vd / i1max), through the fold pole tf,
//                 fading near the ends of v1's range (vt1n, k1n; vt1p, k1p)
//   node v1       g1, c1; PRE pulls it to b v1pre through rpre; asleep to VSS
//   Miller        rz in series with cc from v1 to OUT
//   second stage  driver from weak (slope s2) to strong inversion, gm2 at v1q;
//                 class-AB load b i2q F(x), its gate PG coupled to v1; both devices
//                 softly limited near the rails (vtn, kn; vtp, kp), output
//                 conductance g2
//   class-AB gate x, PG above its settled level (the replica's gate pd at b = 1):
//                 dx/dt = kab dv1/dt - x / tab           awake, AB high: PG follows
//                         v1 by kab above 1/(2 pi tab), held at DC by the resistor to pd
//                 dx/dt = kab dv1/dt - b irep (1 - F(x)) / cpg   awake, AB low: PG
//                         tied to pd, pulled down by the replica's sink b irep and up
//                         by the replica, b irep F(x), through their capacitance cpg
//                 x -> vsg3 within tpark asleep (PG parked at VDD: the load off)
//                 F(x) = (ln(1 + e^z3) / L3)^2, z3 = -x/(2 s3) + y3: the load's
//                 current over b i2q, from weak (slope s3) to strong inversion, with
//                 F(0) = 1 and -dF/dx = gm3 / i2q at x = 0
//   supply        ioff asleep, b icore awake, from VDD to VSS; the load's, and the
//                 replica's: b irep with AB high, b irep F(x) with PG tied to pd
//   BIAS_OK       high while awake with b above bok and the start-up clock above cok
//
// Small signal at b = 1, OUT at mid-supply, AB high: the second stage's
// transconductance is gm2 + gm3 kab s tab / (1 + s tab), gm2 at DC and
// gm2h = gm2 + kab gm3 above 1/(2 pi tab), which lies far below the UGB:
//   H(s) = gm1 gm2 / (g1 g2) (1 - s cc (1/gm2h - rz)) / ((1 + s tf) D(s)),
//   with p1 ~ g1 g2 / (gm2 cc), p2 ~ gm2h / (CL + co + c1 (1 + CL/cc)),
//   the Miller zero at 1 / (cc (1/gm2h - rz)) (left half-plane for rz > 1/gm2h),
//   a third pole near 1 / (rz c1) and the class-AB doublet: a pole near
//   1/(2 pi tab) and a zero at gm2 / (gm2h 2 pi tab).

`include "constants.vams"
`include "disciplines.vams"

module kavs_amp(VDD, VSS, IBIAS, INP, INN, OUT, EN, PRE, AB, BIAS_OK);
    inout VDD, VSS, IBIAS, INP, INN, OUT, EN, PRE, AB, BIAS_OK;
    electrical VDD, VSS, IBIAS, INP, INN, OUT, EN, PRE, AB, BIAS_OK;
    electrical v1;      // first-stage output node (the macro's O1)
    electrical nz;      // between rz and cc
    electrical nf;      // fold path: first-stage current, 1 V per rn amps
    electrical nc;      // start-up clock, 0 asleep, towards 1 after EN (dimensionless)
    electrical nb;      // bias state b (dimensionless)
    electrical nx;      // class-AB gate x = V(PG) - V(pd), volts

    // ---- first stage ----
    parameter real gm1   = 48e-6   from (0:inf);   // S: input pair, at b = 1
    parameter real i1max = 3.5e-6  from (0:inf);   // A: largest first-stage current, slew = i1max/cc
    parameter real tf    = 15e-9   from [0:inf);   // s: fold-path pole
    parameter real g1    = 0.13e-6 from (0:inf);   // S: first-stage output conductance, at b = 1
    parameter real c1    = 0.5e-12 from [0:inf);   // F: capacitance at v1
    parameter real v1q   = 0.42;                   // V: v1 with OUT at mid-supply, no load
    parameter real vos   = 0.0;                    // V: input offset, added to V(INP, INN)
    parameter real vt1n  = 0.03    from (0:inf);   // V: v1's floor: slope ...
    parameter real k1n   = 100.0   from [0:inf);   // ... and knee (near vt1n ln k1n above VSS)
    parameter real vt1p  = 0.03    from (0:inf);   // V: v1's ceiling: slope ...
    parameter real k1p   = 100.0   from [0:inf);   // ... and knee (below VDD)
    // ---- compensation ----
    parameter real cc    = 4.5e-12 from (0:inf);   // F: Miller capacitor
    parameter real rz    = 36e3    from [0:inf);   // ohm: nulling resistor
    // ---- second stage ----
    parameter real gm2   = 85e-6   from (0:inf);   // S: driver, at b = 1 and v1 = v1q
    parameter real s2    = 0.035   from (0:inf);   // V: driver's weak-inversion slope, n UT
    parameter real i2q   = 8e-6    from (0:inf);   // A: load current, at b = 1 and OUT at mid-supply
    parameter real g2    = 1.8e-6  from (0:inf);   // S: output conductance, at b = 1
    parameter real co    = 0.1e-12 from [0:inf);   // F: the macro's own capacitance at OUT
    parameter real vtn   = 0.03    from (0:inf);   // V: driver's soft limit above VSS: slope ...
    parameter real kn    = 1.0     from [0:inf);   // ... and knee (the knee sits near vtn ln kn)
    parameter real vtp   = 0.03    from (0:inf);   // V: load's soft limit below VDD: slope ...
    parameter real kp    = 1.0     from [0:inf);   // ... and knee
    // ---- class-AB load ----
    parameter real gm3   = 110e-6  from (0:inf);   // S: load, d i / d(-x) at b = 1 and x = 0
    parameter real s3    = 0.028   from (0:inf);   // V: load's weak-inversion slope, n UT
    parameter real kab   = 0.85    from [0:1];     // PG's share of v1's swing above 1/(2 pi tab)
    parameter real tab   = 1.8e-6  from (0:inf);   // s: PG's hold to pd (resistor and PG's capacitance)
    parameter real vsg3  = 0.43    from [0:inf);   // V: x asleep, PG at VDD (the replica's VSG)
    parameter real cpg   = 1.0e-12 from (0:inf);   // F: PG and pd while tied, that the replica's sink pulls
    // ---- supply ----
    parameter real icore = 12e-6   from [0:inf);   // A: awake, from VDD, all but the second stage, at b = 1
    parameter real irep  = 1e-6    from [0:inf);   // A: the load's replica (PG's DC level), at b = 1
    parameter real ioff  = 10e-9   from [0:inf);   // A: asleep, from VDD (the worst sleeping state)
    // ---- bias input, wake-up and precharge ----
    parameter real rib   = 0.8e6   from (0:inf);   // ohm: IBIAS awake, V(IBIAS) / I(IBIAS)
    parameter real ibnom = 1e-6    from (0:inf);   // A: bias input that makes b = 1
    parameter real td    = 0.6e-6  from (0:inf);   // s: bias start-up, EN to half the bias ...
    parameter real tw    = 0.1e-6  from (0:inf);   // s: ... switching on over about tw ...
    parameter real tb    = 0.1e-6  from (0:inf);   // s: ... and settling with this lag
    parameter real toff  = 10e-9   from (0:inf);   // s: clock and lag when EN is low
    parameter real v1pre = 0.42;                   // V: precharge value of v1 (the replica VPRE)
    parameter real rpre  = 0.2e6   from (0:inf);   // ohm: PRE's path from v1 to its precharge value
    // ---- BIAS_OK ----
    parameter real bok   = 0.5     from (0:1);     // high above this bias state (the flag's trip) ...
    parameter real cok   = 0.3     from [0:1);     // ... and this start-up clock (the flag's own delay)
    // ---- model constants: logic thresholds and switches, not circuit figures ----
    parameter real vlog  = 0.02    from (0:inf);   // V: width of the EN and PRE thresholds at VDD/2
    parameter real rpark = 1e3     from (0:inf);   // ohm: sleep parking of v1 and IBIAS
    parameter real wok   = 0.05    from (0:inf);   // width of BIAS_OK's threshold in b
    parameter real rok   = 1e3     from (0:inf);   // ohm: BIAS_OK's output resistance
    parameter real rn    = 1e6     from (0:inf);   // ohm: scale of the fold-path node nf
    parameter real tsc   = 1e-7    from (0:inf);   // s: scale of the bias-state nodes' equations
    parameter real gleak = 1e-12   from [0:inf);   // S: v1 and OUT to VSS, so that neither floats asleep
    parameter real tpark = 10e-9   from (0:inf);   // s: x's parking asleep (PG pulled to VDD)

    real vdd, s_en, s_pre, s_ab, u, tc, c0, wc, tl, b, vd, i1, e1n, e1p, vo, lam, en, ep, i_ld, i_drv;
    real r2, l2, y2, is2, z2, sp2, r3, l3, y3, z3, sp3, f3;
    integer k;

    analog begin
        vdd = V(VDD, VSS);

        // ---- logic inputs: smooth thresholds at mid-supply ----
        s_en  = 0.5 * (1.0 + tanh((V(EN, VSS)  - 0.5 * vdd) / vlog));
        s_pre = 0.5 * (1.0 + tanh((V(PRE, VSS) - 0.5 * vdd) / vlog));
        s_ab  = 0.5 * (1.0 + tanh((V(AB, VSS)  - 0.5 * vdd) / vlog));

        // ---- bias input: a resistor to VSS awake, the parking switch asleep ----
        I(IBIAS, VSS) <+ V(IBIAS, VSS) * (s_en / rib + (1.0 - s_en) / rpark);
        u = s_en * V(IBIAS, VSS) / (rib * ibnom);   // the bias fraction that the input current sets

        // ---- bias state: a start-up clock c charges towards 1 with 2 td after EN;
        // the bias switches on as c passes c0 = 1 - e^-0.5 (reached td after EN),
        // over about tw; b follows with the lag tb.  Asleep, c and b fall with toff.
        // Each equation as tsc ((x - target)/t + dx/dt) = 0: the time-varying t
        // divides the conductance and ddt keeps a constant factor (t ddt(x) with
        // t varying held ngspice to steps of 0.1 ns, 130k points for 15 us).
        tc = toff + s_en * (2.0 * td - toff);
        tl = toff + s_en * (tb - toff);
        c0 = 1.0 - exp(-0.5);
        wc = tw * exp(-0.5) / (2.0 * td);
        I(nc) <+ tsc * (V(nc) - s_en) / tc;
        I(nc) <+ tsc * ddt(V(nc));
        I(nb) <+ tsc * (V(nb) - u * 0.5 * (1.0 + tanh((V(nc) - c0) / wc))) / tl;
        I(nb) <+ tsc * ddt(V(nb));
        b = V(nb);

        // ---- first stage: clipped transconductance through the fold pole ----
        vd = V(INP, INN) + vos;
        I(nf) <+ V(nf) - rn * b * i1max * tanh(gm1 * vd / i1max);
        I(nf) <+ tf * ddt(V(nf));
        i1 = V(nf) / rn;

        // ---- node v1: stage-1 current (vd > 0 pulls it down), g1, c1.  The
        // current is a sink half (b i1max + i1)/2 less a source half
        // (b i1max - i1)/2; each fades as v1 nears its end of the stage's range,
        // by the same rail factor as the second stage's, (1 - e^(-v/vt)) / (1 + k e^(-v/vt)) ----
        e1n = limexp(-V(v1, VSS) / vt1n);
        e1p = limexp(-(vdd - V(v1, VSS)) / vt1p);
        I(v1, VSS) <+ 0.5 * (b * i1max + i1) * (1.0 - e1n) / (1.0 + k1n * e1n)
                    - 0.5 * (b * i1max - i1) * (1.0 - e1p) / (1.0 + k1p * e1p);
        I(v1, VSS) <+ b * g1 * (V(v1, VSS) - v1q);
        I(v1, VSS) <+ c1 * ddt(V(v1, VSS));
        I(v1, VSS) <+ gleak * V(v1, VSS);

        // ---- precharge while PRE is high, parking while EN is low ----
        // the precharge value comes from a replica on the bias: b v1pre
        I(v1, VSS) <+ s_en * s_pre * (V(v1, VSS) - b * v1pre) / rpre;
        I(v1, VSS) <+ (1.0 - s_en) * V(v1, VSS) / rpark;

        // ---- Miller compensation: rz in series with cc, v1 to OUT ----
        I(v1, nz)  <+ V(v1, nz) / rz;
        I(nz, OUT) <+ cc * ddt(V(nz, OUT));

        // ---- second stage: driver is2 ln^2(1 + e^z), z = (v1 - v1q)/(2 s2) + y2:
        // exponential (slope s2) below threshold, square law above; y2 and is2 put
        // i = i2q and di/dv1 = gm2 at v1q: (1 - e^-L)/L = s2 gm2/i2q, ln(1 + e^y2) = L,
        // is2 = i2q/L^2 (Newton from L = 1/r converges from above: g is concave) ----
        r2 = min(s2 * gm2 / i2q, 0.999);
        l2 = 1.0 / r2;
        for (k = 0; k < 40; k = k + 1)
            l2 = l2 - ((1.0 - exp(-l2)) - r2 * l2) / (exp(-l2) - r2);
        y2  = ln(exp(l2) - 1.0);
        is2 = i2q / (l2 * l2);
        z2  = (V(v1, VSS) - v1q) / (2.0 * s2) + y2;
        if (z2 > 0.0)
            sp2 = z2 + ln(1.0 + exp(-z2));
        else
            sp2 = ln(1.0 + exp(z2));

        // ---- class-AB load: F(x) = (ln(1 + e^z3) / L3)^2, z3 = -x/(2 s3) + y3, the
        // driver's shape in the load's own slope: F(0) = 1, -dF/dx = gm3/i2q there ----
        r3 = min(s3 * gm3 / i2q, 0.999);
        l3 = 1.0 / r3;
        for (k = 0; k < 40; k = k + 1)
            l3 = l3 - ((1.0 - exp(-l3)) - r3 * l3) / (exp(-l3) - r3);
        y3 = ln(exp(l3) - 1.0);
        z3 = -V(nx) / (2.0 * s3) + y3;
        if (z3 > 0.0)
            sp3 = z3 + ln(1.0 + exp(-z3));
        else
            sp3 = ln(1.0 + exp(z3));
        f3 = (sp3 / l3) * (sp3 / l3);

        // ---- its gate x, coupled from v1 by kab: held through tab (AB high),
        // tied to the replica (AB low), parked at vsg3 (asleep) ----
        I(nx) <+ tsc * (ddt(V(nx)) - kab * ddt(V(v1, VSS)));
        I(nx) <+ tsc * s_en * (s_ab * V(nx) / tab + (1.0 - s_ab) * b * irep * (1.0 - f3) / cpg);
        I(nx) <+ tsc * (1.0 - s_en) * (V(nx) - vsg3) / tpark;

        // g2 shared equally by driver and load (Early factor e^(+-lam (vo - vdd/2))
        // each, slope lam at mid-supply; an exponential, never zero, so that no
        // operating point can park OUT where a linear factor would cross zero,
        // 1/lam above mid-supply); near a rail each device's current falls by
        // (1 - e^(-v/vt)) / (1 + k e^(-v/vt)), v its voltage: 0 at the rail, the
        // weak-inversion drain factor for k = 0
        vo    = V(OUT, VSS);
        lam   = g2 / (2.0 * i2q);
        en    = limexp(-vo / vtn);
        ep    = limexp(-(vdd - vo) / vtp);
        i_ld  = b * i2q * f3 * (1.0 - ep) / (1.0 + kp * ep)
                * exp(-lam * (vo - 0.5 * vdd));
        i_drv = b * is2 * sp2 * sp2 * (1.0 - en) / (1.0 + kn * en) * exp(lam * (vo - 0.5 * vdd));
        I(VDD, OUT) <+ i_ld;
        I(OUT, VSS) <+ i_drv;
        I(OUT, VSS) <+ co * ddt(vo);
        I(OUT, VSS) <+ gleak * vo;

        // ---- supply: asleep its sleep current; awake the bias generator, first
        // stage, power-down network and the load's replica, with the bias ----
        I(VDD, VSS) <+ (1.0 - s_en) * ioff + b * (icore + irep * (s_ab + (1.0 - s_ab) * f3));

        // ---- BIAS_OK: high while awake with the bias state up, the start-up
        // clock past the flag's own delay ----
        I(BIAS_OK, VSS) <+ (V(BIAS_OK, VSS)
                            - vdd * s_en * 0.5 * (1.0 + tanh((b - bok) / wok))
                                         * 0.5 * (1.0 + tanh((V(nc) - cok) / wok))) / rok;
    end
endmodule
