// Sequencer against its model

`timescale 1ns / 1ps

module gc_ctrl_tb;

    localparam int RANDOM_CYCLES = 20000;
    localparam int SHOWN_MISMATCHES = 20;
    localparam int NEVER = 1000;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic sel = 1'b0;
    logic [1:0] code = 2'b00;

    logic s3, sh, ga, gb, hold, ready;
    logic s3_model, sh_model, ga_model, gb_model, hold_model, ready_model;

    int    compares = 0;
    int    mismatches = 0;
    int    sh_pulses = 0;
    int    seed = 1729;
    string phase = "power-up";

    // code whose groups ga and gb hold before the next row starts, -1 when not tracked
    int held_code = -1;

    gc_ctrl dut (
        .clk(clk), .pd(pd), .sel(sel), .gain0(code[0]), .gain1(code[1]),
        .s3(s3), .sh(sh), .ga(ga), .gb(gb), .hold(hold), .ready(ready)
    );

    gc_ctrl_model model (
        .clk(clk), .pd(pd), .sel(sel), .gain0(code[0]), .gain1(code[1]),
        .s3(s3_model), .sh(sh_model), .ga(ga_model), .gb(gb_model), .hold(hold_model),
        .ready(ready_model)
    );

    // 10 MHz clock
    always #50 clk = !clk;

    always @(posedge sh_model)
        sh_pulses++;

    // {ga, gb} for each code of the pin table
    function automatic logic [1:0] groups(input logic [1:0] code_value);
        case (code_value)
            2'b00: return 2'b11;
            2'b01: return 2'b10;
            2'b10: return 2'b00;
            2'b11: return 2'b00;
        endcase
    endfunction

    function automatic string output_name(input int index);
        case (index)
            5: return "s3";
            4: return "sh";
            3: return "ga";
            2: return "gb";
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
        logic [5:0] got;
        logic [5:0] want;
        got  = {s3, sh, ga, gb, hold, ready};
        want = {s3_model, sh_model, ga_model, gb_model, hold_model, ready_model};
        for (int i = 0; i < 6; i++) begin
            compares++;
            if (got[i] !== want[i])
                report("model", i, got[i], want[i]);
        end
    endtask

    // Check a nominal row against its fixed cycles and the pin table, without
    // the model. Before the row starts, ga and gb must still show held_code.
    task automatic check_nominal(input int cycle, input logic [1:0] latched);
        logic [5:0] got;
        logic [5:0] want;
        logic [1:0] groups_now;
        got        = {s3, sh, ga, gb, hold, ready};
        groups_now = cycle >= 0 ? groups(latched) : groups(held_code[1:0]);
        want       = {cycle < 10 || cycle >= 38, cycle >= 13 && cycle < 35, groups_now,
                      cycle >= 0 && cycle < 38, 1'b1};
        for (int i = 0; i < 6; i++) begin
            if ((i != 3 && i != 2) || cycle >= 0 || held_code >= 0) begin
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
    // and any output that follows the code pins without a clock edge
    task automatic apply(input logic pd_value, input logic sel_value, input logic [1:0] code_value);
        pd   = pd_value;
        sel  = sel_value;
        code = code_value;
        #1 compare();
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) begin
            settle();
            apply(1'b0, 1'b0, code);
        end
    endtask

    // release PD and check that READY rises on exactly the 20th rising edge
    task automatic wake();
        settle();
        apply(1'b0, 1'b0, code);
        for (int edge_count = 1; edge_count <= 22; edge_count++) begin
            settle();
            compares++;
            if (ready !== (edge_count >= 20))
                report("wake-up", 0, ready, edge_count >= 20);
            apply(1'b0, 1'b0, code);
        end
    endtask

    // Run the cycles first..last of a row frame. The inputs set on the falling
    // edge of cycle c are seen by rising edge c + 1, so a nominal SEL rises in
    // cycle -1 and falls in cycle 37. The code is first_code until cycle
    // change_at and next_code from then on. Pass NEVER to skip an event.
    task automatic row(input int first, input int last, input logic [1:0] first_code,
                       input int change_at, input logic [1:0] next_code,
                       input int sel_rise, input int sel_fall, input int pd_at,
                       input bit nominal);
        logic [1:0] latched;
        logic [1:0] code_now;
        logic       pd_now;
        logic       sel_now;
        latched = change_at <= sel_rise ? next_code : first_code;
        for (int cycle = first; cycle <= last; cycle++) begin
            settle();
            if (nominal)
                check_nominal(cycle, latched);
            code_now = cycle >= change_at ? next_code : first_code;
            pd_now   = cycle >= pd_at && cycle < pd_at + 3;
            sel_now  = cycle >= sel_rise && cycle < sel_fall;
            apply(pd_now, sel_now, code_now);
        end
        held_code = nominal ? int'(latched) : -1;
    endtask

    // a nominal row at one code
    task automatic nominal_row(input int first, input int last, input logic [1:0] code_value);
        row(first, last, code_value, NEVER, code_value, -1, 37, NEVER, 1'b1);
    endtask

    // Every ordered pair of codes, each change inside a row at a different
    // cycle, so that the next row starts with the new code.
    localparam int PAIRS = 12;
    // Icarus takes no array parameters, so these are variables
    logic [1:0] code_order [PAIRS + 1] =
        '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01, 2'b10, 2'b01, 2'b11, 2'b10, 2'b11, 2'b00};
    int change_cycle [PAIRS] = '{0, 1, 5, 9, 10, 12, 13, 20, 34, 35, 37, 40};

    initial begin
        $display("gc_ctrl_tb: power-up with PD asserted");
        repeat (3) settle();
        phase = "wake-up";
        wake();

        $display("gc_ctrl_tb: SEL pulses while READY is low");
        phase = "ignored SEL";
        settle();
        apply(1'b1, 1'b0, 2'b00);
        settle();
        apply(1'b0, 1'b0, 2'b00);
        for (int cycle = 1; cycle <= 30; cycle++) begin
            settle();
            apply(1'b0, (cycle >= 3 && cycle < 8) || cycle >= 15, 2'b00);
        end
        idle(3);

        // PD leaves both groups out, as code 10 does
        held_code = 2'b10;

        $display("gc_ctrl_tb: nominal rows at every code");
        phase = "nominal gain 4";
        nominal_row(-3, 44, 2'b01);
        phase = "nominal gain 2";
        nominal_row(-3, 44, 2'b00);
        phase = "nominal gain 8";
        nominal_row(-3, 44, 2'b10);
        phase = "nominal reserved code";
        nominal_row(-3, 44, 2'b11);
        phase = "nominal gain 2 after the reserved code";
        nominal_row(-3, 44, 2'b00);

        $display("gc_ctrl_tb: code changes inside a row, every pair of codes");
        for (int pair = 0; pair < PAIRS; pair++) begin
            $sformat(phase, "code %b to %b at cycle %0d", code_order[pair], code_order[pair + 1],
                     change_cycle[pair]);
            row(-3, 44, code_order[pair], change_cycle[pair], code_order[pair + 1], -1, 37, NEVER,
                1'b1);
        end
        phase = "row after the last code change";
        nominal_row(-3, 44, code_order[PAIRS]);

        $display("gc_ctrl_tb: code set with SEL and one cycle before it");
        phase = "code set with SEL";
        row(-3, 44, 2'b00, -1, 2'b10, -1, 37, NEVER, 1'b1);
        phase = "code set one cycle before SEL";
        row(-3, 44, 2'b10, -2, 2'b01, -1, 37, NEVER, 1'b1);

        $display("gc_ctrl_tb: SEL one cycle early and late");
        phase = "SEL rises early";
        row(-3, 44, 2'b01, 0, 2'b10, -2, 37, NEVER, 1'b0);
        phase = "SEL rises late";
        row(-3, 44, 2'b00, -1, 2'b01, 0, 37, NEVER, 1'b0);
        phase = "SEL falls early";
        row(-3, 44, 2'b10, 20, 2'b00, -1, 36, NEVER, 1'b0);
        phase = "SEL falls late";
        row(-3, 44, 2'b11, 37, 2'b00, -1, 38, NEVER, 1'b0);
        phase = "SEL early at both ends";
        row(-3, 44, 2'b01, NEVER, 2'b01, -2, 36, NEVER, 1'b0);
        phase = "SEL late at both ends";
        row(-3, 44, 2'b00, 1, 2'b11, 0, 38, NEVER, 1'b0);

        $display("gc_ctrl_tb: back-to-back rows");
        phase = "back-to-back";
        held_code = -1;
        nominal_row(-3, 37, 2'b01);
        nominal_row(-1, 37, 2'b00);
        nominal_row(-1, 37, 2'b10);
        nominal_row(-1, 44, 2'b01);

        $display("gc_ctrl_tb: PD inside a row");
        phase = "PD inside a row";
        row(-3, 44, 2'b00, NEVER, 2'b00, -1, 37, 20, 1'b0);
        idle(10);
        held_code = 2'b10;
        phase = "row after PD";
        nominal_row(-3, 44, 2'b01);
        phase = "PD during tracking";
        row(-3, 16, 2'b00, NEVER, 2'b00, -1, 37, 15, 1'b0);
        wake();
        held_code = 2'b10;
        phase = "row after wake-up";
        nominal_row(-3, 44, 2'b00);

        $display("gc_ctrl_tb: %0d cycles of random stimulus", RANDOM_CYCLES);
        phase = "random";
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            logic       pd_next;
            logic       sel_next;
            logic [1:0] code_next;
            pd_next   = pd ? ($unsigned($random(seed)) % 3 != 0) : ($unsigned($random(seed)) % 700 == 0);
            sel_next  = ($unsigned($random(seed)) % 40 == 0) ? !sel : sel;
            code_next = ($unsigned($random(seed)) % 10 == 0) ? 2'($random(seed)) : code;
            settle();
            apply(pd_next, sel_next, code_next);
        end

        $display("gc_ctrl_tb: %0d SH pulses from the model", sh_pulses);
        $display("RESULT compares %0d mismatches %0d", compares, mismatches);
        $finish;
    end

endmodule
