`timescale 1ns/100ps
module logic_endless_tb;
  logic clk = 1'b0;
  integer cycle = 0;
  always #5 clk = ~clk;
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > 100) begin
      $display("timeout: no summary after 100 cycles");
      $fatal(1);
    end
  end
endmodule
