// ----------------------------------------------------------------------------
// isocan_seq_reset_tb.sv : power-up reset test of the wake-up sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module isocan_seq_reset_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------
    localparam real PERIOD_NS   = 25.0;
    localparam real POWER_UP_NS = 0.1;
    localparam real SETTLE_NS   = 1.0;
    localparam real SAMPLE_NS   = 0.5;
    localparam real AFTER_NS    = 0.001;
    localparam int  MAX_REPORTS = 20;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    // Every flop and both inputs start unknown. PD goes high as the supply
    // ramps. CLK starts at once with +clock_running, or else late in the
    // first power-down.
    logic clk = 1'bx;
    logic pd  = 1'bx;
    wire  en, fc, ready;

    isocan_seq dut (
        .clk   (clk),
        .pd    (pd),
        .en    (en),
        .fc    (fc),
        .ready (ready)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    bit clock_on = 1'b0;

    initial forever begin
        wait (clock_on);
        clk = 1'b1;
        #(PERIOD_NS / 2);
        clk = 1'b0;
        #(PERIOD_NS / 2);
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    bit counting = 1'b0;
    int samples, unknowns;

    task automatic sample();
        logic [2:0] outputs;

        outputs = {en, fc, ready};
        samples++;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index])) begin
                unknowns++;
                if (unknowns <= MAX_REPORTS)
                    $display("UNKNOWN %0.3f ns, en fc ready %b", $realtime, outputs);
            end
    endtask

    always #(SAMPLE_NS) if (counting) sample();
    always @(en or fc or ready) if (counting) fork begin #(AFTER_NS) sample(); end join_none

    // ------------------------------------------------------------------------
    // Power-up and wake-ups
    // ------------------------------------------------------------------------
    task automatic wake(real release_ns, real run_ns);
        #(release_ns) pd = 1'b0;
        #(run_ns)     pd = 1'b1;
    endtask

    initial begin
        bit running;

        running = $test$plusargs("clock_running");
        if (running) begin
            #(POWER_UP_NS / 2) clock_on = 1'b1;
            #(POWER_UP_NS / 2) pd = 1'b1;
        end else begin
            #(POWER_UP_NS) pd = 1'b1;
        end
        #(SETTLE_NS) counting = 1'b1;

        // first wake-up, CLK starting here unless it runs from power-up
        #(200.0) clock_on = 1'b1;
        wake(67.3, 500.0);

        // short pulses during the fast charge, then a release on an edge
        wake(40.0, 80.0);
        wake(3.0, 30.0);
        @(posedge clk);
        wake(PERIOD_NS, 500.0);

        // clock stopped during power-down, then a full wake-up
        #(5.0) clock_on = 1'b0;
        #(300.0) clock_on = 1'b1;
        wake(0.4, 600.0);

        #(100.0);
        $display("SUMMARY samples=%0d unknowns=%0d", samples, unknowns);
        $finish;
    end

endmodule
