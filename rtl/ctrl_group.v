`default_nettype none

module ctrl_group (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        UPQ,
    input  wire        LOAD,
    input  wire [15:0] PAT,
    input  wire        BELOW,
    input  wire        ABOVE,
    output wire        BOTTOM,
    output wire        TOP,
    output wire [15:0] GATE_N
);

    reg  [15:0] bits;
    wire        direction;
    wire        group_clock;

    // clock gate
    // A shift up writes the lowest clear bit and a shift down clears the highest set bit, so at a boundary shared
    // with a neighbour only the group that holds the written bit is enabled.
    wire enable = LOAD | (UPQ ? (BELOW & !bits[15]) : (bits[0] & !ABOVE));

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(CLK),
        .GATE(enable),
        .GCLK(group_clock)
    );

    // direction select
    // UPQ toggles every period in a limit cycle, so it reaches the muxes only through the enable and a group that
    // is not clocked keeps its data path still. The cell is instantiated because the clocked next state does not
    // depend on the mask, and synthesis would fold it away.
    sky130_fd_sc_hd__and2_1 select (
        .A(UPQ),
        .B(enable),
        .X(direction)
    );

    // register
    always @(posedge group_clock or negedge RST_N)
        if (!RST_N)
            bits <= 16'd0;
        else if (LOAD)
            bits <= PAT;
        else if (direction)
            bits <= {bits[14:0], BELOW};
        else
            bits <= {ABOVE, bits[15:1]};

    assign BOTTOM = bits[0];
    assign TOP = bits[15];
    assign GATE_N = ~bits;

endmodule

`default_nettype wire
