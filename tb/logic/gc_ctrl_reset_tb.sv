// Sequencer reset test

`timescale 1ns / 1ps

module gc_ctrl_reset_tb;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic sel = 1'b0;
    logic [1:0] code = 2'b00;

    logic s3, sh, ga, gb, hold, ready;

    int checks = 0;
    int unknown_outputs = 0;

    gc_ctrl dut (
        .clk(clk), .pd(pd), .sel(sel), .gain0(code[0]), .gain1(code[1]),
        .s3(s3), .sh(sh), .ga(ga), .gb(gb), .hold(hold), .ready(ready)
    );

    // 10 MHz clock
    always #50 clk = !clk;

    // count every output that is x or z
    task automatic check_known(input string phase);
        logic [5:0] outputs;
        outputs = {s3, sh, ga, gb, hold, ready};
        for (int i = 0; i < 6; i++) begin
            checks++;
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("gc_ctrl_reset_tb: unknown output at %0d ns in %s: {s3 sh ga gb hold ready} is %b",
                             $time, phase, outputs);
            end
        end
    endtask

    // drive the inputs on a falling edge, then check half a cycle on both edges
    task automatic cycle(input string phase, input logic pd_value, input logic sel_value,
                         input logic [1:0] code_value);
        @(negedge clk);
        pd   = pd_value;
        sel  = sel_value;
        code = code_value;
        #1 check_known(phase);
        @(posedge clk);
        #1 check_known(phase);
    endtask

    initial begin
        // Run the clock with PD low first. The flip-flops hold no defined
        // value until PD is pulsed, so nothing is checked here.
        $display("gc_ctrl_reset_tb: clock running before any PD pulse");
        repeat (4) begin
            @(negedge clk);
            sel = !sel;
        end

        $display("gc_ctrl_reset_tb: PD asserted");
        repeat (4)
            cycle("PD asserted", 1'b1, 1'b0, 2'b00);

        $display("gc_ctrl_reset_tb: wake-up with SEL low");
        repeat (25)
            cycle("wake-up", 1'b0, 1'b0, 2'b00);

        $display("gc_ctrl_reset_tb: one row at each gain code");
        for (int row = 0; row < 4; row++)
            for (int count = -1; count <= 44; count++)
                cycle("row", 1'b0, count < 37, 2'(row));

        $display("RESULT checks %0d unknown_outputs %0d", checks, unknown_outputs);
        $finish;
    end

endmodule
