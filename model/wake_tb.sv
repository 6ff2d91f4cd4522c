// mmdac6 model wake testbench

`timescale 1ns / 1ps

module wake_tb;

    real clock_period = 1.25;
    real reset_release = 2.5;
    real pd_release = 10.0;
    real clock_stop = 210.0;
    real stop = 1110.0;
    real record_step = 0.05;
    string record_path = "model_wake.txt";

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        dclk, ready;
    real         outp_current, outn_current;

    mmdac6_model dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .mode0(1'b0), .mode1(1'b0),
        .d_t('1), .d_b('1),
        .dclk(dclk), .ready(ready),
        .outp_current(outp_current), .outn_current(outn_current)
    );

    // Read the schedule of the transistor deck
    initial begin
        void'($value$plusargs("pd_release=%f", pd_release));
        void'($value$plusargs("clock_stop=%f", clock_stop));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("record=%s", record_path));
    end

    // Run the clock until clock_stop
    initial begin
        #0.001;
        while ($realtime + clock_period <= clock_stop) begin
            clk = 1'b1;
            #(clock_period / 2);
            clk = 1'b0;
            #(clock_period / 2);
        end
    end

    `include "release.svh"

    // Record the outputs
    initial begin
        int file;
        file = $fopen(record_path, "w");
        if (file == 0) $fatal(1, "cannot open %s", record_path);
        $fdisplay(file, "time outp_current ready");
        #(record_step);
        while ($realtime <= stop) begin
            $fdisplay(file, "%.6e %.9e %0d", $realtime * 1e-9, outp_current, ready);
            #(record_step);
        end
        $fclose(file);
        $display("wake_tb: recorded to %.1f ns", stop);
        $finish;
    end

endmodule
