`timescale 1ns / 1ps

module range_select_reset_tb;

  logic       clk_decide = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp9 = 1'bx;
  logic       cmp3 = 1'bx;
  logic       force_mode = 1'bx;
  logic [1:0] force_range = 2'bxx;
  logic [1:0] range;
  logic       sel9, sel3, sel1, bank;
  integer     failures = 0;

  range_select dut (
    .clk_decide(clk_decide), .rst_n(rst_n), .cmp9(cmp9), .cmp3(cmp3),
    .\force (force_mode), .force_range(force_range),
    .range(range), .sel9(sel9), .sel3(sel3), .sel1(sel1), .bank(bank)
  );

  task automatic expect_known(input string where, input logic check_value);
    if ((^{range, sel9, sel3, sel1, bank}) === 1'bx) begin
      failures = failures + 1;
      $display("FAIL %s: unknown output range %b sel9 %b sel3 %b sel1 %b bank %b",
               where, range, sel9, sel3, sel1, bank);
    end else if (check_value && {range, sel9, sel3, sel1, bank} !== 6'b00_100_0) begin
      failures = failures + 1;
      $display("FAIL %s: range %b sel9 %b sel3 %b sel1 %b bank %b, expected range 0 on bank A",
               where, range, sel9, sel3, sel1, bank);
    end
  endtask

  // inputs unknown while reset is held
  initial begin
    #1 rst_n = 1'b0;
    #1 expect_known("reset with unknown inputs", 1);
    clk_decide = 1'b0;
    #1 clk_decide = 1'b1;
    #1 clk_decide = 1'b0;
    expect_known("clock during reset", 1);

    // release with known inputs, outputs must stay known every cycle
    cmp9 = 1'b0;
    cmp3 = 1'b0;
    force_mode = 1'b0;
    force_range = 2'd0;
    #2 rst_n = 1'b1;
    #1 expect_known("after release", 1);
    repeat (8) begin
      #5 clk_decide = 1'b1;
      #1 expect_known("after a decision", 0);
      #5 clk_decide = 1'b0;
    end

    // reset again from a running state
    cmp9 = 1'b1;
    cmp3 = 1'b1;
    #5 clk_decide = 1'b1;
    #5 clk_decide = 1'b0;
    rst_n = 1'b0;
    #1 expect_known("second reset", 1);

    $display("range_select_reset_tb: %0d failures", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
