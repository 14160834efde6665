// Loop sequencer

module txpll_seq #(
    parameter int PowerUpCycles = 128
) (
    input  logic       fb,
    input  logic       reset_n,

    // Register snapshot
    input  logic       config_valid,
    input  logic       config_enable,
    input  logic [2:0] config_ratio,
    input  logic       config_warm,
    input  logic       config_override,
    input  logic [3:0] config_band,
    input  logic       ratio_changed,
    input  logic       restart,
    input  logic [1:0] clear_seen,

    input  logic       ref_present,
    input  logic       upreq,
    input  logic       dnreq,
    input  logic       window_up,
    input  logic       window_dn,
    input  logic       settled,
    input  logic       lock_reached,
    input  logic       lock_lost,

    output logic [3:0] state,
    output logic [3:0] band,
    output logic [2:0] ratio,
    output logic       preset,
    output logic       pump_en,
    output logic       limit,
    output logic       lock,
    output logic       lor,
    output logic       cal_fail,
    output logic       counting,
    output logic       ref_clear,
    output logic [1:0] seen
);

    localparam logic [3:0] Idle      = 4'd0;
    localparam logic [3:0] PowerUp   = 4'd1;
    localparam logic [3:0] WaitRef   = 4'd2;
    localparam logic [3:0] Search    = 4'd3;
    localparam logic [3:0] Acquire   = 4'd4;
    localparam logic [3:0] Locked    = 4'd5;
    localparam logic [3:0] Holdover  = 4'd6;
    localparam logic [3:0] Align     = 4'd7;
    localparam logic [3:0] Reacquire = 4'd8;
    localparam logic [3:0] Failed    = 4'd9;

    localparam int SettleCycles  = 8;
    localparam int CountCycles   = 64;
    localparam int CoastCycles   = 32;
    localparam int PowerBits     = $clog2(PowerUpCycles);

    // Leave room to settle before the longest lock count, 384 samples
    localparam int TimeoutCycles = 1024;

    localparam logic [1:0] PaceFirst  = 2'd0;
    localparam logic [1:0] PaceCoast  = 2'd1;
    localparam logic [1:0] PaceClosed = 2'd2;

    logic [3:0] next_state;
    logic       warm_allowed, retried, locked_once, ref_was_present;
    logic       warm_start, power_done, search_done, timed_out, aligned;
    logic       pump_on, armed, gate;
    logic       mid_up, mid_dn;

    logic [PowerBits-1:0] power_count;
    logic [1:0] search_bit;
    logic [6:0] search_count;
    logic [6:0] up_count, dn_count;
    logic [6:0] up_total, dn_total;
    logic [9:0] timer;
    logic [1:0] align_skip;
    logic       align_pass;
    logic       step_up, step_down;
    logic [1:0] pace;
    logic [5:0] coast_count;
    logic       lag_now, coast_lag, crossed, pace_hold;

    // Sample the requests at mid-count
    // The gate is this single flop, so pump_en falls half a cycle after a missing edge.
    always_ff @(negedge fb or negedge reset_n) begin
        if (!reset_n) begin
            mid_up <= 1'b0;
            mid_dn <= 1'b0;
            gate   <= 1'b0;
        end else begin
            mid_up <= upreq;
            mid_dn <= dnreq;
            gate   <= armed & dnreq;
        end
    end

    assign warm_start  = config_warm && warm_allowed;
    assign power_done  = (power_count == PowerBits'(PowerUpCycles - 1));
    assign search_done = (search_count == 7'(SettleCycles + CountCycles - 1));
    assign timed_out   = (timer == 10'(TimeoutCycles - 1));
    assign up_total    = up_count + 7'(mid_up);
    assign dn_total    = dn_count + 7'(mid_dn);

    // Step the count for one period towards the reference
    // At the end codes the only step goes the long way round, which the detector
    // wraps, so alignment still ends within one count of steps.
    always_comb begin
        step_up   = 1'b0;
        step_down = 1'b0;
        if (state == Align && align_skip == 2'd0) begin
            if (window_up) begin
                if (config_ratio != 3'd0) step_down = 1'b1;
                else                      step_up   = 1'b1;
            end else if (window_dn) begin
                if (config_ratio != 3'd4) step_up   = 1'b1;
                else                      step_down = 1'b1;
            end
        end
    end

    assign aligned = (state == Align) && align_skip == 2'd0 && !window_up && !window_dn && align_pass;

    // Choose the next state
    always_comb begin
        next_state = state;
        if (config_valid && !config_enable) begin
            next_state = Idle;
        end else if (restart) begin
            next_state = PowerUp;
        end else if (ratio_changed && state != Idle && state != Failed) begin
            next_state = PowerUp;
        end else begin
            case (state)
                Idle:
                    if (config_valid && config_enable) next_state = PowerUp;
                PowerUp:
                    if (config_valid && power_done) next_state = WaitRef;
                WaitRef:
                    if (ref_present) next_state = (warm_start || config_override) ? Acquire : Search;
                Search:
                    if (!ref_present)                        next_state = WaitRef;
                    else if (search_done && search_bit == 0) next_state = Acquire;
                // Before the first lock vctrl may have run towards a rail, so search again
                Acquire:
                    if (!ref_present)      next_state = locked_once ? Holdover : WaitRef;
                    else if (lock_reached) next_state = Locked;
                    else if (timed_out)    next_state = retried ? Failed : PowerUp;
                Locked:
                    if (gate || !ref_present) next_state = Holdover;
                    else if (lock_lost)       next_state = Acquire;
                Holdover:
                    if (ref_present) next_state = Align;
                Align:
                    if (!ref_present)   next_state = Holdover;
                    else if (aligned)   next_state = Reacquire;
                    else if (timed_out) next_state = retried ? Failed : PowerUp;
                Reacquire:
                    if (gate || !ref_present)                      next_state = Holdover;
                    else if (lock_reached && pace == PaceClosed)   next_state = Locked;
                    else if (timed_out)       next_state = retried ? Failed : PowerUp;
                Failed: ;
                default: next_state = PowerUp;
            endcase
        end
    end

    assign ref_clear = (next_state == Holdover) && (state != Holdover);

    // Update the state and restart flags
    // Only a timeout of the closed loop counts as a retry. A timeout after a loss of
    // reference keeps the count, and lock clears it once it has held a whole timeout.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            state        <= PowerUp;
            warm_allowed <= 1'b1;
            retried      <= 1'b0;
            locked_once  <= 1'b0;
        end else begin
            state <= next_state;
            if (next_state == Idle || restart) begin
                warm_allowed <= 1'b1;
                retried      <= 1'b0;
                locked_once  <= 1'b0;
            end else if (next_state == PowerUp && state != PowerUp && state != Idle) begin
                // Every restart after the first start searches from preset
                warm_allowed <= 1'b0;
                locked_once  <= 1'b0;
                if (ratio_changed)        retried <= 1'b0;
                else if (state == Acquire) retried <= 1'b1;
            end else if (next_state == Acquire && state == WaitRef) begin
                warm_allowed <= 1'b0;
            end else if (next_state == Locked) begin
                locked_once <= 1'b1;
                if (state == Locked && timed_out) retried <= 1'b0;
            end
        end
    end

    // Count the power-up cycles, and hold the count until the first snapshot arrives
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n)                         power_count <= '0;
        else if (state != PowerUp || restart) power_count <= '0;
        else if (!power_done)                 power_count <= power_count + 1'b1;
    end

    // Search the band one bit at a time from b3 down
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            band         <= 4'b1000;
            search_bit   <= 2'd3;
            search_count <= 7'd0;
            up_count     <= 7'd0;
            dn_count     <= 7'd0;
        end else if (state == WaitRef && next_state == Search) begin
            band         <= 4'b1000;
            search_bit   <= 2'd3;
            search_count <= 7'd0;
            up_count     <= 7'd0;
            dn_count     <= 7'd0;
        end else if (state == WaitRef && next_state == Acquire) begin
            band <= config_band;
        end else if (state == Search) begin
            if (search_done) begin
                // A slow ring asks up more often than down, so it needs the faster half
                if (up_total > dn_total) band[search_bit] <= 1'b0;
                if (search_bit != 2'd0) band[search_bit - 2'd1] <= 1'b1;
                search_bit   <= search_bit - 2'd1;
                search_count <= 7'd0;
                up_count     <= 7'd0;
                dn_count     <= 7'd0;
            end else begin
                search_count <= search_count + 7'd1;
                if (search_count >= 7'(SettleCycles)) begin
                    up_count <= up_total;
                    dn_count <= dn_total;
                end
            end
        end
    end

    // Time the lock, and how long it has held
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n)                                       timer <= 10'd0;
        else if ((next_state == Acquire && state != Acquire)
              || (next_state == Align && state != Align)
              || (next_state == Locked && state != Locked)) timer <= 10'd0;
        else if (state == Acquire || state == Align
              || state == Reacquire || state == Locked)     timer <= timer + 10'd1;
    end

    // Keep the losses of reference and of lock for STATUS until the host clears them
    // A loss of lock here is a fall of lock that the host did not cause.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            ref_was_present <= 1'b0;
            seen            <= 2'b00;
        end else begin
            ref_was_present <= ref_present;
            seen[0] <= (seen[0] & ~clear_seen[0]) | (ref_was_present & ~ref_present);
            seen[1] <= (seen[1] & ~clear_seen[1])
                     | (state == Locked && (next_state == Acquire || next_state == Holdover));
        end
    end

    // Drive the ratio, stepped for single periods while aligning
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            ratio      <= 3'd4;
            align_skip <= 2'd0;
            align_pass <= 1'b0;
        end else begin
            if (step_up)        ratio <= config_ratio + 3'd1;
            else if (step_down) ratio <= config_ratio - 3'd1;
            else                ratio <= config_ratio;

            // Skip three samples after a step, which predate it whether the divider
            // takes a new code for the count in progress or for the next one, since
            // each sample arrives here a cycle after its mid-count
            if (state != Align) begin
                align_skip <= 2'd0;
                align_pass <= 1'b0;
            end else if (align_skip != 2'd0) begin
                align_skip <= align_skip - 2'd1;
            end else begin
                align_skip <= (step_up | step_down) ? 2'd3 : 2'd0;
                align_pass <= !(window_up | window_dn);
            end
        end
    end

    // Register the outputs from the next state
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            preset   <= 1'b1;
            pump_on  <= 1'b0;
            limit    <= 1'b0;
            lock     <= 1'b0;
            lor      <= 1'b0;
            cal_fail <= 1'b0;
            counting <= 1'b0;
            armed    <= 1'b0;
        end else begin
            preset   <= next_state == Idle || next_state == PowerUp || next_state == WaitRef
                     || next_state == Search || next_state == Failed;
            pump_on  <= next_state == Acquire || next_state == Locked || next_state == Reacquire;
            limit    <= next_state == Locked || next_state == Holdover || next_state == Align
                     || next_state == Reacquire;
            lock     <= next_state == Locked;
            lor      <= next_state == Holdover
                     || (!ref_present && (next_state == PowerUp || next_state == WaitRef
                                          || next_state == Search));
            cal_fail <= next_state == Failed;
            counting <= next_state == Acquire || next_state == Locked || next_state == Reacquire;
            armed    <= next_state == Locked || next_state == Reacquire;
        end
    end

    // Sample the sign of the phase error at every fb edge
    // upreq is still high at the rising edge of fb only when the reference came first.
    // The sample is used one cycle later, which gives a metastable flop a whole cycle.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) lag_now <= 1'b0;
        else          lag_now <= upreq;
    end

    assign crossed = lag_now != coast_lag;

    // Pace the pump after a return
    // A limited pulse carries a fixed charge, so a run of them builds up on C1 while the
    // alignment residue of up to one ck2 cycle closes. One pulse is let through and the
    // pump then coasts until the error changes sign, with one more pulse after every 32
    // cycles of coasting, before the loop is closed on every cycle. An error that grows
    // out of the lock window while coasting closes the loop at once. Lock is declared
    // only with the loop closed. A ring that drifts too little to cross while it coasts
    // closes the loop after 128 passing samples, so that at least 128 of the lock count
    // follow with the loop closed.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            pace        <= PaceFirst;
            coast_count <= 6'd0;
            coast_lag   <= 1'b0;
        end else if (state != Reacquire) begin
            pace        <= PaceFirst;
            coast_count <= 6'd0;
            coast_lag   <= lag_now;
        end else begin
            case (pace)
                PaceFirst:
                    if (crossed) begin
                        pace <= PaceClosed;
                    end else begin
                        pace        <= PaceCoast;
                        coast_count <= 6'd0;
                        coast_lag   <= lag_now;
                    end
                PaceCoast:
                    if (crossed || window_up || window_dn
                        || settled)                               pace <= PaceClosed;
                    else if (coast_count == 6'(CoastCycles - 1)) pace <= PaceFirst;
                    else                                          coast_count <= coast_count + 6'd1;
                default: ;
            endcase
        end
    end

    // Open the pump from mid-count to mid-count, so that each window holds one reference edge
    always_ff @(negedge fb or negedge reset_n) begin
        if (!reset_n) pace_hold <= 1'b0;
        else          pace_hold <= state == Align || (state == Reacquire && pace == PaceCoast);
    end

    assign pump_en = pump_on & ~gate & ~pace_hold;

endmodule
