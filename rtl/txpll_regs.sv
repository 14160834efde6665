// Host registers

module txpll_regs (
    input  logic        refclk,
    input  logic        rst_n,

    input  logic        host_write,
    input  logic [1:0]  host_addr,
    input  logic [5:0]  host_wdata,
    input  logic [1:0]  host_clear,
    output logic [15:0] host_rdata,

    // Status from the fb domain
    input  logic        lock,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic        ref_present,
    input  logic [3:0]  state_hold,
    input  logic [3:0]  band_hold,
    input  logic [1:0]  seen_hold,

    // Four-phase snapshot handshake with the fb domain
    input  logic        snapshot_request,
    output logic        snapshot_ack,
    output logic [12:0] snapshot,

    output logic [2:0]  ratio_code
);

    localparam logic [1:0] AddrCtrl   = 2'd0;
    localparam logic [1:0] AddrBand   = 2'd1;
    localparam logic [1:0] AddrStatus = 2'd2;

    logic       enable;
    logic       warm;
    logic       band_override;
    logic [3:0] band_code;

    logic       request_synced, capture;
    logic       lock_synced, lor_synced, cal_fail_synced, ref_present_synced;
    logic [3:0] status_state, status_band;
    logic       ctrl_accepted, enable_cleared, restart_request;
    logic [1:0] clear_write, clear_request, clear_flight, status_seen, seen_shown;

    assign ctrl_accepted  = host_write && host_addr == AddrCtrl && host_wdata[3:1] <= 3'd4;
    assign enable_cleared = ctrl_accepted && !host_wdata[0];
    assign clear_write    = (host_write && host_addr == AddrStatus) ? host_clear : 2'b00;

    // Write CTRL and BAND
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            ratio_code    <= 3'd4;
            warm          <= 1'b0;
            band_override <= 1'b0;
            band_code     <= 4'd8;
        end else if (host_write) begin
            case (host_addr)
                AddrCtrl: begin
                    // Refuse the whole write when the ratio code is out of range
                    if (ctrl_accepted) begin
                        enable        <= host_wdata[0];
                        ratio_code    <= host_wdata[3:1];
                        warm          <= host_wdata[4];
                        band_override <= host_wdata[5];
                    end
                end
                AddrBand: band_code <= host_wdata[3:0];
                default: ;
            endcase
        end
    end

    // Synchronise the status flags
    txpll_sync sync_lock        (.clk(refclk), .reset_n(rst_n), .d(lock),        .q(lock_synced));
    txpll_sync sync_lor         (.clk(refclk), .reset_n(rst_n), .d(lor),         .q(lor_synced));
    txpll_sync sync_cal_fail    (.clk(refclk), .reset_n(rst_n), .d(cal_fail),    .q(cal_fail_synced));
    txpll_sync sync_ref_present (.clk(refclk), .reset_n(rst_n), .d(ref_present), .q(ref_present_synced));
    txpll_sync sync_request     (.clk(refclk), .reset_n(rst_n), .d(snapshot_request), .q(request_synced));

    // Answer a snapshot request
    // The fb domain holds its status still while its request is high.
    assign capture = request_synced && !snapshot_ack;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            snapshot_ack <= 1'b0;
            snapshot     <= {3'b000, 1'b1, 3'd4, 1'b0, 1'b0, 4'd8};
            status_state <= 4'd0;
            status_band  <= 4'd8;
            status_seen  <= 2'b00;
            clear_flight <= 2'b00;
        end else if (capture) begin
            snapshot_ack <= 1'b1;
            snapshot     <= {restart_request, clear_request, enable, ratio_code, warm, band_override,
                             band_code};
            status_state <= state_hold;
            status_band  <= band_hold;
            status_seen  <= seen_hold;
            clear_flight <= clear_request;
        end else if (!request_synced && snapshot_ack) begin
            snapshot_ack <= 1'b0;
        end
    end

    // Hold an enable-low write and the host's clears until a snapshot carries them
    // A level sampled once a round would miss a short enable pulse.
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            restart_request <= 1'b0;
            clear_request   <= 2'b00;
        end else begin
            restart_request <= enable_cleared | (restart_request & ~capture);
            clear_request   <= clear_write | (clear_request & ~{2{capture}});
        end
    end

    // Hide a cleared bit until a status fetched after the clear arrives
    assign seen_shown = status_seen & ~(clear_request | clear_flight);

    // Select the register to read
    always_comb begin
        host_rdata = 16'd0;
        case (host_addr)
            AddrCtrl:   host_rdata[5:0] = {band_override, warm, ratio_code, enable};
            AddrBand:   host_rdata[3:0] = band_code;
            AddrStatus: host_rdata[13:0] = {seen_shown, status_band, status_state, ref_present_synced,
                                            cal_fail_synced, lor_synced, lock_synced};
            default: ;
        endcase
    end

endmodule
