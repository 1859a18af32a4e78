// Loop model that can't compile, as a missing semicolon leaves it.
module agatrickle_model (
    input logic clk
);
    real v1
endmodule
