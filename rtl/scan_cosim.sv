`timescale 1ns/1ps

// Bench glue for d_cosim in ngspice: one input bus and one output bus around scan_sequencer.

module scan_cosim (
    input  wire [10:0] controls,
    output wire [15:0] selects
);

    // d_cosim maps its first node onto the MSB, so controls is {clk, rst_n, run, dwell[7:0]}
    scan_sequencer sequencer (
        .clk   (controls[10]),
        .rst_n (controls[9]),
        .run   (controls[8]),
        .dwell (controls[7:0]),
        .sel   (selects),
        .index (),
        .frame ()
    );

endmodule
