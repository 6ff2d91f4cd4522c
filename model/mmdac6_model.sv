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

    // Output step responses by kind of change and side, from their first point on a grid of shape_step_ns
    localparam int SHAPE_POINTS = 128;

    real shape_step_ns;
    real shape_to_p_start_ns [KINDS];
    real shape_to_n_start_ns [KINDS];
    int  shape_to_p_points   [KINDS];
    int  shape_to_n_points   [KINDS];
    real shape_to_p          [KINDS][SHAPE_POINTS];
    real shape_to_n          [KINDS][SHAPE_POINTS];

    // Share of the way to its target that each lag moves in one step, fixed once the parameters are read
    real prebias_share, node_share;

    // Area under each response in ns, at every picosecond from its first point
    // The model's time step is 1 ps, so every grid step that a response is held over starts and ends on one of
    // these. Responses toward outp come first, then those toward outn. Times in ps are held in reals, which
    // Icarus steps faster than integers.
    localparam int RESPONSES   = 2 * KINDS;
    localparam int RESPONSE_PS = 2048;
    localparam int GRID_PS_MAX = 100;

    real response_first [RESPONSES];
    int  response_span  [RESPONSES];
    real response_area  [RESPONSES][RESPONSE_PS + 1];
    real grid_ps, grid_ns;

    // Charge of each response in every grid step it covers, in A ns for a step of 1 A, for each picosecond
    // by which its first point follows a grid point, one row of phase_pieces grid steps a picosecond
    localparam int PHASE_SLOTS = RESPONSE_PS + 2 * GRID_PS_MAX;

    int  phase_pieces;
    int  response_pieces [RESPONSES][GRID_PS_MAX];
    real phase_charge    [RESPONSES][PHASE_SLOTS];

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

        // tabulate the step responses, refusing one that is not a step whose charge lands at its instant
        grid_ps = $floor(shape_step_ns * 1000.0 + 0.5);
        grid_ns = grid_ps * 0.001;
        if (grid_ps < 1.0 || grid_ps > GRID_PS_MAX || grid_ns - shape_step_ns > 1e-9 || shape_step_ns - grid_ns > 1e-9)
            $fatal(1, "mmdac6_model: a step response grid of %.4f ns, whole picoseconds to %0d ps needed",
                   shape_step_ns, GRID_PS_MAX);
        phase_pieces = $rtoi(RESPONSE_PS / grid_ps) + 2;
        for (int response = 0; response < RESPONSES; response++) begin
            int    kind, points, index, reach;
            real   start, values [SHAPE_POINTS], sums [SHAPE_POINTS], since, position, fraction, area, played;
            string side;
            kind   = response % KINDS;
            side   = response < KINDS ? "p" : "n";
            points = response < KINDS ? shape_to_p_points[kind] : shape_to_n_points[kind];
            start  = response < KINDS ? shape_to_p_start_ns[kind] : shape_to_n_start_ns[kind];
            if (points < 2 || points > SHAPE_POINTS)
                $fatal(1, "mmdac6_model: the step response of kind %0d toward out%s has %0d points", kind, side,
                       points);
            for (int point = 0; point < points; point++) begin
                values[point] = response < KINDS ? shape_to_p[kind][point] : shape_to_n[kind][point];
                if (values[point] != values[point] || values[point] > 10.0 || values[point] < -10.0)
                    $fatal(1, "mmdac6_model: point %0d of the kind %0d response toward out%s is out of range", point,
                           kind, side);
                sums[point] = point == 0 ? 0.0 : sums[point - 1] + 0.5 * shape_step_ns * (values[point - 1] +
                                                                                           values[point]);
            end
            if (values[0] != 0.0 || values[points - 1] != 1.0 || !(start < 0.0) ||
                !(start + (points - 1) * shape_step_ns > 0.0))
                $fatal(1, "mmdac6_model: the step response of kind %0d toward out%s is no step about its instant",
                       kind, side);
            if (sums[points - 1] - (start + (points - 1) * shape_step_ns) > 1e-4 ||
                start + (points - 1) * shape_step_ns - sums[points - 1] > 1e-4)
                $fatal(1, "mmdac6_model: the step response of kind %0d toward out%s moves its charge by %.4f ns",
                       kind, side, start + (points - 1) * shape_step_ns - sums[points - 1]);

            // the area under the response, exact for the table's straight pieces
            response_first[response] = $floor(start * 1000.0);
            response_span[response]  = $rtoi($ceil((start + (points - 1) * shape_step_ns) * 1000.0) -
                                              response_first[response]);
            if (response_span[response] > RESPONSE_PS)
                $fatal(1, "mmdac6_model: the step response of kind %0d toward out%s is longer than %0d ps", kind,
                       side, RESPONSE_PS);
            for (int offset = 0; offset <= response_span[response]; offset++) begin
                since    = (response_first[response] + offset) * 0.001;
                position = (since - start) / shape_step_ns;
                if (position <= 0.0) begin
                    area = 0.0;
                end else if (position >= points - 1) begin
                    area = sums[points - 1] + since - (start + (points - 1) * shape_step_ns);
                end else begin
                    index    = $rtoi(position);
                    fraction = position - index;
                    area     = sums[index] + shape_step_ns * fraction *
                               (values[index] + 0.5 * fraction * (values[index + 1] - values[index]));
                end
                response_area[response][offset] = area;
            end

            // its charge in each grid step, from every phase of its first point on the grid
            for (int phase = 0; phase < grid_ps; phase++) begin
                response_pieces[response][phase] = $rtoi($ceil((phase + response_span[response]) / grid_ps));
                played = 0.0;
                for (int piece = 0; piece < response_pieces[response][phase]; piece++) begin
                    reach = $rtoi((piece + 1) * grid_ps) - phase;
                    area  = reach < response_span[response] ? response_area[response][reach] :
                            response_area[response][response_span[response]] +
                            (reach - response_span[response]) * 0.001;
                    phase_charge[response][phase * phase_pieces + piece] = area - played;
                    played = area;
                end
            end
        end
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

    // Charge that the step responses put into each coming grid step, in A ns, a ring of PIECES grid steps
    localparam int PIECES = 1024;

    real piece_charge [PIECES];
    real last_piece = -1.0;
    // set to the first grid step of each response when it comes, to wake the player
    real response_due = -1.0;

    initial for (int piece = 0; piece < PIECES; piece++) piece_charge[piece] = 0.0;

    function automatic real share_p(input logic on_p, input logic on_n);
        return on_p ? (on_n ? 0.5 : 1.0) : 0.0;
    endfunction

    // Steer each cell at the instant measured for its kind of change
    // A swap moves the whole current at once, entering and leaving both-on moves half of it. Changes from or
    // to both gates off, in reset and power-down only, take the gate's own rise or fall delay and no step
    // response. A delay can exceed a quarter, so each change is compared with the last one scheduled, and one
    // that would land before it stops the run. Instants are kept in whole picoseconds, the model's time step.
    // A change with a step response plays its whole step through the response, and its gates land on the grid
    // step after the response ends.
    logic [CELLS-1:0] gate_p = '0, gate_n = '0;
    logic [CELLS-1:0] scheduled_p = '0, scheduled_n = '0;
    logic [CELLS-1:0] steered_data = '0;
    real              instant_ps [CELLS];
    real              gates_ps   [CELLS];

    initial
        for (int index = 0; index < CELLS; index++) begin
            instant_ps[index] = 0.0;
            gates_ps[index]   = 0.0;
        end

    always @(posedge clk or negedge clk) begin : steer
        logic wanted_p, wanted_n, data_changed, to_p;
        int   kind, response, group, groups, phase, pieces, slot, base, shown;
        real  now, delay, landing, first, step;
        int   group_response [CELLS];
        real  group_instant [CELLS], group_landing [CELLS], group_step [CELLS];
        #0.001;
        now    = $floor($realtime * 1000.0 + 0.5);
        groups = 0;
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
                delay = $floor((delay - 0.001) * 1000.0 + 0.5);
                if (now + delay <= instant_ps[index])
                    $fatal(1, "mmdac6_model: cell %0d would change at %.3f ns, before its change at %.3f ns", index,
                           (now + delay) * 0.001, instant_ps[index] * 0.001);
                instant_ps[index] = now + delay;
                landing = instant_ps[index];

                // hand the step to the kind's response until the gates land, with the cells that share it
                if (kind >= 0) begin
                    response = to_p ? kind : KINDS + kind;
                    landing  = $ceil((instant_ps[index] + response_first[response] + response_span[response]) /
                                     grid_ps) * grid_ps;
                    if (landing <= gates_ps[index]) landing = gates_ps[index] + grid_ps;
                    group = 0;
                    while (group < groups && !(group_response[group] == response &&
                                               group_instant[group] == instant_ps[index] &&
                                               group_landing[group] == landing))
                        group++;
                    if (group == groups) begin
                        group_response[group] = response;
                        group_instant[group]  = instant_ps[index];
                        group_landing[group]  = landing;
                        group_step[group]     = 0.0;
                        groups++;
                    end
                    group_step[group] += cell_current[index] * (share_p(wanted_p, wanted_n) -
                                                                share_p(scheduled_p[index], scheduled_n[index]));
                end else if (landing <= gates_ps[index]) begin
                    landing = gates_ps[index] + 1.0;
                end
                gates_ps[index]    = landing;
                scheduled_p[index] = wanted_p;
                scheduled_n[index] = wanted_n;
                {gate_p[index], gate_n[index]} <= #((landing - now) * 0.001) {wanted_p, wanted_n};
            end
        end

        // put each group's exact share of its response into every grid step it covers
        // Past the response's last point the step is whole, so each further grid step holds all of it.
        for (group = 0; group < groups; group++) begin
            response = group_response[group];
            first    = $floor((group_instant[group] + response_first[response]) / grid_ps);
            phase    = $rtoi(group_instant[group] + response_first[response] - first * grid_ps);
            pieces   = $rtoi(group_landing[group] / grid_ps - first);
            if (first * grid_ps <= now || group_landing[group] - now > PIECES * grid_ps)
                $fatal(1, "mmdac6_model: a step response starts before its clk edge or ends too late");
            slot  = $rtoi(first) % PIECES;
            step  = group_step[group];
            base  = phase * phase_pieces;
            shown = response_pieces[response][phase] < pieces ? response_pieces[response][phase] : pieces;
            for (int piece = 0; piece < pieces; piece++) begin
                piece_charge[slot] += piece < shown ? step * phase_charge[response][base + piece] : step * grid_ns;
                slot++;
                if (slot == PIECES) slot = 0;
            end
            if (first + pieces - 1.0 > last_piece) last_piece = first + pieces - 1.0;
            response_due <= #((first * grid_ps - now) * 0.001) first;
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

    // Play the step responses on a grid of shape_step_ns
    // Every grid step holds the exact mean of the responses over it, so that every change keeps its charge.
    real shaped = 0.0;

    always @(response_due) begin : play_shapes
        real piece;
        piece = $floor($realtime / grid_ns + 0.5);
        while (piece <= last_piece) begin
            shaped = piece_charge[$rtoi(piece) % PIECES] / grid_ns;
            piece_charge[$rtoi(piece) % PIECES] = 0.0;
            #(grid_ns);
            piece += 1.0;
        end

        // rest until the next response begins
        shaped = 0.0;
    end

    // Solve each load for its current
    // A cell's current moves with the voltage on its side, i = i0 + g (v - v0), and v = vterm - 50 ohm x i.
    always @* begin
        outp_current = unit_scale * (current_p + shaped + conductance_p * (vterm - output_voltage)) /
                       (1.0 + unit_scale * conductance_p * LOAD);
        outn_current = unit_scale * (current_n - shaped + conductance_n * (vterm - output_voltage)) /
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
