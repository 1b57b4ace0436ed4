// ---------------------------------------------------------------------------
// seq_tb.sv  self-checking bench of the rotpix sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    localparam int ROWS            = 2;
    localparam int LINES           = 3 * ROWS + 1;
    localparam int ROW_CLOCKS      = 40;
    localparam int SAMPLE_CLOCKS   = 20;
    localparam int SETTLE_ROWS     = 5;
    localparam int MIN_INTEGRATION = 75;
    localparam int SYNC_CLOCKS     = 2;
    localparam int CLOCK_LIMIT     = 600_000;
    localparam int PRINT_LIMIT     = 20;
    localparam int SEED            = 20;

    // ---- device and clock -------------------------------------------------

    logic            clk         = 1'b0;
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

    always #50 clk = ~clk;

    // The bench stops itself at a clock count, with no summary, so a run
    // that never reaches the end of its stimulus is reported as failed.
    int unsigned clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) begin
            $display("clock limit of %0d reached before the end of the stimulus", CLOCK_LIMIT);
            $finish;
        end
    end

    // ---- reference phase table --------------------------------------------

    // Time counts clocks from the first edge after the two release flops.
    // A frame is placed by the row time at which its row leaves reset. Its
    // integration is the setting seen on the edge at which row 0 left reset
    // for that frame.
    int unsigned edges = 0;
    bit          framed      [ROWS];
    int unsigned frame_start [ROWS];
    int unsigned frame_rows  [ROWS];
    int unsigned next_start  [ROWS];

    function automatic int unsigned taken(int unsigned setting);
        return (setting < MIN_INTEGRATION) ? MIN_INTEGRATION : setting;
    endfunction

    function automatic int unsigned elapsed(int unsigned count);
        return (count > SYNC_CLOCKS) ? count - SYNC_CLOCKS : 0;
    endfunction

    function automatic bit leaves_reset(int unsigned count, int r);
        return elapsed(count) > 0 && elapsed(count) == ROW_CLOCKS * next_start[r];
    endfunction

    task automatic restart_model();
        edges = 0;
        for (int r = 0; r < ROWS; r++) begin
            framed[r]      = 1'b0;
            frame_start[r] = 0;
            frame_rows[r]  = 0;
            next_start[r]  = r + 1;
        end
    endtask

    initial restart_model();

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart_model();
        end else begin
            edges++;
            for (int r = 0; r < ROWS; r++) begin
                if (leaves_reset(edges, r)) begin
                    framed[r]      = 1'b1;
                    frame_start[r] = next_start[r];
                    frame_rows[r]  = (r == 0) ? taken(integration) : frame_rows[0];
                    next_start[r]  = frame_start[r] + SETTLE_ROWS + frame_rows[r] + 2;
                end
            end
        end
    end

    // expected lines, packed as {row_reset_n, row_clamp_n, row_select, sample}
    function automatic logic [LINES-1:0] expected();
        logic [ROWS-1:0] reset_n = '0;
        logic [ROWS-1:0] clamp_n = '0;
        logic [ROWS-1:0] select  = '0;
        logic            track   = 1'b1;
        int unsigned     now_rows;
        int unsigned     offset;
        int unsigned     read_row;

        if (rst_n !== 1'b1) return {reset_n, clamp_n, select, track};

        now_rows = elapsed(edges) / ROW_CLOCKS;
        for (int r = 0; r < ROWS; r++) begin
            if (framed[r]) begin
                offset     = now_rows - frame_start[r];
                read_row   = SETTLE_ROWS + frame_rows[r];
                reset_n[r] = offset <= read_row;
                clamp_n[r] = offset >= SETTLE_ROWS && offset <= read_row;
                select[r]  = offset == read_row;
            end
        end
        if (now_rows > 0) track = (|select) && (elapsed(edges) % ROW_CLOCKS < SAMPLE_CLOCKS);

        return {reset_n, clamp_n, select, track};
    endfunction

    // ---- checks -----------------------------------------------------------

    int unsigned failures = 0;
    int unsigned checks   = 0;

    function automatic string line_name(int b);
        if (b == 0)           return "sample";
        if (b <= ROWS)        return $sformatf("row_select[%0d]", b - 1);
        if (b <= 2 * ROWS)    return $sformatf("row_clamp_n[%0d]", b - 1 - ROWS);
        return $sformatf("row_reset_n[%0d]", b - 1 - 2 * ROWS);
    endfunction

    task automatic check(string where);
        logic [LINES-1:0] want;
        logic [LINES-1:0] seen;

        want = expected();
        seen = {row_reset_n, row_clamp_n, row_select, sample};
        checks++;
        for (int b = 0; b < LINES; b++) begin
            if (seen[b] !== want[b]) begin
                failures++;
                if (failures <= PRINT_LIMIT)
                    $display("%0.1f ns  %s  %s is %b, expected %b (clock %0d after release, setting %0d)",
                             $realtime, where, line_name(b), seen[b], want[b], elapsed(edges), integration);
            end
        end
    endtask

    always @(negedge clk) check("clock");

    // one row on the column at a time
    always @(negedge clk) begin
        if (rst_n === 1'b1 && $countones(row_select) > 1) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("%0.1f ns  rows %b selected together", $realtime, row_select);
        end
    end

    // ---- waveform measures ------------------------------------------------

    // Row times are taken only while the setting is held, because a setting
    // changed between the rows' frame starts moves their reads apart.
    bit      steady         = 1'b0;
    realtime longest        = 0.0;
    realtime row_time_low   = 0.0;
    realtime row_time_high  = 0.0;
    int      row_time_count = 0;
    realtime clamp_rise     [ROWS];
    realtime select_rise    [ROWS];
    realtime reset_fall     [ROWS];
    bit      clamp_seen     [ROWS];
    bit      select_seen    [ROWS];
    bit      reset_seen     [ROWS];

    task automatic note_row_time(realtime value);
        if (row_time_count == 0 || value < row_time_low)  row_time_low  = value;
        if (row_time_count == 0 || value > row_time_high) row_time_high = value;
        row_time_count++;
    endtask

    always @(negedge rst_n) begin
        for (int r = 0; r < ROWS; r++) begin
            clamp_seen[r]  = 1'b0;
            select_seen[r] = 1'b0;
            reset_seen[r]  = 1'b0;
        end
    end

    for (genvar r = 0; r < ROWS; r++) begin : g_measure
        always @(posedge row_clamp_n[r]) begin
            if (rst_n) begin
                clamp_rise[r] = $realtime;
                clamp_seen[r] = 1'b1;
            end
        end

        always @(posedge row_select[r]) begin
            if (rst_n) begin
                if (clamp_seen[r] && $realtime - clamp_rise[r] > longest) longest = $realtime - clamp_rise[r];
                select_rise[r] = $realtime;
                select_seen[r] = 1'b1;
            end
        end

        always @(negedge row_reset_n[r]) begin
            if (rst_n) begin
                reset_fall[r] = $realtime;
                reset_seen[r] = 1'b1;
            end
        end

        always @(posedge row_reset_n[r]) begin
            if (rst_n && steady && reset_seen[r]) note_row_time($realtime - reset_fall[r]);
        end
    end

    always @(posedge row_select[1]) begin
        if (rst_n && steady && select_seen[0]) note_row_time($realtime - select_rise[0]);
    end

    // ---- stimulus ---------------------------------------------------------

    int seed = SEED;

    // Inputs change on the falling edge, half a clock from the edges that
    // take them.
    task automatic assert_reset();
        @(negedge clk);
        #10 rst_n = 1'b0;
        #1 check("reset assertion");
    endtask

    task automatic release_reset(int unsigned setting);
        repeat (3) @(negedge clk);
        integration = setting;
        #20 rst_n = 1'b1;
    endtask

    task automatic run_rows(int unsigned rows);
        repeat (rows * ROW_CLOCKS) @(negedge clk);
    endtask

    // Each constant setting runs from release until every row has finished
    // the given frames and entered the next.
    task automatic run_setting(int unsigned setting, int unsigned frames);
        assert_reset();
        steady = 1'b1;
        release_reset(setting);
        run_rows(ROWS + 1 + frames * (taken(setting) + SETTLE_ROWS + 2));
        steady = 1'b0;
    endtask

    // Settings change at random clocks and also on the clock before and the
    // clock after each edge at which a row leaves reset.
    task automatic run_changes(int unsigned clock_count);
        int unsigned values [8] = '{75, 76, 90, 120, 0, 74, 200, 81};
        bit          before_edge;
        bit          after_edge;

        assert_reset();
        release_reset(100);
        after_edge = 1'b0;
        repeat (clock_count) begin
            @(negedge clk);
            before_edge = 1'b0;
            for (int r = 0; r < ROWS; r++) before_edge |= leaves_reset(edges + 1, r);
            if (before_edge || after_edge || $unsigned($random(seed)) % 97 == 0)
                integration = values[$unsigned($random(seed)) % 8];
            after_edge = before_edge;
        end
    endtask

    // A setting lowered by one between the rows' frame starts must not
    // bring the rows' reads together.
    task automatic run_change_between_rows();
        assert_reset();
        release_reset(100);
        while (!leaves_reset(edges + 1, 0)) @(negedge clk);
        run_rows(1);
        integration = 99;
        run_rows(ROWS + 2 * (100 + SETTLE_ROWS + 2));
    endtask

    // reset in a read after the sample window, in integration, and a short
    // pulse between two edges
    task automatic run_interrupted();
        assert_reset();
        release_reset(75);
        @(posedge row_select[0]);
        repeat (SAMPLE_CLOCKS + 5) @(posedge clk);
        #30 rst_n = 1'b0;
        #1 check("reset during a read");
        #30 check("reset during a read");

        release_reset(90);
        run_rows(40);
        @(posedge clk);
        #45 rst_n = 1'b0;
        #1 check("reset during integration");

        release_reset(76);
        run_rows(ROWS + 30);
        @(posedge clk);
        #10 rst_n = 1'b0;
        #1 check("short reset pulse");
        #10 rst_n = 1'b1;
        run_rows(ROWS + 2 * (76 + SETTLE_ROWS + 2));
    endtask

    initial begin
        // Reset is applied after every process waits on its edge, so the
        // time-zero assertion is seen by the design and by the model.
        rst_n <= 1'b0;

        run_setting(75, 3);
        run_setting(76, 3);
        run_setting(150, 2);
        run_setting(0, 2);
        run_setting(1, 2);
        run_setting(74, 2);
        run_setting(2500, 1);
        run_setting(4095, 1);
        run_changes(60_000);
        run_change_between_rows();
        run_interrupted();

        // summary
        if (row_time_count == 0) begin
            $display("no row time measured");
        end else if (row_time_high - row_time_low > 0.001) begin
            failures++;
            $display("row time measures disagree, %0.4f to %0.4f us", row_time_low / 1e3, row_time_high / 1e3);
        end
        $display("checks = %0d", checks);
        $display("row_time_measures = %0d", row_time_count);
        $display("failures = %0d", failures);
        if (longest > 0.0) $display("max_integration_ms = %0.4f", longest / 1e6);
        if (row_time_count > 0) $display("row_time_us = %0.4f", row_time_high / 1e3);
        $display("bench complete");
        $finish;
    end

endmodule
