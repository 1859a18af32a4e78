`timescale 1ns / 1ps

module decimator_tb;

    localparam int RATIO = 167;
    localparam int SPAN = 2 * RATIO - 1;  // input bits in one output word
    localparam real PERIOD = 10.0;
    localparam real CLK_TO_DOUT = 0.3;    // the clocks bench reads 0.173 to 0.455 ns
    localparam real PI = 3.141592653589793;

    // STEP FIT AT TT
    // Extracted integrator, clean-clone CI of commit 09fd661: a_in/a_fb = 0.998, 1 - beta = 0.0107,
    // c = +0.010 uV. Noise is left out, so every run gives the same bitstream.
    localparam real A_IN = 0.00258;
    localparam real A_FB = A_IN / 0.998;
    localparam real BETA = 0.9893;
    localparam real FIXED_CHARGE = 0.010e-6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic        bitstream, din;
    logic [15:0] dout;
    logic        valid;

    agatrickle_model #(
        .A_IN(A_IN), .A_FB(A_FB), .BETA(BETA), .FIXED_CHARGE(FIXED_CHARGE)
    ) modulator (
        .clk(clk), .rst_n(rst_n), .vin(vin), .trim(5'b00000), .dout(bitstream)
    );

    assign #(CLK_TO_DOUT) din = bitstream;

    decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE
    // A ring of the bits taken on the last falling edges, zero before the reset was released.
    // Bit j is the one taken just before rising edge j, and the word that edge j loads weighs
    // bits j - 2 down to j - 2N with 1, 2, ... N ... 2, 1.
    localparam int DEPTH = SPAN + 2;

    logic history [0:DEPTH - 1];
    int   newest = 0;
    int   cycle = -1;  // rising edges since the release, -1 in reset
    int   edges = 0;
    int   expected;

    function automatic int weight(input int distance);
        weight = (distance <= RATIO) ? distance : 2 * RATIO - distance;
    endfunction

    function automatic int reference();
        int sum = 0;
        for (int distance = 1; distance <= SPAN; distance++)
            sum += weight(distance) * int'(history[(newest - distance - 1 + DEPTH) % DEPTH]);
        reference = sum;
    endfunction

    // CHECKS ON EACH FALLING EDGE
    // The outputs show the last rising edge, and rst_n still holds the level that edge saw.
    // Icarus 13 gets $isunknown wrong in a process that has called a function, so the test
    // for x and z is a reduction.
    always @(negedge clk) begin
        edges++;
        if ((^{dout, valid}) === 1'bx)
            $display("unknown %0d %b %b", edges, dout, valid);

        if (!rst_n) begin
            cycle = -1;
            for (int k = 0; k < DEPTH; k++)
                history[k] = 1'b0;
            if (valid !== 1'b0)
                $display("strobe %0d", edges);
        end else begin
            cycle++;
            if (cycle % RATIO == RATIO - 1) begin
                expected = reference();
                if (valid === 1'b1)
                    $display("word %0d %0d %0d", edges, expected, dout);
                else
                    $display("word %0d %0d none", edges, expected);
            end else if (valid !== 1'b0) begin
                $display("strobe %0d", edges);
            end
        end

        newest = (newest + 1) % DEPTH;
        history[newest] = din;
    end

    // STIMULUS
    // Inputs and rst_n change 1 ns after a falling edge, clear of both clock edges.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    task automatic hold(input real level, input int words);
        vin = level;
        cycles(words * RATIO);
    endtask

    task automatic ramp(input real first, input real last, input int words);
        int total = words * RATIO;
        for (int n = 0; n < total; n++) begin
            vin = first + (last - first) * n / (total - 1);
            cycles(1);
        end
    endtask

    task automatic sine(input real amplitude, input real frequency, input int words);
        int total = words * RATIO;
        for (int n = 0; n < total; n++) begin
            vin = amplitude * $sin(2.0 * PI * frequency * n * PERIOD * 1e-9);
            cycles(1);
        end
    endtask

    initial begin
        cycles(16);
        rst_n = 1'b1;

        // DC STEPS
        // Beyond full scale the loop gives all zeros or all ones, so the words reach 0 and 27889.
        hold(-0.9, 4);
        hold(-0.6, 4);
        hold(0.0, 4);
        hold(0.4, 4);
        hold(0.9, 4);

        // RAMP OVER FULL SCALE
        ramp(-0.8, 0.8, 60);

        // SECOND RESET
        // Asserted in the middle of a word, so the words after it fail unless every register clears.
        cycles(71);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;

        // SLOW SINE, 20 KHZ
        sine(0.7, 20e3, 90);

        // ALL ONES AGAIN
        hold(0.9, 3);

        $display("end %0d", edges);
        $finish(0);
    end

endmodule
