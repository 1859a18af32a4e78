// Sinc2 decimator by 167 for the modulator bitstream.
module decimator (
    input  logic        clk,
    input  logic        rst_n,  // synchronous, active low
    input  logic        din,
    output logic [15:0] dout,
    output logic        valid
);

    localparam int RATIO = 167;

    logic        din_captured;
    logic [7:0]  phase;
    logic [15:0] integrator1, integrator2;
    logic [15:0] comb1_delay, comb2_delay;
    logic [15:0] comb1;

    // INPUT CAPTURE
    // The macro's dout moves 0.17 to 0.46 ns after the clk rise, so it is taken on the fall,
    // half a period away from either edge of its window.
    always_ff @(negedge clk)
        din_captured <= din;

    // INTEGRATORS
    // The sums wrap around in 16 bits. The combs undo the wrap exactly, because the gain of
    // 167 squared (27889) fits in 16 bits.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
        end else begin
            integrator1 <= integrator1 + {15'd0, din_captured};
            integrator2 <= integrator2 + integrator1;
        end
    end

    // DECIMATION PHASE
    always_ff @(posedge clk) begin
        if (!rst_n)
            phase <= '0;
        else if (phase == 8'(RATIO - 1))
            phase <= '0;
        else
            phase <= phase + 8'd1;
    end

    // COMBS AT THE OUTPUT RATE
    assign comb1 = integrator2 - comb1_delay;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            dout <= '0;
            valid <= 1'b0;
        end else begin
            valid <= (phase == 8'(RATIO - 1));
            if (phase == 8'(RATIO - 1)) begin
                comb1_delay <= integrator2;
                comb2_delay <= comb1;
                dout <= comb1 - comb2_delay;
            end
        end
    end

endmodule
