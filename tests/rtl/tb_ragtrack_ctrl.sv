// Directed testbench of the Ragtrack control logic.
`timescale 1ns/1ps

module tb_ragtrack_ctrl;

  logic       CLK = 1'b0, RST_N = 1'b1, DEC = 1'b0, TEST = 1'b0;
  logic [7:0] FCODE = 8'h00;
  logic [4:0] C;
  logic [2:0] F;
  logic       COARSE_HALF, FINE_HALF;
  logic [7:0] CODE;
  logic       RANGE, OVR, DOUT;

  integer failures = 0;
  integer unknowns = 0;
  integer case_failures = 0;
  string  case_name = "reset";

  ragtrack_ctrl dut (.*);

  // 1 MHz CLOCK
  always #500 CLK = ~CLK;

  // CHECKS
  task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
    if (got !== want) begin
      $display("MISMATCH %s %s got %h want %h at %0t", case_name, what, got, want, $time);
      failures      += 1;
      case_failures += 1;
    end
  endtask

  task automatic check_known;
    if ((^{C, F, COARSE_HALF, FINE_HALF, CODE, RANGE, OVR, DOUT}) === 1'bx) begin
      $display("UNKNOWN %s C=%b F=%b COARSE_HALF=%b FINE_HALF=%b CODE=%b RANGE=%b OVR=%b DOUT=%b at %0t",
               case_name, C, F, COARSE_HALF, FINE_HALF, CODE, RANGE, OVR, DOUT, $time);
      unknowns      += 1;
      case_failures += 1;
    end
  endtask

  task automatic expect_state(input logic [7:0] dac, input logic [7:0] code, input logic ovr);
    check("DAC", {C, F}, dac);
    check("COARSE_HALF", COARSE_HALF, dac >= 8'd16);
    check("FINE_HALF", FINE_HALF, dac < 8'd16);
    check("CODE", CODE, code);
    check("RANGE", RANGE, code >= 8'd16);
    check("OVR", OVR, ovr);
    check("DOUT", DOUT, DEC);
  endtask

  // The latch decides just after the rising edge and the count moves on the
  // falling edge, so every check is made 10 ns after the falling edge.
  task automatic clocks(input integer count, input logic decision);
    repeat (count) begin
      @(posedge CLK);
      #50 DEC = decision;
      @(negedge CLK);
      #10 check_known;
    end
  endtask

  task automatic start_case(input string name);
    case_name     = name;
    case_failures = 0;
  endtask

  task automatic end_case;
    $display("CASE %s %s", case_name, case_failures == 0 ? "pass" : "fail");
  endtask

  task automatic reset;
    @(posedge CLK);
    #100 RST_N = 1'b0;
    #10 check_known;
    expect_state(8'h00, 8'h00, 1'b0);
    @(posedge CLK);
    #100 RST_N = 1'b1;
  endtask

  integer step;

  initial begin
    // RESET WITH NO LOAD
    start_case("no_load");
    reset;
    clocks(3, 1'b0);
    expect_state(8'h00, 8'h00, 1'b0);
    clocks(10, 1'b0);
    expect_state(8'h00, 8'h00, 1'b0);
    end_case;

    // LOAD BEYOND FULL SCALE
    start_case("overload");
    reset;
    clocks(2, 1'b0);                  // release synchroniser
    for (step = 1; step <= 16; step += 1) begin
      clocks(1, 1'b1);
      check("count", {C, F}, step);
    end
    for (step = 1; step <= 29; step += 1) begin
      clocks(1, 1'b1);
      check("count", {C, F}, 8'd16 + 8'd8 * step);
      check("fine", F, 3'd0);
    end
    expect_state(8'hF8, 8'hF8, 1'b1);
    clocks(5, 1'b1);
    expect_state(8'hF8, 8'hF8, 1'b1);
    clocks(1, 1'b0);
    expect_state(8'hF0, 8'hF8, 1'b0);
    end_case;

    // HANDOVER UP AND DOWN
    start_case("handover");
    reset;
    clocks(2, 1'b0);
    clocks(15, 1'b1);
    expect_state(8'h0F, 8'h0F, 1'b0);
    for (step = 0; step < 3; step += 1) begin
      clocks(1, 1'b1);
      expect_state(8'h10, 8'h10, 1'b0);
      clocks(1, 1'b0);
      expect_state(8'h0F, 8'h10, 1'b0);
    end
    clocks(1, 1'b1);
    clocks(1, 1'b1);
    expect_state(8'h18, 8'h18, 1'b0);
    clocks(1, 1'b0);
    expect_state(8'h10, 8'h18, 1'b0);
    clocks(1, 1'b0);
    expect_state(8'h0F, 8'h10, 1'b0);
    end_case;

    // TEST MODE WITH A NON-TRACKING CODE
    start_case("test_0x13");
    reset;
    clocks(2, 1'b0);
    clocks(5, 1'b1);
    #100 FCODE = 8'h13;
    TEST = 1'b1;
    #1 check("DAC", {C, F}, 8'h13);
    for (step = 0; step < 6; step += 1) begin
      clocks(1, step[0]);
      check("DAC", {C, F}, 8'h13);
      check("OVR", OVR, 1'b0);
      check("DOUT", DOUT, DEC);
    end
    #100 TEST = 1'b0;
    #1 check("DAC", {C, F}, 8'h10);
    clocks(1, 1'b1);
    expect_state(8'h10, 8'h10, 1'b0);
    clocks(1, 1'b0);
    expect_state(8'h0F, 8'h10, 1'b0);
    end_case;

    // TEST MODE ABOVE FULL SCALE
    start_case("test_0xFF");
    reset;
    clocks(2, 1'b0);
    #100 FCODE = 8'hFF;
    TEST = 1'b1;
    #1 check("DAC", {C, F}, 8'hFF);
    for (step = 0; step < 6; step += 1) begin
      clocks(1, step[0]);
      check("DAC", {C, F}, 8'hFF);
      check("OVR", OVR, 1'b0);
      check("DOUT", DOUT, DEC);
    end
    #100 TEST = 1'b0;
    #1 check("DAC", {C, F}, 8'hF8);
    clocks(2, 1'b1);
    expect_state(8'hF8, 8'hF8, 1'b1);
    clocks(1, 1'b0);
    expect_state(8'hF0, 8'hF8, 1'b0);
    end_case;

    $display("failures %0d", failures);
    $display("unknown_outputs %0d", unknowns);
    if (failures != 0 || unknowns != 0) $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
