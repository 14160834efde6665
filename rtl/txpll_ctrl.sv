// PLL controller

module txpll_ctrl #(
    // The ring's floor current settles through its filter within 1.3 us of en,
    // and fb can run at 100 MHz before the search, so 128 cycles cover it.
    parameter int PowerUpCycles = 128
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        fb,
    input  logic        early,
    input  logic        late,
    input  logic        upreq,
    input  logic        dnreq,
    input  logic        host_write,
    input  logic [1:0]  host_addr,
    input  logic [15:0] host_wdata,
    output logic [15:0] host_rdata,
    output logic [3:0]  band,
    output logic [2:0]  ratio,
    output logic        preset,
    output logic        pump_en,
    output logic        limit,
    output logic        lock,
    output logic        lor,
    output logic        cal_fail
);

    logic       reset_n;
    logic       ref_present, ref_clear;
    logic       window_up, window_dn, settled, lock_reached, lock_lost, counting;
    logic [3:0] state;
    logic [2:0] loop_ratio, register_ratio;

    logic        snapshot_request, snapshot_ack, ack_synced, snapshot_taken;
    logic [12:0] snapshot;
    logic [9:0]  settings;
    logic        settings_valid, ratio_ready, ratio_changed, restart;
    logic [1:0]  seen, seen_hold, clear_seen;
    logic [3:0]  state_hold, band_hold;

    // Hold the fb domain in reset while rst_n or en is low
    // en low stops the dividers and so this clock, hence the asynchronous assertion.
    txpll_reset_sync reset_fb (.clk(fb), .async_reset_n(rst_n & en), .reset_n(reset_n));

    // Ignore the bits outside CTRL's fields and STATUS's clear bits
    logic unused_wdata;
    assign unused_wdata = ^{host_wdata[15:14], host_wdata[11:6]};

    txpll_regs regs (
        .refclk, .rst_n,
        .host_write, .host_addr,
        .host_wdata(host_wdata[5:0]),
        .host_clear(host_wdata[13:12]),
        .host_rdata,
        .lock, .lor, .cal_fail, .ref_present,
        .state_hold, .band_hold, .seen_hold,
        .snapshot_request, .snapshot_ack, .snapshot,
        .ratio_code(register_ratio)
    );

    // Fetch register snapshots and return the status
    txpll_sync sync_ack (.clk(fb), .reset_n(reset_n), .d(snapshot_ack), .q(ack_synced));

    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            snapshot_request <= 1'b0;
            settings         <= {1'b1, 3'd4, 1'b0, 1'b0, 4'd8};
            settings_valid   <= 1'b0;
            ratio_ready      <= 1'b0;
            state_hold       <= 4'd0;
            band_hold        <= 4'd8;
            seen_hold        <= 2'b00;
        end else begin
            ratio_ready <= settings_valid;
            if (!snapshot_request && !ack_synced) begin
                snapshot_request <= 1'b1;
                state_hold       <= state;
                band_hold        <= band;
                seen_hold        <= seen;
            end else if (snapshot_taken) begin
                snapshot_request <= 1'b0;
                settings         <= snapshot[9:0];
                settings_valid   <= 1'b1;
            end
        end
    end

    // Act on a snapshot's one-shot requests as it is taken
    // The snapshot is static while the acknowledge is high.
    assign snapshot_taken = snapshot_request && ack_synced;
    assign restart        = snapshot_taken && snapshot[12];
    assign clear_seen     = snapshot_taken ? snapshot[11:10] : 2'b00;
    assign ratio_changed  = snapshot_taken && settings_valid && (snapshot[8:6] != settings[8:6]);

    txpll_refdet refdet (
        .refclk, .rst_n, .fb, .reset_n,
        .clear(ref_clear),
        .ref_present
    );

    txpll_lockdet lockdet (
        .fb, .reset_n, .early, .late, .upreq, .dnreq,
        .ratio_code(settings[8:6]),
        .counting,
        .in_lock(lock),
        .window_up, .window_dn, .settled, .lock_reached, .lock_lost
    );

    txpll_seq #(.PowerUpCycles(PowerUpCycles)) seq (
        .fb, .reset_n,
        .config_valid(settings_valid),
        .config_enable(settings[9]),
        .config_ratio(settings[8:6]),
        .config_warm(settings[5]),
        .config_override(settings[4]),
        .config_band(settings[3:0]),
        .ratio_changed, .restart, .clear_seen,
        .ref_present, .upreq, .dnreq,
        .window_up, .window_dn, .settled, .lock_reached, .lock_lost,
        .state, .band,
        .ratio(loop_ratio),
        .preset, .pump_en, .limit, .lock, .lor, .cal_fail,
        .counting, .ref_clear, .seen
    );

    // Drive the register's ratio until the fb domain has taken it
    // The register is static here (reset, or en low with the dividers held), so the mux is safe.
    assign ratio = ratio_ready ? loop_ratio : register_ratio;

endmodule
