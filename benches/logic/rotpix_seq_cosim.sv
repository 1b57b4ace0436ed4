// ---------------------------------------------------------------------------
// rotpix_seq_cosim.sv  sequencer and its 10 MHz bench clock for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's d_cosim connects the module's ports bit by bit in order, so the
// sequencer is seen through one vector each way. The clock is made here,
// because a clock from an analog source puts a timepoint on every edge
// (about 13 for each 100 ns period), where the row lines move only at row
// boundaries.
//
// Every output reads 0 at the operating point, before the simulation has
// run, and the sample line must be high there, so it leaves inverted and
// the deck inverts it back.
module rotpix_seq_cosim (
    input  wire [12:0] seq_in,
    output wire [6:0]  seq_out
);

    reg  clk = 1'b0;
    wire sample;

    always #50 clk = ~clk;

    assign seq_out[0] = ~sample;

    rotpix_seq sequencer (
        .clk         (clk),
        .rst_n       (seq_in[12]),
        .integration (seq_in[11:0]),
        .row_reset_n (seq_out[6:5]),
        .row_clamp_n (seq_out[4:3]),
        .row_select  (seq_out[2:1]),
        .sample      (sample)
    );

endmodule
