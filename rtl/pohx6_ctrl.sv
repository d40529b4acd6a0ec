// Enable sequencer that turns the bias off with EN and the drivers once the gates are low.
module pohx6_ctrl (
  input  logic clk,
  input  logic rst,
  input  logic en,
  input  logic gates_low,
  output logic drv_en,
  output logic bias_en
);

  logic en_meta, en_sync;
  logic flag_meta, flag_mid, flag_sync;

  // EN SYNCHRONISER
  // RST must never gate the bias, so these two flops have no reset.
  always_ff @(posedge clk) begin
    en_meta <= en;
    en_sync <= en_meta;
  end

  assign bias_en = en_sync;

  // FLAG SYNCHRONISER
  // One stage deeper than EN's, so after a reset EN is known before the flag can pass. Held
  // clear while EN is high, so a flag left over from before the bias started never ends the
  // next EN-off sequence early.
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      flag_meta <= 1'b0;
      flag_mid  <= 1'b0;
      flag_sync <= 1'b0;
    end else if (en_sync) begin
      flag_meta <= 1'b0;
      flag_mid  <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= gates_low;
      flag_mid  <= flag_meta;
      flag_sync <= flag_mid;
    end

  // DRIVER ENABLE
  always_ff @(posedge clk or posedge rst)
    if (rst)
      drv_en <= 1'b1;
    else if (en_sync)
      drv_en <= 1'b1;
    else if (flag_sync)
      drv_en <= 1'b0;

endmodule
