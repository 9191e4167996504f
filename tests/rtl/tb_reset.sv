// Power-up reset test of the Ragtrack control logic, which counts the outputs left unknown.
`timescale 1ns/1ps

module tb_reset;

  localparam int PHASES       = 8;
  localparam int ASSERT_NS    = 200;      // RST_N falls from unknown, ahead of the first rising edge
  localparam int SETTLE_NS    = 50;       // the asynchronous reset through the synchroniser's output
  localparam int RELEASE_EDGE = 3500;     // rising edge that the release phases count from
  localparam int CLOCKS       = 40;       // clocks checked after the release
  localparam int STRIDE_NS    = 25;
  localparam int END_NS       = RELEASE_EDGE + 1000 + CLOCKS * 1000;

  logic CLK = 1'b0;
  always #500 CLK = ~CLK;

  // Release times after the rising edge, on and beside both clock edges.
  function automatic integer release_ns(input integer index);
    case (index)
      0: return 0;
      1: return 1;
      2: return 250;
      3: return 499;
      4: return 500;
      5: return 501;
      6: return 750;
      default: return 999;
    endcase
  endfunction

  logic [7:0] unknown [PHASES];           // CODE, RANGE, OVR, DOUT, C, F, COARSE_HALF, FINE_HALF

  // ONE INSTANCE A RELEASE PHASE
  // Every register of an instance starts unknown. RST_N is unknown too until it falls.
  for (genvar index = 0; index < PHASES; index++) begin : phase
    logic       reset_n = 1'bx;
    logic       decision = 1'b0;
    logic [4:0] C;
    logic [2:0] F;
    logic       COARSE_HALF, FINE_HALF;
    logic [7:0] CODE;
    logic       RANGE, OVR, DOUT;
    integer     seed = 17 + index;
    string      name;

    ragtrack_ctrl dut (
      .CLK(CLK), .RST_N(reset_n), .DEC(decision), .TEST(1'b0), .FCODE(8'h5A),
      .C(C), .F(F), .COARSE_HALF(COARSE_HALF), .FINE_HALF(FINE_HALF),
      .CODE(CODE), .RANGE(RANGE), .OVR(OVR), .DOUT(DOUT)
    );

    // Decisions after each rising edge, three in four of them up so that the count climbs past the handover.
    always @(posedge CLK) begin
      #20;
      decision = ($random(seed) & 3) != 0;
    end

    initial begin
      unknown[index] = 8'b0;
      name = $sformatf("release_%0dns", release_ns(index));
      #(ASSERT_NS) reset_n = 1'b0;
      #(RELEASE_EDGE + release_ns(index) - ASSERT_NS) reset_n = 1'b1;
    end

    initial begin : check
      logic [7:0] now;
      #(ASSERT_NS + SETTLE_NS);
      while ($time < END_NS) begin
        now = {(^CODE) === 1'bx, RANGE === 1'bx || RANGE === 1'bz, OVR === 1'bx || OVR === 1'bz,
               DOUT === 1'bx || DOUT === 1'bz, (^C) === 1'bx, (^F) === 1'bx,
               COARSE_HALF === 1'bx || COARSE_HALF === 1'bz, FINE_HALF === 1'bx || FINE_HALF === 1'bz};
        if (now & ~unknown[index])
          $display("UNKNOWN %s at %0d ns CODE=%b RANGE=%b OVR=%b DOUT=%b C=%b F=%b COARSE_HALF=%b FINE_HALF=%b",
                   name, $time, CODE, RANGE, OVR, DOUT, C, F, COARSE_HALF, FINE_HALF);
        unknown[index] = unknown[index] | now;
        #(STRIDE_NS);
      end
    end
  end

  // SUMMARY
  initial begin : summary
    integer total;
    #(END_NS + STRIDE_NS);
    total = 0;
    for (int index = 0; index < PHASES; index++) begin
      $display("CASE release_%0dns %s", release_ns(index), unknown[index] == 8'b0 ? "pass" : "fail");
      total += $countones(unknown[index]);
    end
    $display("unknown_outputs %0d", total);
    $finish;
  end

endmodule
