// Access sequencer
`timescale 1ns / 1ps

module sram_seq (
    input  logic clk,
    input  logic en,
    input  logic fast,
    input  logic sleep,
    input  logic rstn,
    output logic le,
    output logic iso,
    output logic hdr_n,
    output logic ready
);

    // Eighth edge after the header turns on
    localparam logic [2:0] LastWakeCount = 3'd7;

    logic [2:0] count;
    logic       stopping;

    assign ready = ~iso;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            le       <= 1'b0;
            iso      <= 1'b1;
            hdr_n    <= 1'b0;
            stopping <= 1'b0;
            count    <= 3'd0;
        end else begin
            // Follow the mode pin at idle edges only
            if (!en)
                le <= ~fast;

            if (hdr_n) begin
                // Standby
                if (!sleep) begin
                    hdr_n <= 1'b0;
                    count <= 3'd0;
                end
            end else if (stopping) begin
                hdr_n    <= 1'b1;
                stopping <= 1'b0;
            end else if (iso) begin
                // Wake-up. A request to sleep here turns the header off
                // at the next edge, because iso is already high.
                if (sleep)
                    stopping <= 1'b1;
                else if (count == LastWakeCount)
                    iso <= 1'b0;
                else
                    count <= count + 3'd1;
            end else if (sleep && !en) begin
                iso      <= 1'b1;
                stopping <= 1'b1;
            end
        end
    end

endmodule
