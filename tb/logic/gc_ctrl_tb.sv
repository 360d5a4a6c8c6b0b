// Sequencer against its model

`timescale 1ns / 1ps

module gc_ctrl_tb;

    localparam int RANDOM_CYCLES = 20000;
    localparam int SHOWN_MISMATCHES = 20;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic sel = 1'b0;
    logic gain4 = 1'b0;

    logic s3, sh, g2, hold, ready;
    logic s3_model, sh_model, g2_model, hold_model, ready_model;

    int    compares = 0;
    int    mismatches = 0;
    int    sh_pulses = 0;
    int    seed = 1729;
    string phase = "power-up";

    gc_ctrl dut (
        .clk(clk), .pd(pd), .sel(sel), .gain4(gain4),
        .s3(s3), .sh(sh), .g2(g2), .hold(hold), .ready(ready)
    );

    gc_ctrl_model model (
        .clk(clk), .pd(pd), .sel(sel), .gain4(gain4),
        .s3(s3_model), .sh(sh_model), .g2(g2_model), .hold(hold_model), .ready(ready_model)
    );

    // 10 MHz clock
    always #50 clk = !clk;

    always @(posedge sh_model)
        sh_pulses++;

    function automatic string output_name(input int index);
        case (index)
            4: return "s3";
            3: return "sh";
            2: return "g2";
            1: return "hold";
            default: return "ready";
        endcase
    endfunction

    task automatic report(input string what, input int index, input logic got, input logic want);
        mismatches++;
        if (mismatches <= SHOWN_MISMATCHES)
            $display("gc_ctrl_tb: %s mismatch at %0d ns in %s: %s is %b, expected %b",
                     what, $time, phase, output_name(index), got, want);
    endtask

    // compare every output with the model, counting x and z as wrong
    task automatic compare();
        logic [4:0] got;
        logic [4:0] want;
        got  = {s3, sh, g2, hold, ready};
        want = {s3_model, sh_model, g2_model, hold_model, ready_model};
        for (int i = 0; i < 5; i++) begin
            compares++;
            if (got[i] !== want[i])
                report("model", i, got[i], want[i]);
        end
    endtask

    // check a nominal row against its fixed cycles, without the model
    task automatic check_nominal(input int cycle, input logic gain_value);
        logic [4:0] got;
        logic [4:0] want;
        got  = {s3, sh, g2, hold, ready};
        want = {cycle < 10 || cycle >= 38, cycle >= 13 && cycle < 35, !gain_value,
                cycle >= 0 && cycle < 38, 1'b1};
        // G2 is only defined once the row has latched GAIN
        for (int i = 0; i < 5; i++) begin
            if (i != 2 || cycle >= 0) begin
                compares++;
                if (got[i] !== want[i])
                    report("cycle", i, got[i], want[i]);
            end
        end
    endtask

    // wait for a falling edge and check what the last rising edge left
    task automatic settle();
        @(negedge clk);
        compare();
    endtask

    // drive the inputs and check at once, to catch the asynchronous effect of PD
    task automatic apply(input logic pd_value, input logic sel_value, input logic gain_value);
        pd    = pd_value;
        sel   = sel_value;
        gain4 = gain_value;
        #1 compare();
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) begin
            settle();
            apply(1'b0, 1'b0, gain4);
        end
    endtask

    // release PD and check that READY rises on exactly the 20th rising edge
    task automatic wake();
        settle();
        apply(1'b0, 1'b0, gain4);
        for (int edge_count = 1; edge_count <= 22; edge_count++) begin
            settle();
            compares++;
            if (ready !== (edge_count >= 20))
                report("wake-up", 0, ready, edge_count >= 20);
            apply(1'b0, 1'b0, gain4);
        end
    endtask

    // Run the cycles first..last of a row frame. The inputs set on the falling
    // edge of cycle c are seen by rising edge c + 1, so a nominal SEL rises in
    // cycle -1 and falls in cycle 37. Pass -1 (-100 for pd_at) to skip an event.
    task automatic row(input int first, input int last, input logic gain_value,
                       input int sel_rise, input int sel_fall, input int gain_flip,
                       input int pd_at, input bit nominal);
        logic gain_now;
        logic pd_now;
        logic sel_now;
        for (int cycle = first; cycle <= last; cycle++) begin
            settle();
            if (nominal)
                check_nominal(cycle, gain_value);
            gain_now = (gain_flip >= 0 && cycle >= gain_flip) ? !gain_value : gain_value;
            pd_now   = cycle >= pd_at && cycle < pd_at + 3;
            sel_now  = cycle >= sel_rise && cycle < sel_fall;
            apply(pd_now, sel_now, gain_now);
        end
    endtask

    initial begin
        $display("gc_ctrl_tb: power-up with PD asserted");
        repeat (3) settle();
        phase = "wake-up";
        wake();

        $display("gc_ctrl_tb: SEL pulses while READY is low");
        phase = "ignored SEL";
        settle();
        apply(1'b1, 1'b0, 1'b0);
        settle();
        apply(1'b0, 1'b0, 1'b0);
        for (int cycle = 1; cycle <= 30; cycle++) begin
            settle();
            apply(1'b0, (cycle >= 3 && cycle < 8) || cycle >= 15, 1'b0);
        end
        idle(3);

        $display("gc_ctrl_tb: nominal rows at both gains");
        phase = "nominal gain 4";
        row(-3, 44, 1'b1, -1, 37, -1, -100, 1'b1);
        phase = "nominal gain 2";
        row(-3, 44, 1'b0, -1, 37, -1, -100, 1'b1);

        $display("gc_ctrl_tb: GAIN changes inside a row");
        phase = "gain change at cycle 5";
        row(-3, 44, 1'b1, -1, 37, 5, -100, 1'b1);
        phase = "gain change at cycle 20";
        row(-3, 44, 1'b0, -1, 37, 20, -100, 1'b1);
        phase = "gain change before the row";
        row(-3, 44, 1'b0, -1, 37, -1, -100, 1'b1);

        $display("gc_ctrl_tb: SEL one cycle early and late");
        phase = "SEL rises early";
        row(-3, 44, 1'b1, -2, 37, -1, -100, 1'b0);
        phase = "SEL rises late";
        row(-3, 44, 1'b0, 0, 37, -1, -100, 1'b0);
        phase = "SEL falls early";
        row(-3, 44, 1'b1, -1, 36, -1, -100, 1'b0);
        phase = "SEL falls late";
        row(-3, 44, 1'b0, -1, 38, -1, -100, 1'b0);
        phase = "SEL early at both ends";
        row(-3, 44, 1'b1, -2, 36, -1, -100, 1'b0);
        phase = "SEL late at both ends";
        row(-3, 44, 1'b0, 0, 38, -1, -100, 1'b0);

        $display("gc_ctrl_tb: back-to-back rows");
        phase = "back-to-back";
        row(-3, 37, 1'b1, -1, 37, -1, -100, 1'b1);
        row(-1, 37, 1'b0, -1, 37, -1, -100, 1'b1);
        row(-1, 44, 1'b1, -1, 37, -1, -100, 1'b1);

        $display("gc_ctrl_tb: PD inside a row");
        phase = "PD inside a row";
        row(-3, 44, 1'b0, -1, 37, -1, 20, 1'b0);
        idle(10);
        phase = "row after PD";
        row(-3, 44, 1'b1, -1, 37, -1, -100, 1'b1);
        phase = "PD during tracking";
        row(-3, 16, 1'b0, -1, 37, -1, 15, 1'b0);
        wake();
        phase = "row after wake-up";
        row(-3, 44, 1'b0, -1, 37, -1, -100, 1'b1);

        $display("gc_ctrl_tb: %0d cycles of random stimulus", RANDOM_CYCLES);
        phase = "random";
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            logic pd_next;
            logic sel_next;
            logic gain_next;
            pd_next   = pd ? ($unsigned($random(seed)) % 3 != 0) : ($unsigned($random(seed)) % 700 == 0);
            sel_next  = ($unsigned($random(seed)) % 40 == 0) ? !sel : sel;
            gain_next = ($unsigned($random(seed)) % 10 == 0) ? !gain4 : gain4;
            settle();
            apply(pd_next, sel_next, gain_next);
        end

        $display("gc_ctrl_tb: %0d SH pulses from the model", sh_pulses);
        $display("RESULT compares %0d mismatches %0d", compares, mismatches);
        $finish;
    end

endmodule
