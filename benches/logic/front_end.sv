// Detector and comparator as the logic sees them

`timescale 1ns / 1ps

module front_end (
    input  logic       clk,
    input  logic [2:0] code,
    input  logic       track,
    input  logic       swap,
    output logic       decision
);

    // The detector's level falls as the envelope grows, and with swap low best reaches the
    // positive input, so decision is high when live won. Both are modelled here in millivolts.
    localparam real QUIET_LEVEL = 1000.0;
    localparam real STROBE = 0.2;
    localparam real FIRE = 0.05;

    real envelope [8];
    real offset = 0.0;
    real live_level = QUIET_LEVEL;
    real best_level = QUIET_LEVEL;

    logic [2:0] pulse_code;
    logic       pulse_track;
    logic       pulse_swap;

    initial decision = 1'b0;

    always @(posedge clk) begin
        // hold the controls that the logic set at the falling edge
        pulse_code  = code;
        pulse_track = track;
        pulse_swap  = swap;

        // sample at the strobe
        #(STROBE);
        live_level = QUIET_LEVEL - envelope[pulse_code];
        if (pulse_track === 1'b1) best_level = live_level;

        // fire the latch with the inputs swapped or not
        #(FIRE);
        if (pulse_swap === 1'b1) decision = live_level - best_level + offset > 0.0;
        else                     decision = best_level - live_level + offset > 0.0;
    end

endmodule
