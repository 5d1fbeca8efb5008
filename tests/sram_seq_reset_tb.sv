// Sequencer reset testbench
`timescale 1ns / 1ps

module sram_seq_reset_tb;

    logic clk, en, fast, sleep, rstn;
    logic le, iso, hdr_n, ready;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    sram_seq dut (
        .clk(clk), .en(en), .fast(fast), .sleep(sleep), .rstn(rstn),
        .le(le), .iso(iso), .hdr_n(hdr_n), .ready(ready)
    );

    // Stop a run that hangs
    initial begin
        #10_000;
        $display("FAIL watchdog at %t", $realtime);
        $finish;
    end

    // Count each output that is X or Z, then compare the known ones
    task automatic check(string step, logic iso_expected, logic hdr_n_expected, logic le_expected);
        logic [3:0] outputs;
        logic [3:0] expected;
        outputs = {le, iso, hdr_n, ready};
        expected = {le_expected, iso_expected, hdr_n_expected, ~iso_expected};
        checks++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_outputs++;
        end
        if (outputs !== expected) begin
            failures++;
            $display("FAIL %s at %t: le=%b iso=%b hdr_n=%b ready=%b, expected %b %b %b %b",
                     step, $realtime, le, iso, hdr_n, ready,
                     le_expected, iso_expected, hdr_n_expected, ~iso_expected);
        end
    endtask

    // Give one rising edge and check in the low half of the cycle
    task automatic cycle(string step, logic iso_expected, logic hdr_n_expected, logic le_expected);
        #4 clk = 1'b1;
        #4 clk = 1'b0;
        #1 check(step, iso_expected, hdr_n_expected, le_expected);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Hold reset from time 0 with every other input known
        // rstn falls after #0, so the register process already waits on its
        // falling edge. A variable set low at its declaration gives no edge,
        // and the outputs would stay unknown until the first clock edge.
        $display("power-up with rstn low");
        clk = 1'b0;
        en = 1'b0;
        fast = 1'b1;
        sleep = 1'b0;
        #0 rstn = 1'b0;
        #1 check("rstn low, clock stopped", 1'b1, 1'b0, 1'b0);

        // Clock while in reset
        $display("clocked in reset");
        for (int edge_number = 1; edge_number <= 3; edge_number++)
            cycle($sformatf("rstn low, edge %0d", edge_number), 1'b1, 1'b0, 1'b0);

        // Release reset while the clock is low and run the wake-up
        // le follows fast at every idle edge, so it stays low in fast mode.
        $display("release and wake-up");
        rstn = 1'b1;
        #1 check("rstn released", 1'b1, 1'b0, 1'b0);
        for (int edge_number = 1; edge_number <= 10; edge_number++)
            cycle($sformatf("after release, edge %0d", edge_number),
                  edge_number < 8, 1'b0, 1'b0);

        // Switch to low-energy mode at an idle edge
        $display("low-energy mode");
        fast = 1'b0;
        cycle("fast low, idle edge", 1'b0, 1'b0, 1'b1);

        // Assert reset between edges while active
        $display("reset while active");
        #1 rstn = 1'b0;
        #1 check("rstn low while active", 1'b1, 1'b0, 1'b0);
        rstn = 1'b1;
        cycle("first edge after the second release", 1'b1, 1'b0, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
