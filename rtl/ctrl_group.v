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
    wire [15:0] shifted_up = {bits[14:0], BELOW};
    wire [15:0] shifted_down = {ABOVE, bits[15:1]};
    wire [15:0] shifted = upq ? shifted_up : shifted_down;
    wire        group_clock;

    // decision capture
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
