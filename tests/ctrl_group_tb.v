`timescale 1ns / 1ps

module ctrl_group_tb;

    localparam GROUPS = 3;
    localparam BITS = 16 * GROUPS;
    localparam PERIOD = 100;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        mode = 1'b0;
    reg        up = 1'b0;
    reg  [8:0] preset = 9'd0;

    wire [BITS-1:0] gate_n;
    wire [GROUPS-1:0] bottom, top;
    wire [GROUPS:0] below_chain;
    wire [GROUPS:0] above_chain;

    // chain of groups
    assign below_chain[0] = 1'b1;
    assign above_chain[GROUPS] = 1'b0;

    genvar g;
    generate
        for (g = 0; g < GROUPS; g = g + 1) begin : chain
            ctrl_group dut (
                .CLK(clk),
                .RST_N(rst_n),
                .MODE(mode),
                .UP(up),
                .PRESET(preset),
                .GROUP(g[4:0]),
                .BELOW(below_chain[g]),
                .ABOVE(above_chain[g + 1]),
                .BOTTOM(bottom[g]),
                .TOP(top[g]),
                .GATE_N(gate_n[16 * g +: 16])
            );
            assign below_chain[g + 1] = top[g];
            assign above_chain[g] = bottom[g];
        end
    endgenerate

    // gated clock pulses per group
    integer pulses [0:GROUPS-1];
    integer k;
    initial for (k = 0; k < GROUPS; k = k + 1) pulses[k] = 0;
    always @(posedge chain[0].dut.gate.GCLK) pulses[0] = pulses[0] + 1;
    always @(posedge chain[1].dut.gate.GCLK) pulses[1] = pulses[1] + 1;
    always @(posedge chain[2].dut.gate.GCLK) pulses[2] = pulses[2] + 1;

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    integer code = 0;
    integer model_upq = 0;
    integer errors = 0;
    integer checks = 0;
    integer cycles = 0;
    integer seed = 20261223;

    function [BITS-1:0] thermometer(input integer value);
        integer i;
        begin
            for (i = 0; i < BITS; i = i + 1)
                thermometer[i] = i < value;
        end
    endfunction

    function integer clamp(input integer value);
        clamp = value < 0 ? 0 : (value > BITS ? BITS : value);
    endfunction

    task check(input [8*24-1:0] label);
        begin
            checks = checks + 1;
            if (gate_n !== ~thermometer(code)) begin
                errors = errors + 1;
                if (errors <= 20)
                    $display("MISMATCH %0s t=%0t code=%0d gate_n=%b", label, $time, code, gate_n);
            end
        end
    endtask

    // one period: UP and MODE change after the rising edge, as from the comparator latch
    task cycle(input up_value, input mode_value);
        integer previous, slice, n;
        integer seen [0:GROUPS-1];
        begin
            #5;
            up = up_value;
            mode = mode_value;
            for (n = 0; n < GROUPS; n = n + 1) seen[n] = pulses[n];
            @(negedge clk);
            model_upq = up;
            @(posedge clk);
            previous = code;
            if (!mode)
                code = clamp(preset);
            else
                code = clamp(code + (model_upq ? 1 : -1));
            #20;
            check("shift");
            for (n = 0; n < GROUPS; n = n + 1) begin
                slice = (thermometer(code) >> (16 * n)) & 16'hffff;
                checks = checks + 1;
                if ((pulses[n] - seen[n]) !== ((!mode || slice != ((thermometer(previous) >> (16 * n)) & 16'hffff)) ? 1 : 0)) begin
                    errors = errors + 1;
                    if (errors <= 20)
                        $display("GATING group %0d t=%0t code %0d -> %0d pulses %0d", n, $time, previous, code, pulses[n] - seen[n]);
                end
            end
            cycles = cycles + 1;
        end
    endtask

    task load(input integer value);
        begin
            preset = value;
            cycle(up, 1'b0);
            cycle(up, 1'b1);
        end
    endtask

    task steps(input up_value, input integer count);
        integer n;
        for (n = 0; n < count; n = n + 1) cycle(up_value, 1'b1);
    endtask

    integer boundary, offset, n, value;

    initial begin
        // reset
        #1;
        rst_n = 1'b0;
        #2;
        if (gate_n !== {BITS{1'b1}}) begin
            errors = errors + 1;
            $display("MISMATCH reset t=%0t gate_n=%b", $time, gate_n);
        end
        #(2 * PERIOD + 10);
        rst_n = 1'b1;
        code = 0;
        model_upq = 0;
        @(posedge clk);
        #20;

        // preset, every code and one beyond
        for (value = 0; value <= BITS + 1; value = value + 1) load(value);
        load(511);
        load(9'd300);

        // shifts across both boundaries, up from 0 and down from the top
        load(0);
        steps(1'b1, BITS + 3);
        steps(1'b0, BITS + 3);

        // reversals at and beside every boundary
        for (boundary = 16; boundary < BITS; boundary = boundary + 16) begin
            for (offset = -2; offset <= 2; offset = offset + 1) begin
                load(boundary + offset);
                for (n = 0; n < 4; n = n + 1) begin
                    cycle(1'b1, 1'b1);
                    cycle(1'b0, 1'b1);
                end
                for (n = 0; n < 4; n = n + 1) begin
                    cycle(1'b0, 1'b1);
                    cycle(1'b1, 1'b1);
                end
                steps(1'b1, 2);
                steps(1'b0, 4);
                steps(1'b1, 3);
                steps(1'b0, 1);
                steps(1'b1, 1);
            end
        end

        // reversal while the lower group is idle, then a run down through it
        load(20);
        steps(1'b1, 3);
        cycle(1'b0, 1'b1);
        steps(1'b1, 5);
        steps(1'b0, 12);
        steps(1'b1, 1);
        steps(1'b0, 1);

        // random decisions
        load(24);
        for (n = 0; n < 2000; n = n + 1) cycle($random(seed) & 1, 1'b1);

        // asynchronous reset in the middle of a period
        load(37);
        #30;
        rst_n = 1'b0;
        #3;
        code = 0;
        check("reset");
        #(PERIOD);
        check("reset held");
        @(negedge clk);
        #10;
        rst_n = 1'b1;
        model_upq = 0;
        up = 1'b0;
        @(posedge clk);
        #20;
        check("after reset");
        steps(1'b1, 20);

        $display("cycles %0d checks %0d errors %0d", cycles, checks, errors);
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
