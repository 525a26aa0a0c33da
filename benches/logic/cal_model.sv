// Reference model of the calibration

`timescale 1ns / 1ps

module cal_model (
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

    localparam int SYNC_EDGES = 2;
    localparam int GROUP_PULSES = 4;
    localparam int CAL_PULSES = 32;

    int   edges;
    int   next_pulse;
    bit   straight_won;
    bit   swapped_won;
    logic [2:0] best_code;

    // Pulse n of the calibration follows the falling edge that calls step(n).
    task automatic step(input int n);
        int group;
        int slot;

        group = n / GROUP_PULSES;
        slot  = n % GROUP_PULSES;
        case (slot)
            0: begin
                code  = group[2:0];
                track = 1'b0;
                swap  = 1'b0;
            end
            1: swap = 1'b0;
            2: begin
                straight_won = decision;
                swap = 1'b1;
            end
            3: begin
                swapped_won = !decision;
                swap = 1'b0;
                if (group == 0 || (straight_won && swapped_won)) best_code = group[2:0];

                // The last group ends on the best code instead of a track pulse.
                if (group == CAL_PULSES / GROUP_PULSES - 1) code = best_code;
                else track = (best_code == group[2:0]);
            end
        endcase
    endtask

    // A calibration, once started, runs to its end whatever CAL_EN does. Outside one, CAL_EN
    // low takes CODE_IN, and high holds the code until the next reset calibrates.
    task automatic advance();
        if (next_pulse == CAL_PULSES) begin
            track      = 1'b0;
            swap       = 1'b0;
            done       = 1'b1;
            next_pulse = -1;
        end else if (next_pulse >= 0) begin
            step(next_pulse);
            next_pulse = next_pulse + 1;
        end else if (!cal_en) begin
            code = code_in;
            done = 1'b1;
        end else if (!done) begin
            step(0);
            next_pulse = 1;
        end
    endtask

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges        = 0;
            next_pulse   = -1;
            straight_won = 1'b0;
            swapped_won  = 1'b0;
            best_code    = 3'd0;
            code         = 3'd0;
            track        = 1'b0;
            swap         = 1'b0;
            done         = 1'b0;
        end else begin
            edges = edges + 1;

            // wait out the reset synchroniser
            if (edges > SYNC_EDGES) advance();
        end
    end

endmodule
