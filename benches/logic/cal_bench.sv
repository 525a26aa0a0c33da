// Calibration logic against its reference model

`timescale 1ns / 1ps

module cal_bench;

    localparam real PERIOD = 2.0;
    localparam int DONE_PERIODS = 36;
    localparam int REPORTED = 20;
    localparam int LIMIT_PERIODS = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b1;
    logic [2:0] code_in = 3'd0;

    logic [2:0] dut_code, model_code;
    logic       dut_track, model_track;
    logic       dut_swap, model_swap;
    logic       dut_done, model_done;
    logic       dut_decision, model_decision;

    int failures = 0;
    int checks = 0;
    int cases = 0;
    string case_name = "power-up";
    int pulse = 0;

    // envelope of each code at the strobe (mV) and the comparator's offset
    real envelope [8];
    real offset;

    // fsm_clk at 500 MHz
    always #(PERIOD / 2) clk = ~clk;

    // Stop a bench that hangs without its summary, so that the runner fails.
    initial begin
        #(LIMIT_PERIODS * PERIOD);
        $display("cal_bench stopped after %0d periods", LIMIT_PERIODS);
        $finish;
    end

    // logic and model, each with its own detector and comparator
    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .code_in(code_in), .decision(dut_decision),
        .code(dut_code), .track(dut_track), .swap(dut_swap), .done(dut_done)
    );
    front_end dut_front (
        .clk(clk), .code(dut_code), .track(dut_track), .swap(dut_swap), .decision(dut_decision)
    );
    cal_model model (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .code_in(code_in), .decision(model_decision),
        .code(model_code), .track(model_track), .swap(model_swap), .done(model_done)
    );
    front_end model_front (
        .clk(clk), .code(model_code), .track(model_track), .swap(model_swap),
        .decision(model_decision)
    );

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED) $display("  mismatch in '%s', pulse %0d: %s", case_name, pulse, what);
    endtask

    // compare every output in the middle of each pulse
    always @(posedge clk) begin
        #(PERIOD / 4);
        pulse++;
        checks++;
        if (dut_code !== model_code)
            fail($sformatf("code %b, model %b", dut_code, model_code));
        if (dut_track !== model_track)
            fail($sformatf("track %b, model %b", dut_track, model_track));
        if (dut_swap !== model_swap)
            fail($sformatf("swap %b, model %b", dut_swap, model_swap));
        if (dut_done !== model_done)
            fail($sformatf("done %b, model %b", dut_done, model_done));
    end

    // Code that a table must end on: each code replaces the held best only when it wins the
    // straight and the swapped comparison, and code 0 always takes the hold.
    function automatic int table_winner();
        int best = 0;
        for (int c = 1; c < 8; c++) begin
            real lead = envelope[c] - envelope[best];
            if (lead + offset > 0.0 && !(-lead + offset > 0.0)) best = c;
        end
        return best;
    endfunction

    task automatic load(input real e0, e1, e2, e3, e4, e5, e6, e7, input real bias);
        envelope = '{e0, e1, e2, e3, e4, e5, e6, e7};
        offset = bias;
        for (int c = 0; c < 8; c++) begin
            dut_front.envelope[c]   = envelope[c];
            model_front.envelope[c] = envelope[c];
        end
        dut_front.offset   = offset;
        model_front.offset = offset;
    endtask

    // Assert RST_N for three periods and release it at a given phase after a falling edge.
    task automatic reset_and_release(input real phase, output realtime released);
        @(negedge clk);
        #(0.3);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #(phase);
        rst_n = 1'b1;
        released = $realtime;
    endtask

    // Wait for DONE and check that it rose within 36 periods of RST_N.
    task automatic wait_done(input realtime released, output real periods);
        fork
            begin
                @(posedge dut_done);
            end
            begin
                #((DONE_PERIODS + 4) * PERIOD);
            end
        join_any
        disable fork;
        periods = ($realtime - released) / PERIOD;
        if (dut_done !== 1'b1) begin
            fail("DONE never rose");
            periods = -1.0;
        end else if (periods > DONE_PERIODS) begin
            fail($sformatf("DONE rose %.2f periods after RST_N", periods));
        end
    endtask

    task automatic calibrate(input string name, input real phase);
        realtime released;
        real periods;
        int expected;

        case_name = name;
        cases++;
        cal_en = 1'b1;
        reset_and_release(phase, released);
        pulse = 0;
        wait_done(released, periods);

        // run on at the chosen code
        repeat (6) @(negedge clk);
        expected = table_winner();
        if (dut_code !== expected[2:0])
            fail($sformatf("ended on code %0d, the table's winner is %0d", dut_code, expected));
        $display("case '%s': code %0d (table %0d), DONE after %.2f periods", name, dut_code,
                 expected, periods);
    endtask

    task automatic bypass(input string name, input real phase);
        realtime released;
        real periods;
        int values [4] = '{5, 2, 7, 0};

        case_name = name;
        cases++;

        // change the pins in the middle of a pulse, never at the logic's edge
        @(posedge clk);
        #(PERIOD / 4);
        cal_en  = 1'b0;
        code_in = 3'd3;
        reset_and_release(phase, released);
        pulse = 0;
        wait_done(released, periods);

        // step CODE_IN during pulses and between them
        foreach (values[k]) begin
            @(posedge clk);
            #(k % 2 ? 0.4 : 1.3);
            code_in = values[k][2:0];
            repeat (3) @(negedge clk);
            #(0.1);
            if (dut_code !== values[k][2:0])
                fail($sformatf("bypass code %0d, CODE_IN %0d", dut_code, values[k]));
        end
        $display("case '%s': code follows CODE_IN, DONE after %.2f periods", name, periods);
        cal_en = 1'b1;
    endtask

    // Assert RST_N part of the way through a calibration, then calibrate the same table.
    task automatic interrupted(input string name, input int pulses);
        realtime released;

        case_name = {name, ", interrupted"};
        reset_and_release(0.7, released);
        repeat (pulses) @(negedge clk);
        #(0.6);
        calibrate(name, 1.3);
    endtask

    // Drop CAL_EN part of the way through a calibration, and raise it again after DONE.
    task automatic enable_dropped(input string name, input int pulses);
        realtime released;

        case_name = name;
        cases++;
        cal_en  = 1'b1;
        code_in = 3'd2;
        reset_and_release(0.5, released);
        repeat (pulses) @(negedge clk);
        #(1.2);
        cal_en = 1'b0;
        wait (dut_done === 1'b1);
        repeat (4) @(negedge clk);
        #(0.6);
        code_in = 3'd6;
        repeat (3) @(negedge clk);
        #(0.9);
        cal_en  = 1'b1;
        code_in = 3'd1;
        repeat (4) @(negedge clk);
        $display("case '%s': code %0d after CAL_EN rose again", name, dut_code);
    endtask

    initial begin
        // tables from a fresh hold, then each from the hold that the last one left
        load(300, 250, 200, 150, 120, 100, 80, 60, 2.0);
        calibrate("best code first", 0.3);
        load(50, 80, 110, 140, 170, 200, 230, 260, -3.0);
        calibrate("best code last", 1.5);
        load(0, 120, 180, 230, 260, 240, 200, 150, 4.0);
        calibrate("best code in the middle", 0.9);

        // ties keep the first code
        load(100, 150, 150, 150, 90, 150, 60, 40, 1.0);
        calibrate("tie, positive offset", 0.3);
        load(100, 150, 150, 150, 90, 150, 60, 40, -1.0);
        calibrate("tie, negative offset", 1.1);
        load(100, 150, 150, 150, 90, 150, 60, 40, 0.0);
        calibrate("tie, no offset", 0.5);

        // codes that never start
        load(0, 0, 90, 0, 140, 0, 120, 0, 3.0);
        calibrate("codes that never start", 1.7);
        load(0, 0, 0, 0, 0, 0, 0, 0, -2.0);
        calibrate("no code starts", 0.3);

        // leads inside the offset, where the two comparisons disagree
        load(100, 104, 108, 112, 116, 120, 124, 128, 6.0);
        calibrate("dead band, positive offset", 0.3);
        load(100, 104, 108, 112, 116, 120, 124, 128, -6.0);
        calibrate("dead band, negative offset", 1.5);
        load(100, 110, 120, 125, 115, 105, 95, 85, 30.0);
        calibrate("offset beyond every lead", 0.8);
        load(100, 110, 120, 125, 115, 105, 95, 85, -30.0);
        calibrate("offset beyond every lead, negative", 0.2);
        load(200, 100, 150, 120, 180, 190, 205, 206, 5.5);
        calibrate("code 6 inside the offset, code 7 beyond it", 1.2);
        load(200, 100, 150, 120, 180, 190, 205, 206, -5.5);
        calibrate("code 6 inside the offset, code 7 beyond it, negative", 0.6);

        // reset in the middle of a calibration and in its last group
        load(0, 120, 180, 230, 260, 240, 200, 150, 4.0);
        interrupted("reset at pulse 17", 17);
        load(50, 80, 110, 140, 170, 200, 230, 260, 3.0);
        interrupted("reset at pulse 31", 31);

        // CAL_EN changed without a reset
        enable_dropped("CAL_EN low in group 2", 9);
        enable_dropped("CAL_EN low after DONE", 40);

        // bypass, then calibration again
        bypass("bypass", 0.3);
        bypass("bypass, released in a pulse", 1.4);
        load(0, 120, 180, 230, 260, 240, 200, 150, -4.0);
        calibrate("calibration after bypass", 0.3);

        $display("%0d cases, %0d pulses compared", cases, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
