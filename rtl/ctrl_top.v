`default_nettype none

`include "ctrl_sizes.vh"

module ctrl_top (
    input  wire                         CLK,
    input  wire                         UP,
    input  wire                         RST_N,
    input  wire                         MODE,
    input  wire [`CTRL_PRESET_BITS-1:0] PRESET,
    input  wire                         F_BOTTOM,
    input  wire                         F_TOP_N,
    input  wire                         C_BOTTOM,
    input  wire                         C_TOP_N,
    output wire                         GCLK_F,
    output wire                         GCLK_C,
    output wire                         UPQ_F,
    output wire                         UPQ_C,
    output wire                         LOAD_F,
    output wire                         LOAD_C,
    output wire [`CTRL_FINE_BITS-1:0]   PAT_F,
    output wire [`CTRL_COARSE_BITS-1:0] PAT_C
);

    localparam FINE_BITS = `CTRL_FINE_BITS;
    localparam COARSE_BITS = `CTRL_COARSE_BITS;
    localparam RATIO = `CTRL_COARSE_RATIO;
    localparam DELAY_CELLS = 3;

    wire fine_full = !F_TOP_N;
    wire fine_empty = !F_BOTTOM;
    wire coarse_full = !C_TOP_N;
    wire coarse_empty = !C_BOTTOM;

    // decision and coarse steps
    // The step flags are captured with the decision. Decoded from UPQ and the section ends, they would be set for
    // the half period after every edge that fills or empties the fine section, and the fine loads would toggle in
    // a limit cycle there.
    reg upq;
    reg step_up;
    reg step_down;

    always @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            upq <= 1'b0;
            step_up <= 1'b0;
            step_down <= 1'b0;
        end else begin
            upq <= UP;
            step_up <= UP & fine_full & !coarse_full;
            step_down <= !UP & fine_empty & !coarse_empty;
        end

    wire saturated = upq ? fine_full & coarse_full : fine_empty & coarse_empty;
    wire load_high = MODE & step_up;
    wire load_low = MODE & step_down;

    // shift clock delay
    // The delay cells slow down more than the comparator at the slow corner, so the line is sized at ff, where
    // the three long cells alone would pass the decision by only a few picoseconds. The short fourth cell adds
    // about 0.1 ns there.
    wire [DELAY_CELLS:0] delayed;
    wire                 shift_clock;

    assign delayed[0] = CLK;

    genvar k;
    generate
        for (k = 0; k < DELAY_CELLS; k = k + 1) begin : delay
            sky130_fd_sc_hd__dlygate4sd3_1 stage (
                .A(delayed[k]),
                .X(delayed[k + 1])
            );
        end
    endgenerate

    sky130_fd_sc_hd__dlygate4sd1_1 trim (
        .A(delayed[DELAY_CELLS]),
        .X(shift_clock)
    );

    // super-group clock gates
    sky130_fd_sc_hd__dlclkp_2 fine_gate (
        .CLK(shift_clock),
        .GATE(!MODE | !saturated),
        .GCLK(GCLK_F)
    );

    sky130_fd_sc_hd__dlclkp_2 coarse_gate (
        .CLK(shift_clock),
        .GATE(!MODE | step_up | step_down),
        .GCLK(GCLK_C)
    );

    // group controls
    assign UPQ_F = upq;
    assign UPQ_C = step_up;
    assign LOAD_F = !MODE | step_up | step_down;
    assign LOAD_C = !MODE;

    // load patterns
    generate
        for (k = 0; k < FINE_BITS; k = k + 1) begin : fine_pattern
            assign PAT_F[k] = load_high ? k < FINE_BITS - RATIO + 1 : load_low ? k < RATIO - 1 : k < FINE_BITS / 2;
        end

        for (k = 0; k < COARSE_BITS; k = k + 1) begin : coarse_pattern
            assign PAT_C[k] = PRESET > k;
        end
    endgenerate

endmodule

`default_nettype wire
