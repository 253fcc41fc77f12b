//------------------------------------------------------------------------------
// kavs_seq4.sv  -  four kavs_seq behind one input, one output vector
//------------------------------------------------------------------------------
// The sequencer cases bench's sequencers (tb/seqcases.spice): ivlng runs one
// Verilog simulation a process, so the four cases share one d_cosim instance.  Only wires between these ports
// and the sequencers; clock and reset shared.
//
// d_cosim takes a vector's bits from its most significant bit down, in the
// order the bench lists its nets:
//   din  = {clk, rst_n, en1, en2, en3, en4, bias_ok1, bias_ok2, bias_ok3, bias_ok4}
//   dout = {pre1, pre2, pre3, pre4, ready1, ready2, ready3, ready4}

`timescale 1ns/1ps

module kavs_seq4 #(
    // passed on to every kavs_seq; mk/seq.mk gives them with -P kavs_seq4.N_PRE=...
    parameter integer N_PRE = 0,    // 0: kavs_seq's own default
    parameter integer N_RDY = 0     // 0: kavs_seq's own default
) (
    input  wire [9:0] din,
    output wire [7:0] dout
);

    // --- the input vector ---
    wire       clk   = din[9];
    wire       rst_n = din[8];
    wire [3:0] en    = din[7:4];    // en[3] is case 1, en[0] case 4
    wire [3:0] bok   = din[3:0];    // each macro's BIAS_OK, same order

    wire [3:0] pre, ready;          // same order as en
    assign dout = {pre, ready};

    // --- one sequencer a case, with only the counts that are given overridden ---
    genvar k;
    generate
        for (k = 0; k < 4; k = k + 1) begin : c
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
