`timescale 1ns/100ps

module pohx6_ctrl_reset_tb;

  localparam integer SEED = 14;
  localparam integer COPIES = 4;           // one for each level of EN and gates_low held in reset
  localparam integer IDLE_CYCLES = 3;      // clock running, flops unknown, before RST
  localparam integer RESET_CYCLES = 3;
  localparam integer RUN_CYCLES = 2000;
  localparam integer MAX_CYCLES = 4000;
  localparam integer SHOWN = 20;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic [COPIES-1:0] en;
  logic [COPIES-1:0] gates_low;
  wire [COPIES-1:0] drv_en, bias_en;

  integer seed = SEED;
  integer checks = 0;
  integer unknowns = 0;
  integer cycle = 0;
  logic watching = 1'b0;

  genvar copy;
  generate
    for (copy = 0; copy < COPIES; copy = copy + 1) begin : dut
      pohx6_ctrl ctrl (
        .clk(clk), .rst(rst), .en(en[copy]), .gates_low(gates_low[copy]),
        .drv_en(drv_en[copy]), .bias_en(bias_en[copy])
      );
    end
  endgenerate

  always #5 clk = ~clk;

  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > MAX_CYCLES) begin
      $display("timeout: no summary after %0d cycles", MAX_CYCLES);
      $fatal(1);
    end
  end

  // CHECKS
  task automatic look(input string where);
    integer index;
    for (index = 0; index < COPIES; index = index + 1) begin
      checks = checks + 2;
      if ($isunknown(drv_en[index])) begin
        unknowns = unknowns + 1;
        if (unknowns <= SHOWN)
          $display("UNKNOWN at %0t ns (%s): copy %0d drv_en = %b", $time, where, index, drv_en[index]);
      end
      if ($isunknown(bias_en[index])) begin
        unknowns = unknowns + 1;
        if (unknowns <= SHOWN)
          $display("UNKNOWN at %0t ns (%s): copy %0d bias_en = %b", $time, where, index, bias_en[index]);
      end
    end
  endtask

  always @(negedge clk) if (watching) look("mid-cycle");
  always @(posedge clk) if (watching) #1 look("after the edge");

  // drv_en is set at once, before any edge
  always @(posedge rst) begin
    #0.2;
    checks = checks + COPIES;
    for (int index = 0; index < COPIES; index = index + 1)
      if ($isunknown(drv_en[index])) begin
        unknowns = unknowns + 1;
        $display("UNKNOWN at %0t ns (RST): copy %0d drv_en = %b", $time, index, drv_en[index]);
      end
  end

  integer count;

  initial begin
    en = 4'b1010;
    gates_low = 4'b1100;

    // RESET WITH THE CLOCK RUNNING
    repeat (IDLE_CYCLES) @(posedge clk);
    #2.5 rst = 1'b1;

    // The EN synchroniser has no reset, so bias_en is known only after two edges in reset.
    repeat (2) @(posedge clk);
    #0.5 watching = 1'b1;
    repeat (RESET_CYCLES - 2) @(posedge clk);
    #2.5 rst = 1'b0;

    // RUNNING, INPUTS AND RST AT RANDOM
    for (count = 0; count < RUN_CYCLES; count = count + 1) begin
      @(posedge clk);
      #(1.5 + {$random(seed)} % 3);
      en = en ^ ($random(seed) & $random(seed));
      #1;
      gates_low = gates_low ^ ($random(seed) & $random(seed));
      #1;
      if ({$random(seed)} % 64 == 0) rst = 1'b1;
      else if (rst) rst = 1'b0;
    end
    rst = 1'b0;
    repeat (4) @(posedge clk);
    #2;

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
