// Two-range tracking counter, handover and test mux of the Ragtrack current-sense ADC.
module ragtrack_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       DEC,
  input  logic       TEST,
  input  logic [7:0] FCODE,
  output logic [4:0] C,
  output logic [2:0] F,
  output logic       COARSE_HALF,
  output logic       FINE_HALF,
  output logic [7:0] CODE,
  output logic       RANGE,
  output logic       OVR,
  output logic       DOUT
);

  localparam logic [4:0] COARSE_FULL = 5'd31;

  logic       reset_meta, reset_sync;
  logic       test_sync;
  logic [7:0] count;
  logic [7:0] dac;                      // code on C and F
  logic [4:0] coarse, coarse_next;      // 8 uA a unit
  logic [2:0] fine, fine_next;          // 1 uA a unit
  logic       up, hold, step_fine, step_coarse, fine_wrap;

  // RESET SYNCHRONISER
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // DAC CODE
  assign dac = TEST ? FCODE : count;

  // The step starts from the DAC code with the fine bits cleared from 16 up.
  // In test this holds the count at FCODE clamped to a tracking code (every
  // FCODE from 0xF8 up clamps to 0xF8), and in tracking it repairs a code
  // that was upset.
  assign coarse = dac[7:3];
  assign fine   = dac[7:4] == 4'd0 ? dac[2:0] : 3'd0;

  // STEP LOGIC
  // Coarse 2 is exactly 16, so the step down from it goes through the fine
  // bits (16 - 1 = 15).
  assign up          = DEC;
  assign hold        = test_sync || (up ? coarse == COARSE_FULL : {coarse, fine} == 8'd0);
  assign step_fine   = up ? coarse[4:1] == 4'd0 : coarse[4:2] == 3'd0 && coarse != 5'd3;
  assign fine_wrap   = up ? fine == 3'd7 : fine == 3'd0;
  assign step_coarse = !step_fine || fine_wrap;

  always_comb begin
    fine_next   = fine;
    coarse_next = coarse;
    if (!hold) begin
      if (step_fine)   fine_next   = up ? fine + 3'd1 : fine - 3'd1;
      if (step_coarse) coarse_next = up ? coarse + 5'd1 : coarse - 5'd1;
    end
  end

  // COUNT AND OUTPUT REGISTER
  // The DACs sink half an LSB of the range above the count, so the upper of
  // the two counts that the loop bobbles between is the nearer to the sense
  // current, and CODE holds it.
  // TEST is sampled once for the hold, so a TEST edge near the falling clock
  // edge cannot step some bits and not others on leaving test.
  always_ff @(negedge CLK or negedge reset_sync)
    if (!reset_sync) begin
      test_sync <= 1'b0;
      count     <= 8'd0;
      CODE      <= 8'd0;
    end else begin
      test_sync <= TEST;
      count     <= {coarse_next, fine_next};
      CODE      <= up ? {coarse_next, fine_next} : {coarse, fine};
    end

  // OUTPUTS
  assign C           = dac[7:3];
  assign F           = dac[2:0];
  assign COARSE_HALF = dac[7:4] != 4'd0;
  assign FINE_HALF   = dac[7:4] == 4'd0;
  assign RANGE       = CODE[7:4] != 4'd0;
  assign OVR         = count == 8'hF8 && up && !TEST;
  assign DOUT        = DEC;

endmodule
