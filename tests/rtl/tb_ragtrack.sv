// Self-checking testbench of the Ragtrack control logic, tracking through the real-number model.
`timescale 1ns/1ps

module tb_ragtrack;

  localparam int  CLOCK_LIMIT    = 20000;   // far beyond the stimulus, so a hung case stops the run
  localparam int  PRINT_LIMIT    = 20;      // failures printed per case
  // Steps of up to 150 mA are held to the specification's 40 clocks. The count needs 45 moves from 0 to 0xF8, so
  // larger steps are held to those and two clocks of latency.
  localparam int  SETTLE_CLOCKS  = 40;
  localparam real SPEC_STEP      = 150.0;   // mA
  localparam int  FULL_CLOCKS    = 47;
  localparam real TIE            = 1e-9;    // mA, a load on a code decides either way by rounding

  logic       CLK = 1'b0, RST_N = 1'b1, TEST = 1'b0;
  logic [7:0] FCODE = 8'h00;
  real        load_current = 0.0;
  logic [7:0] CODE;
  logic       RANGE, OVR, DOUT;
  real        sense_volts, load_volts;

  ragtrack dut (
    .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .FCODE(FCODE), .load_current(load_current),
    .CODE(CODE), .RANGE(RANGE), .OVR(OVR), .DOUT(DOUT), .sense_volts(sense_volts), .load_volts(load_volts)
  );

  // 1 MHZ CLOCK
  always #500 CLK = ~CLK;

  // CASE BOOKKEEPING
  string  case_name = "start";
  integer failures = 0;
  integer case_failures = 0;
  integer clock = 0;                        // samples taken
  real    load_ma = 0.0;

  task automatic fail(input string message);
    failures      += 1;
    case_failures += 1;
    if (case_failures <= PRINT_LIMIT) $display("FAIL %s clock %0d: %s", case_name, clock, message);
  endtask

  // CODE ARITHMETIC
  function automatic integer up_step(input integer count);
    return count < 16 ? 1 : 8;
  endfunction

  function automatic integer down_step(input integer count);
    return count <= 16 ? 1 : 8;
  endfunction

  // Each DAC sinks half an LSB of its range above the count.
  function automatic real sink(input logic [7:0] count);
    return count + (count < 16 ? 0.5 : 4.0);
  endfunction

  function automatic logic [7:0] tracking_code(input logic [7:0] code);
    if (code >= 8'hF8) return 8'hF8;
    if (code >= 8'h10) return {code[7:3], 3'b000};
    return code;
  endfunction

  function automatic logic [7:0] next_count(input logic [7:0] count, input logic up);
    if (up) return count == 8'hF8 ? count : count + up_step(count);
    return count == 8'h00 ? count : count - down_step(count);
  endfunction

  function automatic logic in_band(input logic [7:0] code, input real target);
    real error;
    if (target > 248.0) return code == 8'hF8;
    error = code - target;
    if (error < 0.0) error = -error;
    return error <= (target < 16.0 ? 1.0 : 8.0);
  endfunction

  // EDGE HISTORY
  // The count holds on the two falling edges after RST_N rises (synchronous release). TEST is sampled for the
  // hold, so the first falling edge in test steps once from FCODE clamped, by the decision in test, and the count
  // holds from the next edge until the first edge after TEST falls. The checks keep that count here.
  integer     release_falls = 3;
  logic       test_at_fall = 1'b0;
  logic       test_frozen = 1'b0;
  logic       reset_seen = 1'b0;
  logic [7:0] test_count, test_code;

  always @(negedge RST_N) begin
    release_falls = 0;
    reset_seen    = 1'b1;
  end

  always @(negedge CLK) begin
    if (RST_N && release_falls < 3) release_falls += 1;
    if (TEST) begin
      test_count = test_at_fall ? tracking_code(FCODE) : next_count(tracking_code(FCODE), DOUT);
      test_code  = test_count > tracking_code(FCODE) ? test_count : tracking_code(FCODE);
    end else if (test_at_fall) begin
      test_code = test_count;
    end
    test_frozen  = TEST || test_at_fall;
    test_at_fall = TEST;
  end

  // SETTLING
  logic   step_open = 1'b0;
  integer step_clock, settled_clock, step_limit;
  real    step_from, step_to;

  task automatic open_step(input real from_ma, input real to_ma);
    step_open     = 1'b1;
    step_clock    = clock;
    settled_clock = -1;
    step_from     = from_ma;
    step_to       = to_ma;
    step_limit    = (to_ma - from_ma <= SPEC_STEP && from_ma - to_ma <= SPEC_STEP) ? SETTLE_CLOCKS : FULL_CLOCKS;
  endtask

  task automatic close_step;
    integer settle;
    if (!step_open) return;
    step_open = 1'b0;
    if (settled_clock < 0 || clock - settled_clock < 3) begin
      fail($sformatf("no settling after the step from %0.2f to %0.2f mA", step_from, step_to));
      return;
    end
    settle = settled_clock - step_clock;
    $display("SETTLE %s %0.2f to %0.2f mA in %0d clocks, limit %0d", case_name, step_from, step_to, settle, step_limit);
    if (settle > step_limit)
      fail($sformatf("%0d clocks to settle from %0.2f to %0.2f mA, limit %0d", settle, step_from, step_to, step_limit));
  endtask

  // SCOREBOARD
  // One sample a clock, 200 ns after the rising edge: the decision is out and the count holds what the last
  // falling edge gave it.
  logic       scoring = 1'b0;
  logic       last_valid = 1'b0;
  logic [7:0] last_count;
  logic       last_decision;
  real        last_load;
  integer     handovers_up = 0, handovers_down = 0;
  logic       expect_zero = 1'b0;

  always @(posedge CLK) begin : scoreboard
    logic [7:0] count;
    integer     delta, want;
    real        margin;
    #200;
    clock += 1;
    count = {dut.C, dut.F};
    if (scoring) begin
      if ((^{CODE, RANGE, OVR, DOUT, count}) === 1'bx) begin
        fail($sformatf("unknown output CODE=%b RANGE=%b OVR=%b DOUT=%b C,F=%b", CODE, RANGE, OVR, DOUT, count));
        last_valid = 1'b0;
      end else if (!RST_N || reset_seen || release_falls <= 2) begin
        if (!TEST && count !== 8'h00) fail($sformatf("count %0d in reset", count));
        if (CODE !== 8'h00 || RANGE || OVR) fail($sformatf("CODE %0d RANGE %b OVR %b in reset", CODE, RANGE, OVR));
        last_valid    = !TEST;
        last_count    = 8'h00;
        last_decision = DOUT;
        last_load     = load_ma;
      end else if (TEST) begin
        if (count !== FCODE) fail($sformatf("DAC code %h in test with FCODE %h", count, FCODE));
        if (OVR) fail("OVR in test");
        if (DOUT !== (0.0 > dut.test_offset)) fail($sformatf("DOUT %b in test with a test offset of %g V", DOUT, dut.test_offset));
        last_valid = 1'b0;
      end else begin

        // STEP
        if (test_frozen) begin
          if (count !== test_count)
            fail($sformatf("count %0d after test with FCODE %h, want %0d", count, FCODE, test_count));
          if (CODE !== test_code) fail($sformatf("CODE %0d after test with the count at %0d, want %0d", CODE, count, test_code));
        end else if (last_valid) begin
          delta = count - last_count;
          want  = next_count(last_count, last_decision) - last_count;
          if (delta != 0 && delta != up_step(last_count) && delta != -down_step(last_count))
            fail($sformatf("count moved from %0d to %0d, more than one LSB", last_count, count));
          else if (delta != want)
            fail($sformatf("count moved from %0d to %0d on decision %b", last_count, count, last_decision));
          if ((last_load - sink(last_count) > up_step(last_count) && delta < 0) ||
              (sink(last_count) - last_load > down_step(last_count) && delta > 0))
            fail($sformatf("count moved from %0d to %0d, away from %0.2f mA", last_count, count, last_load));
          if (CODE !== (count > last_count ? count : last_count))
            fail($sformatf("CODE %0d after the count moved from %0d to %0d", CODE, last_count, count));
          if (last_count == 8'd15 && count == 8'd16) handovers_up += 1;
          if (last_count == 8'd16 && count == 8'd15) handovers_down += 1;
        end

        // CODE, DECISION AND FLAGS
        if (count > 8'hF8 || (count >= 8'h10 && count[2:0] != 3'b000))
          fail($sformatf("count %0d is not a tracking code", count));
        margin = load_ma - sink(count);
        if ((margin > TIE && !DOUT) || (margin < -TIE && DOUT))
          fail($sformatf("DOUT %b with the count at %0d and %0.2f mA", DOUT, count, load_ma));
        if (OVR !== (count == 8'hF8 && DOUT))
          fail($sformatf("OVR %b with the count at %0d and DOUT %b", OVR, count, DOUT));
        if (RANGE !== (CODE >= 8'h10)) fail($sformatf("RANGE %b with CODE %0d", RANGE, CODE));
        if (expect_zero && (count != 8'h00 || CODE != 8'h00)) fail($sformatf("count %0d CODE %0d with no load", count, CODE));
        if (step_open) settled_clock = in_band(CODE, step_to) ? (settled_clock < 0 ? clock : settled_clock) : -1;
        last_valid    = 1'b1;
        last_count    = count;
        last_decision = DOUT;
        last_load     = load_ma;
      end
    end
    reset_seen = 1'b0;
  end

  // FLAGS IN THE LOW HALF
  // The decision of the rising edge still holds after the count has moved, so OVR is checked again here, ahead
  // of the stimulus at 250 ns.
  always @(negedge CLK) begin : flags
    logic [7:0] count;
    #200;
    count = {dut.C, dut.F};
    if (scoring && (^{CODE, RANGE, OVR, DOUT, count}) !== 1'bx) begin
      if (OVR !== (count == 8'hF8 && DOUT && !TEST))
        fail($sformatf("OVR %b in the low half with the count at %0d, DOUT %b and TEST %b", OVR, count, DOUT, TEST));
      if (RANGE !== (CODE >= 8'h10)) fail($sformatf("RANGE %b in the low half with CODE %0d", RANGE, CODE));
    end
  end

  // STIMULUS
  // Every task returns 750 ns after a rising edge, in the low half, where loads and modes change.
  task automatic clocks(input integer count);
    repeat (count) @(posedge CLK);
    #750;
  endtask

  task automatic set_load(input real milliamps, input logic judged);
    close_step;
    if (judged) open_step(load_ma, milliamps);
    load_ma      = milliamps;
    load_current = milliamps * 1e-3;
  endtask

  task automatic start_case(input string name);
    case_name      = name;
    case_failures  = 0;
    handovers_up   = 0;
    handovers_down = 0;
  endtask

  task automatic end_case;
    close_step;
    if (case_failures > PRINT_LIMIT) $display("FAIL %s: %0d more not printed", case_name, case_failures - PRINT_LIMIT);
    $display("CASE %s %s", case_name, case_failures == 0 ? "pass" : "fail");
  endtask

  // Asserted and released 300 ns after a rising edge, or in the low half.
  task automatic reset(input logic low_half);
    close_step;
    if (!low_half) begin
      @(posedge CLK);
      #300;
    end
    RST_N = 1'b0;
    #10;
    if ({dut.C, dut.F} !== 8'h00 || CODE !== 8'h00 || RANGE !== 1'b0 || OVR !== 1'b0)
      fail($sformatf("C,F %h CODE %h RANGE %b OVR %b just after RST_N fell", {dut.C, dut.F}, CODE, RANGE, OVR));
    repeat (2) @(posedge CLK);
    #(low_half ? 750 : 300);
    RST_N   = 1'b1;
    scoring = 1'b1;
    open_step(0.0, load_ma);
    if (!low_half) #450;
  endtask

  // The model's test offset sets the decision in test, which the first falling edge in test steps by.
  task automatic enter_test(input logic [7:0] code, input logic decision);
    close_step;
    dut.test_offset = decision ? -0.1e-3 : 0.0;
    FCODE           = code;
    TEST            = 1'b1;
  endtask

  task automatic leave_test(input logic low_half);
    if (!low_half) begin
      @(posedge CLK);
      #300;
    end
    TEST = 1'b0;
    open_step(tracking_code(FCODE), load_ma);
    if (!low_half) #450;
  endtask

  // RANDOM DRAWS
  integer seed;

  function automatic integer draw(input integer span);
    integer value;
    value = $random(seed) % span;
    return value < 0 ? -value : value;
  endfunction

  // CASES
  task automatic no_load;
    start_case("no_load");
    set_load(0.0, 1'b0);
    reset(1'b0);
    expect_zero = 1'b1;
    clocks(30);
    expect_zero = 1'b0;
    end_case;
  endtask

  task automatic overload;
    integer step;
    start_case("overload");
    set_load(300.0, 1'b1);
    clocks(52);
    for (step = 0; step < 10; step += 1) begin
      clocks(1);
      if ({dut.C, dut.F} != 8'hF8 || CODE != 8'hF8 || !OVR)
        fail($sformatf("count %0d CODE %0d OVR %b beyond full scale", {dut.C, dut.F}, CODE, OVR));
    end

    // Just below 0xF8 the count bobbles and CODE holds the upper code
    set_load(247.9, 1'b1);
    clocks(12);
    for (step = 0; step < 8; step += 1) begin
      clocks(1);
      if (CODE != 8'hF8 || ({dut.C, dut.F} != 8'hF0 && {dut.C, dut.F} != 8'hF8))
        fail($sformatf("count %0d CODE %0d at 247.9 mA", {dut.C, dut.F}, CODE));
    end
    set_load(250.0, 1'b1);
    clocks(12);
    set_load(0.0, 1'b1);
    clocks(52);
    end_case;
  endtask

  task automatic handover;
    real milliamps;
    start_case("handover");
    set_load(15.5, 1'b1);
    clocks(45);
    set_load(20.0, 1'b1);
    clocks(12);
    set_load(16.0, 1'b1);
    clocks(12);
    set_load(15.0, 1'b1);
    clocks(12);
    for (milliamps = 30.0; milliamps > 5.0; milliamps -= 0.25) begin
      set_load(milliamps, 1'b0);
      clocks(1);
    end
    for (milliamps = 5.0; milliamps < 30.0; milliamps += 0.25) begin
      set_load(milliamps, 1'b0);
      clocks(1);
    end
    if (handovers_up == 0 || handovers_down == 0)
      fail($sformatf("%0d steps from 15 to 16 and %0d from 16 to 15", handovers_up, handovers_down));
    end_case;
  endtask

  task automatic test_exit(input logic [7:0] code, input logic decision, input real before_ma, input real after_ma,
                           input logic low_half);
    start_case($sformatf("test_exit_0x%h", code));
    set_load(before_ma, 1'b1);
    clocks(42);
    enter_test(code, decision);
    clocks(4);
    set_load(after_ma, 1'b0);
    clocks(1);
    leave_test(low_half);
    clocks(44);
    end_case;
  endtask

  task automatic reset_mid_track;
    start_case("reset_mid_track");
    set_load(150.0, 1'b1);
    clocks(40);
    reset(1'b0);
    clocks(42);
    reset(1'b1);
    clocks(42);
    end_case;
  endtask

  task automatic random_case(input integer first_seed);
    integer segment, kind, step;
    real    milliamps;
    seed = first_seed;
    start_case($sformatf("random_seed%0d", first_seed));
    for (segment = 0; segment < 40; segment += 1) begin
      kind = draw(8);
      if (kind < 4) begin

        // STEP OF AT MOST 150 MA, A QUARTER OF THEM NEAR THE HANDOVER
        milliamps = draw(4) == 0 ? 10.0 + draw(1201) / 100.0 : draw(30001) / 100.0;
        if (milliamps > load_ma + SPEC_STEP) milliamps = load_ma + SPEC_STEP;
        if (milliamps < load_ma - SPEC_STEP) milliamps = load_ma - SPEC_STEP;
        set_load(milliamps, 1'b1);
        clocks(44);
      end else if (kind < 7) begin

        // WALK OF UP TO 1 MA A CLOCK
        for (step = 0; step < 20; step += 1) begin
          milliamps = load_ma + (draw(201) - 100) / 100.0;
          set_load(milliamps < 0.0 ? 0.0 : milliamps, 1'b0);
          clocks(1);
        end
      end else begin

        // TEST VISIT WITH ANY FCODE
        enter_test(draw(256), draw(2));
        clocks(1 + draw(3));
        leave_test(draw(2));
        clocks(52);
      end
    end
    end_case;
  endtask

  initial begin : stimulus
    no_load;
    overload;
    handover;
    test_exit(8'h00, 1'b0, 40.0, 0.0, 1'b0);
    test_exit(8'h0F, 1'b1, 0.0, 15.5, 1'b1);
    test_exit(8'h10, 1'b0, 15.5, 15.5, 1'b0);
    test_exit(8'h13, 1'b1, 15.5, 18.0, 1'b1);
    test_exit(8'hF7, 1'b0, 18.0, 300.0, 1'b0);
    test_exit(8'hF8, 1'b1, 150.0, 240.0, 1'b1);
    test_exit(8'hFF, 1'b1, 240.0, 300.0, 1'b0);
    reset_mid_track;
    random_case(1);
    random_case(2);
    random_case(3);
    $display("failures %0d", failures);
    $finish;
  end

  initial begin : guard
    repeat (CLOCK_LIMIT) @(posedge CLK);
    $fatal(1, "the stimulus did not end within %0d clocks", CLOCK_LIMIT);
  end

endmodule
