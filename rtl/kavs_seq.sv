//------------------------------------------------------------------------------
// kavs_seq.sv  -  wake-up sequencer: PRE and READY from EN
//------------------------------------------------------------------------------
// EN drives the analog macro directly; this block only makes PRE and READY.
// Clock edges counted from the later of EN's rise and BIAS_OK's rise (an edge
// that coincides with it counted as the first): PRE falls on edge N_PRE+2, or
// N_PRE+3 when that rise lands inside the first flop's capture window; READY
// rises N_RDY edges later.  BIAS_OK is the macro's bias-present flag (design
// review FC-8, RV3-1 to RV3-4): it clears the count, PRE's end and READY
// asynchronously, so while it is low PRE is high and READY low, when it falls
// both change at once, and the wake starts again from the count's beginning
// when it returns (its release passes a two-flop synchroniser first).

`timescale 1ns/1ps

module kavs_seq #(
    // Product values, from the bias, flag and wake benches' worst cases over the five
    // corners (extracted core): every bias line is within 1% at most 1.47 us after EN and
    // BIAS_OK rises 0.56 to 1.08 us after EN, so even the shortest PRE (BIAS_OK just before
    // a clock edge: 1.5 us after it, with N_PRE = 2) ends after the lines have settled.
    // N_RDY from the wake bench (design review RV5-3, RVAB2-8), class-AB stage 2 held in
    // class A until READY (AB), extracted core: OUT is within 1 mV 2.57 to 3.75 us after EN
    // over the five corners (the worst of the bench's eight cases), 0.56 to 1.44 us after
    // PRE's fall.  N_RDY = 3 (1.5 us) left 0.04 us at ss, 1.08 V, 85 C; N_RDY = 4 cycles
    // (2.0 us) after PRE's fall puts READY 4.01 to 4.51 us after EN: 0.49 us inside the
    // specification's 5 us, and 0.54 us or more after OUT is within 1 mV (ready_margin).
    // Re-check this margin whenever stage 2 changes.
    // Other counts only at compile time: iverilog -P kavs_seq.N_PRE=... (mk/seq.mk).
    parameter integer N_PRE = 2,  // clock cycles of PRE after synchronised EN and BIAS_OK
    parameter integer N_RDY = 4   // clock cycles from PRE's fall to READY
) (
    input  wire clk,    // bench clock, 2 MHz
    input  wire rst_n,  // asynchronous, active low
    input  wire en,     // macro enable, asynchronous to clk
    input  wire bias_ok,// the macro's bias-present flag, asynchronous to clk
    output wire pre,
    output wire ready
);

    // The count stops at N_PRE + N_RDY, where READY is set.
    localparam integer N_END = N_PRE + N_RDY;
    localparam integer W     = $clog2(N_END + 1);

    localparam [W-1:0] PRE_LAST = W'(N_PRE - 1); // count before the edge that ends PRE
    localparam [W-1:0] RDY_LAST = W'(N_END - 1); // count before the edge that sets READY

    // One asynchronous clear for every flop: EN low or reset.
    wire clr_n = rst_n & en;

    // Two-flop synchroniser of EN; EN low clears it at once.
    reg en_m, en_s;
    always @(posedge clk or negedge clr_n)
        if (!clr_n) begin
            en_m <= 1'b0;
            en_s <= 1'b0;
        end else begin
            en_m <= en;
            en_s <= en_m;
        end

    // The bias clear: EN low, reset, or BIAS_OK low.  Its release is
    // asynchronous to clk only at the synchroniser below, whose first flop is
    // the one that may go metastable; every other flop it clears keeps its
    // cleared value until bok_s has risen.
    wire bclr_n = clr_n & bias_ok;

    // Two-flop synchroniser of BIAS_OK.
    reg bok_m, bok_s;
    always @(posedge clk or negedge bclr_n)
        if (!bclr_n) begin
            bok_m <= 1'b0;
            bok_s <= 1'b0;
        end else begin
            bok_m <= 1'b1;
            bok_s <= bok_m;
        end

    // Cycle counter and the two sticky flags.  cnt counts clock edges with
    // en_s and bok_s high, so it reads k on the k-th edge after both were
    // high; the bias clear holds all three clear (the bias is not up:
    // precharge on, count from the start again once it is).
    reg [W-1:0] cnt;
    reg         pre_done, rdy;
    always @(posedge clk or negedge bclr_n)
        if (!bclr_n) begin
            cnt      <= {W{1'b0}};
            pre_done <= 1'b0;
            rdy      <= 1'b0;
        end else if (en_s && bok_s && !rdy) begin
            cnt <= cnt + 1'b1;
            if (cnt == PRE_LAST) pre_done <= 1'b1;
            if (cnt == RDY_LAST) rdy      <= 1'b1;
        end

    // PRE: one AND of clr_n and a flop output, so it rises with EN, no clock.
    // pre_done is 0 whenever clr_n rises (it was cleared while clr_n was low),
    // so the rise is clean; it falls on a clock edge as pre_done sets; when
    // clr_n falls, it reaches the AND directly, while the clear must first go
    // through the flop.  BIAS_OK low clears pre_done, so PRE rises again with
    // the loss (from a flop's output: no glitch).  READY is a flop output: it
    // rises only on a clock edge and falls with any clear.
    assign pre   = clr_n & ~pre_done;
    assign ready = rdy;

    // Elaboration check: both counts must be at least one cycle.
    generate
        if (N_PRE < 1 || N_RDY < 1) begin : g_bad_param
            initial begin
                $display("kavs_seq: N_PRE and N_RDY must be >= 1 (N_PRE=%0d N_RDY=%0d)",
                         N_PRE, N_RDY);
                $finish;
            end
        end
    endgenerate

endmodule
