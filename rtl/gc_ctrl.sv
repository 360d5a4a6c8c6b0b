// Row sequencer

// d_cosim steps Icarus in units of this timescale
`timescale 1ns / 1ps

module gc_ctrl (
    input  logic clk,
    input  logic pd,
    input  logic sel,
    input  logic gain0,
    input  logic gain1,
    output logic s3,
    output logic sh,
    output logic ga,
    output logic gb,
    output logic hold,
    output logic ready
);

    localparam int WAKE_CYCLES = 20;
    localparam int S3_OPEN     = 10;
    localparam int SH_CLOSE    = 13;
    localparam int SH_OPEN     = 35;

    logic [4:0] wake_count;
    logic [5:0] cycle;
    logic       in_row;
    logic       sel_seen;

    // SEL is sampled without a synchronizer because the bench moves it on
    // falling CLK edges. A row starts only on a low-to-high change seen while
    // ready, so a pulse that began before READY rose is ignored to its end.
    wire       row_start  = ready && sel && !sel_seen;
    wire [5:0] cycle_next = cycle + 6'd1;

    // the column sink holds its bias for the whole row
    assign hold = in_row;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            wake_count <= '0;
            ready      <= 1'b0;
            cycle      <= '0;
            in_row     <= 1'b0;
            sel_seen   <= 1'b0;
            s3         <= 1'b1;
            sh         <= 1'b0;
            ga         <= 1'b0;
            gb         <= 1'b0;
        end else begin
            sel_seen <= sel;

            // count the wake-up after PD release
            if (!ready) begin
                wake_count <= wake_count + 5'd1;
                if (wake_count == 5'(WAKE_CYCLES - 1))
                    ready <= 1'b1;
            end

            // start, end and time a row
            if (row_start) begin
                in_row <= 1'b1;
                cycle  <= '0;
                // Decode the gain code only here, so a code that changes
                // inside a row reaches the C2 groups at the next row start.
                // Code 11 is reserved and reads as gain 8.
                ga     <= !gain1;
                gb     <= !gain1 && !gain0;
            end else if (in_row && !sel) begin
                in_row <= 1'b0;
                cycle  <= '0;
                s3     <= 1'b1;
                sh     <= 1'b0;
            end else if (in_row) begin
                // hold the count once SH has opened, so a long SEL cannot wrap it
                if (cycle != 6'(SH_OPEN))
                    cycle <= cycle_next;
                if (cycle_next == 6'(S3_OPEN))
                    s3 <= 1'b0;
                if (cycle_next == 6'(SH_CLOSE))
                    sh <= 1'b1;
                if (cycle_next == 6'(SH_OPEN))
                    sh <= 1'b0;
            end
        end
    end

endmodule
