// Skew calibration state machine

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [2:0] code_in,
    input  logic       decision,
    output logic [2:0] code,
    output logic       track,
    output logic       swap,
    output logic       done
);

    // Every register steps on the falling edge, while the oscillator is off.

    // synchronise reset release
    logic [1:0] reset_sync;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    wire run_n = reset_sync[1];

    // pulse count: group in [4:2], slot in [1:0]
    logic [4:0] pulse;
    logic       calibrating;
    logic       live_won_straight;
    logic [2:0] best_code;

    wire [2:0] group = pulse[4:2];
    wire [1:0] slot  = pulse[1:0];

    // The swapped comparison reads the inverted decision, so a code wins only beyond the offset.
    wire live_won_swapped = ~decision;
    wire code_wins        = (group == 3'd0) || (live_won_straight && live_won_swapped);

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            pulse             <= 5'd0;
            calibrating       <= 1'b0;
            live_won_straight <= 1'b0;
            best_code         <= 3'd0;
            code              <= 3'd0;
            track             <= 1'b0;
            swap              <= 1'b0;
            done              <= 1'b0;
        end else if (!cal_en && !calibrating) begin
            // bypass
            code  <= code_in;
            track <= 1'b0;
            swap  <= 1'b0;
            done  <= 1'b1;
        end else if (!done && !calibrating) begin
            // start with the settling pulse of code 0
            calibrating <= 1'b1;
            pulse       <= 5'd0;
            code        <= 3'd0;
            track       <= 1'b0;
            swap        <= 1'b0;
        end else if (calibrating) begin
            pulse <= pulse + 5'd1;
            case (slot)
                2'd0: begin
                    swap  <= 1'b0;
                    track <= 1'b0;
                end
                2'd1: begin
                    live_won_straight <= decision;
                    swap              <= 1'b1;
                end
                2'd2: begin
                    swap <= 1'b0;
                    if (group == 3'd7) begin
                        // apply the winner before the last pulse
                        track <= 1'b0;
                        if (code_wins) begin
                            best_code <= group;
                        end else begin
                            code <= best_code;
                        end
                    end else begin
                        track <= code_wins;
                        if (code_wins) best_code <= group;
                    end
                end
                2'd3: begin
                    track <= 1'b0;
                    if (group == 3'd7) begin
                        calibrating <= 1'b0;
                        done        <= 1'b1;
                    end else begin
                        code <= group + 3'd1;
                    end
                end
            endcase
        end
    end

endmodule
