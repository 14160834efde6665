// Controller reset test

`timescale 1ns / 1ps

module reset_stimulus #(
    parameter bit FbRuns = 1'b1
) (
    output logic        refclk,
    output logic        rst_n,
    output logic        en,
    output logic        fb,
    output logic        early,
    output logic        late,
    output logic        upreq,
    output logic        dnreq,
    output logic        host_write,
    output logic [1:0]  host_addr,
    output logic [15:0] host_wdata,
    output logic        applied
);

    localparam realtime RefHalf = 10.0;
    localparam realtime Ck2 = 1.7;
    localparam realtime FbHalf = 6 * Ck2;

    logic dividers_on = 1'b0;

    // Start from unknown inputs, then apply rst_n
    initial begin
        {refclk, rst_n, en, fb, early, late, upreq, dnreq} = 'x;
        {host_write, host_addr, host_wdata} = 'x;
        applied = 1'b0;
        #10;
        {refclk, fb, early, late, upreq, dnreq, host_write} = '0;
        host_addr  = 2'd0;
        host_wdata = 16'd0;
        rst_n      = 1'b0;
        en         = 1'b1;
        applied    = 1'b1;
        #300 rst_n = 1'b1;
        dividers_on = FbRuns;

        // Take en low and back, with the dividers held meanwhile
        #3500 en = 1'b0;
        dividers_on = 1'b0;
        #500 en = 1'b1;
        dividers_on = FbRuns;
    end

    // Write CTRL and BAND once the registers run, and WARM later
    initial begin
        #510 write(2'd0, 16'h0007);
        write(2'd1, 16'h000c);
        #9000 write(2'd0, 16'h0019);
    end

    task automatic write(input logic [1:0] address, input logic [15:0] data);
        @(negedge refclk);
        host_addr  = address;
        host_wdata = data;
        host_write = 1'b1;
        @(negedge refclk);
        host_write = 1'b0;
    endtask

    // Reference
    always begin
        #RefHalf;
        if (applied) refclk = ~refclk;
    end

    // Divider strobes, early one ck2 cycle before fb and late one after
    always begin
        #1;
        if (dividers_on) begin
            early = 1'b1;
            #Ck2 fb = 1'b1;
            #Ck2 late = 1'b1;
            #(FbHalf - 2 * Ck2) early = 1'b0;
            #Ck2 fb = 1'b0;
            #Ck2 late = 1'b0;
            #(FbHalf - 2 * Ck2 - 1);
        end
    end

    // Detector requests with a reset pulse
    always @(posedge refclk) if (applied) upreq = 1'b1;
    always @(posedge fb)     if (applied) dnreq = 1'b1;
    always @(posedge upreq or posedge dnreq) begin
        if (upreq === 1'b1 && dnreq === 1'b1) begin
            #0.3;
            upreq = 1'b0;
            dnreq = 1'b0;
        end
    end

    // Read every address in turn
    always @(posedge refclk) if (applied && !host_write) host_addr <= host_addr + 2'd1;

endmodule

module reset_test;

    localparam realtime Stop = 20000.0;
    localparam realtime Sample = 0.5;
    localparam int Bits = 30;

    logic [Bits-1:0] unknown_running = '0, unknown_stopped = '0;
    logic [Bits-1:0] outputs_running, outputs_stopped;
    logic            applied_running, applied_stopped;
    longint          samples = 0;

    for (genvar run = 0; run < 2; run++) begin : bench
        logic        refclk, rst_n, en, fb, early, late, upreq, dnreq, host_write, applied;
        logic [1:0]  host_addr;
        logic [15:0] host_wdata, host_rdata;
        logic [3:0]  band;
        logic [2:0]  ratio;
        logic        preset, pump_en, limit, lock, lor, cal_fail;

        reset_stimulus #(.FbRuns(run == 0)) stimulus (.*);

        txpll_ctrl dut (.*);
    end

    assign outputs_running = {bench[0].host_rdata, bench[0].band, bench[0].ratio, bench[0].preset,
                              bench[0].pump_en, bench[0].limit, bench[0].lock, bench[0].lor,
                              bench[0].cal_fail};
    assign outputs_stopped = {bench[1].host_rdata, bench[1].band, bench[1].ratio, bench[1].preset,
                              bench[1].pump_en, bench[1].limit, bench[1].lock, bench[1].lor,
                              bench[1].cal_fail};
    assign applied_running = bench[0].applied;
    assign applied_stopped = bench[1].applied;

    // Mark every output bit that is ever unknown after the reset
    // Samples fall between the stimulus edges, which all lie on whole tenths of a nanosecond.
    initial begin
        #(Sample / 2 + 0.05);
        forever begin
            samples++;
            for (int i = 0; i < Bits; i++) begin
                if (applied_running && outputs_running[i] !== 1'b0 && outputs_running[i] !== 1'b1)
                    unknown_running[i] = 1'b1;
                if (applied_stopped && outputs_stopped[i] !== 1'b0 && outputs_stopped[i] !== 1'b1)
                    unknown_stopped[i] = 1'b1;
            end
            #Sample;
        end
    end

    // Report progress and the count
    initial begin
        $display("reset: fb running and fb stopped, rst_n at 10 ns, en low from 3.81 us to 4.31 us");
        for (int step = 1; step <= 4; step++) begin
            #(Stop / 4);
            $display("reset: %0.1f us, unknown bits so far %0d running (%b), %0d stopped (%b)",
                     $realtime / 1000.0, $countones(unknown_running), unknown_running,
                     $countones(unknown_stopped), unknown_stopped);
        end
        $display("reset: lock %b preset %b pump_en %b band %0d ratio %0d with fb running",
                 bench[0].lock, bench[0].preset, bench[0].pump_en, bench[0].band, bench[0].ratio);
        $display("reset: unknown output bits %0d over %0d samples",
                 $countones(unknown_running) + $countones(unknown_stopped), samples);
        $finish;
    end

endmodule
