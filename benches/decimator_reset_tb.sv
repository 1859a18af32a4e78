`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int RATIO = 167;
    localparam real PERIOD = 10.0;
    localparam real CLK_TO_DOUT = 0.3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] pattern = 16'hace1;
    logic        din;
    logic [15:0] dout;
    logic        valid;
    int          edges = 0;

    decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // INPUT BITS
    // A 16-bit LFSR stands in for the modulator, with the macro's clk to dout delay.
    always @(posedge clk)
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

    assign #(CLK_TO_DOUT) din = pattern[0];

    // UNKNOWN OUTPUTS
    // Checked on every falling edge from the first, which follows the first rising edge in reset.
    always @(negedge clk) begin
        edges++;
        if ((^{dout, valid}) === 1'bx)
            $display("unknown %0d %b %b", edges, dout, valid);
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    // RESETS OF ONE RISING EDGE
    // The first comes at power-up with every register unknown. The later ones take the second
    // edge of a word and the edge that would load a word.
    initial begin
        cycles(1);
        rst_n = 1'b1;
        cycles(3 * RATIO + 1);

        rst_n = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        cycles(2 * RATIO - 1);

        rst_n = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        cycles(3 * RATIO);

        $display("end %0d", edges);
        $finish(0);
    end

endmodule
