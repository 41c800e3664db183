`timescale 1ns / 1ps

module howrip_trim_tb;

    // analog levels in units of codes; tau values are those of design review R6
    localparam real PERIOD     = 100.0;
    localparam real TAU_VTH    = 250.0;
    localparam real TAU_HOLD   = 3400.0;
    localparam real FLAG_DELAY = 3.0;
    localparam int  WAIT       = 2048;
    localparam int  TIMEOUT    = 3000;
    localparam real SURGE      = 40.0;
    localparam real QUIET      = -5.0;   // hold with no tone, below code 0's threshold
    // the hold ripple that the comparator sees, peak, at the 1 MHz tone: FLAG rises only at
    // some clocks of a tone period, so a window shorter than a period misses the tone
    localparam real RIPPLE     = 3.0;
    localparam real TONE       = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       flag = 1'bx;
    logic [4:0] trim;
    logic       done;

    howrip_trim dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // behavioural comparator inputs
    real vth = 16.0, vth_target = 16.0, hold = 0.0, hold_target = 0.5, fall_rate = 0.0;
    real updated = 0.0;

    task automatic advance();
        real dt;
        dt = $realtime - updated;
        vth = vth_target + (vth - vth_target) * $exp(-dt / TAU_VTH);
        if (fall_rate > 0.0) begin
            hold = hold - fall_rate * dt;
            if (hold <= hold_target) begin
                hold = hold_target;
                fall_rate = 0.0;
            end
        end else begin
            hold = hold_target + (hold - hold_target) * $exp(-dt / TAU_HOLD);
        end
        updated = $realtime;
    endtask

    always @(trim) begin
        advance();
        if (!$isunknown(trim)) vth_target = trim;
    end

    // FLAG after rising edge k holds the decision taken at edge k-1: the preamplifier and
    // the SR latch add one clock of latency, so a bit change is seen a clock late
    logic decision = 1'bx;
    always @(posedge clk) begin
        advance();
        flag <= #FLAG_DELAY decision;
        decision = hold + RIPPLE * $sin(2.0 * 3.14159265358979 * $realtime / TONE) > vth;
    end

    int failures = 0;
    int worst = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    // the tone is switched on as start rises; its largest sample at the comparator (a decision
    // falls on its crest) lies halfway between two thresholds. After a power-up the hold
    // starts SURGE codes up instead and falls linearly, reaching its level two clocks before
    // the wait ends
    task automatic search(input int code, input bit powerup);
        int clocks, error;
        logic [4:0] picked;
        @(negedge clk);
        advance();
        hold_target = code + 0.5 - RIPPLE;
        if (powerup) begin
            hold = hold_target + SURGE;
            fall_rate = SURGE / ((WAIT - 2) * PERIOD);
        end else begin
            hold = QUIET;
        end
        start = 1'b1;

        @(posedge clk);
        #(PERIOD / 4);
        if (trim !== 5'd16 || done !== 1'b0)
            fail($sformatf("true %0d: trim %0d done %b after start", code, trim, done));
        @(negedge clk);
        start = 1'b0;

        clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT) begin
            @(posedge clk);
            clocks++;
        end
        #(PERIOD / 4);
        if (done !== 1'b1) begin
            fail($sformatf("true %0d: no done after %0d clocks", code, TIMEOUT));
            return;
        end

        picked = trim;
        error = int'(picked) - code;
        if (error < 0) error = -error;
        if (error > worst) worst = error;
        if (powerup) $display("true %0d picked %0d error %0d after a power-up", code, picked, error);
        else         $display("true %0d picked %0d error %0d", code, picked, error);
        if (picked !== code[4:0]) fail($sformatf("true %0d: picked %0d", code, picked));

        repeat (20) @(posedge clk);
        #(PERIOD / 4);
        if (done !== 1'b1 || trim !== picked)
            fail($sformatf("true %0d: trim %0d done %b not held after done", code, trim, done));
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        #10 rst_n = 1'b0;
        #10;
        if (trim !== 5'd16 || done !== 1'b0)
            fail($sformatf("reset: trim %b done %b before the first clock", trim, done));
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        if (trim !== 5'd16 || done !== 1'b0)
            fail($sformatf("idle: trim %b done %b before start", trim, done));

        for (int code = 0; code < 32; code++) search(code, 1'b0);

        // power-up: the slowest discharge of the hold node that the wait covers
        search(0, 1'b1);
        search(7, 1'b1);
        search(15, 1'b1);
        search(16, 1'b1);
        search(31, 1'b1);

        $display("worst_error_codes = %0d", worst);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
