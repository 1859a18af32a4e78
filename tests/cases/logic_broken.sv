module logic_broken;
    initial $display("end 1")
endmodule
