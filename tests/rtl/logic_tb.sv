// -----------------------------------------------------------------------------
// logic_tb.sv    directed testbench of saplock_logic
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

`ifndef ARM_CYCLES
`define ARM_CYCLES 4
`endif
`ifndef TRACK_HOLD
`define TRACK_HOLD 16
`endif
`ifndef WAKE_HOLD
`define WAKE_HOLD 4
`endif
`ifndef TRACK_FRAC
`define TRACK_FRAC 5
`endif
`ifndef GEAR_FRAC
`define GEAR_FRAC 0
`endif
`ifndef GEAR_CYCLES
`define GEAR_CYCLES 48
`endif
`ifndef GEAR_SETTLE
`define GEAR_SETTLE 4
`endif
`ifndef LOCK_CYCLES
`define LOCK_CYCLES 256
`endif
`ifndef LOST_CYCLES
`define LOST_CYCLES 2048
`endif
`ifndef OUTSIDE_CYCLES
`define OUTSIDE_CYCLES 8
`endif

module logic_tb;

    localparam int PERIOD   = 4000;
    localparam int ARM      = `ARM_CYCLES;
    localparam int HOLD     = `TRACK_HOLD;
    localparam int WAKE     = `WAKE_HOLD;
    localparam int FRAC     = `TRACK_FRAC;
    localparam int GEAR     = `GEAR_CYCLES;
    localparam int SETTLE   = `GEAR_SETTLE;
    localparam int GEAR_LSB = `GEAR_FRAC;
    localparam int LOCK     = `LOCK_CYCLES;
    localparam int LOST     = `LOST_CYCLES;
    localparam int OUTSIDE  = `OUTSIDE_CYCLES;
    localparam int WINDOW   = 16;
    localparam int SPACING  = WINDOW + 3;
    localparam int HOP_AGE  = 8192;
    localparam int WINDOWS  = 15;
    localparam int RECOVERY = 8;

    // Drift rates in edges per fine LSB. Tracking slews one LSB in 2^FRAC
    // decisions, and a return hop needs about 140 LSB of travel.
    localparam int DRIFT_OUT  = 64;
    localparam int DRIFT_SLOW = 96;
    localparam int DRIFT_FAST = 36;

    // Fine decisions from a reload until the code moves one LSB down
    localparam int DOWN_STEPS = (FRAC == 0) ? 1 : (1 << (FRAC - 1)) + 1;

    // sequencer state encoding
    localparam int STANDBY = 1;
    localparam int BAND    = 3;
    localparam int FINE    = 4;
    localparam int FAILED  = 7;

    int checks = 0;
    int errors = 0;
    int pulse  = 0;

    // ---------------------------------------------------------------------------
    // Clock, inputs and logic
    // ---------------------------------------------------------------------------

    // First rising edge at 2 ns, reset released at 0.5 ns, as in the lock bench.
    // Reset falls at 1 ps, since a variable that starts low gives no edge.
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n   = 1'b1;
    logic       standby = 1'b0;
    logic [4:0] ratio   = 5'd31;
    logic       lead    = 1'b0;
    logic       late    = 1'b0;
    logic       outside = 1'b0;

    logic [6:0] band;
    logic [7:0] fine;
    logic [4:0] n;
    logic       bias_en, ring_en, inj_en, restart, locked, lost, cal_fail;

    saplock_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .standby  (standby),
        .ratio    (ratio),
        .lead     (lead),
        .late     (late),
        .outside  (outside),
        .band     (band),
        .fine     (fine),
        .n        (n),
        .bias_en  (bias_en),
        .ring_en  (ring_en),
        .inj_en   (inj_en),
        .restart  (restart),
        .locked   (locked),
        .lost     (lost),
        .cal_fail (cal_fail)
    );

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic expect_equal(string what, int actual, int wanted);
        checks++;
        if (actual !== wanted) begin
            errors++;
            $display("ERROR %0t ps, edge %0d: %s is %0d, expected %0d", $time, pulse, what, actual, wanted);
        end
    endtask

    task automatic expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("ERROR %0t ps, edge %0d: %s", $time, pulse, what);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Ring stand-in
    // ---------------------------------------------------------------------------

    // The ring's slowness is band * band_step + fine in fine LSB, and it runs
    // exactly at N times the reference at target(N). lead is the window's sign
    // only from the pulse WINDOW after the release and while the codes hold;
    // before that it says the opposite, so a decision read early is wrong.
    // With injection on, an error beyond hold_lsb slips the ring, and from then
    // until the next release outside is high and late beats at random. outside
    // is random wherever the logic must ignore it.
    int  band_step     = 113;
    int  offset        = 0;
    int  hold_lsb      = 6;
    bit  wrong_point   = 1'b0;
    bit  force_late    = 1'b0;
    bit  force_value   = 1'b0;
    bit  random_late   = 1'b0;
    bit  force_outside = 1'b0;
    bit  outside_value = 1'b0;
    bit  slipped       = 1'b0;

    bit  running = 1'b0;
    int  age = 0;
    int  hold_edges = HOLD;
    bit  stable = 1'b0;
    int  stop_pulse = 0;
    logic [6:0] release_band;
    logic [7:0] release_fine;
    logic       next_lead    = 1'b0;
    logic       next_late    = 1'b0;
    logic       next_outside = 1'b0;

    // Search windows and injection starts since the last clear
    int search_releases = 0;
    int inject_releases = 0;
    int last_release = 0;
    int last_inject = 0;
    int window_faults = 0;
    int moved_in_window = 0;

    int seed = 20263;

    function automatic int target(logic [4:0] ratio_code);
        return 5000 + (18 - int'(ratio_code)) * 2000 + offset;
    endfunction

    function automatic int ring_error(logic [6:0] band_code, logic [7:0] fine_code, logic [4:0] ratio_code);
        return int'(band_code) * band_step + int'(fine_code) - target(ratio_code);
    endfunction

    // Distance that a hop between bands lower and lower + 1 loads, from the logic's reset tables
    function automatic int pattern_of(int lower);
        int count = 0;
        while (count < 6 && lower[count])
            count++;
        return count;
    endfunction

    function automatic int reset_distance(int lower, bit up);
        logic [55:0] table_bits = up ? dut.HOP_UP : dut.HOP_DOWN;
        return int'(table_bits[8 * pattern_of(lower) +: 8]);
    endfunction

    function automatic bit ring_slow(logic [6:0] band_code, logic [7:0] fine_code, logic [4:0] ratio_code);
        return ring_error(band_code, fine_code, ratio_code) > 0;
    endfunction

    task automatic clear_windows;
        search_releases = 0;
        inject_releases = 0;
        window_faults   = 0;
        moved_in_window = 0;
    endtask

    // Outputs read here are the ones set on the previous edge, which act on this pulse
    always @(posedge clk) begin
        bit slow;
        int error;
        pulse++;
        slow  = ring_slow(band, fine, n);
        error = ring_error(band, fine, n);

        if (ring_en !== 1'b1) begin
            if (running)
                stop_pulse = pulse;
            running = 1'b0;
            expect_true("restart is high while the ring is stopped", restart === 1'b1);
        end else if (!running) begin
            running      = 1'b1;
            age          = 0;
            stable       = 1'b1;
            slipped      = 1'b0;
            release_band = band;
            release_fine = fine;
            hold_edges   = dut.control.geared ? WAKE : HOLD;
            expect_true("restart is low at the release", restart === 1'b0);
            if (inj_en === 1'b1) begin
                inject_releases++;
                last_inject = pulse;
                if (search_releases > 0 && pulse - stop_pulse != 1)
                    window_faults++;
            end else begin
                if (search_releases > 0 && (pulse - last_release != SPACING || pulse - stop_pulse != 1))
                    window_faults++;
                search_releases++;
            end
            last_release = pulse;
        end else begin
            age++;
            if (band !== release_band || fine !== release_fine) begin
                if (stable && inj_en !== 1'b1)
                    moved_in_window++;
                stable = 1'b0;
            end
        end

        if (running && inj_en === 1'b1 && (error > hold_lsb || error < -hold_lsb))
            slipped = 1'b1;

        if (running && inj_en !== 1'b1)
            next_lead = (age >= WINDOW && stable) ? slow : !slow;
        else
            next_lead = $random(seed);

        if (force_late)
            next_late = force_value;
        else if (random_late || !running || inj_en !== 1'b1 || slipped)
            next_late = $random(seed);
        else
            next_late = wrong_point ? 1'b1 : slow;

        // The edge at the age of the hold less one is sampled by the first tracking edge
        if (force_outside)
            next_outside = outside_value;
        else if (!running || inj_en !== 1'b1 || age < hold_edges - 1)
            next_outside = $random(seed);
        else
            next_outside = slipped || wrong_point;
    end

    always @(negedge clk) begin
        lead    <= next_lead;
        late    <= next_late;
        outside <= next_outside;
    end

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------

    // One reference edge; outputs are read 100 ps after it
    task automatic step(int count = 1);
        repeat (count) begin
            @(posedge clk);
            #100;
        end
    endtask

    // Inputs change on the falling edge before the next edge
    task automatic at_negedge;
        @(negedge clk);
    endtask

    task automatic wait_locked(string what, int limit, output int taken);
        taken = 0;
        while (locked !== 1'b1 && taken < limit) begin
            step();
            taken++;
        end
        expect_true($sformatf("%s: locked within %0d edges", what, limit), locked === 1'b1);
    endtask

    task automatic wait_injection(string what, int limit);
        int count = 0;
        while (inject_releases == 0 && count < limit) begin
            step();
            count++;
        end
        expect_true($sformatf("%s: injection released within %0d edges", what, limit), inject_releases > 0);
    endtask

    // A whole search: 15 windows 19 edges apart, each stopped for one edge, codes still in each window
    task automatic expect_search(string what, int band_wanted, int fine_wanted);
        expect_equal({what, ": search windows"}, search_releases, WINDOWS);
        expect_equal({what, ": badly timed windows"}, window_faults, 0);
        expect_equal({what, ": codes moved inside a window"}, moved_in_window, 0);
        expect_equal({what, ": band found"}, band, band_wanted);
        expect_equal({what, ": fine found"}, fine, fine_wanted);
    endtask

    // A recovery: one fine search at the kept band, 8 windows 19 edges apart
    task automatic expect_recovery(string what, int band_wanted, int fine_wanted);
        expect_equal({what, ": search windows"}, search_releases, RECOVERY);
        expect_equal({what, ": badly timed windows"}, window_faults, 0);
        expect_equal({what, ": codes moved inside a window"}, moved_in_window, 0);
        expect_equal({what, ": band found"}, band, band_wanted);
        expect_equal({what, ": fine found"}, fine, fine_wanted);
    endtask

    // Tracking held for HOLD edges after the release, then the code steps down on late
    task automatic expect_hold(string what, int release_edge, int code);
        int change = release_edge + HOLD + DOWN_STEPS - 1;
        force_late  = 1'b1;
        force_value = 1'b1;
        while (pulse < change - 1) begin
            expect_equal($sformatf("%s: fine held at edge %0d", what, pulse), fine, code);
            step();
        end
        expect_equal({what, ": fine before its first step"}, fine, code);
        step();
        expect_equal({what, ": fine after its first step"}, fine, code - 1);
        force_late = 1'b0;
    endtask

    // After a wake the decisions step the accumulator 2^-GEAR_LSB of a code each for GEAR decisions, and each
    // reversal after the first SETTLE halves the step, down to the one fraction bit of TRACK_FRAC. Each edge's step
    // follows the late it sampled, which is still on the line when the outputs are read. The decisions are forced
    // down for the first six decisions, up for the next six and then alternately, which halves the step at every
    // reversal, with the stand-in's hold widened so that the walk does not slip the ring.
    task automatic expect_gear(string what, int release_edge, int code);
        int total = (code << FRAC) | ((FRAC > 0) ? 1 << (FRAC - 1) : 0);
        int stride;
        int level = 0;
        int previous = -1;
        hold_lsb    = 1 << 20;
        force_late  = 1'b1;
        force_value = 1'b1;
        while (pulse < release_edge + WAKE) begin
            expect_equal($sformatf("%s: fine held at edge %0d", what, pulse), fine, code);
            step();
        end
        for (int decision = 1; decision <= GEAR + (1 << FRAC); decision++) begin
            stride = (decision <= GEAR && level < FRAC - GEAR_LSB) ? 1 << (FRAC - GEAR_LSB - level) : 1;
            total += late ? -stride : stride;
            if (decision <= GEAR) begin
                if (decision > SETTLE && late != previous && level < FRAC - GEAR_LSB)
                    level++;
                previous = late;
            end
            expect_equal($sformatf("%s: fine after decision %0d", what, decision), fine, total >> FRAC);
            // With no early end the walk goes down for half the gear and back up for the other half
            if (SETTLE >= GEAR)
                force_value = decision < GEAR / 2 || decision >= GEAR;
            else
                force_value = decision < 6 || (decision >= 12 && decision % 2 == 0);
            step();
        end
        expect_true({what, ": the gear walked the code down and back"}, (total >> FRAC) < code);
        force_late = 1'b0;
        hold_lsb   = 6;
    endtask

    task automatic expect_outputs(string what, logic bias_wanted, logic ring_wanted, logic inj_wanted,
                                  logic restart_wanted);
        expect_equal({what, ": bias_en"}, bias_en, bias_wanted);
        expect_equal({what, ": ring_en"}, ring_en, ring_wanted);
        expect_equal({what, ": inj_en"}, inj_en, inj_wanted);
        expect_equal({what, ": restart"}, restart, restart_wanted);
    endtask

    // Cold start from an idle or standby state, whose first edge is the next one
    task automatic expect_cold_start(string what, int band_wanted, int fine_wanted, output int taken);
        int first;
        int lock_taken;
        clear_windows();
        step();
        first = pulse;
        expect_outputs({what, ": first edge"}, 1'b1, ARM == 0, 1'b0, ARM != 0);
        expect_equal({what, ": first band trial"}, band, 64);
        expect_equal({what, ": fine at midscale"}, fine, 128);
        if (ARM > 0) begin
            step(ARM - 1);
            expect_equal({what, ": ring_en before the arming edge"}, ring_en, 0);
            step();
            expect_outputs({what, ": arming edge"}, 1'b1, 1'b1, 1'b0, 1'b0);
        end
        wait_injection(what, WINDOWS * SPACING + 10);
        expect_search(what, band_wanted, fine_wanted);
        expect_equal({what, ": inj_en at the injection release"}, inj_en, 1);
        expect_equal({what, ": locked during the search"}, locked, 0);
        expect_hold(what, last_inject, fine_wanted);
        wait_locked(what, LOCK + 64, lock_taken);
        taken = pulse - first + 1;
    endtask

    // ---------------------------------------------------------------------------
    // Hop entries
    // ---------------------------------------------------------------------------

    // A table of its own, read combinationally: the three low band-bit patterns share an entry each, and every
    // hop of patterns 3 to 6 has its own, starting from its pattern's reset distance
    logic [6:0] probe_band = 7'd0;
    logic       probe_up   = 1'b1;
    logic [4:0] probe_entry;
    logic [7:0] probe_distance;

    hop_table #(
        .UP_RESET   ({8'd106, 8'd105, 8'd104, 8'd103, 8'd102, 8'd101, 8'd100}),
        .DOWN_RESET ({8'd116, 8'd115, 8'd114, 8'd113, 8'd112, 8'd111, 8'd110})
    ) probe (
        .clk            (clk),
        .rst_n          (rst_n),
        .band           (probe_band),
        .up             (probe_up),
        .entry          (probe_entry),
        .distance       (probe_distance),
        .learn          (1'b0),
        .learn_entry    (5'd0),
        .learn_up       (1'b0),
        .learn_distance (8'd0)
    );

    task automatic entry_cases;
        int lower, pattern, wanted;
        for (int up = 0; up < 2; up++) begin
            for (lower = 0; lower < 127; lower++) begin
                pattern = pattern_of(lower);
                if (pattern < 3)
                    wanted = pattern;
                else if (pattern == 3)
                    wanted = 3 + (lower >> 4);
                else if (pattern == 4)
                    wanted = 11 + (lower >> 5);
                else if (pattern == 5)
                    wanted = 15 + (lower >> 6);
                else
                    wanted = 17;
                probe_up   = 1'(up);
                probe_band = 7'(up ? lower : lower + 1);
                #1;
                expect_equal($sformatf("hop entry of band pair %0d, %0d", lower, lower + 1), probe_entry, wanted);
                expect_equal($sformatf("reset distance of band pair %0d, %0d, %s", lower, lower + 1,
                                       up ? "up" : "down"), probe_distance, (up ? 100 : 110) + pattern);
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Product cases
    // ---------------------------------------------------------------------------

    task automatic product_cases;
        int taken, code, kept_band, kept_fine, first, start;

        // Refused ratio at reset: bias off and cal_fail until a valid ratio comes
        #1;
        rst_n = 1'b0;
        #499;
        rst_n = 1'b1;
        step(20);
        expect_outputs("refused ratio at reset", 1'b0, 1'b0, 1'b0, 1'b1);
        expect_equal("cal_fail with a refused ratio at reset", cal_fail, 1);
        expect_equal("locked with a refused ratio at reset", locked, 0);

        entry_cases();

        // Cold start at N = 18: band 43, fine 141
        at_negedge();
        ratio = 5'd18;
        expect_cold_start("cold start", 43, 141, taken);
        $display("cold start to locked: %0d edges", taken);
        expect_true("cold start locked within 5 us", taken <= 1250);
        expect_equal("cal_fail after the cold start", cal_fail, 0);
        expect_equal("lost after the cold start", lost, 0);
        expect_equal("n after the cold start", n, 18);

        // Refused ratio while locked
        at_negedge();
        ratio = 5'd25;
        kept_band = band;
        clear_windows();
        step(5);
        expect_equal("cal_fail with a refused ratio", cal_fail, 1);
        expect_equal("n kept with a refused ratio", n, 18);
        expect_equal("band kept with a refused ratio", band, kept_band);
        expect_equal("locked kept with a refused ratio", locked, 1);
        expect_equal("no window with a refused ratio", search_releases + inject_releases, 0);
        at_negedge();
        ratio = 5'd18;
        step();
        expect_equal("cal_fail once the ratio is back", cal_fail, 0);

        // Standby keeps every code, and wake relocks without a search
        at_negedge();
        standby = 1'b1;
        step();
        kept_band = band;
        kept_fine = fine;
        expect_outputs("standby", 1'b0, 1'b0, 1'b0, 1'b1);
        expect_equal("locked in standby", locked, 0);
        repeat (100) begin
            step();
            expect_equal("fine kept in standby", fine, kept_fine);
        end
        expect_equal("band kept in standby", band, kept_band);
        at_negedge();
        standby = 1'b0;
        clear_windows();
        force_late  = 1'b1;
        force_value = 1'b1;
        step();
        first = pulse;
        expect_outputs("wake, first edge", 1'b1, ARM == 0, 1'b1, ARM != 0);
        if (ARM > 0) begin
            step(ARM);
            expect_outputs("wake, arming edge", 1'b1, 1'b1, 1'b1, 1'b0);
        end
        step();
        expect_equal("wake released on the edge after arming", last_inject, first + ARM + 1);
        expect_gear("wake", first + ARM + 1, kept_fine);
        // The gear's walk leaves the code a few LSB off, which the normal gain walks back before a lock window
        wait_locked("wake", 3 * LOCK, taken);
        $display("wake to locked: %0d edges", pulse - first + 1);
        expect_equal("search windows on wake", search_releases, 0);
        expect_equal("band after wake", band, kept_band);

        // A new valid ratio clears locked and searches at once
        at_negedge();
        ratio = 5'd16;
        clear_windows();
        step();
        expect_equal("locked on a new ratio", locked, 0);
        expect_equal("n on a new ratio", n, 16);
        expect_outputs("stop on a new ratio", 1'b1, 1'b0, 1'b0, 1'b1);
        expect_equal("first band trial on a new ratio", band, 64);
        wait_injection("new ratio", WINDOWS * SPACING + 10);
        expect_search("new ratio", 78, 186);
        wait_locked("new ratio", HOLD + LOCK + 64, taken);

        // Standby in the middle of BAND leaves the codes not valid, so wake searches
        at_negedge();
        ratio = 5'd18;
        clear_windows();
        start = 0;
        while (search_releases < 3 && start < 200) begin
            step();
            start++;
        end
        expect_equal("state before standby", dut.control.state, BAND);
        at_negedge();
        standby = 1'b1;
        step(20);
        expect_equal("state in standby", dut.control.state, STANDBY);
        expect_equal("codes not valid after a cut search", dut.codes.valid, 0);
        at_negedge();
        standby = 1'b0;
        expect_cold_start("wake after a cut search", 43, 141, taken);

        // A new ratio in standby searches on wake
        at_negedge();
        standby = 1'b1;
        step(5);
        at_negedge();
        ratio = 5'd16;
        step(5);
        expect_equal("n taken in standby", n, 16);
        expect_outputs("new ratio in standby", 1'b0, 1'b0, 1'b0, 1'b1);
        at_negedge();
        standby = 1'b0;
        expect_cold_start("wake with a new ratio", 78, 186, taken);

        hop_cases();
        // A loss within the window of the last hop fails instead of searching, so the window closes first
        step(HOP_AGE + 1);
        lost_cases();
        fast_return_case();
        fail_cases();

        // Asynchronous reset between edges
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        expect_outputs("asynchronous reset", 1'b0, 1'b0, 1'b0, 1'b1);
        expect_equal("locked in reset", locked, 0);
        expect_equal("lost in reset", lost, 0);
        expect_equal("cal_fail in reset", cal_fail, 0);
        expect_equal("band in reset", band, 0);
        expect_equal("fine in reset", fine, 128);
        expect_equal("n in reset", n, 0);
        offset = 0;
        ratio  = 5'd18;
        step(2);
        #(PERIOD / 4);
        rst_n = 1'b1;
        expect_cold_start("cold start after a second reset", 43, 141, taken);
    endtask

    // ---------------------------------------------------------------------------
    // Band hops
    // ---------------------------------------------------------------------------

    // The target moves one fine LSB every period edges until the band changes
    task automatic drift(int direction, int period, int band_before, int limit, output int edges);
        edges = 0;
        while (band == band_before && edges < limit) begin
            if (edges % period == 0)
                offset += direction;
            step();
            edges++;
            expect_equal("inj_en while drifting", inj_en, 1);
            expect_equal("ring_en while drifting", ring_en, 1);
            if (band == band_before)
                expect_equal("locked while drifting", locked, 1);
        end
    endtask

    // FAILED keeps the codes and injection while late pushes the code away
    task automatic expect_held(string what, int band_wanted, int fine_wanted, bit push);
        int count;
        force_late  = 1'b1;
        force_value = push;
        clear_windows();
        for (count = 0; count < 600; count++) begin
            step();
            if (ring_en !== 1'b1 || inj_en !== 1'b1 || locked !== 1'b0 || cal_fail !== 1'b1 || band != band_wanted
                    || fine != fine_wanted)
                break;
        end
        force_late = 1'b0;
        expect_equal({what, ": edges held with injection, codes kept and no lock"}, count, 600);
        expect_equal({what, ": band held"}, band, band_wanted);
        expect_equal({what, ": fine held"}, fine, fine_wanted);
        expect_equal({what, ": state"}, dut.control.state, FAILED);
        expect_equal({what, ": windows after the failure"}, search_releases + inject_releases, 0);
    endtask

    // Up at half the tracking slew, back at a third of it after the hop window
    task automatic hop_cases;
        int edges, start_band, pattern;

        // The distance kept for the first hop is set 3 LSB short of the stand-in's band step, so that learning
        // shows whatever the reset tables hold
        start_band = band;
        pattern    = pattern_of(start_band);
        dut.hops.up_codes[pattern] = 110;
        clear_windows();
        drift(+1, DRIFT_OUT, start_band, 8000, edges);
        expect_equal("band after a hop up", band, start_band + 1);
        expect_equal("fine after a hop up", fine, 255 - 110);
        expect_equal("cal_fail after a hop up", cal_fail, 0);
        expect_equal("locked after a hop up", locked, 1);
        $display("hop up after %0d edges of drift", edges);

        // The stand-in's band step is 113 LSB, and with the drift's last LSB the loop settles within a code of 142
        // at the band hopped to
        step(300);
        expect_true("distance learned after a hop up",
                    dut.hops.up_codes[pattern] >= 112 && dut.hops.up_codes[pattern] <= 114);
        expect_equal("down distance kept after a hop up", dut.hops.down_codes[pattern],
                     reset_distance(start_band, 1'b0));

        drift(-1, DRIFT_SLOW, start_band + 1, 20000, edges);
        $display("slow return hop %0d edges after the hop up", edges);
        expect_equal("band after a slow return", band, start_band);
        expect_equal("fine after a slow return", fine, reset_distance(start_band, 1'b0));
        expect_equal("cal_fail after a slow return", cal_fail, 0);
        expect_true("slow return later than the hop window", edges > HOP_AGE);
        expect_equal("search windows during hops", search_releases + inject_releases, 0);
        step(50);
        expect_equal("locked after the hops", locked, 1);
    endtask

    // Up as before, back at 0.9 of the tracking slew within the hop window
    task automatic fast_return_case;
        int edges, start_band, learned;

        start_band = band;
        learned    = dut.hops.up_codes[pattern_of(start_band)];
        clear_windows();
        drift(+1, DRIFT_OUT, start_band, 8000, edges);
        expect_equal("band before the fast return", band, start_band + 1);
        expect_equal("fine after a hop up on the learned distance", fine, 255 - learned);
        expect_equal("cal_fail before the fast return", cal_fail, 0);

        drift(-1, DRIFT_FAST, start_band + 1, 8000, edges);
        $display("fast return hop %0d edges after the hop up", edges);
        expect_true("fast return within the hop window", edges <= HOP_AGE);
        expect_equal("band after a fast return", band, start_band);
        expect_equal("fine after a fast return", fine, dut.hops.down_codes[pattern_of(start_band)]);
        expect_equal("cal_fail after a fast return", cal_fail, 1);
        expect_equal("locked after a fast return", locked, 0);
        expect_equal("codes not valid after a fast return", dut.codes.valid, 0);
        expect_held("after a fast return", start_band, dut.hops.down_codes[pattern_of(start_band)], 1'b0);
    endtask

    // ---------------------------------------------------------------------------
    // Loss of lock
    // ---------------------------------------------------------------------------

    task automatic lost_cases;
        int first, taken, sample, release_edge, last_one;

        // late one-sided with the divider inside its window
        force_outside = 1'b1;
        outside_value = 1'b0;
        force_late    = 1'b1;
        force_value   = 1'b0;
        step(2);
        force_value = 1'b1;
        first = pulse + 2;
        clear_windows();
        while (lost !== 1'b1 && pulse < first + LOST + 10)
            step();
        expect_equal("edge on which lost rises on one-sided late", pulse, first + LOST - 1);
        expect_equal("locked with lost", locked, 0);
        expect_outputs("stop on lost", 1'b1, 1'b0, 1'b0, 1'b1);
        expect_equal("band kept on lost", band, 78);
        expect_equal("first fine trial on lost", fine, 128);
        force_late = 1'b0;
        offset     = 0;

        // outside high through the recovery, the hold and OUTSIDE - 1 tracking edges
        outside_value = 1'b1;
        wait_injection("recovery on lost", RECOVERY * SPACING + 10);
        expect_recovery("recovery on lost", 78, 186);
        expect_equal("lost during the new search", lost, 1);
        release_edge = last_inject;
        while (pulse + 2 < release_edge + HOLD + OUTSIDE - 1)
            step();
        outside_value = 1'b0;
        clear_windows();
        wait_locked("relock after lost", HOLD + LOCK + 64, taken);
        expect_equal("windows after a hold with outside high", search_releases + inject_releases, 0);
        expect_equal("lost once locked again", lost, 0);

        // OUTSIDE - 1 edges outside the window are kept, OUTSIDE in a row are lost
        first = pulse + 2;
        while (lost !== 1'b1 && pulse < first + 2 * OUTSIDE + 10) begin
            sample = pulse + 2 - first;
            outside_value = (sample < OUTSIDE - 1) || (sample >= OUTSIDE && sample < 2 * OUTSIDE);
            step();
            if (pulse < first + 2 * OUTSIDE - 1)
                expect_equal("locked with fewer than OUTSIDE edges outside in a row", locked, 1);
        end
        expect_equal("edge on which lost rises on outside", pulse, first + 2 * OUTSIDE - 1);
        expect_equal("locked with lost on outside", locked, 0);
        expect_outputs("stop on outside", 1'b1, 1'b0, 1'b0, 1'b1);
        outside_value = 1'b0;
        force_outside = 1'b0;

        // INJECT after a recovery released on the second stable point, half a ring cycle off, searches the
        // whole range on its loss
        clear_windows();
        wait_injection("recovery on outside", RECOVERY * SPACING + 10);
        expect_recovery("recovery on outside", 78, 186);
        wrong_point  = 1'b1;
        release_edge = last_inject;
        while (ring_en === 1'b1 && pulse < release_edge + HOLD + OUTSIDE + 10) begin
            step();
            expect_equal("locked on the second point", locked, 0);
        end
        expect_equal("stop on the second point", pulse, release_edge + HOLD + OUTSIDE - 1);
        expect_equal("lost on the second point", lost, 1);
        wrong_point = 1'b0;
        clear_windows();
        wait_injection("search after the second point", WINDOWS * SPACING + 10);
        expect_search("search after the second point", 78, 186);
        wait_locked("relock after the second point", HOLD + LOCK + 64, taken);

        // Drift in standby: the ring wakes 20 LSB fast and beats
        at_negedge();
        standby = 1'b1;
        step(20);
        offset += 20;
        at_negedge();
        standby = 1'b0;
        clear_windows();
        step();
        release_edge = pulse + ARM + 1;
        while (!(pulse > release_edge && ring_en !== 1'b1) && pulse < release_edge + WAKE + OUTSIDE + 20) begin
            step();
            expect_equal("locked after a wake with drift", locked, 0);
        end
        expect_equal("stop after a wake with drift", pulse, release_edge + WAKE + OUTSIDE - 1);
        expect_equal("lost after a wake with drift", lost, 1);
        expect_equal("release on wake with drift", inject_releases, 1);
        clear_windows();
        wait_injection("recovery after a wake with drift", RECOVERY * SPACING + 10);
        expect_recovery("recovery after a wake with drift", 78, 206);
        wait_locked("relock after a wake with drift", HOLD + LOCK + 64, taken);

        // A wake 3 LSB off reads late one-sided on its approach, short of lost
        at_negedge();
        standby = 1'b1;
        step(5);
        offset += 3;
        at_negedge();
        standby = 1'b0;
        clear_windows();
        wait_locked("lock after a wake 3 LSB off", ARM + HOLD + 3 * (1 << FRAC) + LOCK + 64, taken);
        expect_equal("lost after a wake 3 LSB off", lost, 0);
        expect_equal("windows after a wake 3 LSB off", search_releases, 0);
        expect_equal("fine after a wake 3 LSB off", fine >= 208 && fine <= 210, 1);
        $display("wake 3 LSB off to locked: %0d edges", taken);

        // Single edges outside the window every 40 edges hold off the lock
        at_negedge();
        standby = 1'b1;
        step(5);
        at_negedge();
        standby = 1'b0;
        force_outside = 1'b1;
        clear_windows();
        first    = pulse + 2;
        last_one = 0;
        repeat (400) begin
            sample = pulse + 2 - first;
            outside_value = sample % 40 == 39;
            if (outside_value)
                last_one = pulse + 2;
            step();
            expect_equal("locked with single edges outside", locked, 0);
            expect_equal("lost with single edges outside", lost, 0);
        end
        expect_equal("windows with single edges outside", search_releases, 0);
        expect_equal("releases with single edges outside", inject_releases, 1);

        // One more on the edge that would close a clean window
        outside_value = 1'b0;
        while (pulse + 2 < last_one + LOCK) begin
            step();
            expect_equal("locked before a window closes", locked, 0);
        end
        outside_value = 1'b1;
        last_one      = pulse + 2;
        step();
        outside_value = 1'b0;
        step();
        expect_equal("locked with an edge outside on the window's last edge", locked, 0);
        wait_locked("lock after the last edge outside", LOCK + 64, taken);
        expect_equal("lock declared LOCK_CYCLES clean edges after the last edge outside", pulse, last_one + LOCK);
        force_outside = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Calibration failure
    // ---------------------------------------------------------------------------

    task automatic expect_failed_search(string what, int band_wanted, int fine_wanted);
        wait_injection(what, WINDOWS * SPACING + 10);
        expect_search(what, band_wanted, fine_wanted);
        expect_equal({what, ": cal_fail"}, cal_fail, 1);
        expect_equal({what, ": state"}, dut.control.state, FAILED);
        expect_equal({what, ": inj_en"}, inj_en, 1);
        expect_held(what, band_wanted, fine_wanted, fine_wanted != 0);
    endtask

    task automatic fail_cases;
        int taken;

        // Slow everywhere: band 0, fine 0
        offset = -20000;
        at_negedge();
        ratio = 5'd17;
        clear_windows();
        expect_failed_search("slow everywhere", 0, 0);

        // A refused ratio keeps cal_fail and starts nothing
        at_negedge();
        ratio = 5'd9;
        step(3);
        at_negedge();
        ratio = 5'd17;
        step(3);
        expect_equal("cal_fail after a refused ratio in failure", cal_fail, 1);
        expect_equal("state after a refused ratio in failure", dut.control.state, FAILED);

        // Standby and wake search again, and cal_fail drops on the waking edge
        at_negedge();
        standby = 1'b1;
        step(10);
        expect_equal("cal_fail kept in standby", cal_fail, 1);
        at_negedge();
        standby = 1'b0;
        clear_windows();
        step();
        expect_equal("cal_fail on the waking edge", cal_fail, 0);
        expect_equal("first band trial on wake after a failure", band, 64);
        expect_failed_search("slow everywhere after wake", 0, 0);

        // Fast everywhere: band 127, fine 255
        offset = 30000;
        at_negedge();
        ratio = 5'd18;
        clear_windows();
        step();
        expect_equal("cal_fail on a new ratio", cal_fail, 0);
        expect_failed_search("fast everywhere", 127, 255);

        // A new ratio after the failure searches and locks
        offset = 0;
        at_negedge();
        ratio = 5'd16;
        clear_windows();
        wait_injection("new ratio after a failure", WINDOWS * SPACING + 10);
        expect_search("new ratio after a failure", 78, 186);
        wait_locked("new ratio after a failure", HOLD + LOCK + 64, taken);
        expect_equal("cal_fail after the new ratio", cal_fail, 0);
    endtask

    // ---------------------------------------------------------------------------
    // Band gap
    // ---------------------------------------------------------------------------

    // Bands 300 LSB apart leave a 44 LSB gap between fine ranges, so the hop up
    // lands 187 LSB slow and the code walks 142 LSB down to the hop back.
    task automatic gap_start;
        int taken, edges;

        band_step = 300;
        #1;
        rst_n = 1'b0;
        #499;
        rst_n = 1'b1;
        at_negedge();
        ratio = 5'd18;
        expect_cold_start("cold start with a gap", 16, 200, taken);

        clear_windows();
        drift(+1, DRIFT_OUT, 16, 6000, edges);
        expect_equal("band after the hop into the gap", band, 17);
        expect_equal("fine after the hop into the gap", fine, 255 - reset_distance(16, 1'b1));
        expect_equal("cal_fail after the first hop", cal_fail, 0);
    endtask

    // The walk back reads late one-sided for about 4560 edges, so this case runs
    // with a loss count above that and a stand-in that never slips.
    task automatic gap_cases;
        int edges;

        hold_lsb = 1 << 20;
        gap_start();
        edges = 0;
        while (band == 17 && edges < HOP_AGE + 1000) begin
            step();
            edges++;
        end
        $display("return hop %0d edges after the first", edges);
        expect_true("return hop within the hop window", edges <= HOP_AGE);
        expect_equal("band after the return hop", band, 16);
        expect_equal("fine after the return hop", fine, reset_distance(16, 1'b0));
        expect_equal("cal_fail after the return hop", cal_fail, 1);
        expect_equal("locked after the return hop", locked, 0);
        expect_equal("state after the return hop", dut.control.state, FAILED);
        expect_equal("codes not valid after the return hop", dut.codes.valid, 0);
        expect_held("after the return hop", 16, reset_distance(16, 1'b0), 1'b0);
    endtask

    // The same gap with the product's loss rules and a ring that slips
    task automatic gap_product_cases;
        int edges;

        gap_start();
        clear_windows();
        edges = 0;
        while (cal_fail !== 1'b1 && edges < 2 * HOP_AGE) begin
            step();
            edges++;
        end
        $display("hop into a gap: cal_fail %0d after %0d edges, %0d search windows, lost %0d, locked %0d, band %0d, fine %0d",
                 cal_fail, edges, search_releases, lost, locked, band, fine);
        expect_equal("cal_fail after a hop into a gap", cal_fail, 1);
        expect_true("cal_fail within the hop window of a hop into a gap", edges <= HOP_AGE);
        expect_equal("recovery windows after a hop into a gap", search_releases, RECOVERY);
        expect_equal("band held after a hop into a gap", band, 16);
        expect_equal("fine held after a hop into a gap", fine, 255);
        expect_equal("state after a hop into a gap", dut.control.state, FAILED);
        step(600);
        expect_equal("band still held after a hop into a gap", band, 16);
        expect_equal("fine still held after a hop into a gap", fine, 255);
    endtask

    // ---------------------------------------------------------------------------
    // Kept codes against the lock run's logic
    // ---------------------------------------------------------------------------

`ifdef KEPT_BAND
    logic [23:0] reference_out;
    logic [26:0] wrapper_out;

    lock_logic reference (
        .din  ({late, rst_n, clk}),
        .dout (reference_out)
    );

    saplock_cosim wrapper (
        .din  ({outside, late, lead, standby, rst_n, clk}),
        .dout (wrapper_out)
    );

    // Single edges outside the window until edge 150 hold off the lock, so
    // locked rises inside the compared run.
    task automatic compare(string what, int edges);
        repeat (edges) begin
            outside_value = pulse % 37 == 0 && pulse < 150;
            expect_equal($sformatf("%s, edge %0d: codes and enables against lock_logic", what, pulse),
                         {band, fine, n, bias_en, ring_en, inj_en, restart}, reference_out);
            expect_equal($sformatf("%s, edge %0d: saplock_cosim word", what, pulse), wrapper_out,
                         {band, fine, n, bias_en, ring_en, inj_en, restart, locked, lost, cal_fail});
            step();
        end
    endtask

    task automatic kept_cases;
        ratio         = 5'(`SAPLOCK_KEPT_RATIO);
        random_late   = 1'b1;
        force_outside = 1'b1;
        #1;
        rst_n = 1'b0;
        #1;
        expect_equal("band kept from reset", band, `KEPT_BAND);
        expect_equal("fine kept from reset", fine, `KEPT_FINE);
        expect_equal("codes valid from reset", dut.codes.valid, 1);
        #498;
        rst_n = 1'b1;
        compare("wake after reset", 500);
        expect_equal("search windows from kept codes", search_releases, 0);
        expect_equal("locked after the wake from kept codes", locked, 1);
        #(PERIOD / 4);
        rst_n = 1'b0;
        compare("second reset", 3);
        #(PERIOD / 2);
        rst_n = 1'b1;
        compare("wake after the second reset", 100);
    endtask
`endif

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    initial begin
`ifdef KEPT_BAND
        kept_cases();
`else
        if ($test$plusargs("gap_product"))
            gap_product_cases();
        else if ($test$plusargs("gap"))
            gap_cases();
        else
            product_cases();
`endif
        if (errors == 0 && checks > 0)
            $display("logic_tb: PASS %0d checks", checks);
        else
            $display("logic_tb: FAIL %0d of %0d checks", errors, checks);
        $finish;
    end

    initial begin
        #(PERIOD * 150000);
        $display("ERROR timeout after 150000 reference cycles");
        $display("logic_tb: FAIL %0d of %0d checks", errors + 1, checks + 1);
        $finish;
    end

endmodule
