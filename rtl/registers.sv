// -----------------------------------------------------------------------------
// registers.sv    band code, ratio and valid flag
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module registers #(
    parameter bit         KEPT       = 1'b0,
    parameter logic [6:0] KEPT_BAND  = 7'd0,
    parameter logic [4:0] KEPT_RATIO = 5'd18
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] ratio,
    input  logic       band_load,
    input  logic [6:0] band_next,
    input  logic       store,
    input  logic       discard,
    output logic [6:0] band,
    output logic [4:0] n,
    output logic       have_ratio,
    output logic       valid,
    output logic       refuse,
    output logic       take
);

    logic ratio_ok;

    assign ratio_ok = ratio >= 5'd12 && ratio <= 5'd18;
    assign refuse   = !ratio_ok;
    assign take     = ratio_ok && (!have_ratio || ratio != n);

    // A refused ratio leaves n and the codes as they were
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band       <= KEPT ? KEPT_BAND : 7'd0;
            n          <= KEPT ? KEPT_RATIO : 5'd0;
            have_ratio <= KEPT;
            valid      <= KEPT;
        end else begin
            if (take) begin
                n          <= ratio;
                have_ratio <= 1'b1;
            end

            if (band_load)
                band <= band_next;

            if (take || discard)
                valid <= 1'b0;
            else if (store)
                valid <= 1'b1;
        end
    end

endmodule
