//------------------------------------------------------------------------------
// kavs_seq8.sv  -  eight kavs_seq behind one input, one output vector
//------------------------------------------------------------------------------
// The wake bench's sequencers (tb/wake.spice): ivlng runs one Verilog
// simulation a process, so the eight cases share one d_cosim instance.  Only
// wires between these ports and the sequencers; clock and reset shared.
//
// d_cosim takes a vector's bits from its most significant bit down, in the
// order the bench lists its nets:
//   din  = {clk, rst_n, en1 .. en8, bias_ok1 .. bias_ok8}
//   dout = {pre1 .. pre8, ready1 .. ready8}

`timescale 1ns/1ps

module kavs_seq8 #(
    // passed on to every kavs_seq; mk/seq.mk gives them with -P kavs_seq8.N_PRE=...
    parameter integer N_PRE = 0,    // 0: kavs_seq's own default
    parameter integer N_RDY = 0     // 0: kavs_seq's own default
) (
    input  wire [17:0] din,
    output wire [15:0] dout
);

    // --- the input vector ---
    wire       clk   = din[17];
    wire       rst_n = din[16];
    wire [7:0] en    = din[15:8];   // en[7] is case 1, en[0] case 8
    wire [7:0] bok   = din[7:0];    // each macro's BIAS_OK, same order

    wire [7:0] pre, ready;          // same order as en
    assign dout = {pre, ready};

    // --- one sequencer a case, with only the counts that are given overridden ---
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : c
            if (N_PRE > 0 && N_RDY > 0) begin : g
                kavs_seq #(.N_PRE(N_PRE), .N_RDY(N_RDY)) u (
                    .clk(clk), .rst_n(rst_n), .en(en[k]), .bias_ok(bok[k]), .pre(pre[k]), .ready(ready[k]));
            end else if (N_PRE > 0) begin : g
                kavs_seq #(.N_PRE(N_PRE)) u (
                    .clk(clk), .rst_n(rst_n), .en(en[k]), .bias_ok(bok[k]), .pre(pre[k]), .ready(ready[k]));
            end else if (N_RDY > 0) begin : g
                kavs_seq #(.N_RDY(N_RDY)) u (
                    .clk(clk), .rst_n(rst_n), .en(en[k]), .bias_ok(bok[k]), .pre(pre[k]), .ready(ready[k]));
            end else begin : g
                kavs_seq u (
                    .clk(clk), .rst_n(rst_n), .en(en[k]), .bias_ok(bok[k]), .pre(pre[k]), .ready(ready[k]));
            end
        end
    endgenerate

endmodule
