// ============================================================================
// channel_model.sv    behavioural channels and comparator for the logic bench
// ============================================================================

`timescale 1ns / 1ps

module channel_model #(
    parameter int CHANNELS = 4
) (
    input  logic [CHANNELS*11-1:0] dac,
    input  logic [CHANNELS-1:0]    flt,
    input  logic [CHANNELS-1:0]    term,
    input  logic [CHANNELS*4-1:0]  trim,
    input  logic [CHANNELS-1:0]    trim_half,
    input  logic [CHANNELS-1:0]    rst_x,
    input  logic [CHANNELS-1:0]    sel,
    input  logic                   track,
    input  logic                   strobe,
    output logic                   comp
);

    // ------------------------------------------------------------------------
    // Settings from the bench
    // ------------------------------------------------------------------------

    // Balance is the trim code where the carry error crosses zero; each code
    // moves X by step_mv during calibration. Offset is referred to BUS.
    real balance [CHANNELS];
    real step_mv        = 2.0;
    real upper_step_mv  = 60.0;
    real offset_mv      = 0.0;
    int  dead           = 0;      // 0: working, 1: stuck low, 2: stuck high

    // ------------------------------------------------------------------------
    // Top plate X of each channel
    // ------------------------------------------------------------------------

    real x_mv   [CHANNELS];
    real weight [CHANNELS];
    real held_mv;

    function automatic real plate_weight(int c);
        real lower;
        real delta;
        lower = real'(dac[c*11 +: 5]) + real'(term[c]);
        delta = (balance[c] - real'(trim[c*4 +: 4]) - 0.5 * real'(trim_half[c])) * step_mv / upper_step_mv;
        return real'(dac[c*11 + 5]) * upper_step_mv
               + lower / 32.0 * upper_step_mv * (1.0 + delta);
    endfunction

    for (genvar c = 0; c < CHANNELS; c++) begin : top_plate
        real reference;
        initial begin
            x_mv[c]   = 200.0;
            reference = 0.0;
        end
        always @(dac[c*11 +: 11] or term[c] or trim[c*4 +: 4] or trim_half[c] or rst_x[c]) begin
            if (rst_x[c] === 1'b1) begin
                reference = plate_weight(c);
                x_mv[c]   = 200.0;
            end else begin
                x_mv[c] = 200.0 + plate_weight(c) - reference;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Bus and comparator
    // ------------------------------------------------------------------------

    function automatic real bus_mv();
        for (int c = 0; c < CHANNELS; c++)
            if (sel[c] === 1'b1) return 2.0 * x_mv[c];
        return 0.0;
    endfunction

    initial begin
        comp    = 1'b0;
        held_mv = 0.0;
    end

    always @(negedge track) held_mv = bus_mv();

    always @(posedge strobe) begin
        #20;
        case (dead)
            1:       comp = 1'b0;
            2:       comp = 1'b1;
            default: comp = (bus_mv() - held_mv + offset_mv) > 0.0;
        endcase
    end

endmodule
