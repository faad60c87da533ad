// =============================================================================
// sar_sequencer_cosim.sv  Scalar-port wrapper of the sequencer for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps its input and output lists onto the ports in order, so every
// port here is one bit: inputs first, then outputs.
module sar_sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic comp_q,
    output logic sample,
    output logic cmp_clk,
    output logic hold_en,
    output logic rail_en,
    output logic dac_p0, dac_p1, dac_p2, dac_p3, dac_p4,
    output logic dac_p5, dac_p6, dac_p7, dac_p8, dac_p9,
    output logic dac_n0, dac_n1, dac_n2, dac_n3, dac_n4,
    output logic dac_n5, dac_n6, dac_n7, dac_n8, dac_n9,
    output logic dout0, dout1, dout2, dout3, dout4,
    output logic dout5, dout6, dout7, dout8, dout9,
    output logic done
);
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic [9:0] dout;

    // Icarus gives an input that is low from time zero no negedge, while the
    // silicon's reset acts on its level; RST_N is seen high for the first
    // picosecond so that every register takes its reset.
    logic power_on = 1'b1;

    initial #0.001 power_on = 1'b0;

    sar_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n | power_on),
        .pd      (pd),
        .comp_q  (comp_q),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .dac_p   (dac_p),
        .dac_n   (dac_n),
        .hold_en (hold_en),
        .rail_en (rail_en),
        .dout    (dout),
        .done    (done)
    );

    assign {dac_p9, dac_p8, dac_p7, dac_p6, dac_p5, dac_p4, dac_p3, dac_p2, dac_p1, dac_p0} = dac_p;
    assign {dac_n9, dac_n8, dac_n7, dac_n6, dac_n5, dac_n4, dac_n3, dac_n2, dac_n1, dac_n0} = dac_n;
    assign {dout9, dout8, dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;
endmodule
