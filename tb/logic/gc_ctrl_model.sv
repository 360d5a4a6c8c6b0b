// Sequencer reference model

`timescale 1ns / 1ps

module gc_ctrl_model (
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

    // rising edges since PD fell, and since the row started (-1 when idle)
    int edges_awake;
    int row_cycle;
    bit last_sel;

    // PGA gain of the current row, 0 until the first row after PD
    int row_gain;

    function automatic int gain_of(input logic [1:0] code);
        case (code)
            2'b00:   return 2;
            2'b01:   return 4;
            default: return 8;
        endcase
    endfunction

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            edges_awake = 0;
            row_cycle   = -1;
            last_sel    = 0;
            row_gain    = 0;
        end else begin
            if (row_cycle >= 0 && !sel)
                row_cycle = -1;
            else if (row_cycle >= 0)
                row_cycle = row_cycle + 1;
            else if (edges_awake >= 20 && sel && !last_sel) begin
                row_cycle = 0;
                row_gain  = gain_of({gain1, gain0});
            end

            last_sel = sel;
            if (edges_awake < 20)
                edges_awake = edges_awake + 1;
        end
    end

    // C2 is 1 unit at gain 8, group A adds 1 for gain 4, group B 2 more for gain 2
    always_comb begin
        ready = edges_awake >= 20;
        s3    = row_cycle < 10;
        sh    = row_cycle >= 13 && row_cycle < 35;
        ga    = row_gain == 2 || row_gain == 4;
        gb    = row_gain == 2;
        hold  = row_cycle >= 0;
    end

endmodule
