`timescale 1ns / 1ps

module range_select_tb;

  logic       clk_decide = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp9 = 1'b0;
  logic       cmp3 = 1'b0;
  logic       force_mode = 1'b0;
  logic [1:0] force_range = 2'd0;
  logic [1:0] range;
  logic       sel9, sel3, sel1, bank;

  range_select dut (
    .clk_decide(clk_decide), .rst_n(rst_n), .cmp9(cmp9), .cmp3(cmp3),
    .\force (force_mode), .force_range(force_range),
    .range(range), .sel9(sel9), .sel3(sel3), .sel1(sel1), .bank(bank)
  );

  // reference model
  logic [1:0] model_hold9, model_hold3;
  logic       model_bank;
  logic       model_force [0:1];
  logic [1:0] model_force_code;
  logic [1:0] model_range;
  integer     failures = 0;
  integer     decisions = 0;
  integer     seen [0:2];

  task automatic model_reset();
    model_hold9 = 3;
    model_hold3 = 3;
    model_bank = 0;
    model_force[0] = 0;
    model_force[1] = 0;
    model_force_code = 0;
    model_range = 0;
  endtask

  task automatic model_decide();
    logic [1:0] automatic_range;
    if (!(cmp9 || model_hold9 != 0))
      automatic_range = 0;
    else if (!(cmp3 || model_hold3 != 0))
      automatic_range = 1;
    else
      automatic_range = 2;
    if (model_force[1])
      model_range = (model_force_code == 3) ? 2'd2 : model_force_code;
    else
      model_range = automatic_range;
    if (!model_force[0])
      model_force_code = force_range;
    model_force[1] = model_force[0];
    model_force[0] = force_mode;
    model_hold9 = cmp9 ? 3 : (model_hold9 != 0 ? model_hold9 - 1 : 0);
    model_hold3 = cmp3 ? 3 : (model_hold3 != 0 ? model_hold3 - 1 : 0);
    model_bank = !model_bank;
  endtask

  task automatic check(input string where);
    logic [2:0] selects;
    selects = {sel1, sel3, sel9};
    if ((^{range, selects, bank} === 1'bx) || range !== model_range || bank !== model_bank ||
        selects !== (3'b001 << model_range)) begin
      failures = failures + 1;
      $display("FAIL %s at %0t: range %b sel1/3/9 %b bank %b, expected range %0d bank %b",
               where, $time, range, selects, bank, model_range, model_bank);
    end
  endtask

  task automatic decide();
    #10 clk_decide = 1'b1;
    model_decide();
    #2 check("decision");
    #10 clk_decide = 1'b0;
    decisions = decisions + 1;
    if (model_range < 3)
      seen[model_range] = seen[model_range] + 1;
  endtask

  task automatic apply(input logic exceed9, input logic exceed3);
    cmp9 = exceed9;
    cmp3 = exceed3;
    decide();
  endtask

  initial begin
    seen[0] = 0;
    seen[1] = 0;
    seen[2] = 0;
    model_reset();
    #1 rst_n = 1'b0;
    #4 check("reset");
    #5 rst_n = 1'b1;

    // ranges start as exceeded and come back after three decisions
    apply(0, 0);
    if (range !== 2'd2) begin
      failures = failures + 1;
      $display("FAIL a range came back at the first decision after reset");
    end
    apply(0, 0);
    apply(0, 0);
    apply(0, 0);
    if (range !== 2'd0) begin
      failures = failures + 1;
      $display("FAIL gain 9 did not come back three decisions after reset");
    end

    // highest gain in range
    apply(1, 0);
    apply(1, 1);

    // exceeded ranges stay out three more decisions
    repeat (3) begin
      apply(0, 0);
      if (range !== 2'd2) begin
        failures = failures + 1;
        $display("FAIL a range exceeded within three decisions came back");
      end
    end
    apply(0, 0);
    if (range !== 2'd0) begin
      failures = failures + 1;
      $display("FAIL gain 9 stayed out after its hold-off");
    end
    apply(1, 0);
    apply(0, 0);
    apply(0, 1);
    apply(0, 0);

    // the hold-off runs on under force
    force_range = 2'd0;
    force_mode = 1'b1;
    apply(1, 1);
    apply(1, 1);
    force_mode = 1'b0;
    apply(0, 0);
    apply(0, 0);
    apply(0, 0);
    if (range !== 2'd2) begin
      failures = failures + 1;
      $display("FAIL a range exceeded under force came back early");
    end
    repeat (4) apply(0, 0);

    // force reaches range at the third decision
    force_range = 2'd1;
    force_mode = 1'b1;
    apply(0, 0);
    apply(0, 0);
    apply(1, 1);
    if (range !== 2'd1) begin
      failures = failures + 1;
      $display("FAIL force did not reach the range in three decisions");
    end

    // a code changed while forced is not taken, so its bits never arrive apart
    force_range = 2'b10;
    repeat (4) begin
      apply(0, 0);
      if (range !== 2'd1) begin
        failures = failures + 1;
        $display("FAIL a code changed under force reached the range");
      end
    end
    force_mode = 1'b0;
    apply(0, 0);
    force_mode = 1'b1;
    apply(0, 0);
    apply(0, 0);
    apply(0, 0);
    if (range !== 2'd2) begin
      failures = failures + 1;
      $display("FAIL the new code was not taken after FORCE went low");
    end
    force_range = 2'd3;
    apply(0, 0);
    apply(0, 0);
    force_range = 2'd0;
    apply(1, 1);
    apply(1, 1);
    force_mode = 1'b0;
    apply(0, 0);
    apply(0, 0);

    // random sequence, force changed away from the clock edge
    repeat (2000) begin
      cmp9 = $urandom % 2;
      cmp3 = cmp9 ? $urandom % 2 : 1'b0;
      if ($urandom % 16 == 0)
        force_mode = !force_mode;
      if ($urandom % 8 == 0)
        force_range = $urandom % 4;
      decide();
    end

    // asynchronous reset mid-sequence
    apply(1, 1);
    #3 rst_n = 1'b0;
    model_reset();
    #1 check("reset while running");
    #3 rst_n = 1'b1;
    apply(0, 0);

    if (seen[0] == 0 || seen[1] == 0 || seen[2] == 0) begin
      failures = failures + 1;
      $display("FAIL not every range was selected");
    end
    $display("range_select_tb: %0d decisions, %0d failures", decisions, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
