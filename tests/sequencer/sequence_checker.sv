// Sequencer step checker

`timescale 1ns / 1ps

module sequence_checker #(
    parameter string NAME           = "dut",
    parameter int    PREBIAS_CYCLES = 8,
    parameter int    BIAS_CYCLES    = 40,
    parameter int    READY_CYCLES   = 64
) (
    input logic dclk,
    input logic rst_n,
    input logic pd,
    input logic checking,
    input logic ref_en,
    input logic prebias,
    input logic bias_en,
    input logic ready
);

    // Two synchroniser edges, then one edge into the output flops
    localparam int LATENCY = 3;

    localparam int OFF       = 0;
    localparam int PREBIAS   = 1;
    localparam int REFERENCE = 2;
    localparam int BIAS      = 3;
    localparam int READY     = 4;
    localparam int INVALID   = 5;

    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;
    int edges    = 0;
    int step     = OFF;
    int next_step;

    logic [3:0] outputs;
    logic [3:0] expected;
    logic       clear;

    assign outputs = {ref_en, prebias, bias_en, ready};
    assign clear   = pd || !rst_n;

    function automatic int step_of(logic [3:0] value);
        case (value)
            4'b0000: return OFF;
            4'b1100: return PREBIAS;
            4'b1000: return REFERENCE;
            4'b1010: return BIAS;
            4'b1011: return READY;
            default: return INVALID;
        endcase
    endfunction

    function automatic string step_name(int value);
        case (value)
            OFF:       return "off";
            PREBIAS:   return "prebias";
            REFERENCE: return "reference";
            BIAS:      return "bias";
            READY:     return "ready";
            default:   return "invalid";
        endcase
    endfunction

    function automatic logic [3:0] expected_at(int n);
        expected_at[3] = n >= LATENCY;
        expected_at[2] = n >= LATENCY && n < LATENCY + PREBIAS_CYCLES;
        expected_at[1] = n >= LATENCY + BIAS_CYCLES;
        expected_at[0] = n >= LATENCY + READY_CYCLES;
    endfunction

    task automatic check(string what, logic [3:0] want);
        if ($isunknown(outputs)) begin
            unknowns++;
            failed++;
            $display("FAIL %.2f ns %s %s: unknown outputs %b", $realtime, NAME, what, outputs);
        end else if (outputs !== want) begin
            failed++;
            $display("FAIL %.2f ns %s %s: outputs %b, expected %b (ref_en prebias bias_en ready)",
                     $realtime, NAME, what, outputs, want);
        end else begin
            passed++;
        end
    endtask

    // Count dclk edges since the clear was released
    always @(posedge dclk or posedge clear) begin
        if (clear) edges <= 0;
        else       edges <= edges + 1;
    end

    // Compare every cycle, away from the active edge
    always @(negedge dclk) begin
        if (checking) check($sformatf("edge %0d after release", edges), clear ? 4'b0000 : expected_at(edges));
    end

    // Check that steps only advance in order or fall back to off
    always @(outputs) begin
        if (checking && !$isunknown(outputs)) begin
            next_step = step_of(outputs);
            if (next_step != OFF && next_step != step && next_step != step + 1) begin
                failed++;
                $display("FAIL %.2f ns %s: step %s follows step %s", $realtime, NAME,
                         step_name(next_step), step_name(step));
            end
            step = next_step;
        end
    end

    // Clear with the clock stopped
    always @(posedge clear) begin
        if (checking) begin
            #0.1;
            check("asynchronous clear", 4'b0000);
        end
    end

endmodule
