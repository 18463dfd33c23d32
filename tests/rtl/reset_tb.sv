// -----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of saplock_logic from reset on
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

    localparam int PERIOD = 4000;
    localparam int CYCLES = 2400;
    localparam int WIDTH  = 27;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n   = 1'b0;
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
    // Output bits and their names
    // ---------------------------------------------------------------------------

    logic [WIDTH-1:0] word;
    assign word = {band, fine, n, bias_en, ring_en, inj_en, restart, locked, lost, cal_fail};

    function automatic string bit_name(int index);
        if (index >= 20) return $sformatf("band[%0d]", index - 20);
        if (index >= 12) return $sformatf("fine[%0d]", index - 12);
        if (index >= 7)  return $sformatf("n[%0d]", index - 7);
        case (index)
            6:       return "bias_en";
            5:       return "ring_en";
            4:       return "inj_en";
            3:       return "restart";
            2:       return "locked";
            1:       return "lost";
            default: return "cal_fail";
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------

    // 16-bit Fibonacci LFSR, taps 16 14 13 11, fixed seed
    logic [15:0] lfsr = 16'hACE1;

    function automatic logic [15:0] shift(logic [15:0] value);
        return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
    endfunction

    // Valid ratios and refused ones (0, 19, 31)
    function automatic logic [4:0] pick_ratio(logic [2:0] index);
        case (index)
            3'd0:    return 5'd18;
            3'd1:    return 5'd12;
            3'd2:    return 5'd16;
            3'd3:    return 5'd0;
            3'd4:    return 5'd14;
            3'd5:    return 5'd19;
            3'd6:    return 5'd18;
            default: return 5'd31;
        endcase
    endfunction

    int cycle = 0;

    // Inputs move on the falling edge, away from the sampling edge. From cycle
    // 1000 lead says slow throughout, so the search started there fails.
    // Ratios given at 40, 1000 and 1520 start searches after the refused ratio
    // at the first reset and around the second one. outside is high for 12
    // cycles from 700 and late for 280 from 2060, so both causes of lost act,
    // and otherwise outside is rare enough for lock to be declared.
    always @(negedge clk) begin
        lfsr = shift(lfsr);
        lead = (cycle >= 1000 && cycle < 1400) ? 1'b1 : lfsr[0];
        late = (cycle >= 2060 && cycle < 2340) ? 1'b1 : lfsr[3] ^ lfsr[7];
        outside = (cycle >= 700 && cycle < 712) || lfsr[12:5] == 8'd0;

        if (cycle == 40)
            ratio = 5'd18;
        else if (cycle == 1000)
            ratio = 5'd13;
        else if (cycle == 1520)
            ratio = 5'd16;
        else if (cycle > 400 && lfsr[11:4] == 8'd0)
            ratio = pick_ratio(lfsr[14:12]);

        if (cycle > 300 && !standby && lfsr[15:7] == 9'd7)
            standby = 1'b1;
        else if (standby && lfsr[4:0] == 5'd0)
            standby = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Sampling
    // ---------------------------------------------------------------------------

    bit seen [WIDTH];
    int first [WIDTH];

    always @(posedge clk) begin
        #100;
        for (int index = 0; index < WIDTH; index++) begin
            if ($isunknown(word[index]) && !seen[index]) begin
                seen[index]  = 1'b1;
                first[index] = cycle;
            end
        end
        cycle++;
    end

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    int unknown = 0;

    initial begin

        // Reset held over three edges and released between edges; a second reset
        // comes asynchronously in the middle of the run.
        #(PERIOD * 3 + PERIOD / 4);
        rst_n = 1'b1;
        wait (cycle == 1500);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD * 2);
        rst_n = 1'b1;

        wait (cycle == CYCLES);
        #(PERIOD / 2);
        for (int index = WIDTH - 1; index >= 0; index--) begin
            if (seen[index]) begin
                unknown++;
                $display("unknown output %s, first at cycle %0d", bit_name(index), first[index]);
            end
        end
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
