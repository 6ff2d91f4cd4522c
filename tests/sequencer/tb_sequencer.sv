// Sequencer testbench

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real HALF_PERIOD = 1.25;

    logic dclk     = 1'b0;
    logic run      = 1'b1;
    logic rst_n    = 1'bx;
    logic pd       = 1'bx;
    logic checking = 1'b0;

    logic [3:0] full_outputs;
    logic [3:0] short_outputs;

    int  unknown_after_reset = 0;
    real released;
    int  passed;
    int  failed;

    mmdac6_sequencer full (
        .dclk   (dclk),
        .rst_n  (rst_n),
        .pd     (pd),
        .ref_en (full_outputs[3]),
        .prebias(full_outputs[2]),
        .bias_en(full_outputs[1]),
        .ready  (full_outputs[0])
    );

    mmdac6_sequencer #(
        .PREBIAS_CYCLES(3),
        .BIAS_CYCLES   (6),
        .READY_CYCLES  (11)
    ) short (
        .dclk   (dclk),
        .rst_n  (rst_n),
        .pd     (pd),
        .ref_en (short_outputs[3]),
        .prebias(short_outputs[2]),
        .bias_en(short_outputs[1]),
        .ready  (short_outputs[0])
    );

    sequence_checker #(.NAME("full")) full_check (
        .dclk(dclk), .rst_n(rst_n), .pd(pd), .checking(checking),
        .ref_en(full_outputs[3]), .prebias(full_outputs[2]),
        .bias_en(full_outputs[1]), .ready(full_outputs[0])
    );

    sequence_checker #(
        .NAME("short"), .PREBIAS_CYCLES(3), .BIAS_CYCLES(6), .READY_CYCLES(11)
    ) short_check (
        .dclk(dclk), .rst_n(rst_n), .pd(pd), .checking(checking),
        .ref_en(short_outputs[3]), .prebias(short_outputs[2]),
        .bias_en(short_outputs[1]), .ready(short_outputs[0])
    );

    // Run dclk, stopping low when asked
    initial forever begin
        #HALF_PERIOD;
        if (run || dclk) dclk = ~dclk;
    end

    task automatic cycles(int count);
        repeat (count) @(posedge dclk);
        #0.7;
    endtask

    task automatic stop_clock;
        run = 1'b0;
        wait (!dclk);
        #2;
    endtask

    task automatic start_clock;
        run = 1'b1;
        #0.3;
    endtask

    task automatic report_wake(string what, real start);
        real times[4];
        logic [3:0] seen;
        seen = '0;
        while (seen != 4'b1111 && $realtime - start < 400.0) begin
            @(full_outputs or posedge dclk);
            if (!seen[3] && full_outputs[3])  begin seen[3] = 1'b1; times[3] = $realtime - start; end
            if (!seen[2] && full_outputs[3] && !full_outputs[2]) begin seen[2] = 1'b1; times[2] = $realtime - start; end
            if (!seen[1] && full_outputs[1])  begin seen[1] = 1'b1; times[1] = $realtime - start; end
            if (!seen[0] && full_outputs[0])  begin seen[0] = 1'b1; times[0] = $realtime - start; end
        end
        $display("%s: prebias %.2f ns, reference %.2f ns, bias %.2f ns, ready %.2f ns after release",
                 what, times[3], times[2], times[1], times[0]);
    endtask

    initial begin
        // Apply reset from unknown inputs, as at power-up
        $display("tb_sequencer: reset with pd high");
        #0.5;
        rst_n = 1'b0;
        pd    = 1'b1;
        #0.5;
        if ($isunknown(full_outputs))  unknown_after_reset += $countbits(full_outputs, 'x, 'z);
        if ($isunknown(short_outputs)) unknown_after_reset += $countbits(short_outputs, 'x, 'z);
        checking = 1'b1;
        cycles(5);

        $display("tb_sequencer: release reset, pd still high");
        rst_n = 1'b1;
        cycles(20);

        $display("tb_sequencer: first wake");
        pd = 1'b0;
        report_wake("first wake", $realtime);
        cycles(10);

        $display("tb_sequencer: pd pulse in the bias step, clock stopped");
        pd = 1'b1;
        cycles(3);
        pd = 1'b0;
        cycles(50);
        stop_clock();
        pd = 1'b1;
        #3;
        pd = 1'b0;
        released = $realtime;
        #1;
        start_clock();
        report_wake("wake after pd in bias", released);
        cycles(10);

        $display("tb_sequencer: reset in the reference step, clock stopped");
        pd = 1'b1;
        cycles(2);
        pd = 1'b0;
        cycles(20);
        stop_clock();
        rst_n = 1'b0;
        #3;
        rst_n = 1'b1;
        released = $realtime;
        #1;
        start_clock();
        report_wake("wake after reset", released);
        cycles(10);

        $display("tb_sequencer: short pd pulse in the prebias step");
        pd = 1'b1;
        cycles(2);
        pd = 1'b0;
        cycles(5);
        #0.2;
        pd = 1'b1;
        #0.4;
        pd = 1'b0;
        cycles(140);

        $display("tb_sequencer: second pd pulse after ready, then wake again");
        pd = 1'b1;
        cycles(8);
        pd = 1'b0;
        report_wake("second wake", $realtime);
        cycles(10);

        $display("tb_sequencer: reset and pd together");
        rst_n = 1'b0;
        pd    = 1'b1;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        pd = 1'b0;
        cycles(140);

        checking = 1'b0;
        passed = full_check.passed + short_check.passed;
        failed = full_check.failed + short_check.failed + unknown_after_reset;
        $display("unknown outputs: %0d after reset, %0d while running",
                 unknown_after_reset, full_check.unknowns + short_check.unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #20000;
        $display("FAIL timeout");
        $display("0 passed, 1 failed");
        $finish;
    end

endmodule
