// Sequencer self-checking testbench

`timescale 1ns/1ps

module sequencer_check #(
    parameter       LABEL         = "default",
    parameter int   START_CYCLES  = 15,
    parameter int   ALIGN_CYCLES  = 20,
    parameter int   BOOST_CYCLES  = 50,
    parameter int   SETTLE_CYCLES = 140,
    parameter int   RANDOM_CYCLES = 20000,
    parameter int   SEED          = 1
) (
    input  logic run,
    output logic done,
    output int   failures
);

    // Inputs move this long after a rising edge, so no input ever changes on a sampling edge
    localparam int DRIVE    = 20;
    localparam int WAKE     = START_CYCLES + ALIGN_CYCLES + BOOST_CYCLES + SETTLE_CYCLES;
    localparam int PATIENCE = 2 * WAKE + 20;

    typedef enum int {SLEEP, START, ALIGN, BOOST, SETTLE, READY} phase_type;

    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
    logic en, hold, fast, boost, ready;

    sequencer #(
        .START_CYCLES (START_CYCLES),
        .ALIGN_CYCLES (ALIGN_CYCLES),
        .BOOST_CYCLES (BOOST_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd),
        .en(en), .hold(hold), .fast(fast), .boost(boost), .ready(ready)
    );

    always #50 clk = ~clk;

    // Decode the wake-up table
    function automatic logic [4:0] levels(phase_type phase);
        case (phase)
            SLEEP:   return 5'b01000;
            START:   return 5'b11100;
            ALIGN:   return 5'b11000;
            BOOST:   return 5'b10010;
            SETTLE:  return 5'b10000;
            default: return 5'b10001;
        endcase
    endfunction

    function automatic int dwell(phase_type phase);
        case (phase)
            START:   return START_CYCLES;
            ALIGN:   return ALIGN_CYCLES;
            BOOST:   return BOOST_CYCLES;
            SETTLE:  return SETTLE_CYCLES;
            default: return 0;
        endcase
    endfunction

    function automatic string phase_name(int phase);
        case (phase)
            SLEEP:   return "SLEEP";
            START:   return "START";
            ALIGN:   return "ALIGN";
            BOOST:   return "BOOST";
            SETTLE:  return "SETTLE";
            READY:   return "READY";
            default: return "none";
        endcase
    endfunction

    // Model the sequencer from the table, sampling pd at the same edges
    phase_type expect_phase = SLEEP;
    int        elapsed = 0;
    logic      seen_first = 1'b1, seen_second = 1'b1;
    logic      model_valid = 1'b0;

    task automatic model_enter(phase_type phase);
        elapsed      <= (phase == expect_phase) ? elapsed + 1 : 0;
        expect_phase <= phase;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expect_phase <= SLEEP;
            elapsed      <= 0;
            seen_first   <= 1'b1;
            seen_second  <= 1'b1;
            model_valid  <= 1'b1;
        end else begin
            seen_first  <= pd;
            seen_second <= seen_first;
            if (seen_second)                    model_enter(SLEEP);
            else if (expect_phase == SLEEP)     model_enter(START);
            else if (expect_phase == READY)     model_enter(READY);
            else if (elapsed + 1 < dwell(expect_phase)) model_enter(expect_phase);
            else                                model_enter(phase_type'(expect_phase + 1));
        end
    end

    // Count checks by case
    string case_name = "";
    int    case_checks = 0, case_failures = 0, printed = 0;
    string names[$];
    int    checks_of[$], failures_of[$];

    initial failures = 0;

    task automatic check(bit good, string what);
        case_checks++;
        if (!good) begin
            case_failures++;
            failures++;
            printed++;
            if (printed <= 20)
                $display("FAIL %0s %0s at %0t: %0s", LABEL, case_name, $realtime, what);
        end
    endtask

    task automatic begin_case(string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        names.push_back(case_name);
        checks_of.push_back(case_checks);
        failures_of.push_back(case_failures);
        $display("%-8s %-26s %7d checks %5d failed", LABEL, case_name, case_checks, case_failures);
    endtask

    task automatic report();
        for (int index = 0; index < names.size(); index++)
            $display("  %-8s %-26s %7d checks %5d failed", LABEL, names[index], checks_of[index],
                     failures_of[index]);
    endtask

    // Compare with the model on every clock
    always @(negedge clk) begin
        if (run && !done && model_valid)
            check({en, hold, fast, boost, ready} === levels(expect_phase),
                  $sformatf("outputs %b, model %0s", {en, hold, fast, boost, ready},
                            phase_name(expect_phase)));
    end

    // Decode the outputs into a phase
    function automatic int observed();
        for (int phase = SLEEP; phase <= READY; phase++)
            if ({en, hold, fast, boost, ready} === levels(phase_type'(phase))) return phase;
        return -1;
    endfunction

    // Move to the next drive point
    task automatic to_drive_point();
        @(posedge clk);
        #(DRIVE);
    endtask

    // Reset with pd at a level
    task automatic restart(logic level);
        to_drive_point();
        rst_n = 1'b0;
        pd    = level;
        to_drive_point();
        rst_n = 1'b1;
    endtask

    // Wait for the model to spend its given cycle in a phase, then stop at the next drive point
    task automatic reach(phase_type phase, int cycle);
        int waited = 0;
        do begin
            @(posedge clk);
            #1;
            waited++;
        end while (!(expect_phase == phase && elapsed == cycle) && waited < PATIENCE);
        check(waited < PATIENCE, $sformatf("never reached cycle %0d of %0s", cycle, phase_name(phase)));
        #(DRIVE - 1);
    endtask

    // Count rising edges until the outputs show a phase
    task automatic edges_until(int phase, output int edges);
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (observed() != phase && edges < PATIENCE);
    endtask

    // Start SLEEP at cycle 1, because cycle 0 is the one spent in reset
    function automatic int first_cycle(phase_type phase);
        return (phase == SLEEP) ? 1 : 0;
    endfunction

    function automatic int last_cycle(phase_type phase);
        case (phase)
            SLEEP:   return 2;
            READY:   return 5;
            default: return dwell(phase) - 1;
        endcase
    endfunction

    // Raise pd at a drive point and expect SLEEP on the third edge
    task automatic sleep_from_here(string where);
        int edges;
        pd = 1'b1;
        edges_until(SLEEP, edges);
        check(edges == 3, $sformatf("%0s: SLEEP after %0d edges, not 3", where, edges));
        repeat (4) @(posedge clk);
        #1 check(observed() == SLEEP, $sformatf("%0s: left SLEEP with pd high", where));
    endtask

    // Measure every dwell from the outputs
    task automatic case_dwell();
        int edges, phase;
        begin_case("wake-up dwell");
        restart(1'b1);
        repeat (5) @(posedge clk);
        #1 check(observed() == SLEEP, "not asleep with pd high");
        #(DRIVE - 1);
        pd = 1'b0;
        edges_until(START, edges);
        check(edges == 3, $sformatf("START after %0d edges of pd low, not 3", edges));
        for (phase = START; phase < READY; phase++) begin
            edges_until(phase + 1, edges);
            check(edges == dwell(phase_type'(phase)),
                  $sformatf("%0s lasted %0d cycles, not %0d", phase_name(phase), edges,
                            dwell(phase_type'(phase))));
        end
        repeat (WAKE + 10) begin
            @(posedge clk);
            #1 check(observed() == READY, "left READY with pd low");
        end
        end_case();
    endtask

    // Raise pd at the first, second, second-last and last cycle of every phase
    task automatic case_pd_every_state();
        int cycles[4], phase, slot;
        begin_case("pd in every state");
        for (phase = SLEEP; phase <= READY; phase++) begin
            cycles = '{first_cycle(phase_type'(phase)), first_cycle(phase_type'(phase)) + 1,
                       last_cycle(phase_type'(phase)) - 1, last_cycle(phase_type'(phase))};
            for (slot = 0; slot < 4; slot++) begin
                if (cycles[slot] < first_cycle(phase_type'(phase)) || cycles[slot] > last_cycle(phase_type'(phase)))
                    continue;
                if (slot > 0 && cycles[slot] <= cycles[slot - 1]) continue;
                restart(1'b0);
                reach(phase_type'(phase), cycles[slot]);
                if (phase == SLEEP) begin
                    pd = 1'b1;
                    repeat (6) @(posedge clk);
                    #1 check(observed() == SLEEP, "pd raised in SLEEP did not end asleep");
                end else begin
                    sleep_from_here($sformatf("pd at cycle %0d of %0s", cycles[slot], phase_name(phase)));
                end
            end
        end
        end_case();
    endtask

    // Pulse pd for less than the synchroniser sees
    task automatic case_pd_glitches();
        int edges, phase, width;
        begin_case("pd glitches");
        for (phase = START; phase <= READY; phase++) begin
            // Let glitches between edges pass unseen
            restart(1'b0);
            reach(phase_type'(phase), 0);
            for (width = 1; width <= 3; width++) begin
                pd = 1'b1;
                #(width * 7);
                pd = 1'b0;
                #(1.0 / width);
                pd = 1'b1;
                #0.2;
                pd = 1'b0;
                to_drive_point();
            end
            repeat (3) @(posedge clk);
            #1 check(en === 1'b1, $sformatf("glitches between edges in %0s put it to sleep", phase_name(phase)));

            // Expect one SLEEP cycle from a pulse that straddles one edge
            restart(1'b0);
            reach(phase_type'(phase), 0);
            #(100 - DRIVE - 2);
            pd = 1'b1;
            #4 pd = 1'b0;
            edges_until(SLEEP, edges);
            check(edges == 2, $sformatf("4 ns pulse in %0s: SLEEP after %0d more edges, not 2",
                                        phase_name(phase), edges));
            edges_until(START, edges);
            check(edges == 1, $sformatf("4 ns pulse in %0s: slept %0d cycles, not 1", phase_name(phase), edges));

            // Expect the same from a pulse of one clock period
            restart(1'b0);
            reach(phase_type'(phase), 0);
            pd = 1'b1;
            to_drive_point();
            pd = 1'b0;
            edges_until(SLEEP, edges);
            check(edges == 2, $sformatf("one-cycle pulse in %0s: SLEEP after %0d more edges, not 2",
                                        phase_name(phase), edges));
            edges_until(START, edges);
            check(edges == 1, $sformatf("one-cycle pulse in %0s: slept %0d cycles, not 1",
                                        phase_name(phase), edges));
        end

        // Keep SLEEP through low glitches, and wake for exactly one cycle from a one-edge low pulse
        restart(1'b1);
        repeat (4) @(posedge clk);
        #(DRIVE);
        pd = 1'b0;
        #10 pd = 1'b1;
        #0.5 pd = 1'b0;
        #0.5 pd = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1 check(en === 1'b0, "low glitch between edges woke the channel");
        end
        #(100 - 1 - 2);
        pd = 1'b0;
        #4 pd = 1'b1;
        edges_until(START, edges);
        check(edges == 2, $sformatf("4 ns low pulse: START after %0d more edges, not 2", edges));
        edges_until(SLEEP, edges);
        check(edges == 1, $sformatf("4 ns low pulse: awake %0d cycles, not 1", edges));
        end_case();
    endtask

    // Assert rst_n between edges in every phase
    task automatic case_reset_every_state();
        int cycles[3], phase, slot, edges;
        begin_case("rst_n in every state");
        for (phase = SLEEP; phase <= READY; phase++) begin
            cycles = '{first_cycle(phase_type'(phase)),
                       (first_cycle(phase_type'(phase)) + last_cycle(phase_type'(phase))) / 2,
                       last_cycle(phase_type'(phase))};
            for (slot = 0; slot < 3; slot++) begin
                if (slot > 0 && cycles[slot] <= cycles[slot - 1]) continue;
                restart(1'b0);
                reach(phase_type'(phase), cycles[slot]);
                rst_n = 1'b0;
                #1 check(observed() == SLEEP && expect_phase == SLEEP,
                         $sformatf("reset at cycle %0d of %0s: outputs %b", cycles[slot],
                                   phase_name(phase), {en, hold, fast, boost, ready}));

                // Release before the next edge on even slots, after two edges on odd ones
                if (slot % 2 == 0) #10;
                else begin
                    repeat (2) @(posedge clk);
                    #(DRIVE);
                end
                rst_n = 1'b1;
                edges_until(START, edges);
                check(edges == 3, $sformatf("reset at cycle %0d of %0s: START after %0d edges, not 3",
                                            cycles[slot], phase_name(phase), edges));
            end
        end
        end_case();
    endtask

    // Drive pd and rst_n from a fixed seed
    task automatic case_random();
        int seed = SEED, hold_left = 0, reset_left = 0, ready_visits = 0, resets = 0;
        int previous = -1;
        begin_case("random pd and rst_n");
        restart(1'b0);
        repeat (RANDOM_CYCLES) begin
            @(posedge clk);
            #1;
            if (observed() == READY && previous != READY) ready_visits++;
            previous = observed();
            #(4 + $unsigned($random(seed)) % 30);

            // Toggle pd when its hold runs out, short holds as often as long ones
            if (hold_left == 0) begin
                pd = ~pd;
                hold_left = ($unsigned($random(seed)) % 2) ? $unsigned($random(seed)) % 5
                                                           : $unsigned($random(seed)) % (2 * WAKE + 20);
            end else hold_left--;

            // Add a glitch between edges now and then
            if ($unsigned($random(seed)) % 16 == 0) begin
                #(1 + $unsigned($random(seed)) % 15);
                pd = ~pd;
                #(1 + $unsigned($random(seed)) % 10);
                pd = ~pd;
            end

            // Pulse rst_n within a cycle or hold it for a few
            if (reset_left > 0) begin
                reset_left--;
                if (reset_left == 0) rst_n = 1'b1;
            end else if ($unsigned($random(seed)) % 400 == 0) begin
                resets++;
                rst_n = 1'b0;
                if ($unsigned($random(seed)) % 2) reset_left = 1 + $unsigned($random(seed)) % 3;
                else begin
                    #(1 + $unsigned($random(seed)) % 20);
                    rst_n = 1'b1;
                end
            end
        end
        rst_n = 1'b1;
        check(ready_visits > 0, "random sequence never reached READY");
        $display("%-8s random: seed %0d, %0d cycles, %0d resets, READY reached %0d times",
                 LABEL, SEED, RANDOM_CYCLES, resets, ready_visits);
        end_case();
    endtask

    initial begin
        done = 1'b0;
        wait (run);
        $display("%-8s START %0d, ALIGN %0d, BOOST %0d, SETTLE %0d cycles", LABEL, START_CYCLES,
                 ALIGN_CYCLES, BOOST_CYCLES, SETTLE_CYCLES);
        case_dwell();
        case_pd_every_state();
        case_pd_glitches();
        case_reset_every_state();
        case_random();
        done = 1'b1;
    end

endmodule

module sequencer_tb;

    logic run_default = 1'b0, run_small = 1'b0, run_single = 1'b0;
    logic done_default, done_small, done_single;
    int   failures_default, failures_small, failures_single;

    sequencer_check #(.LABEL("default"), .SEED(11)) default_counts (
        .run(run_default), .done(done_default), .failures(failures_default)
    );

    sequencer_check #(
        .LABEL("small"), .START_CYCLES(2), .ALIGN_CYCLES(3), .BOOST_CYCLES(5), .SETTLE_CYCLES(4),
        .SEED(23)
    ) small_counts (
        .run(run_small), .done(done_small), .failures(failures_small)
    );

    sequencer_check #(
        .LABEL("single"), .START_CYCLES(1), .ALIGN_CYCLES(1), .BOOST_CYCLES(1), .SETTLE_CYCLES(1),
        .RANDOM_CYCLES(5000), .SEED(37)
    ) single_counts (
        .run(run_single), .done(done_single), .failures(failures_single)
    );

    // Stop a hung run without a figure
    initial begin
        #50ms;
        $display("sequencer_tb: watchdog at 50 ms of simulated time, no figure");
        $fatal(1);
    end

    // Run each parameter set in turn
    initial begin
        $timeformat(-9, 1, " ns", 0);
        run_default = 1'b1;
        wait (done_default);
        run_small = 1'b1;
        wait (done_small);
        run_single = 1'b1;
        wait (done_single);

        $display("summary");
        default_counts.report();
        small_counts.report();
        single_counts.report();
        $display("failures = %0d", failures_default + failures_small + failures_single);
        $finish;
    end

endmodule
