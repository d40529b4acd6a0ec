module logic_broken_tb;
  initial begin
    $display("checks = 1")
  end
endmodule
