// Lock detector

module txpll_lockdet (
    input  logic fb,
    input  logic reset_n,
    input  logic early,
    input  logic late,
    input  logic upreq,
    input  logic dnreq,
    input  logic [2:0] ratio_code,
    input  logic counting,
    input  logic in_lock,
    output logic window_up,
    output logic window_dn,
    output logic settled,
    output logic lock_reached,
    output logic lock_lost
);

    localparam int SettledSamples = 128;
    localparam int LossWindow     = 16;
    localparam int LossFails      = 4;

    logic                  early_up, late_dn;
    logic                  pair_up, pair_dn;
    logic                  fail;
    logic [8:0]            passes, last_pass;
    logic [LossWindow-2:0] history;
    logic [LossWindow-1:0] recent;
    logic [4:0]            recent_fails;

    // Sample the requests one ck2 cycle either side of fb
    always_ff @(posedge early or negedge reset_n) begin
        if (!reset_n) early_up <= 1'b0;
        else          early_up <= upreq;
    end

    always_ff @(posedge late or negedge reset_n) begin
        if (!reset_n) late_dn <= 1'b0;
        else          late_dn <= dnreq;
    end

    // Pair both strobes of one fb edge at mid-count
    always_ff @(negedge fb or negedge reset_n) begin
        if (!reset_n) begin
            pair_up <= 1'b0;
            pair_dn <= 1'b0;
        end else begin
            pair_up <= early_up;
            pair_dn <= late_dn;
        end
    end

    // Retime the pair to the rising edge
    // Lock, loss of lock and the alignment steps are decided from these copies a cycle
    // late, because at the search rate their logic does not fit in the low half of fb.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            window_up <= 1'b0;
            window_dn <= 1'b0;
        end else begin
            window_up <= pair_up;
            window_dn <= pair_dn;
        end
    end

    assign fail = window_up | window_dn;

    // Scale the lock count with the ratio
    // A ring off by e slips e T_ref a sample through the window of two ck2 cycles,
    // 4 T_ref / N wide, so K samples bound e to 4 / (N (K - 1)), 0.065% at every N.
    always_comb begin
        case (ratio_code)
            3'd0:    last_pass = 9'd383;
            3'd1:    last_pass = 9'd341;
            3'd2:    last_pass = 9'd307;
            3'd3:    last_pass = 9'd279;
            default: last_pass = 9'd255;
        endcase
    end

    // Count consecutive passes
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n)                 passes <= 9'd0;
        else if (!counting || fail)   passes <= 9'd0;
        else if (passes < last_pass)  passes <= passes + 9'd1;
    end

    assign lock_reached = counting && !fail && (passes == last_pass);
    assign settled      = counting && !fail && (passes >= 9'(SettledSamples - 1));

    // Keep the last sixteen results while locked
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n)      history <= '0;
        else if (!in_lock) history <= '0;
        else               history <= recent[LossWindow-2:0];
    end

    assign recent = {history, fail};

    always_comb begin
        recent_fails = 5'd0;
        for (int i = 0; i < LossWindow; i++) recent_fails = recent_fails + 5'(recent[i]);
    end

    assign lock_lost = in_lock && (recent_fails >= 5'(LossFails));

endmodule
