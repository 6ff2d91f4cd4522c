// mmdac6 wake sequencer

// Counts are dclk cycles after the synchroniser sees pd low. The output settles
// about 35 ns after bias_en at every corner, so ready follows bias_en by 60 ns.
module mmdac6_sequencer #(
    parameter int PREBIAS_CYCLES = 8,
    parameter int BIAS_CYCLES    = 40,
    parameter int READY_CYCLES   = 64
) (
    input  logic dclk,
    input  logic rst_n,
    input  logic pd,
    output logic ref_en,
    output logic prebias,
    output logic bias_en,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic                  clear_n;
    logic [1:0]            sync;
    logic                  awake;
    logic [COUNT_BITS-1:0] count;

    // Clear everything without a clock
    assign clear_n = rst_n & ~pd;

    // Synchronise the release of pd
    always_ff @(posedge dclk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign awake = sync[1];

    // Count cycles since wake and register every output.
    // The release of clear_n is asynchronous to dclk for these flops too, but
    // their inputs hold the cleared values until awake rises two edges later,
    // so a recovery violation here cannot change a state.
    always_ff @(posedge dclk or negedge clear_n) begin
        if (!clear_n) begin
            count   <= '0;
            ref_en  <= 1'b0;
            prebias <= 1'b0;
            bias_en <= 1'b0;
            ready   <= 1'b0;
        end else if (awake) begin
            if (count != COUNT_BITS'(READY_CYCLES)) count <= count + 1'b1;
            ref_en  <= 1'b1;
            prebias <= count < COUNT_BITS'(PREBIAS_CYCLES);
            bias_en <= count >= COUNT_BITS'(BIAS_CYCLES);
            ready   <= count >= COUNT_BITS'(READY_CYCLES);
        end
    end

endmodule
