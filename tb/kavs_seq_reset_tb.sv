//------------------------------------------------------------------------------
// kavs_seq_reset_tb.sv  -  reset test of kavs_seq, RTL or routed netlist
//------------------------------------------------------------------------------
// Runs in Icarus on rtl/kavs_seq.sv or on the flow's routed netlist with the
// kit's cell Verilog (flow/run.sh does both).  Reset is asserted at power-up
// with EN high, later with EN low and twice in the middle of a wake (READY low
// and READY high); wakes with BIAS_OK high, low from the start, and lost for
// three or more clock edges mid-count and with READY high.  The checks hold for
// any cycle counts (the netlist has no parameters):
//   - EN (with rst_n high) raises PRE at once; EN or rst_n low clears both at once;
//   - BIAS_OK low clears READY and raises PRE at once; while it is low READY
//     stays low and PRE high;
//   - a count (a segment) starts when EN and BIAS_OK are both high: PRE falls on
//     a clock edge within MAX_EDGES, READY rises on a later edge, within
//     MAX_EDGES more, and neither moves again until the segment ends;
//   - outputs change at no other time than those above and rising clock edges.
// Its last two lines are the figures:
//   unknown_outputs = N  PRE or READY X/Z, sampled 1 ps after every clock edge
//                        and input change from reset's first assertion on
//   failures = N         checks failed, or a case not exercised
// Each segment prints a "trace:" line (the edges on which PRE fell and READY
// rose), which run.sh compares between the RTL and the routed netlist.  No
// input changes on a clock edge, so both must give the same counts.

