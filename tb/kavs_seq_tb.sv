//------------------------------------------------------------------------------
// kavs_seq_tb.sv  -  self-checking bench of kavs_seq, for Icarus
//------------------------------------------------------------------------------
// Fixed seed.  BIAS_OK is driven as the macro's flag behaves: it rises some
// time after EN (or not at all: IBIAS absent), falls with EN, and in directed
// and random cases falls for a while during the wake or with READY high.
// Its last two lines are the figures:
//   failures = N         checks failed, a case not exercised, or the time limit
//   unknown_outputs = N  PRE or READY X/Z when sampled after rst_n's first
//                        release, or with EN low after reset was first asserted

`timescale 1ns/1ps

module kavs_seq_tb;

    // 0: the RTL default.  make logic passes SEQ_N_PRE / SEQ_N_RDY here.
    parameter integer N_PRE = 0;
    parameter integer N_RDY = 0;

    localparam integer SEED     = 20240611;
    localparam real    TCLK     = 500.0;        // ns, 2 MHz
    localparam real    SETTLE   = 0.001;        // ns: sample 1 ps after an event
    localparam integer N_RANDOM = 400;

    reg  clk, rst_n, en;
    reg  bias_ok;
    wire pre, ready;
    wire clr = rst_n & en;                      // the bench's view of "running"
    wire go  = clr & bias_ok;                   // running with the bias up: the count's start

    // The DUT, with only the counts that are given overridden.
    generate
        if (N_PRE > 0 && N_RDY > 0) begin : g
            kavs_seq #(.N_PRE(N_PRE), .N_RDY(N_RDY)) dut (.*);
        end else if (N_PRE > 0) begin : g
            kavs_seq #(.N_PRE(N_PRE)) dut (.*);
        end else if (N_RDY > 0) begin : g
            kavs_seq #(.N_RDY(N_RDY)) dut (.*);
        end else begin : g
            kavs_seq dut (.*);
        end
    endgenerate

    integer np, nr;                             // the DUT's counts, read at time 0
    integer failures = 0, unknown_outputs = 0;
    integer seed = SEED;                        // state of $urandom(seed)

    function automatic integer rnd(input integer n);   // 0 .. n-1
        rnd = $urandom(seed) % n;
    endfunction

    // Coverage: the bench fails if it did not see these.
    integer n_pre_fall_ok = 0, n_ready_ok = 0, n_starts = 0;
    integer n_coincident = 0, n_late_capture = 0;
    integer n_drop_pre = 0, n_drop_rdy_count = 0, n_drop_ready = 0, n_rst_mid = 0;
    integer n_noibias = 0, n_late = 0, n_bias_loss_ready = 0, n_bias_loss_count = 0;
    integer n_pre_again = 0, n_restart_ok = 0, n_glitch = 0;

    bit reset_seen = 0, released_once = 0;

    task automatic fail(input string msg);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %0.3f ns: %s", $realtime, msg);
    endtask

    // ---- Clock: rising edges at 250 ns + k * 500 ns ----
    initial begin
        clk = 1'b0;
        forever #(TCLK / 2) clk = ~clk;
    end

    // ---- Model state, kept by the monitor ----
    // An episode starts when go rises (EN up with rst_n high and BIAS_OK high,
    // in whichever order).  BIAS_OK low while clr is high, however short, ends
    // the episode at once: PRE high, READY low; the next rise of go starts a
    // new one.
    realtime t_edge = -1.0;       // last rising clock edge
    realtime t_start = -1.0;      // last rise of clr
    realtime t_stop = -1.0;       // last fall of clr
    realtime t_go = -1.0;         // last rise of go
    realtime t_bfall = -1.0;      // last fall of BIAS_OK with clr high
    realtime t_brise = -1.0;      // last rise of BIAS_OK
    realtime t_pre_fell = -1.0, t_ready_rose = -1.0;
    integer  n_edge = 0;          // edges since t_go (coincident edge counts)
    integer  fall_n = 0;          // edge on which PRE fell, 0: not yet
    integer  rise_n = 0;          // edge on which READY rose, 0: not yet
    bit      coincident = 0;
    bit      episode = 0;         // go has risen since the last start or loss
    bit      bias_seen = 0;       // BIAS_OK rose since the last start

    always @(rst_n) begin
        if (rst_n === 1'b0) reset_seen = 1;
        if (rst_n === 1'b1 && reset_seen) released_once = 1;
    end

    always @(negedge pre) t_pre_fell = $realtime;
    always @(posedge ready) t_ready_rose = $realtime;

    // Start: PRE must be high 1 ps later, READY low.
    always @(posedge clr) begin
        t_start = $realtime;
        n_starts = n_starts + 1;
        bias_seen = 0;
        #(SETTLE);
        if (clr === 1'b1) begin
            if (pre !== 1'b1) fail("PRE did not rise with the start");
            if (ready !== 1'b0) fail("READY not low at the start");
        end
    end

    // A new episode: the count starts from the rise of go.
    always @(posedge go) begin
        t_go = $realtime;
        n_edge = 0; fall_n = 0; rise_n = 0; coincident = 0;
        episode = 1;
        bias_seen = 1;
    end

    always @(posedge bias_ok) t_brise = $realtime;

    // BIAS_OK falling while running: PRE high and READY low at once.
    always @(negedge bias_ok) begin : bias_fall
        bit pre_was_low;
        if (clr === 1'b1) begin
            t_bfall = $realtime;
            episode = 0;
            pre_was_low = (pre === 1'b0);
            #(SETTLE);
            if (ready !== 1'b0) fail("READY not cleared at once by BIAS_OK low");
            if (pre !== 1'b1) fail("PRE not high at once on BIAS_OK low");
            else if (pre_was_low) n_pre_again = n_pre_again + 1;
        end
    end

    // Stop: EN or rst_n low clears PRE and READY at once.
    always @(negedge clr) begin
        t_stop = $realtime;
        episode = 0;
        #(SETTLE);
        if (pre !== 1'b0) fail("PRE not cleared at once by EN or rst_n low");
        if (ready !== 1'b0) fail("READY not cleared at once by EN or rst_n low");
    end

    // Every rising clock edge: advance the model and compare.  Within an
    // episode, edges count from the rise of go, an edge at that rise as edge 1.
    // PRE falls on edge N_PRE+2 (two synchroniser flops), or N_PRE+3 when go
    // rose on an edge the first flop misses (in silicon, metastability); READY
    // rises exactly N_RDY edges after.  With BIAS_OK low (none yet, or a
    // loss), PRE is high and READY low.
    always @(posedge clk) begin : edge_check
        realtime te;
        te = $realtime;
        t_edge = te;
        #(SETTLE);
        if (clr === 1'b1 && bias_ok === 1'b0) begin
            if (ready !== 1'b0) fail("READY high with BIAS_OK low");
            if (pre !== 1'b1) fail("PRE low with BIAS_OK low");
        end else if (clr === 1'b1 && episode && te >= t_go) begin
            n_edge = n_edge + 1;
            if (te == t_go) begin
                coincident = 1;
                n_coincident = n_coincident + 1;
            end
            // PRE
            if (fall_n == 0) begin
                if (pre === 1'b0) begin
                    fall_n = n_edge;
                    if (t_pre_fell != te)
                        fail("PRE fell between clock edges");
                    if (fall_n == np + 2 || (coincident && fall_n == np + 3)) begin
                        n_pre_fall_ok = n_pre_fall_ok + 1;
                        if (fall_n == np + 3) n_late_capture = n_late_capture + 1;
                        if (t_go > t_start) n_late = n_late + 1;
                    end else
                        fail($sformatf("PRE fell on edge %0d, bound %0d%s", fall_n, np + 2,
                                       coincident ? " or +1" : ""));
                end else if (n_edge > np + 2 || (n_edge == np + 2 && !coincident))
                    fail($sformatf("PRE still high on edge %0d", n_edge));
            end else if (pre !== 1'b0)
                fail("PRE high again while running");
            // READY
            if (rise_n == 0) begin
                if (ready === 1'b1) begin
                    rise_n = n_edge;
                    if (t_ready_rose != te)
                        fail("READY rose between clock edges");
                    if (fall_n != 0 && rise_n == fall_n + nr) begin
                        n_ready_ok = n_ready_ok + 1;
                        if (t_go > t_start && t_bfall > t_start) n_restart_ok = n_restart_ok + 1;
                    end else
                        fail($sformatf("READY rose on edge %0d, PRE fell on edge %0d",
                                       rise_n, fall_n));
                end else if (fall_n != 0 && n_edge >= fall_n + nr)
                    fail("READY late");
            end else if (ready !== 1'b1)
                fail("READY fell while running");
        end else if (clr === 1'b0) begin
            if (pre !== 1'b0 || ready !== 1'b0)
                fail("outputs not low with EN or rst_n low");
        end
        // Whatever the episode: READY high only with BIAS_OK and clr high.
        if (ready === 1'b1 && (bias_ok !== 1'b1 || clr !== 1'b1))
            fail("READY high with BIAS_OK or clr low");
    end

    // Every output change: at a legal time only.  PRE rises with the start
    // or with a bias loss; PRE and READY fall with the stop; READY falls with
    // a bias loss; otherwise PRE falls and READY rises only on a clock edge
    // while running.  A zero-width glitch shows here as a change at an
    // illegal time.
    task automatic check_change(input string name, input realtime t, input logic v);
        #(SETTLE / 2);
        if (!reset_seen || t == 0.0) return;
        if (v === 1'b0 && t == t_stop) return;
        if (name == "PRE" && v === 1'b1 && t == t_start) return;
        if (v === (name == "PRE" ? 1'b1 : 1'b0) && t == t_bfall) return;
        if (v === (name == "PRE" ? 1'b0 : 1'b1) && t == t_edge && clr === 1'b1) return;
        fail($sformatf("%s changed to %b at an illegal time", name, v));
    endtask
    always @(pre)   fork check_change("PRE", $realtime, pre); join_none
    always @(ready) fork check_change("READY", $realtime, ready); join_none

    // Unknowns: sampled 1 ps after each clock edge (both) and each input change.
    task automatic sample_unknowns;
        if (released_once || (reset_seen && en === 1'b0)) begin
            if ($isunknown(pre))   unknown_outputs = unknown_outputs + 1;
            if ($isunknown(ready)) unknown_outputs = unknown_outputs + 1;
        end
    endtask
    always @(clk or en or rst_n or bias_ok) begin
        #(SETTLE);
        sample_unknowns();
    end

    // ---- Stimulus helpers ----

    // BIAS_OK as the macro gives it: it rises bias_delay after EN (a value
    // ending in .3 ns, so never on a clock edge), unless bias_absent (IBIAS
    // absent); it falls 1 ns after EN falls (the flag is parked with EN).
    real    bias_delay = 300.3;
    bit     bias_absent = 0;
    integer en_id = 0;
    task automatic bias_after(input integer id, input real d);
        #(d);
        if (en === 1'b1 && en_id == id && !bias_absent) bias_ok = 1'b1;
    endtask
    always @(posedge en) begin
        en_id = en_id + 1;
        fork bias_after(en_id, bias_delay); join_none
    end
    always @(negedge en) begin
        en_id = en_id + 1;
        #(1.0);
        if (en === 1'b0) bias_ok = 1'b0;
    end

    // A loss of the bias while EN is high: BIAS_OK low for `cycles` clock
    // periods, from 0.3 ns past the present time.
    task automatic bias_loss(input real cycles);
        #(0.3);
        if (bias_ok !== 1'b1 || en !== 1'b1) return;
        bias_ok = 1'b0;
        #(cycles * TCLK);
        if (en === 1'b1) bias_ok = 1'b1;
    endtask

    // A glitch of BIAS_OK between two clock edges (no edge sees it): it is
    // a loss all the same.
    task automatic bias_glitch;
        @(posedge clk);
        #(50.3);
        if (bias_ok !== 1'b1 || clr !== 1'b1) return;
        n_glitch = n_glitch + 1;
        bias_ok = 1'b0;
        #(100.0);
        if (en === 1'b1) bias_ok = 1'b1;
    endtask

    // Wait to a given phase (ns after a rising clock edge, 0 <= ph < TCLK).
    task automatic to_phase(input real ph);
        @(posedge clk);
        if (ph > 0.0) #(ph);
    endtask

    task automatic wait_cycles(input integer n);
        repeat (n) @(posedge clk);
    endtask

    // One complete wake: EN up at a phase, held through READY, then down.
    task automatic full_wake(input real ph);
        to_phase(ph);
        en = 1'b1;
        wait_cycles(np + nr + 4);
        #(37.0);
        en = 1'b0;
        #(3.0 * TCLK);
    endtask

    // ---- Test sequence ----
    integer i, k, kind;
    real    ph;

    initial begin : stimulus
        np = g.dut.N_PRE;
        nr = g.dut.N_RDY;
        $display("kavs_seq_tb: N_PRE = %0d, N_RDY = %0d, seed = %0d", np, nr, SEED);

        // Reset with EN low; released off a clock edge.  BIAS_OK rises with EN
        // (bias_delay 0) in the directed cases of EN's timing below.
        rst_n = 1'b0;
        en    = 1'b0;
        bias_ok = 1'b0;
        bias_delay = 0.0;
        #(1003.0);
        rst_n = 1'b1;
        #(1000.0);

        // Directed: EN rising in each clock phase and on each edge.
        full_wake(300.0);                       // clock low
        full_wake(10.0);                        // clock high
        full_wake(TCLK / 2);                    // on the falling edge
        // On the rising edge, after the DUT's flops (not captured: +1 edge).
        @(posedge clk) en <= 1'b1;
        wait_cycles(np + nr + 4); #(11.0); en = 1'b0; #(3.0 * TCLK);
        // On the rising edge, in the same time step (race: either result).
        @(posedge clk) en = 1'b1;
        wait_cycles(np + nr + 4); #(11.0); en = 1'b0; #(3.0 * TCLK);

        // Directed: EN dropping before PRE falls, then straight back up.
        for (k = 0; k <= np + 1; k = k + 1) begin
            to_phase(120.0);
            en = 1'b1;
            wait_cycles(k); #(60.0);
            en = 1'b0; n_drop_pre = n_drop_pre + 1;
            #(3.0);
            en = 1'b1;                          // full sequence again
            wait_cycles(np + nr + 4); #(5.0);
            en = 1'b0; #(2.0 * TCLK);
        end

        // Directed: EN dropping after PRE fell, before READY (none if N_RDY = 1).
        for (k = 1; k < nr; k = k + 1) begin
            to_phase(400.0);
            en = 1'b1;
            wait_cycles(np + 2 + k); #(30.0);
            en = 1'b0; n_drop_rdy_count = n_drop_rdy_count + 1;
            #(TCLK / 3);
            en = 1'b1;
            wait_cycles(np + nr + 4); #(5.0);
            en = 1'b0; #(2.0 * TCLK);
        end

        // Directed: EN dropping with READY high, then up within a clock.
        to_phase(200.0);
        en = 1'b1;
        wait_cycles(np + nr + 5); #(90.0);
        en = 1'b0; n_drop_ready = n_drop_ready + 1;
        #(100.0);
        en = 1'b1;
        wait_cycles(np + nr + 4); #(5.0);
        en = 1'b0; #(2.0 * TCLK);

        // Directed: rst_n pulses with EN high (mid-PRE, mid-count, READY high)
        // and with EN low; rst_n and EN released together.
        for (k = 1; k <= np + nr + 3; k = k + 3) begin
            to_phase(333.0);
            en = 1'b1;
            wait_cycles(k); #(77.0);
            rst_n = 1'b0; n_rst_mid = n_rst_mid + 1;
            #(TCLK * 1.5);
            rst_n = 1'b1;                       // restarts with EN high
            wait_cycles(np + nr + 4); #(5.0);
            en = 1'b0; #(2.0 * TCLK);
        end
        rst_n = 1'b0; #(700.0); rst_n = 1'b1; #(700.0);
        to_phase(50.0);
        rst_n = 1'b0; #(TCLK);
        en = 1'b1; rst_n = 1'b1;                // together
        wait_cycles(np + nr + 4); #(5.0);
        en = 1'b0; #(2.0 * TCLK);

        // Directed: EN pulses shorter than a clock period.
        for (k = 0; k < 4; k = k + 1) begin
            to_phase(50.0 + 100.0 * k);
            en = 1'b1; #(90.0); en = 1'b0;
            #(TCLK);
        end

        // Directed: IBIAS absent: BIAS_OK never rises; PRE stays high, READY low.
        bias_absent = 1;
        to_phase(120.0);
        en = 1'b1;
        wait_cycles(np + nr + 8);
        n_noibias = n_noibias + 1;
        en = 1'b0; #(2.0 * TCLK);
        bias_absent = 0;

        // Directed: the bias up late (12 cycles after EN), and after a glitch-free
        // but slow start (0.3 us, 1.3 us).
        for (k = 0; k < 3; k = k + 1) begin
            bias_delay = (k == 0) ? 6000.3 : ((k == 1) ? 300.3 : 1300.3);
            to_phase(200.0 + 50.0 * k);
            en = 1'b1;
            wait_cycles(14 + np + nr + 4); #(5.0);
            en = 1'b0; #(2.0 * TCLK);
        end

        // Directed: a bias loss of four cycles at each count, before and after PRE's fall.
        bias_delay = 400.3;
        for (k = 1; k <= np + nr + 2; k = k + 1) begin
            to_phase(100.0);
            en = 1'b1;
            wait_cycles(k + 1); #(40.0);
            bias_loss(4.0); n_bias_loss_count = n_bias_loss_count + 1;
            wait_cycles(np + nr + 6); #(5.0);
            en = 1'b0; #(2.0 * TCLK);
        end

        // Directed: a bias loss of five cycles with READY high, then the wake again.
        to_phase(210.0);
        en = 1'b1;
        wait_cycles(np + nr + 6); #(77.0);
        bias_loss(5.0); n_bias_loss_ready = n_bias_loss_ready + 1;
        wait_cycles(np + nr + 6); #(5.0);
        en = 1'b0; #(2.0 * TCLK);

        // Directed: a glitch of BIAS_OK with READY high.
        to_phase(260.0);
        en = 1'b1;
        wait_cycles(np + nr + 6);
        bias_glitch();
        wait_cycles(3); #(5.0);
        en = 1'b0; #(2.0 * TCLK);

        // Random: phase (1 in 8 on the rising edge), high time from a short
        // pulse to past READY, low time from 1 ns to 3 cycles, 1 in 10 with a
        // rst_n pulse; BIAS_OK with EN (1 in 4) or 0.3 ns to 2 us after it,
        // absent 1 in 12, a loss of 0.1 to 4.1 cycles 1 in 8 and a glitch
        // between edges 1 in 16 somewhere in the high time.
        for (i = 0; i < N_RANDOM; i = i + 1) begin
            kind = rnd(8);
            ph = rnd(500);
            bias_delay = (rnd(4) == 0) ? 0.0 : (rnd(2000) + 0.3);
            bias_absent = (rnd(12) == 0);
            k = rnd(16);
            @(posedge clk);
            if (kind != 0) #(ph);
            en = 1'b1;
            if (k < 2)
                fork begin #(rnd(4000)); bias_loss(0.1 + 0.25 * rnd(17)); end join_none
            else if (k == 2)
                fork begin #(rnd(4000)); bias_glitch(); end join_none
            #(1.0 + rnd((np + nr + 6) * 500));
            if (rnd(10) == 0) begin
                rst_n = 1'b0; n_rst_mid = n_rst_mid + 1;
                #(1.0 + rnd(1000));
                rst_n = 1'b1;
                #(1.0 + rnd((np + nr + 6) * 500));
            end
            en = 1'b0;
            #(1.0 + rnd(1500));
        end
        en = 1'b0;
        #(2.0 * TCLK);

        // Coverage: a bench that did not see these has not checked them.
        if (n_pre_fall_ok < 30) fail("too few PRE falls checked");
        if (n_ready_ok < 30)    fail("too few READY rises checked");
        if (n_coincident < 2)   fail("no start on a rising clock edge");
        if (n_late_capture < 1) fail("no start missed by the first flop");
        if (n_drop_pre < 1 || (nr > 1 && n_drop_rdy_count < 1) || n_drop_ready < 1 ||
            n_rst_mid < 1 || n_noibias < 1 || n_bias_loss_count < 1 || n_bias_loss_ready < 1)
            fail("a directed case did not run");
        if (n_late < 3)         fail("too few wakes with the bias up after EN checked");
        if (n_pre_again < 1)    fail("no PRE rising again on a bias loss checked");
        if (n_restart_ok < 1)   fail("no wake completed after a bias loss");
        if (n_glitch < 1)       fail("no glitch of BIAS_OK between edges checked");
        $display("checked: %0d starts, %0d PRE falls (%0d on edge N_PRE+3), %0d READY rises, %0d starts on a clock edge",
                 n_starts, n_pre_fall_ok, n_late_capture, n_ready_ok, n_coincident);
        $display("checked: %0d wakes with the bias up after EN, %0d PRE rises on a bias loss, %0d wakes completed after a loss, %0d glitches",
                 n_late, n_pre_again, n_restart_ok, n_glitch);
        finish_bench();
    end

    // Watchdog: a bench that runs past twice its longest length fails.
    initial begin
        #(SETTLE);
        #(2.0 * (N_RANDOM + 200) * (np + nr + 10) * TCLK);
        fail("time limit reached");
        finish_bench();
    end

    task automatic finish_bench;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);                             // 0: no closing message
    endtask

endmodule
