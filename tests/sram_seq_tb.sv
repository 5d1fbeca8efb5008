// Sequencer testbench
`timescale 1ns / 1ps

module sram_seq_tb;

    logic clk = 1'b0;
    logic en, fast, sleep, rstn;
    logic le, iso, hdr_n, ready;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    sram_seq dut (
        .clk(clk), .en(en), .fast(fast), .sleep(sleep), .rstn(rstn),
        .le(le), .iso(iso), .hdr_n(hdr_n), .ready(ready)
    );

    // Count every unknown output once reset has been applied
    // The check waits 10 ps for ready to follow iso, and uses the XOR
    // reduction because Icarus's $isunknown misreads a concatenation.
    always @(le, iso, hdr_n, ready) begin
        #0.01;
        if (reset_seen && (^{le, iso, hdr_n, ready}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL unknown output at %t: le=%b iso=%b hdr_n=%b ready=%b",
                     $realtime, le, iso, hdr_n, ready);
        end
    end

    // Stop a run that hangs
    initial begin
        #100_000;
        $display("FAIL watchdog at %t", $realtime);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // Give one rising edge, inputs set while the clock is low
    task automatic pulse();
        #4 clk = 1'b1;
        #1;
        #3 clk = 1'b0;
    endtask

    task automatic expect_power(string step, logic iso_expected, logic hdr_n_expected);
        checks++;
        if (iso !== iso_expected || ready !== ~iso_expected || hdr_n !== hdr_n_expected) begin
            failures++;
            $display("FAIL %s at %t: iso=%b ready=%b hdr_n=%b, expected iso=%b ready=%b hdr_n=%b",
                     step, $realtime, iso, ready, hdr_n, iso_expected, ~iso_expected, hdr_n_expected);
        end
    endtask

    task automatic expect_le(string step, logic le_expected);
        checks++;
        if (le !== le_expected) begin
            failures++;
            $display("FAIL %s at %t: le=%b, expected %b", step, $realtime, le, le_expected);
        end
    endtask

    // Check the eight edges after the header has turned on
    task automatic wake(string step);
        for (int edge_number = 1; edge_number <= 8; edge_number++) begin
            pulse();
            if (edge_number < 8)
                expect_power($sformatf("%s, edge %0d", step, edge_number), 1'b1, 1'b0);
            else
                expect_power($sformatf("%s, edge 8", step), 1'b0, 1'b0);
        end
    endtask

    // Enter standby by the handshake from the active state
    task automatic enter_standby(string step);
        sleep = 1'b1;
        en = 1'b0;
        pulse();
        expect_power($sformatf("%s, first edge", step), 1'b1, 1'b0);
        pulse();
        expect_power($sformatf("%s, second edge", step), 1'b1, 1'b1);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
        $display("power-up with rstn low");
        #0.5 rstn = 1'b0;
        reset_seen = 1'b1;
        #0.5;
        expect_power("power-up", 1'b1, 1'b0);
        expect_le("power-up", 1'b0);
        repeat (3) pulse();
        expect_power("clocked while in reset", 1'b1, 1'b0);
        expect_le("clocked while in reset", 1'b0);

        $display("wake-up from reset, en toggling");
        en = 1'b0;
        fast = 1'b1;
        sleep = 1'b0;
        #1 rstn = 1'b1;
        for (int edge_number = 1; edge_number <= 8; edge_number++) begin
            en = edge_number[0];
            pulse();
            expect_power($sformatf("wake-up from reset, edge %0d", edge_number),
                         edge_number < 8, 1'b0);
        end
        expect_le("wake-up from reset", 1'b0);

        $display("accesses");
        en = 1'b1;
        repeat (3) begin
            pulse();
            expect_power("access", 1'b0, 1'b0);
        end

        $display("mode change at idle edges only");
        fast = 1'b0;
        repeat (2) begin
            pulse();
            expect_le("fast low, en high", 1'b0);
        end
        en = 1'b0;
        pulse();
        expect_le("fast low, idle edge", 1'b1);
        fast = 1'b1;
        en = 1'b1;
        pulse();
        expect_le("fast high, en high", 1'b1);
        en = 1'b0;
        pulse();
        expect_le("fast high, idle edge", 1'b0);
        fast = 1'b0;
        pulse();
        expect_le("fast low again, idle edge", 1'b1);
        expect_power("mode change", 1'b0, 1'b0);

        $display("sleep and en high together, clock stopped early");
        sleep = 1'b1;
        en = 1'b1;
        repeat (2) begin
            pulse();
            expect_power("sleep with en high", 1'b0, 1'b0);
        end
        en = 1'b0;
        pulse();
        expect_power("sleep at the idle edge", 1'b1, 1'b0);
        en = 1'b1;
        pulse();
        expect_power("edge after iso rose, en high", 1'b1, 1'b1);
        en = 1'b0;
        #1000;
        expect_power("clock stopped", 1'b1, 1'b1);

        $display("standby held while sleep is high");
        repeat (2) begin
            pulse();
            expect_power("standby, sleep high", 1'b1, 1'b1);
        end

        $display("wake-up from standby");
        sleep = 1'b0;
        pulse();
        expect_power("header on", 1'b1, 1'b0);
        wake("wake-up from standby");
        expect_le("wake-up from standby", 1'b1);

        $display("sleep withdrawn after iso rose");
        sleep = 1'b1;
        pulse();
        expect_power("sleep seen", 1'b1, 1'b0);
        sleep = 1'b0;
        pulse();
        expect_power("header off although sleep fell", 1'b1, 1'b1);
        pulse();
        expect_power("header on", 1'b1, 1'b0);
        wake("wake-up after the withdrawn sleep");

        $display("sleep during wake-up");
        enter_standby("standby before wake-up");
        sleep = 1'b0;
        pulse();
        expect_power("header on", 1'b1, 1'b0);
        repeat (3) begin
            pulse();
            expect_power("partial wake-up", 1'b1, 1'b0);
        end
        sleep = 1'b1;
        pulse();
        expect_power("sleep during wake-up", 1'b1, 1'b0);
        pulse();
        expect_power("header off from wake-up", 1'b1, 1'b1);
        sleep = 1'b0;
        pulse();
        expect_power("header on", 1'b1, 1'b0);
        wake("wake-up restarted");

        $display("reset while active");
        #1 rstn = 1'b0;
        #0.5;
        expect_power("reset while active", 1'b1, 1'b0);
        expect_le("reset while active", 1'b0);
        #1 rstn = 1'b1;
        wake("wake-up after reset while active");

        $display("reset in standby");
        enter_standby("standby before reset");
        #1 rstn = 1'b0;
        #0.5;
        expect_power("reset in standby", 1'b1, 1'b0);
        sleep = 1'b0;
        #1 rstn = 1'b1;
        wake("wake-up after reset in standby");

        $display("reset with sleep high");
        #1 rstn = 1'b0;
        sleep = 1'b1;
        #1 rstn = 1'b1;
        pulse();
        expect_power("first edge after reset, sleep high", 1'b1, 1'b0);
        pulse();
        expect_power("second edge after reset, sleep high", 1'b1, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
