// ----------------------------------------------------------------------------
// isocan_seq.sv : wake-up sequencer for the ISOCAN macro
// ----------------------------------------------------------------------------

module isocan_seq #(
    parameter int CHARGE_CYCLES = 4,
    parameter int READY_CYCLES  = 12
) (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic fc,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(READY_CYCLES + 1);

    if (CHARGE_CYCLES < 1 || CHARGE_CYCLES >= READY_CYCLES) begin : check_cycles
        $error("CHARGE_CYCLES must lie between 1 and READY_CYCLES - 1");
    end

    logic                   release_sync;
    logic [COUNT_WIDTH-1:0] count;

    // ------------------------------------------------------------------------
    // Release synchroniser and wake-up count
    // ------------------------------------------------------------------------

    // The count runs from the first synchroniser stage, one cycle ahead of
    // en, so that fc and ready can be plain registered decodes.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_sync <= 1'b0;
            en           <= 1'b0;
            fc           <= 1'b0;
            ready        <= 1'b0;
            count        <= '0;
        end else begin
            release_sync <= 1'b1;
            en           <= release_sync;
            fc           <= release_sync && count < COUNT_WIDTH'(CHARGE_CYCLES);
            ready        <= count == COUNT_WIDTH'(READY_CYCLES);

            if (release_sync && count != COUNT_WIDTH'(READY_CYCLES))
                count <= count + 1'b1;
        end
    end

endmodule
