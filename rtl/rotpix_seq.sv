// ---------------------------------------------------------------------------
// rotpix_seq.sv  row and sample sequencer of the rotpix tile
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module rotpix_seq #(
    parameter int ROWS            = 2,
    parameter int ROW_CLOCKS      = 40,
    parameter int SAMPLE_CLOCKS   = 20,
    parameter int SETTLE_ROWS     = 5,
    parameter int MIN_INTEGRATION = 75
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [11:0]     integration,
    output logic [ROWS-1:0] row_reset_n,
    output logic [ROWS-1:0] row_clamp_n,
    output logic [ROWS-1:0] row_select,
    output logic            sample
);

    typedef enum logic [1:0] {RESET, SETTLE, INTEGRATE, READ} phase_t;

    localparam int TICK_BITS = $clog2(ROW_CLOCKS);

    // reset release
    // Assertion is asynchronous, so the outputs hold their safe levels from
    // time 0. Release is taken through two flops to avoid a partial start.
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= '0;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // row timer
    logic [TICK_BITS-1:0] tick, tick_next;
    logic                 row_end;
    logic                 started;

    assign row_end   = (tick == TICK_BITS'(ROW_CLOCKS - 1));
    assign tick_next = row_end ? '0 : tick + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick    <= '0;
            started <= 1'b0;
        end else if (run) begin
            tick <= tick_next;
            if (row_end) started <= 1'b1;
        end
    end

    // row phases
    // Row r leaves its first reset r + 1 row times after release, so the
    // rows follow each other one row time apart. Row 0 takes the
    // integration setting when it leaves reset and every later row copies
    // row 0's value when it leaves its own. A setting taken row by row
    // could put two rows on the column at once, if it changed between
    // their frame starts.
    phase_t      phase      [ROWS];
    phase_t      phase_next [ROWS];
    logic [11:0] rows_left  [ROWS];
    logic [11:0] frame_rows [ROWS];
    logic [11:0] setting;

    assign setting = (integration < 12'(MIN_INTEGRATION)) ? 12'(MIN_INTEGRATION) : integration;

    for (genvar r = 0; r < ROWS; r++) begin : g_row
        always_comb begin
            phase_next[r] = phase[r];
            if (run && row_end && rows_left[r] == '0) begin
                case (phase[r])
                    RESET:     phase_next[r] = SETTLE;
                    SETTLE:    phase_next[r] = INTEGRATE;
                    INTEGRATE: phase_next[r] = READ;
                    default:   phase_next[r] = RESET;
                endcase
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                phase[r]      <= RESET;
                rows_left[r]  <= 12'(r);
                frame_rows[r] <= '0;
            end else if (run && row_end) begin
                phase[r] <= phase_next[r];
                if (rows_left[r] != '0) begin
                    rows_left[r] <= rows_left[r] - 1'b1;
                end else begin
                    case (phase[r])
                        RESET: begin
                            rows_left[r]  <= 12'(SETTLE_ROWS - 1);
                            frame_rows[r] <= (r == 0) ? setting : frame_rows[0];
                        end
                        SETTLE:  rows_left[r] <= frame_rows[r] - 1'b1;
                        default: rows_left[r] <= '0;
                    endcase
                end
            end
        end

        // registered row lines, decoded from the next phase
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                row_reset_n[r] <= 1'b0;
                row_clamp_n[r] <= 1'b0;
                row_select[r]  <= 1'b0;
            end else begin
                row_reset_n[r] <= (phase_next[r] != RESET);
                row_clamp_n[r] <= (phase_next[r] == INTEGRATE) || (phase_next[r] == READ);
                row_select[r]  <= (phase_next[r] == READ);
            end
        end
    end

    // sample line
    // The S/H tracks from reset until the first row time ends, because a
    // held output has no DC path at the operating point. Afterwards it
    // samples for the first SAMPLE_CLOCKS of each read.
    logic reading;

    always_comb begin
        reading = 1'b0;
        for (int r = 0; r < ROWS; r++) reading |= (phase_next[r] == READ);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sample <= 1'b1;
        else if (run) sample <= (!started && !row_end) || (reading && tick_next < TICK_BITS'(SAMPLE_CLOCKS));
    end

endmodule
