// Real-number model of the Agatrickle loop, one integration and one decision a clock cycle.
`timescale 1ns / 1ps

module agatrickle_model #(
    // LOOP, FROM THE STEP FIT AT THE CORNER
    parameter real A_IN = 0.00258,
    parameter real A_FB = 0.00258,
    parameter real BETA = 0.9893,
    parameter real FIXED_CHARGE = 0.0,  // c, volts on v1 a cycle
    parameter real VFB = 0.8,           // vrefp - vrefn

    // COMPARATOR
    parameter real OFFSET = 0.0,            // threshold at trim code 0, volts at v1
    parameter real TRIM_STEP = 1.45e-3,     // threshold change a code
    parameter real TRIM_STEP_NEGATIVE = TRIM_STEP,  // the same for codes with trim[4] set
    parameter real COMPARATOR_NOISE = 0.0,  // rms a decision, an estimate from .noise

    // NOISE SOURCES
    parameter integer NOISE = 0,            // 0 leaves both noise sources out
    parameter real TEMPERATURE = 27.0,      // degrees C, for kT/C
    parameter real C1 = 10e-12,
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,   // differential input, volts
    input  logic [4:0] trim,  // trim[4] set makes the code negative
    output logic       dout
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KT_RMS = $sqrt(2.0 * BOLTZMANN * (TEMPERATURE + 273.15) / (C1 * A_IN));
    localparam real UNIT = 1.0e-6;  // $dist_normal draws whole numbers, in millionths of a sigma

    real    v1;
    logic   decision;

    // A bench may overwrite these two during the preset, so that one compile serves many parts.
    real    offset = OFFSET;
    integer seed = SEED;

    function automatic real gaussian(input real sigma);
        gaussian = (NOISE != 0) ? sigma * UNIT * $dist_normal(seed, 0, 1000000) : 0.0;
    endfunction

    function automatic real trim_shift(input logic [4:0] bits);
        trim_shift = bits[4] ? -TRIM_STEP_NEGATIVE * int'(bits[3:0]) : TRIM_STEP * int'(bits[3:0]);
    endfunction

    // INTEGRATION, CLK HIGH
    // The feedback of each phase comes from the decision of the phase before, which the output
    // flop hands to dout at the same edge.
    always @(posedge clk) begin
        if (!rst_n) begin
            v1 = 0.0;
            decision = 1'b0;
            dout <= 1'b0;
        end else begin
            dout <= decision;
            v1 = BETA * v1 + A_IN * (vin + gaussian(KT_RMS))
                 - A_FB * (decision ? VFB : -VFB) + FIXED_CHARGE;
        end
    end

    // DECISION, CLK LOW
    always @(negedge clk) begin
        if (rst_n)
            decision = (v1 + gaussian(COMPARATOR_NOISE)) > (offset + trim_shift(trim));
    end

endmodule
