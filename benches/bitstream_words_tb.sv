// Icarus testbench that feeds a recorded modulator bitstream to the sinc2 decimator.
`timescale 1ns / 1ps

module bitstream_words_tb;

    localparam real    PERIOD = 10.0;       // ns
    localparam real    CLK_TO_DOUT = 0.3;   // as in the trim bench
    localparam integer CAPACITY = 8192;     // bits

    // STIMULUS, SET WITH PLUSARGS
    integer lead = 0;                 // zero bits ahead of the recorded ones
    reg [8*256-1:0] bits_path;

    reg          stream [0:CAPACITY-1];
    integer      length = 0;          // bits read from the file
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        din = 1'b0;
    logic [15:0] dout;
    logic        valid;

    integer file, status, value;
    integer edges = 0;                // rising edges so far

    decimator filter (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));
    word_log log (.clk(clk), .rst_n(rst_n), .dout(dout), .valid(valid));  // +words=PATH, +count=N

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) begin
            $display("bitstream_words_tb: +bits=PATH is required");
            $finish;
        end
        void'($value$plusargs("lead=%d", lead));

        // BITSTREAM
        // One bit a line. Anything else ends the bench before a word is written.
        file = $fopen(bits_path, "r");
        if (file == 0) begin
            $display("bitstream_words_tb: can't open %0s", bits_path);
            $finish;
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", value);
            if (status != 1 || (value != 0 && value != 1) || length == CAPACITY) begin
                $display("bitstream_words_tb: line %0d of %0s is not a bit", length + 1, bits_path);
                $finish;
            end
            stream[length] = value[0];
            length = length + 1;
        end
        $fclose(file);

        // RELEASE
        // rst_n rises mid clk low after the first rising edge, so the first bit driven is the
        // first one the integrators take. The lead of zero bits lets a later word, the first
        // whose window is whole, fall on the recorded bits.
        #(PERIOD + PERIOD / 4) rst_n = 1'b1;
    end

    // BITS
    // Recorded bit k leaves the macro CLK_TO_DOUT after rising edge lead + k.
    always @(posedge clk) begin
        if (edges == lead + length) begin
            $display("bitstream_words_tb: the bitstream ended after %0d bits", length);
            $finish;
        end
        din <= #(CLK_TO_DOUT) (edges < lead) ? 1'b0 : stream[edges - lead];
        edges = edges + 1;
    end

endmodule
