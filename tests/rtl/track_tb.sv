// -----------------------------------------------------------------------------
// track_tb.sv    self-checking bench for track and lock_logic
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module track_tb;

    localparam int         PERIOD      = 4000;
    localparam logic [6:0] BAND        = 7'd37;
    localparam logic [7:0] FINE        = 8'd200;
    localparam logic [4:0] RATIO       = 5'd18;

    int checks = 0;
    int errors = 0;

    // ---------------------------------------------------------------------------
    // Clock and stimulus
    // ---------------------------------------------------------------------------

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n  = 1'b0;
    logic       load   = 1'b0;
    logic       enable = 1'b0;
    logic       lead   = 1'b0;
    logic [7:0] preset = 8'd0;
    logic       gear   = 1'b0;
    logic [7:0] fine_narrow, fine_wide, fine_geared;

    logic        logic_rst_n = 1'b0;
    logic        logic_lead  = 1'b0;
    logic [23:0] dout;

    track #(.FRAC(2), .RESET_CODE(8'd128)) narrow (
        .clk(clk), .rst_n(rst_n), .load(load), .enable(enable), .gear(1'b0), .lead(lead),
        .preset(preset), .fine(fine_narrow)
    );

    track #(.FRAC(4), .RESET_CODE(8'd17)) wide (
        .clk(clk), .rst_n(rst_n), .load(load), .enable(enable), .gear(1'b0), .lead(lead),
        .preset(preset), .fine(fine_wide)
    );

    // A gear of one fraction bit steps this one half a code per decision
    track #(.FRAC(4), .GEAR_FRAC(1), .GEAR_SETTLE(4), .RESET_CODE(8'd90)) geared (
        .clk(clk), .rst_n(rst_n), .load(load), .enable(enable), .gear(gear), .lead(lead),
        .preset(preset), .fine(fine_geared)
    );

    lock_logic #(.PRESET_BAND(BAND), .PRESET_FINE(FINE), .RATIO(RATIO)) sequencer (
        .din  ({logic_lead, logic_rst_n, clk}),
        .dout (dout)
    );

    // ---------------------------------------------------------------------------
    // Reference model of the accumulators
    // ---------------------------------------------------------------------------

    int model_narrow, model_wide, model_geared;
    bit model_previous;
    int model_seen, model_level;

    function automatic int advance(int value, int frac, logic do_load, logic do_enable,
                                   logic down, int code, int stride = 1);
        int top = (256 << frac) - 1;
        if (do_load)
            return code * (1 << frac) + (1 << frac) / 2;
        if (!do_enable)
            return value;
        if (down)
            return (value > stride) ? value - stride : 0;
        return (value < top - stride) ? value + stride : top;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_narrow = 128 * 4 + 2;
            model_wide   = 17 * 16 + 8;
            model_geared = 90 * 16 + 8;
            model_seen     = 0;
            model_level    = 0;
            model_previous = 0;
        end else begin
            model_narrow = advance(model_narrow, 2, load, enable, lead, preset);
            model_wide   = advance(model_wide, 4, load, enable, lead, preset);
            // the gear's half-code step halves at each reversal after its fourth decision, down to one sixteenth
            model_geared = advance(model_geared, 4, load, enable, lead, preset,
                                   (gear && model_level < 3) ? 8 >> model_level : 1);
            if (!gear || load) begin
                model_seen  = 0;
                model_level = 0;
            end else if (enable) begin
                if (model_seen < 4)
                    model_seen = model_seen + 1;
                else if (lead != model_previous && model_level < 3)
                    model_level = model_level + 1;
                model_previous = lead;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic expect_equal(string what, int actual, int wanted);
        checks++;
        if (actual !== wanted) begin
            errors++;
            $display("ERROR %0t ps: %s is %0d, expected %0d", $time, what, actual, wanted);
        end
    endtask

    task automatic expect_known(string what, logic [31:0] value, int bits);
        logic [31:0] mask = (bits >= 32) ? '1 : ((32'd1 << bits) - 1);
        checks++;
        if ($isunknown(value & mask)) begin
            errors++;
            $display("ERROR %0t ps: %s has an unknown bit (%b)", $time, what, value & mask);
        end
    endtask

    // Compare both integrators with the model in the middle of every cycle
    bit compare_models = 1'b0;

    always @(negedge clk) begin
        if (compare_models) begin
            expect_known("narrow fine", fine_narrow, 8);
            expect_known("wide fine", fine_wide, 8);
            expect_equal("narrow fine", fine_narrow, model_narrow >> 2);
            expect_equal("wide fine", fine_wide, model_wide >> 4);
            expect_equal("geared fine", fine_geared, model_geared >> 4);
        end
    end

    // Decisions until the code first moves from the loaded preset
    task automatic first_step(int code, logic down, int limit, output int decisions,
                              output int moved_to);
        @(negedge clk);
        preset = code[7:0];
        load   = 1'b1;
        enable = 1'b0;
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b1;
        lead   = down;
        decisions = 0;
        moved_to  = fine_narrow;
        while (decisions < limit && fine_narrow == code) begin
            @(negedge clk);
            decisions++;
            moved_to = fine_narrow;
        end
        enable = 1'b0;
    endtask

    // Decisions between two code changes once the fraction has been crossed
    task automatic step_period(logic down, output int decisions);
        logic [7:0] start;
        enable = 1'b1;
        lead   = down;
        @(negedge clk);
        start = fine_narrow;
        while (fine_narrow == start) @(negedge clk);
        start = fine_narrow;
        decisions = 0;
        while (fine_narrow == start && decisions < 64) begin
            @(negedge clk);
            decisions++;
        end
        enable = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Integrator cases
    // ---------------------------------------------------------------------------

    int decisions, moved_to;
    int seed = 20261;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic integrator_cases;
        // reset
        rst_n = 1'b0;
        #(PERIOD * 2);
        expect_known("narrow fine in reset", fine_narrow, 8);
        expect_equal("narrow fine in reset", fine_narrow, 128);
        expect_equal("wide fine in reset", fine_wide, 17);
        @(negedge clk);
        rst_n = 1'b1;
        compare_models = 1'b1;

        // direction and step size
        first_step(100, 1'b1, 16, decisions, moved_to);
        expect_equal("decisions to the first step down", decisions, 3);
        expect_equal("code after the first step down", moved_to, 99);
        first_step(100, 1'b0, 16, decisions, moved_to);
        expect_equal("decisions to the first step up", decisions, 2);
        expect_equal("code after the first step up", moved_to, 101);
        step_period(1'b1, decisions);
        expect_equal("decisions per step down", decisions, 4);
        step_period(1'b0, decisions);
        expect_equal("decisions per step up", decisions, 4);

        // wide fraction steps every 16 decisions
        @(negedge clk);
        preset = 8'd50;
        load   = 1'b1;
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b1;
        lead   = 1'b1;
        repeat (9) @(negedge clk);
        expect_equal("wide code after 9 decisions down", fine_wide, 49);
        repeat (15) @(negedge clk);
        expect_equal("wide code after 24 decisions down", fine_wide, 49);
        @(negedge clk);
        expect_equal("wide code after 25 decisions down", fine_wide, 48);
        enable = 1'b0;

        // the gear steps half a code a decision, and each reversal after its fourth decision halves the step:
        // 808 - 2 * 8 + 4 * 8 = 824, down 8 to 816, up 4 to 820, then up 2 a decision
        @(negedge clk);
        preset = 8'd50;
        load   = 1'b1;
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b1;
        gear   = 1'b1;
        lead   = 1'b1;
        @(negedge clk);
        expect_equal("geared code after 1 decision down", fine_geared, 50);
        @(negedge clk);
        expect_equal("geared code after 2 decisions down", fine_geared, 49);
        lead = 1'b0;
        repeat (4) @(negedge clk);
        expect_equal("geared code 824 after 4 decisions up", fine_geared, 51);
        lead = 1'b1;
        @(negedge clk);
        expect_equal("code 816 after a reversal at the full step", fine_geared, 51);
        lead = 1'b0;
        repeat (3) @(negedge clk);
        expect_equal("code 824 after steps of 4, 2 and 2", fine_geared, 51);
        repeat (6) @(negedge clk);
        expect_equal("code 836 six decisions of 2 later", fine_geared, 52);
        gear = 1'b0;
        repeat (11) @(negedge clk);
        expect_equal("code 847 after the gear", fine_geared, 52);
        @(negedge clk);
        expect_equal("code 848 after the gear", fine_geared, 53);
        enable = 1'b0;

        // hold while disabled
        @(negedge clk);
        preset = 8'd77;
        load   = 1'b1;
        @(negedge clk);
        load = 1'b0;
        repeat (12) begin
            lead = ~lead;
            @(negedge clk);
        end
        expect_equal("code held while disabled", fine_narrow, 77);

        // saturation at both ends
        preset = 8'd1;
        load   = 1'b1;
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b1;
        lead   = 1'b1;
        repeat (40) @(negedge clk);
        expect_equal("code saturated low", fine_narrow, 0);
        expect_equal("wide code saturated low", fine_wide, 0);
        gear = 1'b1;
        @(negedge clk);
        expect_equal("geared code saturated low", fine_geared, 0);
        gear = 1'b0;
        preset = 8'd254;
        load   = 1'b1;
        @(negedge clk);
        load = 1'b0;
        lead = 1'b0;
        repeat (40) @(negedge clk);
        expect_equal("code saturated high", fine_narrow, 255);
        repeat (40) @(negedge clk);
        expect_equal("wide code saturated high", fine_wide, 255);
        gear = 1'b1;
        repeat (2) @(negedge clk);
        expect_equal("geared code saturated high", fine_geared, 255);
        gear   = 1'b0;
        enable = 1'b0;

        // asynchronous reset between edges
        @(posedge clk);
        #(PERIOD / 4);
        compare_models = 1'b0;
        rst_n = 1'b0;
        #1;
        expect_equal("code right after reset", fine_narrow, 128);
        @(negedge clk);
        rst_n = 1'b1;
        compare_models = 1'b1;

        // random decisions against the model
        repeat (3000) begin
            @(negedge clk);
            lead   = draw(2);
            gear   = (draw(4) == 0);
            enable = (draw(8) != 0);
            load   = (draw(200) == 0);
            preset = draw(256);
        end
        @(negedge clk);
        load   = 1'b0;
        enable = 1'b0;
        compare_models = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Wake sequence cases
    // ---------------------------------------------------------------------------

    function automatic logic [23:0] wake_word(logic [7:0] fine, logic bias_en, logic ring_en,
                                              logic inj_en, logic restart);
        return {BAND, fine, RATIO, bias_en, ring_en, inj_en, restart};
    endfunction

    task automatic expect_word(string what, logic [23:0] wanted);
        expect_known(what, dout, 24);
        checks++;
        if (dout !== wanted) begin
            errors++;
            $display("ERROR %0t ps: %s dout is %h (band %0d fine %0d n %0d flags %b), expected %h",
                     $time, what, dout, dout[23:17], dout[16:9], dout[8:4], dout[3:0], wanted);
        end
    endtask

    task automatic wake_cases;
        int edge_count;
        int code;
        int accumulator;

        // outputs in reset, then release between edges
        logic_rst_n = 1'b0;
        logic_lead  = 1'bx;
        #(PERIOD * 3 + 300);
        expect_word("in reset", wake_word(FINE, 1'b0, 1'b0, 1'b0, 1'b1));
        @(posedge clk);
        #(PERIOD / 4);
        logic_rst_n = 1'b1;
        logic_lead  = 1'b1;

        // edges 1 to 21 follow the plan, and decisions before edge 22 are ignored
        accumulator = FINE * 4 + 2;
        for (edge_count = 1; edge_count <= 40; edge_count++) begin
            @(posedge clk);
            #(PERIOD / 2);
            if (edge_count >= 22)
                accumulator = (accumulator > 0) ? accumulator - 1 : 0;
            if (edge_count < 5)
                expect_word($sformatf("edge %0d", edge_count),
                            wake_word(FINE, 1'b1, 1'b0, 1'b1, 1'b1));
            else
                expect_word($sformatf("edge %0d", edge_count),
                            wake_word(accumulator[9:2], 1'b1, 1'b1, 1'b1, 1'b0));
            if (edge_count < 21)
                logic_lead = ~logic_lead;
            else
                logic_lead = 1'b1;
        end
        code = dout[16:9];
        expect_equal("fine code after 19 decisions down", code, int'(FINE) - 5);

        // the code turns round when lead changes
        logic_lead = 1'b0;
        repeat (12) @(negedge clk);
        code = dout[16:9];
        expect_equal("fine code after 12 decisions up", code, int'(FINE) - 2);

        // a second reset returns every output at once and restarts the sequence
        #(PERIOD / 8);
        logic_rst_n = 1'b0;
        #1;
        expect_word("after a second reset", wake_word(FINE, 1'b0, 1'b0, 1'b0, 1'b1));
        #(PERIOD * 2);
        logic_rst_n = 1'b1;
        repeat (4) @(negedge clk);
        expect_word("edge 4 after the second reset", wake_word(FINE, 1'b1, 1'b0, 1'b1, 1'b1));
        @(negedge clk);
        expect_word("edge 5 after the second reset", wake_word(FINE, 1'b1, 1'b1, 1'b1, 1'b0));
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    initial begin
        fork
            integrator_cases;
            wake_cases;
        join
        if (errors == 0 && checks > 0)
            $display("track_tb: PASS %0d checks", checks);
        else
            $display("track_tb: FAIL %0d of %0d checks", errors, checks);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("track_tb: FAIL timeout");
        $finish;
    end

endmodule
