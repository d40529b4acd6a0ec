`timescale 1ns/100ps

module pohx6_ctrl_tb;

  localparam integer SEED = 14;
  localparam integer RANDOM_CYCLES = 20000;
  localparam integer MAX_CYCLES = 40000;
  localparam integer RAMP_CYCLES = 12;  // EN falling to gates_low rising
  localparam integer SHOWN = 20;        // mismatches printed in full

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic en = 1'b0;
  logic gates_low = 1'b0;
  wire drv_en, bias_en;

  integer seed = SEED;
  integer checks = 0;
  integer failures = 0;
  integer cycle = 0;
  logic hold_drv = 1'b0;  // drv_en must not fall while set

  pohx6_ctrl dut (
    .clk(clk), .rst(rst), .en(en), .gates_low(gates_low),
    .drv_en(drv_en), .bias_en(bias_en)
  );

  always #5 clk = ~clk;

  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > MAX_CYCLES) begin
      $display("timeout: no summary after %0d cycles", MAX_CYCLES);
      $fatal(1);
    end
  end

  // REFERENCE MODEL
  // Written from the sequence rules rather than the flops. bias_en is EN as sampled two edges
  // back, and the flag counts only after three edges with RST low and bias_en low.
  logic model_drv = 1'bx;
  logic en_seen [0:1];
  logic flag_seen [0:2];
  integer clean_edges = 0;
  wire model_bias = en_seen[1];

  initial begin
    en_seen[0] = 1'bx;
    en_seen[1] = 1'bx;
  end

  always @(posedge rst) begin
    model_drv = 1'b1;
    clean_edges = 0;
  end

  always @(posedge clk) begin
    if (!rst) begin
      if (en_seen[1] === 1'b1) begin
        model_drv = 1'b1;
        clean_edges = 0;
      end else if (en_seen[1] !== 1'b0)
        model_drv = 1'bx;
      else begin
        if (clean_edges >= 3 && flag_seen[2] === 1'b1)
          model_drv = 1'b0;
        clean_edges = clean_edges + 1;
      end
      flag_seen[2] = flag_seen[1];
      flag_seen[1] = flag_seen[0];
      flag_seen[0] = gates_low;
    end
    en_seen[1] = en_seen[0];
    en_seen[0] = en;
  end

  // CHECKS
  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= SHOWN)
      $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, what);
  endtask

  task automatic compare(input string where);
    checks = checks + 1;
    if (drv_en !== model_drv || bias_en !== model_bias)
      fail($sformatf("%s: drv_en %b (model %b), bias_en %b (model %b)",
                     where, drv_en, model_drv, bias_en, model_bias));
  endtask

  always @(negedge clk) compare("mid-cycle");
  always @(posedge clk) #1 compare("after the edge");
  always @(posedge rst) #0.2 compare("after RST");

  always @(negedge drv_en) begin
    checks = checks + 1;
    if (hold_drv) fail("drv_en fell while EN was high through reset");
  end

  task automatic expect_edges(input string what, input integer got, input integer wanted);
    checks = checks + 1;
    if (got != wanted) fail($sformatf("%s after %0d edges, expected %0d", what, got, wanted));
  endtask

  // STIMULUS HELPERS
  // Inputs move on half nanoseconds, 2.5 to 6.5 ns after a rising edge, so never on an edge or
  // at the instant of a compare, where the model's blocking update would race the flops.
  task automatic next(input integer count);
    repeat (count) @(posedge clk);
    #(2.5 + {$random(seed)} % 5);
  endtask

  // Power-up state of the EN synchroniser, given to the model too
  task power_up(input logic level);
    force dut.en_meta = level;
    force dut.en_sync = level;
    en_seen[0] = level;
    en_seen[1] = level;
    #0.1;
    release dut.en_meta;
    release dut.en_sync;
  endtask

  task automatic pulse_rst(input integer edges);
    rst = 1'b1;
    if (edges == 0) #1;
    else next(edges);
    rst = 1'b0;
  endtask

  task automatic settle_on;
    en = 1'b1;
    gates_low = 1'b0;
    pulse_rst(2);
    next(4);
  endtask

  integer count, point, width, step;

  initial begin
    // F3: EN HIGH THROUGH RESET, FLAG HIGH
    // Power-up with the EN synchroniser at either level and the gates still low, for every
    // reset length from a pulse between two edges to three edges.
    for (width = 0; width < 8; width = width + 1) begin
      #1;
      en = 1'b1;
      gates_low = 1'b1;
      power_up(width[2]);
      hold_drv = 1'b1;
      pulse_rst(width[1:0]);
      next(8);
      gates_low = 1'b0;
      next(4);
      hold_drv = 1'b0;
      checks = checks + 1;
      if (drv_en !== 1'b1) fail("drv_en low after reset with EN high");
    end

    // EN OFF AND ON
    settle_on();
    for (step = 0; step < 4; step = step + 1) begin
      en = 1'b0;
      count = 0;
      while (bias_en !== 1'b0 && count < 10) begin @(posedge clk); #1 count = count + 1; end
      expect_edges("bias_en fell", count, 2);
      next(RAMP_CYCLES + step);
      checks = checks + 1;
      if (drv_en !== 1'b1) fail("drv_en fell before gates_low");
      gates_low = 1'b1;
      count = 0;
      while (drv_en !== 1'b0 && count < 10) begin @(posedge clk); #1 count = count + 1; end
      expect_edges("drv_en fell", count, 4);
      next(3 + step);
      en = 1'b1;
      count = 0;
      while (bias_en !== 1'b1 && count < 10) begin @(posedge clk); #1 count = count + 1; end
      expect_edges("bias_en rose", count, 2);
      while (drv_en !== 1'b1 && count < 10) begin @(posedge clk); #1 count = count + 1; end
      expect_edges("drv_en rose", count, 3);
      next(5 + step);
      gates_low = 1'b0;
      next(6);
    end

    // RST AT EVERY POINT OF THE EN-OFF SEQUENCE
    // From EN falling, through the ramp, to after drv_en has fallen.
    for (width = 0; width <= 2; width = width + 1)
      for (point = 0; point <= RAMP_CYCLES + 6; point = point + 1) begin
        settle_on();
        en = 1'b0;
        for (step = 0; step < point; step = step + 1) begin
          next(1);
          if (step == RAMP_CYCLES - 1) gates_low = 1'b1;
        end
        pulse_rst(width);
        checks = checks + 1;
        if (drv_en !== 1'b1) fail("drv_en low after RST");
        if (point < RAMP_CYCLES) next(RAMP_CYCLES - point);
        gates_low = 1'b1;
        count = 0;
        while (drv_en !== 1'b0 && count < 10) begin @(posedge clk); #1 count = count + 1; end
        expect_edges("drv_en fell after RST", count, 4);
        next(2);
      end

    // EN TOGGLING QUICKLY
    for (step = 0; step < 2; step = step + 1) begin
      settle_on();
      gates_low = step[0];
      for (count = 0; count < 40; count = count + 1) begin
        next(1 + {$random(seed)} % 3);
        en = ~en;
        if (count % 4 == 0) begin #1 en = ~en; end  // a pulse between two edges
      end
      next(6);
    end

    // GATES_LOW TOGGLING, EN HIGH AND LOW
    for (step = 0; step < 2; step = step + 1) begin
      settle_on();
      en = step[0];
      for (count = 0; count < 40; count = count + 1) begin
        next(1 + {$random(seed)} % 4);
        gates_low = ~gates_low;
      end
      next(6);
    end

    // RANDOM
    settle_on();
    for (count = 0; count < RANDOM_CYCLES; count = count + 1) begin
      @(posedge clk);
      #(1.5 + {$random(seed)} % 3);
      if ({$random(seed)} % 8 == 0) en = ~en;
      #1;
      if ({$random(seed)} % 8 == 0) gates_low = ~gates_low;
      #1;
      if ({$random(seed)} % 64 == 0) rst = 1'b1;
      else if (rst && {$random(seed)} % 2 == 0) rst = 1'b0;
      #1;
      if (rst && {$random(seed)} % 4 == 0) rst = 1'b0;
    end
    rst = 1'b0;
    next(6);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
