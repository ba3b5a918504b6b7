module ctrl_group (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        MODE,
    input  wire        UP,
    input  wire [8:0]  PRESET,
    input  wire [4:0]  GROUP,
    input  wire        BELOW,
    input  wire        ABOVE,
    output wire        BOTTOM,
    output wire        TOP,
    output wire [15:0] GATE_N
);

    reg         upq;
    reg  [15:0] bits;
    wire        direction;
    wire [15:0] shifted = direction ? {bits[14:0], BELOW} : {ABOVE, bits[15:1]};
    wire        group_clock;

    // decision capture
    // UPQ runs on the ungated clock, because a group stopped by its gate would keep a stale UPQ and could lock
    // the register.
    always @(negedge CLK or negedge RST_N)
        if (!RST_N)
            upq <= 1'b0;
        else
            upq <= UP;

    // preset decode
    wire        preset_above = PRESET[8:4] > GROUP;
    wire        preset_inside = PRESET[8:4] == GROUP;
    wire [15:0] preset_bits;

    genvar k;
    generate
        for (k = 0; k < 16; k = k + 1) begin : decode
            assign preset_bits[k] = preset_above | (preset_inside & (PRESET[3:0] > k));
        end
    endgenerate

    // direction mask
    // UPQ toggles every period in a limit cycle, so a group whose bits and neighbours are all equal holds its
    // shift select low. The cell is instantiated because the next state does not depend on the mask.
    wire [17:0] window = {ABOVE, bits, BELOW};
    wire        boundary = !(&window) & (|window);

    sky130_fd_sc_hd__and2_1 mask (
        .A(upq),
        .B(boundary),
        .X(direction)
    );

    // clock gate
    // enable = !MODE | (shifted != bits): a shift changes a bit exactly when its source differs from it
    wire enable = !MODE | (shifted != bits);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(CLK),
        .GATE(enable),
        .GCLK(group_clock)
    );

    // register
    always @(posedge group_clock or negedge RST_N)
        if (!RST_N)
            bits <= 16'd0;
        else if (!MODE)
            bits <= preset_bits;
        else
            bits <= shifted;

    assign BOTTOM = bits[0];
    assign TOP = bits[15];
    assign GATE_N = ~bits;

endmodule
