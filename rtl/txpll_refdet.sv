// Reference detector

module txpll_refdet (
    input  logic refclk,
    input  logic rst_n,
    input  logic fb,
    input  logic reset_n,
    input  logic clear,
    output logic ref_present
);

    localparam int GapCycles = 64;

    logic [2:0] ref_count;
    logic       divided_synced, divided_last;
    logic [1:0] toggles;
    logic [5:0] gap;
    logic       toggle;

    // Divide the reference by 8
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) ref_count <= 3'd0;
        else        ref_count <= ref_count + 3'd1;
    end

    txpll_sync sync_divided (.clk(fb), .reset_n(reset_n), .d(ref_count[2]), .q(divided_synced));

    assign toggle = divided_synced ^ divided_last;

    // Count toggles, forget them after a long gap
    // Present needs two toggles, so a clear waits for two fresh ones.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            divided_last <= 1'b0;
            toggles      <= 2'd0;
            gap          <= 6'd0;
        end else begin
            divided_last <= divided_synced;
            if (clear) begin
                toggles <= 2'd0;
                gap     <= 6'd0;
            end else if (toggle) begin
                if (toggles != 2'd2) toggles <= toggles + 2'd1;
                gap <= 6'd0;
            end else if (gap == 6'(GapCycles - 1)) begin
                toggles <= 2'd0;
            end else begin
                gap <= gap + 6'd1;
            end
        end
    end

    assign ref_present = (toggles == 2'd2);

endmodule
