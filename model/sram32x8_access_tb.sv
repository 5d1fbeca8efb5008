// Model access, energy and standby bench
`timescale 1ns / 1ps
`include "sram32x8_defaults.svh"

module sram32x8_access_tb #(
    parameter real TCapture   = `SRAM32X8_T_CAPTURE,
    parameter real TWordline  = `SRAM32X8_T_WORDLINE,
    parameter real TReplica   = `SRAM32X8_T_REPLICA,
    parameter real TSense     = `SRAM32X8_T_SENSE,
    parameter real TLatch     = `SRAM32X8_T_LATCH,
    parameter real TQ         = `SRAM32X8_T_Q,
    parameter real EFixedPj   = `SRAM32X8_E_FIXED_PJ,
    parameter real EColumnsPj = `SRAM32X8_E_COLUMNS_PJ,
    parameter real EWritePj   = `SRAM32X8_E_WRITE_PJ,
    parameter real IStandbyUa = `SRAM32X8_I_STANDBY_UA
);

    localparam real Period = 8.0;

    logic clk = 1'b0;
    logic en = 1'b0, we = 1'b0, fast = 1'b1, sleep = 1'b0, rstn = 1'b0;
    logic [4:0] a = '0;
    logic [7:0] d = '0;
    logic [7:0] q;
    logic ready;

    real edge_time;
    real rise_ns = -1.0;
    real fall_ns = -1.0;
    real energy_before;
    real fast_read_pj;
    real le_read_pj;

    sram32x8_model #(
        .TCapture(TCapture), .TWordline(TWordline), .TReplica(TReplica),
        .TSense(TSense), .TLatch(TLatch), .TQ(TQ),
        .EFixedPj(EFixedPj), .EColumnsPj(EColumnsPj), .EWritePj(EWritePj), .IStandbyUa(IStandbyUa)
    ) dut (
        .clk(clk), .en(en), .we(we), .a(a), .d(d), .fast(fast), .sleep(sleep), .rstn(rstn),
        .q(q), .ready(ready)
    );

    // One rising edge, inputs set while the clock is low
    task automatic cycle();
        #(Period / 2) clk = 1'b1;
        edge_time = $realtime;
        #(Period / 2) clk = 1'b0;
    endtask

    task automatic access(logic write, logic [4:0] address, logic [7:0] data);
        en = 1'b1;
        we = write;
        a = address;
        d = data;
        cycle();
        en = 1'b0;
    endtask

    // Time of the last bit of Q to change after the edge
    always @(q) begin
        if (q === 8'hff && rise_ns < 0.0)
            rise_ns = $realtime - edge_time;
        else if (q === 8'h00 && rise_ns >= 0.0 && fall_ns < 0.0)
            fall_ns = $realtime - edge_time;
    end

    initial begin
        // Reset and the wake-up
        cycle();
        rstn = 1'b1;
        repeat (10) cycle();
        if (ready !== 1'b1)
            $display("FAIL ready is %b after the wake-up", ready);

        // Farthest row and column: 0xFF read after 0x00, then 0x00 after 0xFF
        access(1'b1, 5'd31, 8'hff);
        access(1'b0, 5'd31, 8'h00);
        cycle();
        access(1'b1, 5'd31, 8'h00);
        access(1'b0, 5'd31, 8'h00);
        cycle();

        // Energy of one read in each mode; le follows FAST at the idle edges
        energy_before = dut.core.energy_pj;
        access(1'b0, 5'd31, 8'h00);
        cycle();
        fast_read_pj = dut.core.energy_pj - energy_before;
        fast = 1'b0;
        cycle();
        energy_before = dut.core.energy_pj;
        access(1'b0, 5'd31, 8'h00);
        cycle();
        le_read_pj = dut.core.energy_pj - energy_before;

        // Standby by the handshake
        sleep = 1'b1;
        repeat (3) cycle();
        if (ready !== 1'b0)
            $display("FAIL ready is %b in standby", ready);

        if (rise_ns < 0.0 || fall_ns < 0.0)
            $display("FAIL Q did not read 0xFF and then 0x00 (rise %f, fall %f)", rise_ns, fall_ns);
        $display("model_rise_ns = %.4f", rise_ns);
        $display("model_fall_ns = %.4f", fall_ns);
        $display("model_access_ns = %.4f", (rise_ns > fall_ns) ? rise_ns : fall_ns);
        $display("model_fast_read_pj = %.4f", fast_read_pj);
        $display("model_le_read_pj = %.4f", le_read_pj);
        $display("model_le_to_fast_ratio = %.4f", le_read_pj / fast_read_pj);
        $display("model_standby_ua = %.6f", dut.i_standby_ua);
        $finish;
    end

endmodule
