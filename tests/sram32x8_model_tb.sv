// Sequencer bench around the macro model
`timescale 1ns / 1ps
`include "sram32x8_defaults.svh"

module sram32x8_model_tb #(
    parameter real TCapture   = `SRAM32X8_T_CAPTURE,
    parameter real TWordline  = `SRAM32X8_T_WORDLINE,
    parameter real TReplica   = `SRAM32X8_T_REPLICA,
    parameter real TSense     = `SRAM32X8_T_SENSE,
    parameter real TLatch     = `SRAM32X8_T_LATCH,
    parameter real TQ         = `SRAM32X8_T_Q,
    parameter real TRecover   = `SRAM32X8_T_RECOVER,
    parameter real EFixedPj   = `SRAM32X8_E_FIXED_PJ,
    parameter real EColumnsPj = `SRAM32X8_E_COLUMNS_PJ,
    parameter real EWritePj   = `SRAM32X8_E_WRITE_PJ,
    parameter real IStandbyUa = `SRAM32X8_I_STANDBY_UA
);

    localparam real FastPeriodNs = 8.0;
    localparam real LowEnergyPeriodNs = 50.0;

    // Sample points after an edge
    localparam real SettleNs = 0.1;
    localparam real QWindowNs = 0.05;
    localparam real ResetAfterNs = 1.5;

    localparam int RandomCycles = 400;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       we = 1'b0;
    logic [4:0] a = 5'd0;
    logic [7:0] d = 8'h00;
    logic       fast = 1'b1;
    logic       sleep = 1'b0;
    logic       rstn;
    logic [7:0] q;
    logic       ready;

    sram32x8_model #(
        .TCapture(TCapture), .TWordline(TWordline), .TReplica(TReplica), .TSense(TSense),
        .TLatch(TLatch), .TQ(TQ), .TRecover(TRecover),
        .EFixedPj(EFixedPj), .EColumnsPj(EColumnsPj), .EWritePj(EWritePj), .IStandbyUa(IStandbyUa)
    ) dut (
        .clk(clk), .en(en), .we(we), .a(a), .d(d), .fast(fast), .sleep(sleep), .rstn(rstn),
        .q(q), .ready(ready)
    );

    // Reference of the array and of the byte that Q shows while awake
    logic [7:0] memory [0:31];
    logic [7:0] q_held = 8'h00;

    // Reference of the sequencer
    typedef enum {Active, Stopping, Standby, Waking} phase_t;
    phase_t phase = Waking;
    int     wake_edges = 0;
    logic   le_expected = 1'b0;
    logic   iso_expected = 1'b1;
    logic   hdr_n_expected = 1'b0;

    // Last access that the reference started
    logic       read_due = 1'b0;
    logic       read_checking = 1'b0;
    logic [7:0] read_value;
    logic [4:0] read_address;
    logic       access_write = 1'b0;
    logic [4:0] access_address;
    real        access_end_ns = -1.0;

    int checks = 0;
    int failures = 0;
    int reads_fast = 0;
    int reads_le = 0;
    int writes = 0;
    int seed = 1;

    // Stop a run that hangs
    initial begin
        #2_000_000;
        $display("FAIL watchdog at %t", $realtime);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    task automatic expect_bit(string step, string name, logic value, logic expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL %s at %t: %s = %b, expected %b", step, $realtime, name, value, expected);
        end
    endtask

    task automatic expect_byte(string step, string name, logic [7:0] value, logic [7:0] expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL %s at %t: %s = %h, expected %h", step, $realtime, name, value, expected);
        end
    endtask

    task automatic expect_count(string step, int value, int expected);
        checks++;
        if (value != expected) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", step, value, expected);
        end
    endtask

    task automatic expect_real(string step, real value, real expected);
        checks++;
        if (value - expected > 1e-6 || expected - value > 1e-6) begin
            failures++;
            $display("FAIL %s at %t: %g, expected %g", step, $realtime, value, expected);
        end
    endtask

    // Compare the sequencer's outputs, Q and the standby current with the reference
    task automatic expect_state(string step);
        expect_bit(step, "le", dut.le, le_expected);
        expect_bit(step, "iso", dut.iso, iso_expected);
        expect_bit(step, "hdr_n", dut.hdr_n, hdr_n_expected);
        expect_bit(step, "ready", ready, ~iso_expected);
        expect_byte(step, "q", q, iso_expected ? 8'h00 : q_held);
        expect_real({step, ", i_standby_ua"}, dut.i_standby_ua, hdr_n_expected ? IStandbyUa : 0.0);
    endtask

    // Step the reference through the coming edge
    task automatic predict_edge(logic enable, logic write, logic [4:0] address, logic [7:0] data);
        if (rstn) begin
            if (enable && !iso_expected) begin
                access_write = write;
                access_address = address;
                access_end_ns = $realtime + dut.TEnd;
                if (write) begin
                    memory[address] = data;
                    writes++;
                end else begin
                    read_due = 1'b1;
                    read_address = address;
                    read_value = memory[address];
                    if (le_expected)
                        reads_le++;
                    else
                        reads_fast++;
                end
            end

            if (!enable)
                le_expected = ~fast;

            case (phase)
                Active:
                    if (sleep && !enable) begin
                        phase = Stopping;
                        iso_expected = 1'b1;
                        q_held = 8'h00;
                    end
                Stopping: begin
                    phase = Standby;
                    hdr_n_expected = 1'b1;
                    q_held = 8'h00;
                end
                Standby:
                    if (!sleep) begin
                        phase = Waking;
                        wake_edges = 0;
                        hdr_n_expected = 1'b0;
                    end
                Waking:
                    if (sleep) begin
                        phase = Stopping;
                    end else begin
                        wake_edges++;
                        if (wake_edges == 8) begin
                            phase = Active;
                            iso_expected = 1'b0;
                        end
                    end
            endcase
        end
    endtask

    // Step the reference through a fall of RSTN
    task automatic predict_reset();
        if (!iso_expected) begin
            if ($realtime < access_end_ns) begin
                if (access_write) begin
                    memory[access_address] = 8'hxx;
                    q_held = 8'h00;
                end else begin
                    q_held = 8'hxx;
                end
            end else begin
                q_held = 8'h00;
            end
        end
        access_end_ns = -1.0;
        phase = Waking;
        wake_edges = 0;
        le_expected = 1'b0;
        iso_expected = 1'b1;
        hdr_n_expected = 1'b0;
    endtask

    // Check Q either side of the access time of each read
    always @(posedge clk) begin
        if (read_due) begin : read_check
            logic [7:0] held;
            logic [7:0] fresh;
            string step;
            held = q_held;
            fresh = read_value;
            step = $sformatf("read of 0x%02h", read_address);
            read_due = 1'b0;
            read_checking = 1'b1;
            #(dut.TAccess - QWindowNs);
            expect_byte({step, ", before the access time"}, "q", q, iso_expected ? 8'h00 : held);
            #(2.0 * QWindowNs);
            if (!iso_expected)
                q_held = fresh;
            expect_byte({step, ", after the access time"}, "q", q, iso_expected ? 8'h00 : q_held);
            read_checking = 1'b0;
        end
    end

    // Run one clock cycle at the period of the mode, inputs set while the clock is low
    // With cut set, RSTN falls in the middle of the access that the edge starts.
    task automatic cycle(string step, logic enable, logic write, logic [4:0] address, logic [7:0] data,
                         logic cut);
        real half;
        half = (le_expected ? LowEnergyPeriodNs : FastPeriodNs) / 2.0;
        #(half / 2.0);
        en = enable;
        we = write;
        a = address;
        d = data;
        #(half / 2.0);
        predict_edge(enable, write, address, data);
        clk = 1'b1;
        #(SettleNs);
        expect_state(step);
        if (cut) begin
            #(ResetAfterNs - SettleNs);
            rstn = 1'b0;
            predict_reset();
            #(SettleNs);
            expect_state({step, ", RSTN low"});
            #(half - ResetAfterNs - SettleNs);
        end else begin
            #(half - SettleNs);
        end
        clk = 1'b0;
    endtask

    task automatic idle(string step);
        cycle(step, 1'b0, 1'b0, 5'bxxxxx, 8'hxx, 1'b0);
    endtask

    task automatic write_byte(logic [4:0] address, logic [7:0] data);
        cycle($sformatf("write of 0x%02h to 0x%02h", data, address), 1'b1, 1'b1, address, data, 1'b0);
    endtask

    task automatic read_byte(logic [4:0] address);
        cycle($sformatf("read of 0x%02h", address), 1'b1, 1'b0, address, 8'hxx, 1'b0);
    endtask

    // Release RSTN while the clock is low
    task automatic release_reset();
        #1 rstn = 1'b1;
    endtask

    // Run the edges after the header has turned on or RSTN has risen, with reads offered at odd edges
    task automatic wake_up(string step, int edges);
        for (int edge_number = 1; edge_number <= edges; edge_number++)
            cycle($sformatf("%s, edge %0d", step, edge_number), edge_number[0], 1'b0,
                  5'(edge_number), 8'hxx, 1'b0);
    endtask

    // Enter standby by the handshake, the clock running through the header-off edge
    task automatic enter_standby(string step);
        sleep = 1'b1;
        idle({step, ", sleep seen"});
        read_byte(5'd0);
    endtask

    function automatic logic [7:0] pattern(int address);
        return 8'((address * 29 + 7) % 256);
    endfunction

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("access time = %.3f ns", dut.TAccess);

        $display("power-up with RSTN low");
        rstn = 1'b0;
        predict_reset();
        #1 expect_state("power-up");
        repeat (3)
            idle("clocked in reset");

        $display("wake-up from reset, EN toggling");
        release_reset();
        wake_up("wake-up from reset", 8);

        $display("every byte in fast mode");
        for (int address = 0; address < 32; address++)
            write_byte(5'(address), pattern(address));
        for (int address = 0; address < 32; address++)
            read_byte(5'(address));

        $display("mode change with EN high and at an idle edge");
        fast = 1'b0;
        read_byte(5'd3);
        write_byte(5'd4, 8'h5a);
        idle("fast low, idle edge");

        $display("every byte in low-energy mode");
        for (int address = 0; address < 32; address++)
            write_byte(5'(address), ~pattern(address));
        for (int address = 31; address >= 0; address--)
            read_byte(5'(address));

        $display("mode changes in low-energy mode");
        fast = 1'b1;
        read_byte(5'd7);
        write_byte(5'd8, 8'ha5);
        read_byte(5'd8);
        idle("fast high, idle edge");
        fast = 1'b0;
        idle("fast low, idle edge");
        fast = 1'b1;
        idle("fast high again, idle edge");

        $display("random accesses");
        for (int cycle_number = 0; cycle_number < RandomCycles; cycle_number++) begin
            int kind;
            logic [4:0] address;
            logic [7:0] data;
            kind = $unsigned($random(seed)) % 5;
            address = 5'($unsigned($random(seed)) % 32);
            data = 8'($unsigned($random(seed)) % 256);
            if ($unsigned($random(seed)) % 12 == 0)
                fast = ~fast;
            if (kind == 0)
                idle("random idle edge");
            else if (kind < 3)
                write_byte(address, data);
            else
                read_byte(address);
        end
        fast = 1'b1;
        idle("back to fast mode");

        $display("sleep with EN high, then the handshake");
        sleep = 1'b1;
        read_byte(5'd9);
        write_byte(5'd10, 8'h3c);
        idle("sleep at the idle edge");
        read_byte(5'd10);
        #2000;
        expect_state("clock stopped in standby");
        repeat (3)
            read_byte(5'd11);

        $display("wake-up from standby");
        sleep = 1'b0;
        read_byte(5'd11);
        wake_up("wake-up from standby", 8);
        for (int address = 0; address < 32; address++)
            read_byte(5'(address));

        $display("sleep during the wake-up");
        enter_standby("standby before the wake-up");
        sleep = 1'b0;
        idle("header on");
        wake_up("partial wake-up", 3);
        sleep = 1'b1;
        idle("sleep during the wake-up");
        idle("header off from the wake-up");
        sleep = 1'b0;
        idle("header on");
        wake_up("wake-up restarted", 8);
        read_byte(5'd12);

        $display("RSTN in the middle of a read");
        cycle("read of 0x1e cut by RSTN", 1'b1, 1'b0, 5'h1e, 8'hxx, 1'b1);
        idle("RSTN low");
        release_reset();
        wake_up("wake-up after the cut read", 8);
        read_byte(5'h1e);
        read_byte(5'h1f);

        $display("RSTN in the middle of a write in low-energy mode");
        fast = 1'b0;
        idle("fast low, idle edge");
        cycle("write of 0x96 to 0x0b cut by RSTN", 1'b1, 1'b1, 5'h0b, 8'h96, 1'b1);
        idle("RSTN low");
        release_reset();
        wake_up("wake-up after the cut write", 8);
        idle("fast low, idle edge");
        read_byte(5'h0b);
        read_byte(5'h0a);
        write_byte(5'h0b, 8'h96);
        read_byte(5'h0b);
        fast = 1'b1;
        idle("fast high, idle edge");
        read_byte(5'h0a);

        // Let the last read's checks finish
        wait (!read_checking);

        $display("energy and access counts: %0d reads in fast mode, %0d in low-energy mode, %0d writes",
                 reads_fast, reads_le, writes);
        expect_count("fast-mode reads", dut.core.reads_fast, reads_fast);
        expect_count("low-energy reads", dut.core.reads_le, reads_le);
        expect_count("writes", dut.core.writes, writes);
        expect_count("timing violations", dut.core.timing_violations, 0);
        expect_real("energy_pj", dut.core.energy_pj,
                    reads_fast * (EFixedPj + EColumnsPj) + reads_le * (EFixedPj + EColumnsPj / 2.0)
                    + writes * EWritePj);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
