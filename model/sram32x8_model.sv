// sram32x8 behavioural model
`timescale 1ns / 1ps
`include "sram32x8_defaults.svh"

module sram32x8_model #(
    // Typical-corner defaults, which the model bench replaces at each corner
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
) (
    input  logic       clk,
    input  logic       en,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic       fast,
    input  logic       sleep,
    input  logic       rstn,
    output logic [7:0] q,
    output logic       ready
);

    // Clock edge to Q, and to the end of the access
    localparam real TSenseEnable = TCapture + TWordline + TReplica + TSense;
    localparam real TAccess = TSenseEnable + TLatch + TQ;
    localparam real TEnd = TSenseEnable + TRecover;

    logic le, iso, hdr_n;
    real  i_standby_ua = 0.0;

    sram_seq sequencer (
        .clk(clk), .en(en), .fast(fast), .sleep(sleep), .rstn(rstn),
        .le(le), .iso(iso), .hdr_n(hdr_n), .ready(ready)
    );

    sram32x8_core #(
        .TAccess(TAccess), .TEnd(TEnd),
        .EFixedPj(EFixedPj), .EColumnsPj(EColumnsPj), .EWritePj(EWritePj)
    ) core (
        .clk(clk), .en(en), .we(we), .a(a), .d(d),
        .le(le), .iso(iso), .hdr_n(hdr_n), .q(q)
    );

    // Supply current with the header off
    always @(hdr_n)
        i_standby_ua = (hdr_n === 1'b1) ? IStandbyUa : 0.0;

endmodule

module sram32x8_core #(
    parameter real TAccess,
    parameter real TEnd,
    parameter real EFixedPj,
    parameter real EColumnsPj,
    parameter real EWritePj
) (
    input  logic       clk,
    input  logic       en,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic       le,
    input  logic       iso,
    input  logic       hdr_n,
    output logic [7:0] q
);

    // Cells on VDD
    logic [7:0] mem [0:31];

    // Periphery on VDDP
    logic [7:0] q_latch;
    logic       busy = 1'b0;
    logic       spoiled = 1'b0;
    logic       write_access;
    logic       low_energy;
    logic [4:0] address;
    logic [7:0] data;

    real energy_pj = 0.0;
    int  reads_fast = 0;
    int  reads_le = 0;
    int  writes = 0;
    int  timing_violations = 0;

    event start;

    assign q = iso ? 8'h00 : q_latch;

    // Capture an access at a rising edge
    always @(posedge clk) begin
        if (en && !iso && !hdr_n) begin
            if (busy) begin
                // Mark both accesses unknown, because the new one moves the
                // decoder and the timer under the running one.
                timing_violations++;
                $display("ERROR timing violation at %t: access to 0x%02h while the access to 0x%02h runs",
                         $realtime, a, address);
                spoiled = 1'b1;
                q_latch = 8'hxx;
                if (we)
                    mem[a] = 8'hxx;
            end else begin
                write_access = we;
                low_energy = le;
                address = a;
                data = d;
                busy = 1'b1;
                -> start;
            end
        end
    end

    // Run the access
    always begin : access
        @(start);
        if (write_access) begin
            writes++;
            energy_pj += EWritePj;
            #(TEnd);
            mem[address] = spoiled ? 8'hxx : data;
        end else begin
            if (low_energy) begin
                reads_le++;
                energy_pj += EFixedPj + EColumnsPj / 2.0;
            end else begin
                reads_fast++;
                energy_pj += EFixedPj + EColumnsPj;
            end
            #(TAccess);
            q_latch = spoiled ? 8'hxx : mem[address];
            if (TEnd > TAccess)
                #(TEnd - TAccess);
        end
        busy = 1'b0;
        spoiled = 1'b0;
    end

    // Cut a running access and clear the output latch
    // WL and WWL fall part-way through a cut write, and the latch may take a
    // partial read once iso falls, so both are left unknown.
    always @(posedge iso) begin
        if (busy) begin
            disable access;
            busy = 1'b0;
            spoiled = 1'b0;
            if (write_access) begin
                mem[address] = 8'hxx;
                q_latch = 8'h00;
            end else begin
                q_latch = 8'hxx;
            end
        end else begin
            q_latch = 8'h00;
        end
    end

    // Lose the periphery state with the header off
    always @(posedge hdr_n) begin
        write_access = 1'bx;
        low_energy = 1'bx;
        address = 5'bxxxxx;
        data = 8'hxx;
        q_latch = 8'hxx;
    end

    // Clear the output latch as VDDP returns under iso
    always @(negedge hdr_n) begin
        if (iso)
            q_latch = 8'h00;
    end

endmodule
