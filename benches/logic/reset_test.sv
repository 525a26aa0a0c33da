// Reset test of the calibration logic

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 2.0;
    localparam real SAMPLE = 0.05;
    localparam int CAL_EDGES = 40;
    localparam int LIMIT_PERIODS = 20000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal_en = 1'b1;
    logic [2:0] code_in = 3'd0;
    logic       decision = 1'b0;

    logic [2:0] code;
    logic       track;
    logic       swap;
    logic       done;

    int  seed = 11;
    bit  armed = 1'b0;
    int  samples = 0;
    int  unknown = 0;
    int  resets = 0;

    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .code_in(code_in), .decision(decision),
        .code(code), .track(track), .swap(swap), .done(done)
    );

    // fsm_clk at 500 MHz
    always #(PERIOD / 2) clk = ~clk;

    // Stop a test that hangs without its summary, so that the runner fails.
    initial begin
        #(LIMIT_PERIODS * PERIOD);
        $display("reset_test stopped after %0d periods", LIMIT_PERIODS);
        $finish;
    end

    // comparator and CODE_IN at random, from a fixed seed
    always @(posedge clk) begin
        #(0.25);
        decision = $random(seed);
        code_in  = $random(seed);
    end

    // count unknown outputs on a 50 ps grid, offset from the clock edges, once RST_N has fallen
    always @(negedge rst_n) armed = 1'b1;
    initial begin
        #(SAMPLE / 2);
        forever begin
            if (armed) begin
                samples++;
                if ($isunknown(code))  unknown++;
                if ($isunknown(track)) unknown++;
                if ($isunknown(swap))  unknown++;
                if ($isunknown(done))  unknown++;
            end
            #(SAMPLE);
        end
    end

    // Assert RST_N at a phase after the current falling edge, hold it and release it.
    task automatic pulse_reset(input real phase, input real width);
        #(phase);
        rst_n = 1'b0;
        resets++;
        #(width);
        rst_n = 1'b1;
    endtask

    function automatic real phase_of(input int k);
        return 0.3 + 0.45 * (k % 4);
    endfunction

    function automatic real width_of(input int k);
        case (k % 4)
            0: return 0.2;
            1: return 1.1;
            2: return 3.4;
            default: return 7.6;
        endcase
    endfunction

    initial begin
        // power-up with the registers unknown
        repeat (3) @(negedge clk);
        pulse_reset(0.4, 4.0);
        $display("power-up reset done");

        // reset after every number of falling edges through a calibration and past DONE
        for (int k = 0; k <= CAL_EDGES; k++) begin
            repeat (k) @(negedge clk);
            pulse_reset(phase_of(k), width_of(k));
        end
        $display("reset in every calibration state done");

        // the same through bypass
        cal_en = 1'b0;
        for (int k = 0; k <= 6; k++) begin
            repeat (k) @(negedge clk);
            pulse_reset(phase_of(k), width_of(k));
        end
        cal_en = 1'b1;
        $display("reset in bypass done");

        // CAL_EN toggled during a calibration, then reset
        for (int k = 0; k <= CAL_EDGES; k += 3) begin
            repeat (k) @(negedge clk);
            #(0.7);
            cal_en = ~cal_en;
            repeat (k % 5 + 1) @(negedge clk);
            #(1.3);
            cal_en = ~cal_en;
            repeat (2) @(negedge clk);
            pulse_reset(phase_of(k + 1), width_of(k + 1));
        end
        $display("CAL_EN toggled in calibration done");

        // CAL_EN toggled while RST_N is low and as it rises
        for (int k = 0; k < 8; k++) begin
            repeat (2) @(negedge clk);
            #(0.5);
            rst_n = 1'b0;
            resets++;
            #(0.6);
            cal_en = ~cal_en;
            #(0.5 + 0.3 * k);
            rst_n = 1'b1;
            cal_en = (k % 3 != 0);
        end
        repeat (CAL_EDGES) @(negedge clk);
        $display("CAL_EN toggled around reset done");

        $display("%0d resets, %0d samples of 4 outputs", resets, samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
