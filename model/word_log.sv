// Writes each word that the sinc2 decimator loads to the file of +words, then ends the run.
`timescale 1ns / 1ps

module word_log (
    input logic        clk,
    input logic        rst_n,
    input logic [15:0] dout,
    input logic        valid
);

    integer words = 3;     // +count: words written, counted from the release
    reg [8*256-1:0] path;  // +words: file name, 256 characters at most
    integer file;
    integer cycle = 0;     // rising edges since the release
    integer count = 0;

    initial begin
        if (!$value$plusargs("words=%s", path)) begin
            $display("word_log: +words=PATH is required");
            $finish;
        end
        void'($value$plusargs("count=%d", words));
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("word_log: can't open %0s", path);
            $finish;
        end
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
