// Icarus testbench that runs the loop model from preset and writes the counted bits.
`timescale 1ns / 1ps

module model_bench;

    // LOOP, SET WITH iverilog -P
    parameter real A_IN = 0.00258;
    parameter real A_FB = 0.00258;
    parameter real BETA = 0.9893;
    parameter real FIXED_CHARGE = 0.0;  // volts on v1 a cycle
    parameter real VFB = 0.8;
    parameter real OFFSET = 0.0;
    parameter real TRIM_STEP = 1.45e-3;
    parameter real COMPARATOR_NOISE = 0.0;
    parameter integer NOISE = 0;
    parameter real TEMPERATURE = 27.0;
    parameter integer SEED = 1;

    localparam real PERIOD = 10.0;  // ns
    localparam real PI = 3.141592653589793;

    // STIMULUS, SET WITH PLUSARGS
    integer preset = 16;      // cycles with rst_n low
    integer cycles = 256;     // counted bits
    integer code = 0;         // signed trim code
    real    dc = 0.0;         // volts, differential
    real    amplitude = 0.0;  // volts, peak
    real    frequency = 0.0;  // Hz
    reg [8*256-1:0] path;  // file name, 256 characters at most

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [4:0] trim;
    logic       dout;

    integer file;
    integer count = 0;
    integer integration = 0;

    agatrickle_model #(
        .A_IN(A_IN), .A_FB(A_FB), .BETA(BETA), .FIXED_CHARGE(FIXED_CHARGE), .VFB(VFB),
        .OFFSET(OFFSET), .TRIM_STEP(TRIM_STEP), .COMPARATOR_NOISE(COMPARATOR_NOISE),
        .NOISE(NOISE), .TEMPERATURE(TEMPERATURE), .SEED(SEED)
    ) dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .dout(dout)
    );

    // clk rises at 5 ns + k * 10 ns, as in the transistor benches
    always #(PERIOD / 2) clk = ~clk;

    function automatic real input_at(input integer index);
        input_at = dc + amplitude * $sin(2.0 * PI * frequency * index * PERIOD * 1.0e-9);
    endfunction

    initial begin
        if (!$value$plusargs("bits=%s", path)) begin
            $display("model_bench: +bits=PATH is required");
            $finish;
        end
        void'($value$plusargs("preset=%d", preset));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        trim = (code < 0) ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
        vin = input_at(0);

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_bench: can't open %0s", path);
            $finish;
        end

        // PRESET
        // The release falls mid clk low, so the next clk rise is the first integration.
        #(preset * PERIOD + PERIOD / 4) rst_n = 1'b1;
    end

    // INPUT FOR THE NEXT INTEGRATION
    // It changes mid clk low, away from both edges that the model acts on.
    always @(negedge clk) begin
        #(PERIOD / 4);
        if (rst_n) vin = input_at(integration);
    end

    // COUNTED BITS
    // dout carries the first decision from the second clk rise after the release.
    always @(posedge clk) begin
        if (rst_n) begin
            integration = integration + 1;
            #1;
            if (integration >= 2) begin
                $fwrite(file, "%b", dout);
                count = count + 1;
                if (count % 64 == 0) $fwrite(file, "\n");
                if (count == cycles) begin
                    if (count % 64 != 0) $fwrite(file, "\n");
                    $fwrite(file, "end %0d\n", count);
                    $fclose(file);
                    $finish;
                end
            end
        end
    end

endmodule