`timescale 1ns/1ps

module kavs_seq_reset_tb;

    localparam real    TCLK      = 500.0;  // ns, 2 MHz
    localparam real    SETTLE    = 0.001;  // ns: sample 1 ps after an event
    localparam integer MAX_EDGES = 24;     // bound on PRE's and READY's counts, in edges
    localparam integer LOSS      = 1;      // edges of a BIAS_OK loss after which PRE is high (at once)

    reg  clk = 1'b0, rst_n, en, bias_ok;
    wire pre, ready;

    kavs_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok),
                  .pre(pre), .ready(ready));

    integer failures = 0, unknown_outputs = 0;
    bit     reset_seen = 0;

    task automatic fail(input string msg);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, msg);
    endtask

    // ---- Clock: rising edges at 250 ns + k * 500 ns ----
    always #(TCLK / 2) clk = ~clk;

    // ---- Unknowns: from reset's first assertion on ----
    always @(negedge rst_n) reset_seen = 1;
    always @(clk or en or rst_n or bias_ok) begin
        #(SETTLE);
        if (reset_seen) begin
            if ($isunknown(pre))   unknown_outputs = unknown_outputs + 1;
            if ($isunknown(ready)) unknown_outputs = unknown_outputs + 1;
        end
    end

    // ---- Model state ----
    wire     run = rst_n & en;                // running
    wire     go  = run & bias_ok;             // running with the bias up: a segment
    integer  n_edge = 0;                      // rising edges since go rose
    integer  fall_n = 0, rise_n = 0;          // edge of PRE's fall, READY's rise; 0: not yet
    integer  n_loss = 0;                      // edges since BIAS_OK fell (or since the start)
    integer  n_seg = 0;
    bit      seg_open = 0, bias_seen = 0, pre_low_at_loss = 0, after_loss = 0;
    realtime t_edge = -1.0, t_start = -1.0, t_stop = -1.0, t_bfall = -1.0;
    // coverage
    integer  n_ready = 0, n_clear = 0, n_no_bias = 0, n_pre_again = 0, n_restart = 0;

    // Start: PRE high 1 ps later, READY low.
    always @(posedge run) begin
        t_start = $realtime;
        n_loss = 0;
        after_loss = 0;
        bias_seen = (bias_ok === 1'b1);
        #(SETTLE);
        if (run === 1'b1) begin
            if (pre !== 1'b1)   fail("PRE did not rise with the start");
            if (ready !== 1'b0) fail("READY not low at the start");
        end
    end

    // A segment: the count starts when EN and BIAS_OK are both high.
    always @(posedge go) begin
        n_edge = 0; fall_n = 0; rise_n = 0;
        n_seg = n_seg + 1;
        seg_open = 1;
        if (after_loss) n_restart = n_restart + 1;   // BIAS_OK back after a loss
        after_loss = 0;
        bias_seen = 1;
    end
    always @(negedge go) begin
        if (seg_open)
            $display("trace: segment %0d pre_fall_edge %0d ready_rise_edge %0d",
                     n_seg, fall_n, rise_n);
        seg_open = 0;
    end

    // BIAS_OK lost while running: READY low and PRE high 1 ps later.
    always @(negedge bias_ok) begin
        if (run === 1'b1) begin
            t_bfall = $realtime;
            n_loss = 0;
            after_loss = 1;
            pre_low_at_loss = (pre === 1'b0);
            #(SETTLE);
            if (ready !== 1'b0) fail("READY not cleared at once by BIAS_OK low");
            if (pre !== 1'b1)   fail("PRE not raised at once by BIAS_OK low");
        end
    end

    // Stop: both low 1 ps later.
    always @(negedge run) begin
        t_stop = $realtime;
        after_loss = 0;
        #(SETTLE);
        n_clear = n_clear + 1;
        if (pre !== 1'b0)   fail("PRE not cleared at once by EN or rst_n low");
        if (ready !== 1'b0) fail("READY not cleared at once by EN or rst_n low");
    end

    // Every rising edge: advance and compare.
    always @(posedge clk) begin : edge_check
        t_edge = $realtime;
        #(SETTLE);
        if (run === 1'b0) begin
            if (pre !== 1'b0 || ready !== 1'b0) fail("outputs not low with EN or rst_n low");
        end else if (run === 1'b1 && bias_ok === 1'b0) begin
            n_loss = n_loss + 1;
            if (ready !== 1'b0) fail("READY high with BIAS_OK low");
            if (n_loss >= LOSS || !bias_seen) begin
                if (pre !== 1'b1)
                    fail($sformatf("PRE low on edge %0d with BIAS_OK low", n_loss));
                else if (n_loss == LOSS && pre_low_at_loss)
                    n_pre_again = n_pre_again + 1;
                if (!bias_seen && n_loss == MAX_EDGES) n_no_bias = n_no_bias + 1;
            end
        end else if (go === 1'b1 && seg_open) begin
            n_edge = n_edge + 1;
            // PRE: falls once, within MAX_EDGES
            if (fall_n == 0) begin
                if (pre === 1'b0) fall_n = n_edge;
                else if (n_edge > MAX_EDGES) fail("PRE still high after MAX_EDGES edges");
            end else if (pre !== 1'b0)
                fail("PRE high again with EN and BIAS_OK high");
            // READY: after PRE, within MAX_EDGES more, then stays
            if (rise_n == 0) begin
                if (ready === 1'b1) begin
                    rise_n = n_edge;
                    n_ready = n_ready + 1;
                    if (fall_n == 0 || rise_n <= fall_n)
                        fail($sformatf("READY rose on edge %0d, PRE fell on edge %0d",
                                       rise_n, fall_n));
                end else if (fall_n != 0 && n_edge > fall_n + MAX_EDGES)
                    fail("READY still low MAX_EDGES edges after PRE fell");
            end else if (ready !== 1'b1)
                fail("READY fell with EN and BIAS_OK high");
        end
    end

    // Outputs change only with a start (PRE up), a stop (both down), a BIAS_OK
    // loss (PRE up, READY down) or on a rising clock edge while running.
    task automatic check_change(input string name, input realtime t, input logic v);
        #(SETTLE / 2);
        if (!reset_seen || t == 0.0) return;
        if (v === 1'b0 && t == t_stop) return;
        if (name == "PRE" && v === 1'b1 && t == t_start) return;
        if (v === (name == "PRE" ? 1'b1 : 1'b0) && t == t_bfall) return;
        if (t == t_edge && run === 1'b1) return;
        fail($sformatf("%s changed to %b at an illegal time", name, v));
    endtask
    always @(pre)   fork check_change("PRE", $realtime, pre); join_none
    always @(ready) fork check_change("READY", $realtime, ready); join_none

    // ---- Stimulus helpers ----
    task automatic to_phase(input real ph);      // ph ns after a rising edge, 0 < ph < TCLK
        @(posedge clk);
        #(ph);
    endtask

    task automatic cycles(input integer n);
        repeat (n) @(posedge clk);
    endtask

    // EN up at a phase, held for n edges (past READY when n is large), then down.
    task automatic wake(input real ph, input integer n);
        to_phase(ph);
        en = 1'b1;
        cycles(n);
        #(37.0);
        en = 1'b0;
        cycles(2);
    endtask

    // Wait until READY is high (or n edges), then 1 ps.
    task automatic until_ready(input integer n);
        integer k;
        for (k = 0; k < n && ready !== 1'b1; k = k + 1) @(posedge clk);
        #(SETTLE);
        if (ready !== 1'b1) fail("READY did not rise");
    endtask

    // ---- Sequence ----
    initial begin : stimulus
        // Power-up: reset asserted at once, with EN high and BIAS_OK high.
        rst_n = 1'b0; en = 1'b1; bias_ok = 1'b1;
        cycles(3); #(120.0);
        if (pre !== 1'b0 || ready !== 1'b0) fail("outputs not low in the first reset");
        rst_n = 1'b1;                              // released with EN high: a wake
        until_ready(2 * MAX_EDGES);
        cycles(2); #(80.0);
        en = 1'b0;
        cycles(2);

        // Reset asserted and released with EN low: nothing starts.
        #(60.0); rst_n = 1'b0;
        cycles(2); #(210.0); rst_n = 1'b1;
        cycles(3);
        if (pre !== 1'b0 || ready !== 1'b0) fail("outputs not low after a reset with EN low");

        // Wakes at three phases, BIAS_OK high.
        wake(120.0, 2 * MAX_EDGES);
        wake(310.0, 2 * MAX_EDGES);
        wake(470.0, 2 * MAX_EDGES);

        // Reset in the middle of a wake, READY low (two edges in), released with EN high.
        to_phase(200.0); en = 1'b1;
        cycles(2); #(90.0);
        rst_n = 1'b0; #(700.0); rst_n = 1'b1;
        until_ready(2 * MAX_EDGES);
        // Reset with READY high, released with EN high.
        cycles(1); #(140.0);
        rst_n = 1'b0; #(260.0); rst_n = 1'b1;
        until_ready(2 * MAX_EDGES);
        #(55.0); en = 1'b0;
        cycles(2);

        // BIAS_OK low from before the start: PRE held, READY low, then the count.
        bias_ok = 1'b0;
        to_phase(60.0); en = 1'b1;
        cycles(MAX_EDGES); #(180.0);
        bias_ok = 1'b1;                            // asynchronous rise
        until_ready(2 * MAX_EDGES);
        // Lost with READY high, for LOSS + 1 edges: PRE high again, then a new count.
        cycles(2); #(330.0); bias_ok = 1'b0;
        cycles(LOSS + 1); #(100.0); bias_ok = 1'b1;
        // Lost between PRE's fall and READY's rise, then a new count.
        to_phase(20.0);
        while (pre !== 1'b0) to_phase(20.0);
        bias_ok = 1'b0;
        cycles(LOSS + 1); #(240.0); bias_ok = 1'b1;
        until_ready(2 * MAX_EDGES);
        #(20.0); en = 1'b0;
        cycles(2);
        // EN falling while BIAS_OK is low.
        bias_ok = 1'b0;
        to_phase(150.0); en = 1'b1;
        cycles(5); #(70.0); en = 1'b0;
        #(90.0); bias_ok = 1'b1;
        cycles(2);

        // EN pulses shorter than the count, at several phases.
        to_phase(30.0);  en = 1'b1; #(90.0);  en = 1'b0; cycles(1);
        to_phase(210.0); en = 1'b1; #(700.0); en = 1'b0; cycles(1);
        to_phase(400.0); en = 1'b1; cycles(5); #(10.0); en = 1'b0; cycles(2);

        // A last full wake.
        wake(260.0, 2 * MAX_EDGES);

        // Coverage: a bench that did not see these has not checked them.
        if (n_ready < 9)      fail("too few READY rises checked");
        if (n_clear < 12)     fail("too few clears checked");
        if (n_no_bias < 1)    fail("no wake held by BIAS_OK low");
        if (n_pre_again < 2)  fail("too few BIAS_OK losses raising PRE again");
        if (n_restart < 2)    fail("too few counts restarted by BIAS_OK");
        $display("checked: %0d segments, %0d READY rises, %0d clears, %0d restarts",
                 n_seg, n_ready, n_clear, n_restart);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
