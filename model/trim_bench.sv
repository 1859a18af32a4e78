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
    integer words = 3;     // words written, counted from the release
    integer code = 0;      // signed trim code
    integer seed = 1;
    real    offset = 0.0;  // comparator threshold at code 0, volts at v1
    real    dc = 0.0;      // volts, differential
    reg [8*256-1:0] path;  // file name, 256 characters at most

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [4:0]  trim;
    logic        bitstream, din;
    logic [15:0] dout;
    logic        valid;

    integer file;
    integer cycle = 0;  // rising edges since the release
    integer count = 0;

    agatrickle_model #(
        .A_IN(A_IN), .A_FB(A_FB), .BETA(BETA), .FIXED_CHARGE(FIXED_CHARGE), .VFB(VFB),
        .TRIM_STEP(TRIM_STEP), .TRIM_STEP_NEGATIVE(TRIM_STEP_NEGATIVE),
        .COMPARATOR_NOISE(COMPARATOR_NOISE), .NOISE(NOISE), .TEMPERATURE(TEMPERATURE)
    ) modulator (
        .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .dout(bitstream)
    );

    assign #(CLK_TO_DOUT) din = bitstream;

    decimator filter (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("words=%s", path)) begin
            $display("trim_bench: +words=PATH is required");
            $finish;
        end
        void'($value$plusargs("preset=%d", preset));
        void'($value$plusargs("count=%d", words));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("dc=%f", dc));
        trim = (code < 0) ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
        vin = dc;

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("trim_bench: can't open %0s", path);
            $finish;
        end

        // PART UNDER TEST
        // The model's threshold and noise seed are written during the preset, before any decision.
        #1;
        modulator.offset = offset;
        modulator.seed = seed;

        // PRESET
        // The release falls mid clk low, so the next clk rise is the first integration.
        #(preset * PERIOD + PERIOD / 4 - 1) rst_n = 1'b1;
    end

    // WORDS
    // Each line gives the rising edge since the release that loaded the word, and the word.
    always @(negedge clk) begin
        if (rst_n) begin
            cycle = cycle + 1;
            if (valid === 1'b1) begin
                count = count + 1;
                $fwrite(file, "word %0d %0d\n", cycle, dout);
                if (count == words) begin
                    $fwrite(file, "end %0d\n", count);
                    $fclose(file);
                    $finish;
                end
            end
        end
    end

endmodule
