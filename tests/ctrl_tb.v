`timescale 1ns / 1ps
`default_nettype none

`include "ctrl_sizes.vh"

module ctrl_tb;

    localparam FINE = `CTRL_FINE_BITS;
    localparam COARSE = `CTRL_COARSE_BITS;
    localparam RATIO = `CTRL_COARSE_RATIO;
    localparam PRESET_BITS = `CTRL_PRESET_BITS;
    localparam FINE_GROUPS = (FINE + 15) / 16;
    localparam COARSE_GROUPS = (COARSE + 15) / 16;
    localparam TOTAL = FINE + RATIO * COARSE;
    localparam PERIOD = 100;
    localparam SETTLE = 40;
    localparam LIMIT_PERIODS = 200;

    reg                   clk = 1'b0;
    reg                   rst_n = 1'b1;
    reg                   mode = 1'b0;
    reg                   up = 1'b0;
    reg [PRESET_BITS-1:0] preset = 0;
    wire [FINE-1:0]       gf_n;
    wire [COARSE-1:0]     gc_n;

    ctrl dut (
        .CLK(clk),
        .UP(up),
        .RST_N(rst_n),
        .MODE(mode),
        .PRESET(preset),
        .GF_N(gf_n),
        .GC_N(gc_n)
    );

    always #(PERIOD / 2) clk = ~clk;

    // gated clock pulses and spare lines
    integer fine_pulses [0:FINE_GROUPS-1];
    integer coarse_pulses [0:COARSE_GROUPS-1];
    integer fine_super = 0;
    integer coarse_super = 0;
    wire    spare_clear;

    always @(posedge dut.gclk_f) fine_super = fine_super + 1;
    always @(posedge dut.gclk_c) coarse_super = coarse_super + 1;

    `include "ctrl_probes.vh"

    // toggles of the static controls in a limit cycle
    reg     watch = 1'b0;
    integer toggles_upq_c = 0;
    integer toggles_pat_f = 0;
    integer toggles_pat_c = 0;
    integer toggles_load = 0;

    always @(dut.upq_c) if (watch) toggles_upq_c = toggles_upq_c + 1;
    always @(dut.pat_f) if (watch) toggles_pat_f = toggles_pat_f + 1;
    always @(dut.pat_c) if (watch) toggles_pat_c = toggles_pat_c + 1;
    always @(dut.load_f or dut.load_c) if (watch) toggles_load = toggles_load + 1;

    // reference model of D = RATIO * coarse + fine
    integer coarse = 0;
    integer fine = 0;
    integer model_upq = 0;
    integer errors = 0;
    integer checks = 0;
    integer cycles = 0;
    integer seed = 20261223;

    // what the last edge clocked: every group, one fine group, a coarse step, or nothing
    localparam LOAD_ALL = 0;
    localparam FINE_SHIFT = 1;
    localparam COARSE_STEP = 2;
    localparam HOLD = 3;

    integer kind = HOLD;
    integer fine_written = 0;
    integer coarse_written = 0;

    function [FINE-1:0] fine_code(input integer value);
        integer i;
        for (i = 0; i < FINE; i = i + 1)
            fine_code[i] = i < value;
    endfunction

    function [COARSE-1:0] coarse_code(input integer value);
        integer i;
        for (i = 0; i < COARSE; i = i + 1)
            coarse_code[i] = i < value;
    endfunction

    task error(input [8*40-1:0] label);
        begin
            errors = errors + 1;
            if (errors <= 20)
                $display("MISMATCH %0s t=%0t coarse=%0d fine=%0d gc_n=%b gf_n=%b", label, $time, coarse, fine,
                         gc_n, gf_n);
        end
    endtask

    task advance;
        integer previous;
        begin
            previous = RATIO * coarse + fine;
            if (!mode) begin
                coarse = preset < COARSE ? preset : COARSE;
                fine = FINE / 2;
                kind = LOAD_ALL;
            end else if (model_upq) begin
                if (fine < FINE) begin
                    fine_written = fine;
                    fine = fine + 1;
                    kind = FINE_SHIFT;
                end else if (coarse < COARSE) begin
                    coarse_written = coarse;
                    coarse = coarse + 1;
                    fine = FINE - RATIO + 1;
                    kind = COARSE_STEP;
                end else
                    kind = HOLD;
            end else begin
                if (fine > 0) begin
                    fine = fine - 1;
                    fine_written = fine;
                    kind = FINE_SHIFT;
                end else if (coarse > 0) begin
                    coarse = coarse - 1;
                    coarse_written = coarse;
                    fine = RATIO - 1;
                    kind = COARSE_STEP;
                end else
                    kind = HOLD;
            end

            // the model itself: one unit a period in mode 1, none only at the ends
            if (mode && kind != LOAD_ALL) begin
                if (kind == HOLD ? previous != (model_upq ? TOTAL : 0)
                                 : RATIO * coarse + fine != previous + (model_upq ? 1 : -1))
                    error("model");
            end
        end
    endtask

    integer fine_seen [0:FINE_GROUPS-1];
    integer coarse_seen [0:COARSE_GROUPS-1];
    integer fine_super_seen;
    integer coarse_super_seen;

    task snapshot;
        integer n;
        begin
            for (n = 0; n < FINE_GROUPS; n = n + 1) fine_seen[n] = fine_pulses[n];
            for (n = 0; n < COARSE_GROUPS; n = n + 1) coarse_seen[n] = coarse_pulses[n];
            fine_super_seen = fine_super;
            coarse_super_seen = coarse_super;
        end
    endtask

    task check_outputs;
        begin
            checks = checks + 1;
            if (gf_n !== ~fine_code(fine) || gc_n !== ~coarse_code(coarse))
                error("code");
            if (spare_clear !== 1'b1)
                error("spare bit set");
        end
    endtask

    task check_pulses;
        integer n, expected;
        begin
            checks = checks + 1;
            for (n = 0; n < FINE_GROUPS; n = n + 1) begin
                expected = kind == LOAD_ALL || kind == COARSE_STEP || (kind == FINE_SHIFT && fine_written / 16 == n);
                if (fine_pulses[n] - fine_seen[n] !== expected) begin
                    error("fine group pulses");
                    if (errors <= 20)
                        $display("  fine group %0d kind %0d: %0d pulses, %0d expected", n, kind,
                                 fine_pulses[n] - fine_seen[n], expected);
                end
            end
            for (n = 0; n < COARSE_GROUPS; n = n + 1) begin
                expected = kind == LOAD_ALL || (kind == COARSE_STEP && coarse_written / 16 == n);
                if (coarse_pulses[n] - coarse_seen[n] !== expected) begin
                    error("coarse group pulses");
                    if (errors <= 20)
                        $display("  coarse group %0d kind %0d: %0d pulses, %0d expected", n, kind,
                                 coarse_pulses[n] - coarse_seen[n], expected);
                end
            end
            if (fine_super - fine_super_seen !== (kind != HOLD))
                error("GCLK_F pulses");
            if (coarse_super - coarse_super_seen !== (kind == LOAD_ALL || kind == COARSE_STEP))
                error("GCLK_C pulses");
        end
    endtask

    task clocked;
        begin
            @(posedge clk);
            advance;
            #SETTLE;
            check_outputs;
            check_pulses;
            cycles = cycles + 1;
        end
    endtask

    // one period: inputs change between the shift edge and the falling edge, UPQ captures UP at the falling edge
    task cycle(input up_value, input mode_value);
        begin
            up = up_value;
            mode = mode_value;
            snapshot;
            @(negedge clk);
            model_upq = up;
            clocked;
        end
    endtask

    task load(input integer value);
        begin
            preset = value;
            cycle(up, 1'b0);
        end
    endtask

    task steps(input up_value, input integer count);
        integer n;
        for (n = 0; n < count; n = n + 1) cycle(up_value, 1'b1);
    endtask

    // preset the coarse code, then move the fine code to a target
    task place(input integer coarse_value, input integer fine_value);
        begin
            load(coarse_value);
            if (fine_value > fine)
                steps(1'b1, fine_value - fine);
            else
                steps(1'b0, fine - fine_value);
        end
    endtask

    // reversals around the present code, mirrored for a run down
    task reversals(input first);
        integer n;
        begin
            for (n = 0; n < 3; n = n + 1) begin
                cycle(first, 1'b1);
                cycle(!first, 1'b1);
            end
            for (n = 0; n < 3; n = n + 1) begin
                cycle(!first, 1'b1);
                cycle(first, 1'b1);
            end
            steps(first, 4);
            steps(!first, 6);
            steps(first, 5);
            steps(!first, 2);
            steps(first, 1);
        end
    endtask

    // coarse steps up and down at one coarse code, with reversals at and beside each
    task coarse_steps(input integer value);
        integer offset;
        begin
            if (value >= 0 && value < COARSE)
                for (offset = 0; offset < 3; offset = offset + 1) begin
                    place(value, FINE - offset);
                    reversals(1'b1);
                end
            if (value > 0 && value <= COARSE)
                for (offset = 0; offset < 3; offset = offset + 1) begin
                    place(value, offset);
                    reversals(1'b0);
                end
        end
    endtask

    // two periods settle the loads of the last move before the count starts
    task limit_cycle(input [8*32-1:0] label, input first);
        integer n;
        begin
            cycle(first, 1'b1);
            cycle(!first, 1'b1);
            toggles_upq_c = 0;
            toggles_pat_f = 0;
            toggles_pat_c = 0;
            toggles_load = 0;
            watch = 1'b1;
            for (n = 0; n < LIMIT_PERIODS; n = n + 1) cycle(n % 2 ? !first : first, 1'b1);
            watch = 1'b0;
            $display("limit cycle %0s: coarse %0d fine %0d, toggles UPQ_C %0d PAT_F %0d PAT_C %0d LOAD %0d", label,
                     coarse, fine, toggles_upq_c, toggles_pat_f, toggles_pat_c, toggles_load);
            if (toggles_upq_c || toggles_pat_f || toggles_pat_c || toggles_load)
                error("limit cycle toggles");
        end
    endtask

    task reset_start;
        begin
            #1;
            rst_n = 1'b0;
            #2;
            if (gf_n !== {FINE{1'b1}} || gc_n !== {COARSE{1'b1}})
                error("reset");
            #(PERIOD + 10);
            mode = 1'b1;
            up = 1'b0;
            @(negedge clk);
            #10;
            rst_n = 1'b1;
            coarse = 0;
            fine = 0;
            model_upq = 0;
            snapshot;
            clocked;
        end
    endtask

    reg [8*32-1:0] selected;
    integer value, boundary, offset, chunk, n;

    // recorded decisions: the preset and its code on the first line, then one decision and code a period
    reg [8*512-1:0] replay_path;
    integer replay_file, replay_read, replay_up, replay_code, replay_periods;

    task replay;
        begin
            replay_file = 0;
            if (!$value$plusargs("replay=%s", replay_path))
                $display("replay: no +replay=PATH given");
            else begin
                replay_file = $fopen(replay_path, "r");
                if (replay_file == 0)
                    $display("replay: cannot open %0s", replay_path);
            end
            if (replay_file == 0)
                errors = errors + 1;
            else begin
                replay_read = $fscanf(replay_file, " %d %d", value, replay_code);
                if (replay_read != 2 || ^{value, replay_code} === 1'bx || value < 0 || value >= (1 << PRESET_BITS)) begin
                    $display("replay: garbled preset line in %0s", replay_path);
                    errors = errors + 1;
                end else begin
                    load(value);
                    $display("replay preset %0d code %0d recorded %0d", value, RATIO * coarse + fine, replay_code);
                    replay_periods = 0;
                    replay_read = $fscanf(replay_file, " %d %d", replay_up, replay_code);
                    while (replay_read == 2 && ^replay_code !== 1'bx && (replay_up === 0 || replay_up === 1)) begin
                        cycle(replay_up[0], 1'b1);
                        replay_periods = replay_periods + 1;
                        $display("replay period %0d up %0d code %0d recorded %0d", replay_periods, replay_up,
                                 RATIO * coarse + fine, replay_code);
                        replay_read = $fscanf(replay_file, " %d %d", replay_up, replay_code);
                    end
                    // the scan of the blanks after the last line reads nothing and meets the end of the file
                    if (replay_read > 0 || !$feof(replay_file)) begin
                        $display("replay: garbled line after period %0d in %0s", replay_periods, replay_path);
                        errors = errors + 1;
                    end else if (replay_periods == 0) begin
                        $display("replay: %0s holds no period", replay_path);
                        errors = errors + 1;
                    end
                end
                $fclose(replay_file);
            end
        end
    endtask

    initial begin
        for (n = 0; n < FINE_GROUPS; n = n + 1) fine_pulses[n] = 0;
        for (n = 0; n < COARSE_GROUPS; n = n + 1) coarse_pulses[n] = 0;
        if (!$value$plusargs("sequence=%s", selected))
            selected = "none";
        reset_start;

        case (selected)
            // every preset code, up to the largest that PRESET can hold
            "presets":
                for (value = 0; value < (1 << PRESET_BITS); value = value + 1) begin
                    load(value);
                    cycle(1'b1, 1'b1);
                    cycle(1'b0, 1'b1);
                end

            // from 0 to the top and back, through every group boundary and coarse step, into saturation
            "runs": begin
                steps(1'b1, TOTAL + 3);
                steps(1'b0, TOTAL + 3);
            end

            "fine_boundaries":
                for (boundary = 16; boundary < FINE; boundary = boundary + 16)
                    for (offset = -2; offset <= 2; offset = offset + 1) begin
                        place(COARSE / 2, boundary + offset);
                        reversals(1'b1);
                    end

            // on either side of every coarse group boundary and at the ends of the coarse section
            "coarse_steps": begin
                coarse_steps(0);
                coarse_steps(1);
                for (boundary = 16; boundary < COARSE; boundary = boundary + 16)
                    for (offset = -1; offset <= 1; offset = offset + 1)
                        coarse_steps(boundary + offset);
                coarse_steps(COARSE - 1);
                coarse_steps(COARSE);
            end

            "saturation": begin
                steps(1'b0, 5);
                cycle(1'b1, 1'b1);
                steps(1'b0, 3);
                cycle(1'b1, 1'b1);
                cycle(1'b0, 1'b1);
                place(COARSE, FINE - 2);
                steps(1'b1, 6);
                cycle(1'b0, 1'b1);
                steps(1'b1, 3);
                cycle(1'b0, 1'b1);
                cycle(1'b1, 1'b1);
                steps(1'b1, 4);
            end

            "random":
                for (chunk = 0; chunk < 10; chunk = chunk + 1) begin
                    load(chunk * COARSE / 9);
                    for (n = 0; n < 2000; n = n + 1) cycle($random(seed) & 1, 1'b1);
                end

            // an asynchronous reset in the middle of a period, after an up decision has been captured
            "reset": begin
                load(COARSE / 2);
                steps(1'b1, 3);
                up = 1'b1;
                @(negedge clk);
                #20;
                rst_n = 1'b0;
                #3;
                coarse = 0;
                fine = 0;
                check_outputs;
                #(PERIOD);
                check_outputs;
                @(negedge clk);
                #10;
                rst_n = 1'b1;
                model_upq = 0;
                snapshot;
                clocked;
                steps(1'b1, FINE + 2 * RATIO);
                steps(1'b0, 5);
            end

            "limit_cycles": begin
                place(COARSE / 2, FINE > 6 ? 4 : FINE / 2);
                limit_cycle("inside a group", 1'b1);
                if (FINE > 17) begin
                    place(COARSE / 2, 15);
                    limit_cycle("below a group boundary", 1'b1);
                    place(COARSE / 2, 16);
                    limit_cycle("above a group boundary", 1'b1);
                end
                place(COARSE / 2, FINE - 1);
                limit_cycle("below the coarse step up", 1'b1);
                place(COARSE / 2, 1);
                limit_cycle("above the coarse step down", 1'b0);
                place(COARSE / 2, FINE);
                cycle(1'b1, 1'b1);
                limit_cycle("after a coarse step up", 1'b0);
            end

            "replay":
                replay;

            default: begin
                $display("unknown sequence %0s", selected);
                errors = errors + 1;
            end
        endcase

        $display("sequence %0s cycles %0d checks %0d errors %0d", selected, cycles, checks, errors);
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule

`default_nettype wire
