// Icarus testbench of the production trim, the loop model feeding the sinc2 decimator.
`timescale 1ns / 1ps

module trim_bench;

    // LOOP AND TRIM STEP, SET WITH iverilog -P
    parameter real A_IN = 0.00258;
    parameter real A_FB = 0.00258;
    parameter real BETA = 0.9893;
    parameter real FIXED_CHARGE = 0.0;  // volts on v1 a cycle
    parameter real VFB = 0.8;
    parameter real TRIM_STEP = 1.45e-3;
    parameter real TRIM_STEP_NEGATIVE = 1.45e-3;
    parameter real COMPARATOR_NOISE = 0.0;
    parameter integer NOISE = 0;
    parameter real TEMPERATURE = 27.0;

    localparam real PERIOD = 10.0;      // ns
    localparam real CLK_TO_DOUT = 0.3;  // the clocks bench reads 0.173 to 0.455 ns

    // PART AND STIMULUS, SET WITH PLUSARGS
    integer preset = 16;   // cycles with rst_n low
    integer code = 0;      // signed trim code
    integer seed = 1;
    real    offset = 0.0;  // comparator threshold at code 0, volts at v1
    real    dc = 0.0;      // volts, differential

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [4:0]  trim;
    logic        bitstream, din;
    logic [15:0] dout;
    logic        valid;

    agatrickle_model #(
        .A_IN(A_IN), .A_FB(A_FB), .BETA(BETA), .FIXED_CHARGE(FIXED_CHARGE), .VFB(VFB),
        .TRIM_STEP(TRIM_STEP), .TRIM_STEP_NEGATIVE(TRIM_STEP_NEGATIVE),
        .COMPARATOR_NOISE(COMPARATOR_NOISE), .NOISE(NOISE), .TEMPERATURE(TEMPERATURE)
    ) modulator (
        .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .dout(bitstream)
    );

    assign #(CLK_TO_DOUT) din = bitstream;

    decimator filter (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));
    word_log log (.clk(clk), .rst_n(rst_n), .dout(dout), .valid(valid));  // +words=PATH, +count=N

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        void'($value$plusargs("preset=%d", preset));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("dc=%f", dc));
        trim = (code < 0) ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
        vin = dc;

        // PART UNDER TEST
        // The model's threshold and noise seed are written during the preset, before any decision.
        #1;
        modulator.offset = offset;
        modulator.seed = seed;

        // PRESET
        // The release falls mid clk low, so the next clk rise is the first integration.
        #(preset * PERIOD + PERIOD / 4 - 1) rst_n = 1'b1;
    end

endmodule
