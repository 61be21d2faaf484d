// Vector-port shell of gyrail_seq for ngspice d_cosim
//
// The Icarus shim maps d_cosim bits onto the top module's ports in declaration
// order and, inside a vector, starts from the leftmost bit. We declare the
// vectors with ascending ranges so the bracket lists in benches/seq_cosim.inc
// read in index order, and name every connection so a port reorder in the
// sequencer cannot shift the map.

`timescale 1ns / 1ps

module gyrail_seq_cosim (
    input  logic [0:2] d_in,   // clk, rst_n, range_req
    output logic [0:3] d_out   // bias_hi, segl_en, segs_off, range_ack
);

    gyrail_seq sequencer (
        .clk       (d_in[0]),
        .rst_n     (d_in[1]),
        .range_req (d_in[2]),
        .bias_hi   (d_out[0]),
        .segl_en   (d_out[1]),
        .segs_off  (d_out[2]),
        .range_ack (d_out[3]),
        .range_busy()
    );

endmodule
