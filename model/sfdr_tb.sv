// mmdac6 model code-stream testbench

`timescale 1ns / 1ps

module sfdr_tb;

    localparam int MAX_CODES = 65536;

    real clock_period = 1.25;
    real reset_release = 2.5;
    real pd_release = 10.0;
    real window_delay = 0.0;
    string codes_path = "codes.txt";
    string record_path = "stream.txt";

    logic       clk = 1'b0;
    logic       rst_n, pd;
    logic       mode0 = 1'b0, mode1 = 1'b0;
    logic [14:0] d_t = '0;
    logic [1:0]  d_b = '0;
    logic       dclk, ready;
    real        outp_current, outn_current;

    int codes [MAX_CODES];
    int count = 0;

    // The bias lines have settled long before the first code, so a coarser analog step serves.
    mmdac6_model #(.STEP_NS(0.05)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .mode0(mode0), .mode1(mode1),
        .d_t(d_t), .d_b(d_b),
        .dclk(dclk), .ready(ready),
        .outp_current(outp_current), .outn_current(outn_current)
    );

    // Read the code stream
    initial begin
        int file, code, status;
        void'($value$plusargs("codes=%s", codes_path));
        void'($value$plusargs("record=%s", record_path));
        void'($value$plusargs("window_delay=%f", window_delay));
        file = $fopen(codes_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", codes_path);
        while (!$feof(file) && count < MAX_CODES) begin
            status = $fscanf(file, "%d\n", code);
            if (status != 1) $fatal(1, "%s: code %0d unreadable", codes_path, count);
            if (code < 0 || code > 63) $fatal(1, "%s: code %0d out of range", codes_path, code);
            codes[count] = code;
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "%s: no codes", codes_path);
        $display("sfdr_tb: %0d codes", count);
    end

    // Run the clock
    always #(clock_period / 2) clk = ~clk;

    // Assert reset and power-down after time zero, then release them
    initial begin
        #0.001;
        rst_n = 1'b0;
        pd = 1'b1;
        #(reset_release - 0.001) rst_n = 1'b1;
        #(pd_release - reset_release) pd = 1'b0;
    end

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

    // Integrate the differential output over each sample
    real charge = 0.0, level = 0.0, since = 0.0;

    always @(outp_current or outn_current) begin
        charge += level * ($realtime - since);
        since = $realtime;
        level = outp_current - outn_current;
    end

    // Write the mean of every sample with the code that its first edge took
    // Each window opens window_delay after its sample edge, where the cells' gates switch, so that one
    // window holds one code.
    int file, written = 0, window_code = -1;

    initial begin
        file = $fopen(record_path, "w");
        if (file == 0) $fatal(1, "cannot open %s", record_path);
        $fdisplay(file, "code current");
    end

    always @(posedge dut.phase) begin
        #(window_delay);
        charge += level * ($realtime - since);
        since = $realtime;
        if (window_code >= 0) begin
            $fdisplay(file, "%0d %.12e", window_code, charge / (2.0 * clock_period));
            written++;
        end
        window_code = launched >= 0 ? codes[launched] : -1;
        charge = 0.0;
        if (written == count) begin
            $fclose(file);
            $display("sfdr_tb: %0d samples recorded", written);
            $finish;
        end
    end

endmodule
