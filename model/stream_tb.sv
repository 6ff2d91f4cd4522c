// mmdac6 model code-stream testbench: the mean of every quarter of every sample, in one mode
// model_sfdr takes each sample's mean from its four quarters; make records uses the quarters themselves.

`timescale 1ns / 1ps

module stream_tb #(
    // The analog step; the code streams of model_sfdr set a coarser one, once the bias lines have settled.
    parameter real STEP_NS = 0.02
);

    localparam int MAX_CODES = 65536;

    real clock_period = 1.25;
    real reset_release = 2.5;
    real pd_release = 10.0;
    real window_delay = 0.0;
    string codes_path = "codes.txt";
    string record_path = "quarters.txt";
    string mode_name = "nrz";
    string wave_path = "";

    logic       clk = 1'b0;
    logic       rst_n, pd;
    logic       mode0, mode1;
    logic [14:0] d_t = '0;
    logic [1:0]  d_b = '0;
    logic       dclk, ready;
    real        outp_current, outn_current;

    int codes [MAX_CODES];
    int count = 0;
    int file, wave_file = 0;

    mmdac6_model #(.STEP_NS(STEP_NS)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .mode0(mode0), .mode1(mode1),
        .d_t(d_t), .d_b(d_b),
        .dclk(dclk), .ready(ready),
        .outp_current(outp_current), .outn_current(outn_current)
    );

    // Read the mode and the code stream
    initial begin
        int codes_file, code, status;
        void'($value$plusargs("codes=%s", codes_path));
        void'($value$plusargs("record=%s", record_path));
        void'($value$plusargs("window_delay=%f", window_delay));
        void'($value$plusargs("mode=%s", mode_name));
        void'($value$plusargs("wave=%s", wave_path));
        if (!(window_delay > 0.001)) $fatal(1, "a window delay of %.4f ns, more than 1 ps needed", window_delay);

        // open the records here, once their names are read
        file = $fopen(record_path, "w");
        if (file == 0) $fatal(1, "cannot open %s", record_path);
        $fdisplay(file, "code quarter0 quarter1 quarter2 quarter3");
        if (wave_path != "") begin
            wave_file = $fopen(wave_path, "w");
            if (wave_file == 0) $fatal(1, "cannot open %s", wave_path);
            $fdisplay(wave_file, "kind time value");
        end
        if (mode_name == "nrz")      {mode1, mode0} = 2'b00;
        else if (mode_name == "rc")  {mode1, mode0} = 2'b01;
        else if (mode_name == "rcr") {mode1, mode0} = 2'b10;
        else $fatal(1, "unknown mode %s", mode_name);
        codes_file = $fopen(codes_path, "r");
        if (codes_file == 0) $fatal(1, "cannot open %s", codes_path);
        while (!$feof(codes_file) && count < MAX_CODES) begin
            status = $fscanf(codes_file, "%d\n", code);
            if (status != 1) $fatal(1, "%s: code %0d unreadable", codes_path, count);
            if (code < 0 || code > 63) $fatal(1, "%s: code %0d out of range", codes_path, code);
            codes[count] = code;
            count++;
        end
        $fclose(codes_file);
        if (count == 0) $fatal(1, "%s: no codes", codes_path);
        $display("stream_tb: %0d codes in %s mode", count, mode_name);
    end

    // Run the clock
    always #(clock_period / 2) clk = ~clk;

    `include "release.svh"

    // Launch each code on dclk once ready, thermometer on d_t and binary on d_b
    int launched = -1;

    always @(posedge dclk) begin
        if (ready && launched + 1 < count) begin
            launched++;
            for (int bit_index = 0; bit_index < 15; bit_index++)
                d_t[bit_index] <= bit_index < codes[launched] / 4;
            d_b <= 2'(codes[launched] % 4);
        end
    end

    // Integrate the differential output over each quarter
    real charge = 0.0, level = 0.0, since = 0.0;

    always @(outp_current or outn_current) begin
        charge += level * ($realtime - since);
        since = $realtime;
        level = outp_current - outn_current;
    end

    // Write every change of the differential output and every sample edge with its code, if asked
    // Changes below 0.1 nA, the bias lines' last steps toward their levels, are left out to keep the file short.
    // An unknown output is always written. A gate that lands as a step response ends moves the output twice in
    // one time step, so the value is written once, as it stands at the end of the step.
    real written_level = 0.0, written_at = -1.0;
    real difference;

    // $fstrobe writes difference as it stands at the end of the time step. The comparisons below spell the
    // difference out, because the continuous assign may not have updated yet when this block wakes.
    assign difference = outp_current - outn_current;

    always @(outp_current or outn_current)
        if (wave_file != 0 && launched >= 0) begin
            if ($realtime == written_at) begin
                written_level = outp_current - outn_current;
            end else if (outp_current - outn_current - written_level > 1e-10 ||
                         written_level - (outp_current - outn_current) > 1e-10 ||
                         outp_current != outp_current || outn_current != outn_current) begin
                written_level = outp_current - outn_current;
                written_at    = $realtime;
                $fstrobe(wave_file, "out %.6f %.12e", $realtime, difference);
            end
        end

    always @(posedge clk) begin
        #0.001;
        if (wave_file != 0 && dut.quarter == 2'd0 && launched >= 0)
            $fdisplay(wave_file, "edge %.6f %0d", $realtime - 0.001, codes[launched]);
    end

    // Mark each quarter where the cells' gates switch, window_delay after its clk edge
    // The mark is read 1 ps after the edge, once the divider has toggled, and sent on with a transport
    // delay because window_delay exceeds a quarter.
    logic [1:0] quarter_mark = 2'd0;

    always @(posedge clk or negedge clk) begin
        #0.001;
        quarter_mark <= #(window_delay - 0.001) dut.quarter;
    end

    // Write the four quarter means of every sample with the code that its first edge took
    int written = 0, window_code = -1;
    real opened = 0.0;
    real means [4];
    logic [1:0] closing = 2'd0;

    always @(quarter_mark) begin
        charge += level * ($realtime - since);
        since = $realtime;
        means[closing] = charge / (clock_period / 2);

        // check the window and the quarter order while codes stream, then close the sample at its last quarter
        if (launched >= 0) begin
            if ($realtime - opened - clock_period / 2 > 0.0005 || clock_period / 2 - ($realtime - opened) > 0.0005)
                $fatal(1, "a quarter window of %.4f ns at %.3f ns", $realtime - opened, $realtime);
            if (quarter_mark != 2'(closing + 1))
                $fatal(1, "quarter %0d follows quarter %0d at %.3f ns", quarter_mark, closing, $realtime);
        end
        if (quarter_mark == 2'd0) begin
            if (window_code >= 0) begin
                $fdisplay(file, "%0d %.12e %.12e %.12e %.12e", window_code, means[0], means[1], means[2],
                          means[3]);
                written++;
            end
            window_code = launched >= 0 ? codes[launched] : -1;
        end
        closing = quarter_mark;
        opened = $realtime;
        charge = 0.0;
        if (written == count) begin
            $fclose(file);
            if (wave_file != 0) $fclose(wave_file);
            $display("stream_tb: %0d samples recorded", written);
            $finish;
        end
    end

endmodule
