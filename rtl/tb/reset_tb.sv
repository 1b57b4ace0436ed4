// ---------------------------------------------------------------------------
// reset_tb.sv  reset levels of the rotpix sequencer outputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int ROWS        = 2;
    localparam int LINES       = 3 * ROWS + 1;
    localparam int READ_LIMIT  = 4_000;
    localparam int CLOCK_LIMIT = 5_000;
    localparam int PRINT_LIMIT = 20;

    // safe levels as {row_reset_n, row_clamp_n, row_select, sample}
    localparam logic [LINES-1:0] SAFE = {{ROWS{1'b0}}, {ROWS{1'b0}}, {ROWS{1'b0}}, 1'b1};

    // ---- device and clock -------------------------------------------------

    logic            clk         = 1'b0;
    logic            clock_on    = 1'b0;
    logic            rst_n;
    logic [11:0]     integration = 12'd75;
    wire  [ROWS-1:0] row_reset_n;
    wire  [ROWS-1:0] row_clamp_n;
    wire  [ROWS-1:0] row_select;
    wire             sample;

    rotpix_seq dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .integration (integration),
        .row_reset_n (row_reset_n),
        .row_clamp_n (row_clamp_n),
        .row_select  (row_select),
        .sample      (sample)
    );

    always #50 if (clock_on) clk = ~clk;

    int unsigned clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) begin
            $display("clock limit of %0d reached before the end of the test", CLOCK_LIMIT);
            $finish;
        end
    end

    // ---- checks -----------------------------------------------------------

    int unsigned unknowns = 0;
    int unsigned failures = 0;
    int unsigned checks   = 0;

    function automatic string line_name(int b);
        if (b == 0)           return "sample";
        if (b <= ROWS)        return $sformatf("row_select[%0d]", b - 1);
        if (b <= 2 * ROWS)    return $sformatf("row_clamp_n[%0d]", b - 1 - ROWS);
        return $sformatf("row_reset_n[%0d]", b - 1 - 2 * ROWS);
    endfunction

    function automatic void report(string where, int b, logic seen, string what);
        if (unknowns + failures <= PRINT_LIMIT)
            $display("%0.1f ns  %s  %s is %b, %s", $realtime, where, line_name(b), seen, what);
    endfunction

    // An unknown bit counts as unknown only. In reset, a known bit away from
    // its safe level counts as a failure.
    task automatic check_lines(string where, bit in_reset);
        logic [LINES-1:0] seen;

        seen = {row_reset_n, row_clamp_n, row_select, sample};
        checks++;
        for (int b = 0; b < LINES; b++) begin
            if (seen[b] !== 1'b0 && seen[b] !== 1'b1) begin
                unknowns++;
                report(where, b, seen[b], "unknown");
            end else if (in_reset && seen[b] !== SAFE[b]) begin
                failures++;
                report(where, b, seen[b], $sformatf("safe level %b", SAFE[b]));
            end
        end
    endtask

    task automatic check_safe(string where);
        check_lines(where, 1'b1);
    endtask

    task automatic check_known(string where);
        check_lines(where, 1'b0);
    endtask

    // ---- stimulus ---------------------------------------------------------

    initial begin
        // Reset is applied after every process waits on its edge, as a
        // level held from time zero.
        rst_n <= 1'b0;

        // no clock yet
        #1   check_safe("before the clock");
        #9   check_safe("before the clock");
        #90  check_safe("before the clock");
        #900 check_safe("before the clock");

        // clock running, still in reset
        #10 clock_on = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1  check_safe("in reset with the clock");
            #48 check_safe("in reset with the clock");
        end

        // release between edges and run into the read of row 0
        @(negedge clk);
        #20 rst_n = 1'b1;
        for (int n = 0; n < READ_LIMIT && row_select[0] !== 1'b1; n++) @(negedge clk) check_known("after release");
        if (row_select[0] !== 1'b1) begin
            failures++;
            $display("%0.1f ns  row 0 never reached its read", $realtime);
        end

        // Assert reset after the sample window, where row 0 and the sample
        // line are all away from their safe levels.
        repeat (25) @(negedge clk) check_known("in the read");
        @(posedge clk);
        #30 rst_n = 1'b0;
        #1  check_safe("reset asserted in a run");
        #30 check_safe("reset asserted in a run");
        repeat (3) @(negedge clk) check_safe("reset held in a run");

        // second release
        #20 rst_n = 1'b1;
        repeat (200) @(negedge clk) check_known("after the second release");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
