`timescale 1ns / 1ps

module howrip_trim_reset_tb;

    localparam real PERIOD  = 100.0;
    localparam int  TIMEOUT = 3000;

    logic       clk = 1'b0;
    logic       running = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'b0;
    logic       flag = 1'bx;
    logic [4:0] trim;
    logic       done;

    howrip_trim dut (.*);

    always #(PERIOD / 2) if (running) clk = ~clk;

    // FLAG stays unknown until the second rising CLK edge (the SR latch powers up either
    // way), then follows a fixed pseudo-random sequence
    int          edges = 0;
    logic [15:0] lfsr = 16'hace1;
    always @(posedge clk) begin
        edges++;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        if (edges >= 2) flag <= #3 lfsr[0];
    end

    // output samples
    logic checking = 1'b0;
    int   samples = 0;
    int   unknowns = 0;
    int   failures = 0;

    task automatic look();
        if (!checking) return;
        samples++;
        // Icarus 13 reads $isunknown of a concatenation as 1 whatever its bits: test each port
        if ($isunknown(trim) || $isunknown(done)) begin
            unknowns++;
            if (unknowns <= 10) $display("UNKNOWN at %0t: trim %b done %b", $realtime, trim, done);
        end else if (rst_n === 1'b0 && (trim !== 5'd16 || done !== 1'b0)) begin
            failures++;
            if (failures <= 10) $display("FAIL at %0t: trim %0d done %b in reset", $realtime, trim, done);
        end
    endtask

    initial begin
        #1;
        forever #10 look();
    end

    always @(trim or done) look();

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic finish_search();
        int clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT) begin
            @(posedge clk);
            clocks++;
        end
        if (done !== 1'b1) fail($sformatf("no done after %0d clocks", TIMEOUT));
        repeat (10) @(posedge clk);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // reset falls with the clock stopped
        #10;
        rst_n = 1'b0;
        checking = 1'b1;
        #1000;

        // clock starts in reset; release away from an edge
        running = 1'b1;
        repeat (5) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (5) @(posedge clk);

        pulse_start();
        finish_search();

        // reset in the middle of a search, clock running
        pulse_start();
        repeat (2100) @(posedge clk);
        #37 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;

        pulse_start();
        finish_search();

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
