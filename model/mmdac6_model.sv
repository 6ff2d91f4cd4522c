// mmdac6 real-number model

`timescale 1ns / 1ps

module mmdac6_model #(
    parameter real STEP_NS = 0.02
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        mode0,
    input  logic        mode1,
    input  logic [14:0] d_t,
    input  logic [1:0]  d_b,
    output logic        dclk,
    output logic        ready,
    output real         outp_current,
    output real         outn_current
);

    localparam int  CELLS = 17;
    localparam real LOAD  = 50.0;

    // Parameters of one corner, written by the block runs
    real vterm;
    real reference_current, prebias_level, prebias_tau_ns;
    real loop_tau_ns, node_tau_ns, slew_per_ns, handover_level;
    real vbc_final, vbc_capacitance, vbn_final, vbn_capacitance, unit_threshold;
    real output_voltage;
    real dclk_delay_ns;
    real cell_current     [CELLS];
    real cell_conductance [CELLS];
    real cell_rise_ns     [CELLS];
    real cell_fall_ns     [CELLS];

    // Steering instants after the clk edge, by kind of change and by the side the current moves to
    localparam int DATA_SWAP         = 0;
    localparam int RISING_MODE_SWAP  = 1;
    localparam int FALLING_MODE_SWAP = 2;
    localparam int ENTER_BOTH_ON     = 3;
    localparam int DATA_LEAVE        = 4;
    localparam int MODE_LEAVE        = 5;
    localparam int KINDS             = 6;

    real steer_to_p_ns [CELLS][KINDS];
    real steer_to_n_ns [CELLS][KINDS];

    // Share of the way to its target that each lag moves in one step, fixed once the parameters are read
    real prebias_share, node_share;

    initial begin
        `include "mmdac6_model_parameters.svh"

        // refuse a set with a missing or impossible value
        if (!(reference_current > 0.0 && prebias_tau_ns > 0.0 && loop_tau_ns > 0.0 && node_tau_ns > 0.0 &&
              slew_per_ns > 0.0 && vbc_final > 0.0 && vbc_capacitance > 0.0 && vbn_capacitance > 0.0 &&
              vbn_final > unit_threshold && vterm > 0.0))
            $fatal(1, "mmdac6_model: a parameter is missing or out of range");
        for (int index = 0; index < CELLS; index++)
            if (!(cell_current[index] > 0.0 && cell_rise_ns[index] > 0.0 && cell_fall_ns[index] > 0.0))
                $fatal(1, "mmdac6_model: cell %0d has no current or no delay", index);
        for (int index = 0; index < CELLS; index++)
            for (int kind = 0; kind < KINDS; kind++)
                if (!(steer_to_p_ns[index][kind] > 0.001 && steer_to_n_ns[index][kind] > 0.001 &&
                      steer_to_p_ns[index][kind] < 1e3 && steer_to_n_ns[index][kind] < 1e3))
                    $fatal(1, "mmdac6_model: cell %0d has no steering instant of kind %0d", index, kind);
        prebias_share = 1.0 - $exp(-STEP_NS / prebias_tau_ns);
        node_share    = 1.0 - $exp(-STEP_NS / node_tau_ns);
    end

    // Sequencer, the RTL itself
    logic ref_en, prebias, bias_en;
    logic dclk_internal;

    mmdac6_sequencer sequencer (
        .dclk   (dclk_internal),
        .rst_n  (rst_n),
        .pd     (pd),
        .ref_en (ref_en),
        .prebias(prebias),
        .bias_en(bias_en),
        .ready  (ready)
    );

    // Release reset on a falling clk edge
    logic reset_released;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_released <= 1'b0;
        else        reset_released <= 1'b1;
    end

    // Divide by two, quarter 0 after the first rising edge
    logic phase;

    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) phase <= 1'b0;
        else                 phase <= ~phase;
    end

    // Drive dclk high in reset and in the second half of each sample
    logic dclk_early;

    assign dclk_early = !reset_released || !phase;

    always @(dclk_early) dclk_internal <= #(dclk_delay_ns) dclk_early;

    assign dclk = dclk_internal;

    // Register the mode at the sample edge
    logic return_complement, return_reset;

    always_ff @(posedge clk or negedge reset_released) begin
        if (!reset_released) begin
            return_complement <= 1'b0;
            return_reset      <= 1'b0;
        end else if (!phase) begin
            return_complement <= mode0 && !mode1;
            return_reset      <= mode1 && !mode0;
        end
    end

    // Latch the data at the sample edge
    // The cell latches have no reset. ck follows clk while reset is asserted, so they load at every rising edge.
    logic [CELLS-1:0] data;

    always_ff @(posedge clk) begin
        if (!reset_released || !phase) data <= {d_b[0], d_b[1], d_t};
    end

    // Decode the mode pair of the quarter that starts at this clk edge
    logic [1:0] quarter;
    logic       msp, msn;

    always_comb begin
        quarter = phase ? (clk ? 2'd0 : 2'd1) : (clk ? 2'd2 : 2'd3);
        if (!ref_en || !reset_released) begin
            msp = 1'b0;
            msn = 1'b0;
        end else if (return_reset) begin
            msp = quarter != 2'd1;
            msn = quarter != 2'd0;
        end else if (return_complement) begin
            msp = quarter < 2'd2;
            msn = quarter >= 2'd2;
        end else begin
            msp = 1'b1;
            msn = 1'b0;
        end
    end

    // Steer each cell at the instant measured for its kind of change
    // A swap moves the whole current at once, entering and leaving both-on moves half of it. Changes from or
    // to both gates off, in reset and power-down only, take the gate's own rise or fall delay. A delay can
    // exceed a quarter, so each change is compared with the last one scheduled, and one that would land
    // before it stops the run.
    logic [CELLS-1:0] gate_p = '0, gate_n = '0;
    logic [CELLS-1:0] scheduled_p = '0, scheduled_n = '0;
    logic [CELLS-1:0] steered_data = '0;
    real              landing_ns [CELLS];

    initial for (int index = 0; index < CELLS; index++) landing_ns[index] = 0.0;

    always @(posedge clk or negedge clk) begin : steer
        logic wanted_p, wanted_n, data_changed, to_p;
        int   kind;
        real  delay;
        #0.001;
        for (int index = 0; index < CELLS; index++) begin
            wanted_p     = data[index] ? msp : msn;
            wanted_n     = data[index] ? msn : msp;
            data_changed = data[index] !== steered_data[index];
            steered_data[index] = data[index];
            if ({wanted_p, wanted_n} !== {scheduled_p[index], scheduled_n[index]}) begin
                kind = -1;
                if ((scheduled_p[index] ^ scheduled_n[index]) === 1'b1 && (wanted_p ^ wanted_n) === 1'b1) begin
                    kind = data_changed ? DATA_SWAP : clk ? RISING_MODE_SWAP : FALLING_MODE_SWAP;
                    to_p = wanted_p;
                end else if ((scheduled_p[index] ^ scheduled_n[index]) === 1'b1 && (wanted_p & wanted_n) === 1'b1) begin
                    kind = ENTER_BOTH_ON;
                    to_p = scheduled_n[index];
                end else if ((scheduled_p[index] & scheduled_n[index]) === 1'b1 && (wanted_p ^ wanted_n) === 1'b1) begin
                    kind = data_changed ? DATA_LEAVE : MODE_LEAVE;
                    to_p = wanted_p;
                end
                if (kind >= 0)
                    delay = to_p ? steer_to_p_ns[index][kind] : steer_to_n_ns[index][kind];
                else
                    delay = wanted_p === 1'b1 && scheduled_p[index] !== 1'b1 ||
                            wanted_n === 1'b1 && scheduled_n[index] !== 1'b1 ? cell_rise_ns[index] : cell_fall_ns[index];
                if ($realtime - 0.001 + delay <= landing_ns[index])
                    $fatal(1, "mmdac6_model: cell %0d would change at %.3f ns, before its change at %.3f ns", index,
                           $realtime - 0.001 + delay, landing_ns[index]);
                landing_ns[index] = $realtime - 0.001 + delay;
                scheduled_p[index] = wanted_p;
                scheduled_n[index] = wanted_n;
                {gate_p[index], gate_n[index]} <= #(delay - 0.001) {wanted_p, wanted_n};
            end
        end
    end

    // Analog state
    real iref       = 0.0;
    real ota_node   = 0.0;
    real vbc        = 0.0;
    real vbn        = 0.0;
    real unit_scale = 0.0;

    function automatic real square(input real value);
        return value > 0.0 ? value * value : 0.0;
    endfunction

    // Sum the steered cells on each side
    // A gate that is unknown makes both sums NaN, so that the outputs show it.
    real current_p, current_n, conductance_p, conductance_n;

    always @(gate_p or gate_n) begin : sum_cells
        real split;
        current_p     = 0.0;
        current_n     = 0.0;
        conductance_p = 0.0;
        conductance_n = 0.0;
        for (int index = 0; index < CELLS; index++) begin
            split = gate_p[index] && gate_n[index] ? 0.5 : 1.0;
            if (gate_p[index]) begin
                current_p     += split * cell_current[index];
                conductance_p += split * cell_conductance[index];
            end
            if (gate_n[index]) begin
                current_n     += split * cell_current[index];
                conductance_n += split * cell_conductance[index];
            end
        end
        if ((^{gate_p, gate_n}) === 1'bx) begin
            current_p = $bitstoreal(64'h7ff8000000000000);
            current_n = current_p;
        end
    end

    // Solve each load for its current
    // A cell's current moves with the voltage on its side, i = i0 + g (v - v0), and v = vterm - 50 ohm x i.
    always @* begin
        outp_current = unit_scale * (current_p + conductance_p * (vterm - output_voltage)) /
                       (1.0 + unit_scale * conductance_p * LOAD);
        outn_current = unit_scale * (current_n + conductance_n * (vterm - output_voltage)) /
                       (1.0 + unit_scale * conductance_n * LOAD);
    end

    // Integrate the reference and the bias lines
    always begin
        #(STEP_NS);

        // reference: prebias step, then a slewing loop through the OTA's internal node
        // The two lags are stepped exactly, so that a time constant below the step cannot ring.
        if (!ref_en) begin
            iref     = 0.0;
            ota_node = 0.0;
        end else if (prebias) begin
            iref     = iref + (prebias_level * reference_current - iref) * prebias_share;
            ota_node = handover_level * reference_current;
        end else begin
            ota_node = ota_node + slew_per_ns * reference_current * STEP_NS *
                       $tanh((reference_current - iref) / (slew_per_ns * reference_current * loop_tau_ns));
            iref     = iref + (ota_node - iref) * node_share;
        end

        // vbc: four times iref into its line until the diode takes it
        if (!ref_en) vbc = 0.0;
        else         vbc = vbc + 4.0 * (iref - reference_current * square(vbc / vbc_final)) *
                                 STEP_NS * 1e-9 / vbc_capacitance;

        // vbn: four times iref into its line less the four replica units
        if (!bias_en) vbn = 0.0;
        else          vbn = vbn + 4.0 * (iref - reference_current * square((vbn - unit_threshold) /
                                     (vbn_final - unit_threshold))) * STEP_NS * 1e-9 / vbn_capacitance;

        // units: square-law sources in vbn
        unit_scale = square((vbn - unit_threshold) / (vbn_final - unit_threshold));
    end

endmodule
