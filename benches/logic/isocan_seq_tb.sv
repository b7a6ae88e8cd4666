// ----------------------------------------------------------------------------
// isocan_seq_tb.sv : self-checking bench of the wake-up sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module isocan_seq_tb;

    // ------------------------------------------------------------------------
    // Timing of the wake-up
    // ------------------------------------------------------------------------
    localparam real PERIOD_NS     = 25.0;
    localparam int  SYNC_EDGES    = 2;
    localparam int  CHARGE_CYCLES = 4;
    localparam int  READY_CYCLES  = 12;

    // A release closer than this to a CLK edge may be taken by that edge or
    // by the next one, so the reference accepts both. It covers the recovery
    // and removal times of the kit's reset flop at the slow corner with the
    // 1 ns PD edge of the benches.
    localparam real WINDOW_NS     = 1.0;

    localparam real POWER_UP_NS   = 0.1;
    localparam real EDGE_CHECK_NS = 1.0;
    localparam real PD_CHECK_NS   = 0.1;
    localparam real WATCHDOG_NS   = 2.0e7;
    localparam int  MAX_REPORTS   = 40;

    // ------------------------------------------------------------------------
    // Stimulus tables
    // ------------------------------------------------------------------------
    localparam int  SWEEP_ROUNDS  = 3;
    localparam int  RANDOM_PULSES = 10000;
    localparam int  SEED          = 40961;

    real pulses_ns [0:16] = '{1.0, 2.0, 5.0, 10.0, 12.5, 20.0, 24.0, 24.999, 25.0, 25.001,
                              30.0, 37.5, 50.0, 75.0, 100.0, 150.0, 250.0};
    real phases_ns [0:14] = '{0.0, 0.001, 0.5, 1.0, 1.001, 3.0, 6.25, 11.0, 12.5, 14.0,
                              18.75, 23.999, 24.0, 24.5, 24.999};
    real lows_ns   [0:16] = '{0.5, 3.0, 20.0, 26.0, 30.0, 49.0, 60.0, 110.0, 140.0, 160.0,
                              200.0, 320.0, 349.0, 351.0, 360.0, 400.0, 500.0};
    real stops_ns  [0:3]  = '{0.0, 0.5, 7.0, 30.0};
    real restarts_ns [0:13] = '{-12.5, -1.001, -1.0, -0.5, -0.001, 0.0, 0.001, 0.5, 1.0, 1.001,
                                7.0, 12.5, 24.999, 60.0};

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic clk = 1'b0;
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
    // Clock with stop and restart
    // ------------------------------------------------------------------------
    // Cleared clock_on stops CLK low at the end of its cycle, or high after
    // its high half when stop_high is set. rise_ns is written before CLK rises.
    bit      clock_on  = 1'b1;
    bit      stop_high = 1'b0;
    realtime rise_ns   = -1.0e9;

    initial forever begin
        wait (clock_on);
        rise_ns = $realtime;
        clk     = 1'b1;
        #(PERIOD_NS / 2);
        if (stop_high) wait (clock_on);
        clk = 1'b0;
        #(PERIOD_NS / 2);
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Counts the CLK edges taken since PD fell. An edge within WINDOW_NS of
    // the release counts in edges_max alone, and the first check that tells
    // the two counts apart fixes the outcome for that wake-up.
    typedef enum {OPEN, EARLY, LATE} outcome_t;

    bit       awake     = 1'b0;
    int       edges_min = 0;
    int       edges_max = 0;
    realtime  release_ns;
    realtime  last_edge_ns = -1.0e9;
    realtime  window_edge_ns;
    outcome_t outcome   = OPEN;
    int       in_window, taken_early, taken_late;

    function automatic logic [2:0] expected(int edges);
        expected = {edges >= SYNC_EDGES,
                    edges >= SYNC_EDGES && edges < SYNC_EDGES + CHARGE_CYCLES,
                    edges >= SYNC_EDGES + READY_CYCLES};
    endfunction

    always @(pd) begin
        outcome   = OPEN;
        edges_min = 0;
        edges_max = 0;
        awake     = pd === 1'b0;
        if (awake) begin
            release_ns = $realtime;
            if ($realtime - last_edge_ns <= WINDOW_NS) begin
                edges_max      = 1;
                window_edge_ns = last_edge_ns;
                in_window++;
            end
        end
    end

    always @(posedge clk) begin
        last_edge_ns = $realtime;
        if (awake) begin
            edges_max++;
            if ($realtime - release_ns > WINDOW_NS) begin
                edges_min++;
            end else begin
                window_edge_ns = $realtime;
                in_window++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    bit checking = 1'b0;
    int checks, failures;

    task automatic fail(string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0.3f ns, %s", $realtime, what);
    endtask

    task automatic check(string after);
        logic [2:0] actual, early, late;

        actual = {en, fc, ready};
        early  = expected(edges_max);
        late   = expected(edges_min);
        checks++;

        if (early !== late && outcome == OPEN) begin
            if (actual === early) begin
                outcome = EARLY;
                taken_early++;
            end else if (actual === late) begin
                outcome = LATE;
                taken_late++;
            end
            if (outcome != OPEN && taken_early + taken_late <= MAX_REPORTS) begin
                if (outcome == EARLY)
                    $display("NOTE release at %0.3f ns, taken by the CLK edge at %0.3f ns", release_ns, window_edge_ns);
                else
                    $display("NOTE release at %0.3f ns, missed by the CLK edge at %0.3f ns", release_ns, window_edge_ns);
            end
        end

        if (outcome == EARLY)
            late = early;
        else if (outcome == LATE)
            early = late;
        if (actual !== late && actual !== early) begin
            if (early === late)
                fail($sformatf("after %s: en fc ready %b, expected %b", after, actual, late));
            else
                fail($sformatf("after %s: en fc ready %b, expected %b or %b", after, actual, late, early));
        end
    endtask

    always @(posedge clk) if (checking) fork begin #(EDGE_CHECK_NS) check("CLK edge"); end join_none
    always @(posedge pd)  if (checking) fork begin #(PD_CHECK_NS) check("PD rise"); end join_none
    always @(negedge pd)  if (checking) fork begin #(PD_CHECK_NS) check("PD fall"); end join_none

    // Outputs move on a CLK edge or fall with PD, never in between.
    always @(en or fc or ready)
        if (checking && pd !== 1'b1 && $realtime != rise_ns)
            fail($sformatf("en fc ready moved to %b between CLK edges", {en, fc, ready}));

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    integer seed = SEED;

    function automatic real random_ns(real low, real high);
        random_ns = low + ($unsigned($random(seed)) % 1000000) * (high - low) / 1.0e6;
    endfunction

    // Stops CLK, waits, and restarts it. Returns the delay from the restart to
    // the first rising edge.
    task automatic stop_clock(bit high, real pause_ns, output real first_edge_ns);
        stop_high = high;
        clock_on  = 1'b0;
        #(PERIOD_NS + pause_ns);
        first_edge_ns = clk ? PERIOD_NS / 2 : 0.0;
        clock_on  = 1'b1;
        stop_high = 1'b0;
    endtask

    initial begin
        real first_edge_ns, delay_ns;
        int  scenario;

        #(POWER_UP_NS) pd = 1'b1;
        #(PERIOD_NS) checking = 1'b1;

        // Pulse length against assertion phase, clock running
        scenario = 0;
        for (int round = 0; round < SWEEP_ROUNDS; round++)
            foreach (pulses_ns[p])
                foreach (phases_ns[a]) begin
                    @(posedge clk);
                    #(phases_ns[a]) pd = 1'b1;
                    #(pulses_ns[p]) pd = 1'b0;
                    #(lows_ns[(scenario + 6 * round) % $size(lows_ns)]);
                    scenario++;
                end

        // Clock stopped low or high during power-down, release near its restart
        for (int high = 0; high < 2; high++)
            foreach (stops_ns[s])
                foreach (restarts_ns[r]) begin
                    @(posedge clk);
                    #(phases_ns[(s * 5 + r) % $size(phases_ns)]) pd = 1'b1;
                    #(stops_ns[s]);
                    stop_clock(high, 100.0 + 10.0 * r, first_edge_ns);
                    delay_ns = first_edge_ns + restarts_ns[r];
                    #(delay_ns > 0.0 ? delay_ns : 0.0) pd = 1'b0;
                    #(lows_ns[(s + r) % $size(lows_ns)] + 60.0);
                end

        // Random pulses and gaps at any phase, a clock stop in one pulse of eight
        repeat (RANDOM_PULSES) begin
            pd = 1'b1;
            if ($unsigned($random(seed)) % 8 == 0) begin
                #(random_ns(0.0, 40.0));
                stop_clock($random(seed) & 1, random_ns(0.0, 300.0), first_edge_ns);
                #(random_ns(0.0, first_edge_ns + 40.0));
            end else begin
                case ($unsigned($random(seed)) % 3)
                    0:       #(random_ns(1.0, 25.0));
                    1:       #(random_ns(25.0, 150.0));
                    default: #(random_ns(150.0, 500.0));
                endcase
            end
            pd = 1'b0;
            case ($unsigned($random(seed)) % 4)
                0:       #(random_ns(0.5, 60.0));
                1:       #(random_ns(60.0, 340.0));
                2:       #(random_ns(340.0, 360.0));
                default: #(random_ns(360.0, 600.0));
            endcase
        end

        pd = 1'b1;
        #(PERIOD_NS);
        $display("SUMMARY checks=%0d failures=%0d in_window=%0d taken_early=%0d taken_late=%0d",
                 checks, failures, in_window, taken_early, taken_late);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("ERROR the stimulus did not end within %0.0f ns", WATCHDOG_NS);
        $finish;
    end

endmodule
