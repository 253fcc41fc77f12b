//------------------------------------------------------------------------------
// kavs_seqm.sv  -  NC kavs_seq behind one input, one output vector
//------------------------------------------------------------------------------
// The model bench's sequencers (tb/seq_model.spice): ivlng runs one Verilog
// simulation a process, so every case of a parameter set shares one d_cosim
// instance.  Only wires between these ports and the sequencers; clock and
// reset shared.  Case k (1..NC) is en[NC-k], bok[NC-k], pre[NC-k], ready[NC-k].
//
// d_cosim takes a vector's bits from its most significant bit down, in the
// order the bench lists its nets:
//   din  = {clk, rst_n, en1 .. enNC, bias_ok1 .. bias_okNC}
//   dout = {pre1 .. preNC, ready1 .. readyNC}

`timescale 1ns/1ps

module kavs_seqm #(
    parameter integer NC    = 13,   // cases: tb/seq_model.spice lists 13 of each
    // passed on to every kavs_seq; mk/seq.mk gives them with -P kavs_seqm.N_PRE=...
    parameter integer N_PRE = 0,    // 0: kavs_seq's own default
    parameter integer N_RDY = 0     // 0: kavs_seq's own default
) (
    input  wire [2*NC+1:0] din,
    output wire [2*NC-1:0] dout
);

    // --- the input vector ---
    wire          clk   = din[2*NC+1];
    wire          rst_n = din[2*NC];
    wire [NC-1:0] en    = din[2*NC-1:NC];   // en[NC-1] is case 1
    wire [NC-1:0] bok   = din[NC-1:0];      // each model's BIAS_OK, same order

    wire [NC-1:0] pre, ready;               // same order as en
    assign dout = {pre, ready};

    // --- one sequencer a case, with only the counts that are given overridden ---
    genvar k;
    generate
        for (k = 0; k < NC; k = k + 1) begin : c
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
