`timescale 1ns / 1ps

module range_select (
  input  logic       clk_decide,
  input  logic       rst_n,
  input  logic       cmp9,
  input  logic       cmp3,
  input  logic       \force ,
  input  logic [1:0] force_range,
  output logic [1:0] range,
  output logic       sel9,
  output logic       sel3,
  output logic       sel1,
  output logic       bank
);

  localparam logic [1:0] HOLD_DECISIONS = 2'd3;

  logic       force_meta, force_sync;
  logic [1:0] force_code;
  logic [1:0] hold9, hold3;
  logic [1:0] automatic_range, next_range;

  // force synchroniser
  // FORCE_RANGE is taken only while FORCE is low and held while it is high, so its two bits
  // never reach the range one decision apart
  always_ff @(posedge clk_decide or negedge rst_n) begin
    if (!rst_n) begin
      force_meta <= 1'b0;
      force_sync <= 1'b0;
      force_code <= 2'd0;
    end else begin
      force_meta <= \force ;
      force_sync <= force_meta;
      if (!force_meta)
        force_code <= force_range;
    end
  end

  // an exceeded range stays out for three more decisions, until its stage and filter
  // have forgotten the clamp
  always_comb begin
    if (!(cmp9 || hold9 != 2'd0))
      automatic_range = 2'd0;
    else if (!(cmp3 || hold3 != 2'd0))
      automatic_range = 2'd1;
    else
      automatic_range = 2'd2;
  end

  // hold-off history runs in force mode too, and starts as exceeded
  always_ff @(posedge clk_decide or negedge rst_n) begin
    if (!rst_n) begin
      hold9 <= HOLD_DECISIONS;
      hold3 <= HOLD_DECISIONS;
    end else begin
      hold9 <= cmp9 ? HOLD_DECISIONS : (hold9 != 2'd0 ? hold9 - 2'd1 : 2'd0);
      hold3 <= cmp3 ? HOLD_DECISIONS : (hold3 != 2'd0 ? hold3 - 2'd1 : 2'd0);
    end
  end

  // code 3 is reserved and selects gain 1
  always_comb begin
    if (force_sync)
      next_range = (force_code == 2'd3) ? 2'd2 : force_code;
    else
      next_range = automatic_range;
  end

  // decision registers
  always_ff @(posedge clk_decide or negedge rst_n) begin
    if (!rst_n) begin
      range     <= 2'd0;
      sel9      <= 1'b1;
      sel3      <= 1'b0;
      sel1      <= 1'b0;
      bank      <= 1'b0;
    end else begin
      range     <= next_range;
      sel9      <= (next_range == 2'd0);
      sel3      <= (next_range == 2'd1);
      sel1      <= (next_range == 2'd2);
      bank      <= ~bank;
    end
  end

endmodule
