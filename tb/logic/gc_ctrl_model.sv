// Sequencer reference model

`timescale 1ns / 1ps

module gc_ctrl_model (
    input  logic clk,
    input  logic pd,
    input  logic sel,
    input  logic gain4,
    output logic s3,
    output logic sh,
    output logic g2,
    output logic hold,
    output logic ready
);

    // rising edges since PD fell, and since the row started (-1 when idle)
    int edges_awake;
    int row_cycle;
    bit last_sel;
    bit gain2;

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            edges_awake = 0;
            row_cycle   = -1;
            last_sel    = 0;
            gain2       = 0;
        end else begin
            if (row_cycle >= 0 && !sel)
                row_cycle = -1;
            else if (row_cycle >= 0)
                row_cycle = row_cycle + 1;
            else if (edges_awake >= 20 && sel && !last_sel) begin
                row_cycle = 0;
                gain2     = !gain4;
            end

            last_sel = sel;
            if (edges_awake < 20)
                edges_awake = edges_awake + 1;
        end
    end

    always_comb begin
        ready = edges_awake >= 20;
        s3    = row_cycle < 10;
        sh    = row_cycle >= 13 && row_cycle < 35;
        g2    = gain2;
        hold  = row_cycle >= 0;
    end

endmodule
