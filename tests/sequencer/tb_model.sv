// Sequencer bench around the real-number model

`timescale 1ns / 1ps

module tb_model;

    localparam real QUARTER  = 0.625;
    localparam real SAMPLE   = 4 * QUARTER;
    localparam int  CELLS    = 17;
    localparam real ZERO     = 1e-12;
    localparam real TIMEOUT  = 20000.0;

    localparam int PREBIAS_CYCLES = 8;
    localparam int BIAS_CYCLES    = 40;
    localparam int READY_CYCLES   = 64;

    // Steps of the sequence, as the checker numbers them
    localparam int OFF   = 0;
    localparam int READY = 4;

    // Mode pins in an order that holds every pair of successive codes, first code in the low bits
    localparam logic [31:0] MODE_ORDER = 32'b11_11_10_10_11_01_10_01_01_11_00_10_00_01_00_00;

    // Disturbances of the wake
    localparam int CLOCK_STOP     = 0;
    localparam int SHORT_PD       = 1;
    localparam int LONG_PD        = 2;
    localparam int STOPPED_PD     = 3;
    localparam int RESET          = 4;
    localparam int STOPPED_RESET  = 5;

    logic        clk        = 1'b0;
    logic        clock_on   = 1'b0;
    logic        stop_level = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        mode0, mode1;
    logic [14:0] d_t;
    logic [1:0]  d_b;
    logic        checking   = 1'b0;
    logic        dclk, ready;
    real         outp_current, outn_current;

    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;
    int resets   = 0;
    int failures_shown = 0;

    mmdac6_model dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .mode0(mode0), .mode1(mode1),
        .d_t(d_t), .d_b(d_b),
        .dclk(dclk), .ready(ready),
        .outp_current(outp_current), .outn_current(outn_current)
    );

    sequence_checker #(
        .NAME("model"), .PREBIAS_CYCLES(PREBIAS_CYCLES), .BIAS_CYCLES(BIAS_CYCLES), .READY_CYCLES(READY_CYCLES)
    ) states (
        .dclk(dclk), .rst_n(rst_n), .pd(pd), .checking(checking),
        .ref_en(dut.ref_en), .prebias(dut.prebias), .bias_en(dut.bias_en), .ready(ready)
    );

    function automatic logic finite(real value);
        return value == value && value < 1e30 && value > -1e30;
    endfunction

    task automatic pass_if(logic condition, string message);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            if (failures_shown < 200) $display("FAIL %.3f ns %s", $realtime, message);
            if (failures_shown == 200) $display("FAIL further failures of the model checks not shown");
            failures_shown++;
        end
    endtask

    // Run clk on a fixed grid of quarters, holding it at stop_level while stopped
    initial forever begin
        #(QUARTER);
        if (clock_on || clk !== stop_level) clk = ~clk;
    end

    // Follow the divider: the first sample edge is the first rising clk edge after the falling edge
    // that follows the release of rst_n
    logic        released = 1'b0;
    int          quarter  = -1;
    logic [1:0]  sample_mode;
    logic [16:0] sample_data;
    logic [1:0]  previous_mode;

    always @(rst_n) resets++;

    always @(negedge rst_n) begin
        released = 1'b0;
        quarter  = -1;
    end

    always @(posedge clk or negedge clk) begin
        if (rst_n !== 1'b1) begin
            released = 1'b0;
            quarter  = -1;
        end else if (clk) begin
            if (released) begin
                quarter = quarter == 0 || quarter == 1 ? 2 : 0;
                if (quarter == 0) begin
                    previous_mode = sample_mode;
                    sample_mode   = {mode1, mode0};
                    sample_data   = {d_b[0], d_b[1], d_t};
                end
            end
        end else if (!released) begin
            released = 1'b1;
        end else if (quarter == 0 || quarter == 2) begin
            quarter++;
        end
        if (checking) begin
            fork
                check_quarter(quarter, sample_mode, previous_mode, sample_data, ready, dut.bias_en, resets);
                check_dclk(quarter, resets);
            join_none
        end
    end

    // Read the gate and dclk delays of the model
    real gate_early, gate_late, quarter_check, dclk_check;

    task automatic read_timing;
        gate_early = dut.cell_rise_ns[0];
        gate_late  = dut.cell_rise_ns[0];
        for (int index = 0; index < CELLS; index++) begin
            if (dut.cell_rise_ns[index] < gate_early) gate_early = dut.cell_rise_ns[index];
            if (dut.cell_fall_ns[index] < gate_early) gate_early = dut.cell_fall_ns[index];
            if (dut.cell_rise_ns[index] > gate_late)  gate_late  = dut.cell_rise_ns[index];
            if (dut.cell_fall_ns[index] > gate_late)  gate_late  = dut.cell_fall_ns[index];
            for (int kind = 0; kind < dut.KINDS; kind++) begin
                if (dut.steer_to_p_ns[index][kind] < gate_early) gate_early = dut.steer_to_p_ns[index][kind];
                if (dut.steer_to_n_ns[index][kind] < gate_early) gate_early = dut.steer_to_n_ns[index][kind];
                if (dut.steer_to_p_ns[index][kind] > gate_late)  gate_late  = dut.steer_to_p_ns[index][kind];
                if (dut.steer_to_n_ns[index][kind] > gate_late)  gate_late  = dut.steer_to_n_ns[index][kind];
            end
        end

        // Check each quarter in the middle of the span where every gate has settled
        quarter_check = (gate_late + gate_early + QUARTER) / 2;
        dclk_check    = dut.dclk_delay_ns + QUARTER / 2;
        $display("tb_model: gates switch %.3f to %.3f ns after clk, quarters checked %.3f ns after their edge",
                 gate_early, gate_late, quarter_check);
    endtask

    // Sum the current that each side should carry, splitting both-on cells in halves
    task automatic expected_currents(int at_quarter, logic [1:0] mode, logic [16:0] data,
                                     output real current_p, output real current_n, output logic both_on);
        logic msp, msn, gate_p, gate_n;
        real  share;
        case (mode)
            2'b01:   begin msp = at_quarter < 2;  msn = at_quarter >= 2; end
            2'b10:   begin msp = at_quarter != 1; msn = at_quarter != 0; end
            default: begin msp = 1'b1;            msn = 1'b0;            end
        endcase
        both_on   = msp && msn;
        current_p = 0.0;
        current_n = 0.0;
        for (int index = 0; index < CELLS; index++) begin
            gate_p = data[index] ? msp : msn;
            gate_n = data[index] ? msn : msp;
            share  = gate_p && gate_n ? 0.5 : 1.0;
            if (gate_p) current_p += share * dut.cell_current[index];
            if (gate_n) current_n += share * dut.cell_current[index];
        end
    endtask

    // Count every unknown output as a failed check
    task automatic check_known(string what);
        pass_if(!$isunknown(dclk), $sformatf("%s: dclk is %b", what, dclk));
        pass_if(!$isunknown(ready), $sformatf("%s: ready is %b", what, ready));
        pass_if(finite(outp_current), $sformatf("%s: outp current is %g", what, outp_current));
        pass_if(finite(outn_current), $sformatf("%s: outn current is %g", what, outn_current));
        unknowns += $isunknown(dclk) + $isunknown(ready) + !finite(outp_current) + !finite(outn_current);
    endtask

    // Compare the currents with zero or with the mode pattern, and count what was compared once ready
    int covered    [4][CELLS][2][4];
    int transition [4][4];

    task automatic check_currents(string what, int at_quarter, logic [1:0] mode, logic [1:0] previous,
                                  logic [16:0] data, logic zero, logic pattern);
        real  want_p, want_n, tolerance;
        logic both_on;
        tolerance = 0.25 * dut.reference_current;
        if (zero) begin
            pass_if(outp_current >= -ZERO && outp_current <= ZERO && outn_current >= -ZERO && outn_current <= ZERO,
                    $sformatf("%s: outp %g A, outn %g A with bias_en low, 0 expected", what, outp_current,
                              outn_current));
        end else if (pattern) begin
            expected_currents(at_quarter, mode, data, want_p, want_n, both_on);
            pass_if(outp_current >= want_p - tolerance && outp_current <= want_p + tolerance,
                    $sformatf("%s: mode %b quarter %0d data %b, outp %.4g uA, %.4g uA expected", what, mode,
                              at_quarter, data, outp_current * 1e6, want_p * 1e6));
            pass_if(outn_current >= want_n - tolerance && outn_current <= want_n + tolerance,
                    $sformatf("%s: mode %b quarter %0d data %b, outn %.4g uA, %.4g uA expected", what, mode,
                              at_quarter, data, outn_current * 1e6, want_n * 1e6));
            if (both_on)
                pass_if(outp_current - outn_current <= tolerance && outn_current - outp_current <= tolerance,
                        $sformatf("%s: mode %b quarter %0d, outp %.4g uA and outn %.4g uA differ with both gates on",
                                  what, mode, at_quarter, outp_current * 1e6, outn_current * 1e6));
            for (int index = 0; index < CELLS; index++) covered[mode][index][data[index]][at_quarter]++;
            transition[previous][mode]++;
        end
    endtask

    // Check each quarter once its gates have settled, and dclk once it has followed its edge
    task automatic check_quarter(int at_quarter, logic [1:0] mode, logic [1:0] previous, logic [16:0] data,
                                 logic ready_at_edge, logic bias_at_edge, int resets_at_edge);
        string what;
        #(quarter_check);
        if (!checking) return;
        what = $sformatf("quarter %0d", at_quarter);
        check_known(what);
        if (resets != resets_at_edge) return;
        check_currents(what, at_quarter, mode, previous, data, bias_at_edge === 1'b0 && dut.bias_en === 1'b0,
                       at_quarter >= 0 && ready_at_edge === 1'b1 && ready === 1'b1);
    endtask

    task automatic check_dclk(int at_quarter, int resets_at_edge);
        #(dclk_check);
        if (!checking || resets != resets_at_edge) return;
        pass_if(dclk === (at_quarter < 0 || at_quarter >= 2),
                $sformatf("dclk %b in quarter %0d", dclk, at_quarter));
    endtask

    // Check every output between the quarter checks
    // With the clock running, dclk and the gates may still be on their way from the last edge, so only
    // the outputs that hold still are checked then.
    task automatic check_static(string what);
        check_known(what);
        if (clock_on) begin
            check_currents(what, quarter, sample_mode, previous_mode, sample_data, dut.bias_en === 1'b0, 1'b0);
        end else begin
            pass_if(dclk === (quarter < 0 || quarter >= 2),
                    $sformatf("%s: dclk %b in quarter %0d", what, dclk, quarter));
            check_currents(what, quarter, sample_mode, previous_mode, sample_data, dut.bias_en === 1'b0,
                           quarter >= 0 && ready === 1'b1);
        end
    endtask

    // Launch new mode pins after every rising dclk edge, as the data source does, and new data after
    // the rising edge or, every other sample, after the falling one
    // Data that change between the quarter-1 and the quarter-2 edge show a latch that loads at the wrong edge.
    logic [31:0] pattern = 32'h2545_f491;
    int          launches = 0;

    always @(dclk) begin
        #0.3;
        if (dclk === 1'b1) begin
            {mode1, mode0} = MODE_ORDER[2 * (launches % 16) +: 2];
            launches++;
        end
        if (dclk === launches[0]) begin
            pattern = pattern ^ (pattern << 13);
            pattern = pattern ^ (pattern >> 17);
            pattern = pattern ^ (pattern << 5);
            {d_b, d_t} = pattern[16:0];
        end
    end

    // Scenario helpers
    task automatic section(string name);
        $display("tb_model: %.1f ns, %s", $realtime, name);
    endtask

    task automatic clock_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic stop_clock(logic level);
        stop_level = level;
        clock_on   = 1'b0;
        wait (clk === level);
        #(2 * QUARTER);
    endtask

    task automatic start_clock;
        clock_on = 1'b1;
        @(clk);
        #0.1;
    endtask

    task automatic expect_step(int step, string what);
        pass_if(states.step == step, $sformatf("%s: step %s, %s expected", what, states.step_name(states.step),
                                               states.step_name(step)));
    endtask

    // Wait for a step of the wake, then for a part of a sample that moves with each call
    int offsets = 0;

    task automatic reach(int step, string what);
        int limit;
        limit = 2 * (READY_CYCLES + 8);
        while (states.step != step && limit > 0) begin
            @(posedge dclk);
            limit--;
        end
        expect_step(step, $sformatf("%s, reaching %s", what, states.step_name(step)));
        if (step == OFF) @(posedge dclk);
        @(posedge dclk);
        #(0.3 + 0.45 * (offsets % 5));
        offsets++;
    endtask

    // Start a fresh wake from the ready step
    task automatic restart_wake(string what);
        reach(READY, what);
        pd = 1'b1;
        clock_edges(4);
        @(posedge dclk);
        #(0.3 + 0.45 * (offsets % 5));
        offsets++;
        pd = 1'b0;
    endtask

    // Release rst_n just after a rising clk edge
    task automatic release_reset;
        @(posedge clk);
        #0.1;
        rst_n = 1'b1;
    endtask

    function automatic string kind_name(int kind);
        case (kind)
            CLOCK_STOP:    return "clock stopped";
            SHORT_PD:      return "short pd pulse";
            LONG_PD:       return "long pd pulse";
            STOPPED_PD:    return "pd with the clock stopped";
            RESET:         return "rst_n";
            STOPPED_RESET: return "rst_n with the clock stopped";
            default:       return "invalid";
        endcase
    endfunction

    // Disturb the wake in every step, then let it finish
    task automatic disturb_every_step(int kind);
        string what;
        int    count;
        restart_wake(kind_name(kind));
        count = 0;
        for (int step = OFF; step <= READY; step++) begin
            what = $sformatf("%s in %s", kind_name(kind), states.step_name(step));
            reach(step, what);
            case (kind)
                SHORT_PD: begin
                    pd = 1'b1;
                    #(count % 2 ? 1.6 : 0.3);
                    pd = 1'b0;
                end
                LONG_PD: begin
                    pd = 1'b1;
                    #(2 * SAMPLE);
                    expect_step(OFF, what);
                    check_static(what);
                    #(2 * SAMPLE);
                    pd = 1'b0;
                end
                STOPPED_PD: begin
                    stop_clock(count % 2);
                    pd = 1'b1;
                    #5;
                    expect_step(OFF, what);
                    check_static(what);
                    pd = 1'b0;
                    #5;
                    expect_step(OFF, $sformatf("%s, pd released", what));
                    check_static($sformatf("%s, pd released", what));
                    start_clock();
                end
                RESET: begin
                    rst_n = 1'b0;
                    #(2 * SAMPLE);
                    expect_step(OFF, what);
                    check_static(what);
                    release_reset();
                end
                STOPPED_RESET: begin
                    stop_clock(count % 2);
                    rst_n = 1'b0;
                    #5;
                    expect_step(OFF, what);
                    check_static(what);
                    rst_n = 1'b1;
                    #5;
                    check_static($sformatf("%s, rst_n released", what));
                    start_clock();
                end
                CLOCK_STOP: begin
                    stop_clock(count % 2);
                    #10;
                    expect_step(step, what);
                    check_static(what);
                    start_clock();
                end
                default: $fatal(1, "unknown scenario %0d", kind);
            endcase
            count++;
        end
        reach(READY, kind_name(kind));
        clock_edges(16);
    endtask

    // Check that the model holds what the bench assumes
    task automatic check_parameters;
        real weight;
        pass_if(dut.sequencer.PREBIAS_CYCLES == PREBIAS_CYCLES && dut.sequencer.BIAS_CYCLES == BIAS_CYCLES &&
                dut.sequencer.READY_CYCLES == READY_CYCLES,
                $sformatf("the sequencer counts %0d, %0d, %0d, the bench expects %0d, %0d, %0d",
                          dut.sequencer.PREBIAS_CYCLES, dut.sequencer.BIAS_CYCLES, dut.sequencer.READY_CYCLES,
                          PREBIAS_CYCLES, BIAS_CYCLES, READY_CYCLES));
        pass_if(dut.reference_current > 0.0, "the reference current is not positive");
        for (int index = 0; index < CELLS; index++) begin
            weight = index < 15 ? 4.0 : index == 15 ? 2.0 : 1.0;
            pass_if(dut.cell_current[index] > 0.95 * weight * dut.reference_current &&
                    dut.cell_current[index] < 1.05 * weight * dut.reference_current,
                    $sformatf("cell %0d carries %.3f LSB, its pin weighs %.0f", index,
                              dut.cell_current[index] / dut.reference_current, weight));
        end
    endtask

    // Check that every mode, cell, data bit and quarter was seen once ready
    task automatic check_coverage;
        int empty, quarters;
        empty    = 0;
        quarters = 0;
        for (int mode = 0; mode < 4; mode++)
            for (int index = 0; index < CELLS; index++)
                for (int bit_value = 0; bit_value < 2; bit_value++)
                    for (int at_quarter = 0; at_quarter < 4; at_quarter++) begin
                        if (covered[mode][index][bit_value][at_quarter] == 0) empty++;
                        if (index == 0) quarters += covered[mode][index][bit_value][at_quarter];
                    end
        pass_if(empty == 0, $sformatf("%0d combinations of mode, cell, data bit and quarter never checked", empty));
        empty = 0;
        for (int previous = 0; previous < 4; previous++)
            for (int mode = 0; mode < 4; mode++)
                if (transition[previous][mode] == 0) empty++;
        pass_if(empty == 0, $sformatf("%0d of the 16 mode changes never checked", empty));
        $display("tb_model: %0d quarters checked once ready", quarters);
    endtask

    // Add up the counts and print the summary line
    task automatic finish;
        int total_passed, total_failed, total_unknown;
        checking = 1'b0;
        check_coverage();
        total_passed  = passed + states.passed;
        total_failed  = failed + states.failed;
        total_unknown = unknowns + states.unknowns;
        $display("tb_model: %0d model checks, %0d step checks", passed + failed, states.passed + states.failed);
        $display("%0d passed, %0d failed, %0d unknown", total_passed, total_failed, total_unknown);
        $finish;
    endtask

    // Scenarios
    initial begin
        // Assert reset and pd after time zero, so the clears see an edge
        #0.001;
        rst_n = 1'b0;
        pd    = 1'b1;
        {mode1, mode0} = 2'b00;
        {d_b, d_t}     = '0;
        clock_on       = 1'b1;
        #2;
        read_timing();
        pass_if(QUARTER + gate_early - gate_late > 0.1,
                $sformatf("the gates settle for less than 100 ps of a quarter (%.3f to %.3f ns after clk)",
                          gate_early, gate_late));
        check_parameters();
        checking = 1'b1;

        section("reset with pd high");
        clock_edges(4);
        check_static("reset");

        section("reset released with pd high");
        release_reset();
        clock_edges(16);
        check_static("off");

        section("clock stopped with pd high");
        stop_clock(1'b0);
        #10;
        check_static("off, clock stopped");
        start_clock();
        clock_edges(4);

        section("first wake");
        @(posedge dclk);
        #0.8;
        pd = 1'b0;
        reach(READY, "first wake");
        clock_edges(64);

        for (int kind = CLOCK_STOP; kind <= STOPPED_RESET; kind++) begin
            section(kind_name(kind));
            disturb_every_step(kind);
        end

        section("rst_n and pd together, pd released first");
        reach(READY, "reset order");
        rst_n = 1'b0;
        pd    = 1'b1;
        clock_edges(4);
        pd = 1'b0;
        clock_edges(4);
        expect_step(OFF, "pd released in reset");
        release_reset();
        reach(READY, "pd released first");
        clock_edges(16);

        section("rst_n and pd together, rst_n released first");
        rst_n = 1'b0;
        pd    = 1'b1;
        clock_edges(4);
        release_reset();
        clock_edges(4);
        expect_step(OFF, "rst_n released with pd high");
        @(posedge dclk);
        #1.1;
        pd = 1'b0;
        reach(READY, "rst_n released first");
        clock_edges(16);

        section("rst_n and pd released together");
        rst_n = 1'b0;
        pd    = 1'b1;
        clock_edges(4);
        @(posedge clk);
        #0.1;
        rst_n = 1'b1;
        pd    = 1'b0;
        reach(READY, "released together");

        section("mode and data at every sample");
        clock_edges(256);

        section("power-down");
        pd = 1'b1;
        clock_edges(4);
        stop_clock(1'b0);
        check_static("power-down");
        finish();
    end

    // Stop a run that hangs
    initial begin
        #(TIMEOUT);
        $display("FAIL timeout at %.1f ns", $realtime);
        failed++;
        finish();
    end

endmodule
