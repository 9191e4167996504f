// Real-number model of the Ragtrack analog blocks around the unchanged control logic.
`timescale 1ns/1ps

module ragtrack (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic [7:0] FCODE,
  input  real        load_current,       // A, drawn through the load switch
  output logic [7:0] CODE,
  output logic       RANGE,
  output logic       OVR,
  output logic       DOUT,
  output real        sense_volts,
  output real        load_volts
);

  // RAIL AND SWITCHES
  real vdd            = 1.8;
  real source_ohms    = 0.2;
  real switch_ohms    = 1.0;
  real replica_ohms   = 1.0e3;

  // DAC UNITS
  // Each bit of C and F switches its own sum of unit currents, as drawn.
  real coarse_bit [0:4];               // A, 1, 2, 4, 8 and 16 units of 8 uA
  real fine_bit   [0:2];               // A, 1, 2 and 4 units of 1 uA
  real coarse_half    = 4.0e-6;        // A, on from count 16 up
  real fine_half      = 0.5e-6;        // A, on below count 16

  // COMPARATOR
  real offset         = 0.0;           // V, VS - VL at which DEC flips in normal mode
  real test_offset    = 0.0;           // V, the same with the inputs shorted in test mode
  real decision_ns    = 16.0;          // rising edge to DEC

  logic [4:0] C;
  logic [2:0] F;
  logic       COARSE_HALF, FINE_HALF;
  logic       DEC = 1'b0;
  real        dac_current, rail_volts;

  ragtrack_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .DEC(DEC), .TEST(TEST), .FCODE(FCODE),
    .C(C), .F(F), .COARSE_HALF(COARSE_HALF), .FINE_HALF(FINE_HALF),
    .CODE(CODE), .RANGE(RANGE), .OVR(OVR), .DOUT(DOUT)
  );

  // PARAMETERS
  // +parameters=FILE names a file of "name value" lines in SI units; a name that the model lacks is an error.
  initial begin : parameters
    string path, name;
    real   value;
    integer file, count;
    for (int bit_index = 0; bit_index < 5; bit_index++) coarse_bit[bit_index] = 8.0e-6 * (1 << bit_index);
    for (int bit_index = 0; bit_index < 3; bit_index++) fine_bit[bit_index] = 1.0e-6 * (1 << bit_index);
    if ($value$plusargs("parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "model parameters: unreadable line in %s", path);
        // Icarus 13 matches no string in a case statement (a width error at run time), so the names are compared
        // one by one.
        if      (name == "vdd")          vdd = value;
        else if (name == "source_ohms")  source_ohms = value;
        else if (name == "coarse0")      coarse_bit[0] = value;
        else if (name == "coarse1")      coarse_bit[1] = value;
        else if (name == "coarse2")      coarse_bit[2] = value;
        else if (name == "coarse3")      coarse_bit[3] = value;
        else if (name == "coarse4")      coarse_bit[4] = value;
        else if (name == "fine0")        fine_bit[0] = value;
        else if (name == "fine1")        fine_bit[1] = value;
        else if (name == "fine2")        fine_bit[2] = value;
        else if (name == "coarse_half")  coarse_half = value;
        else if (name == "fine_half")    fine_half = value;
        else if (name == "offset")       offset = value;
        else if (name == "test_offset")  test_offset = value;
        else if (name == "decision_ns")  decision_ns = value;
        else $fatal(1, "model parameters: unknown name %s in %s", name, path);
      end
      $fclose(file);
    end
  end

  // DAC CURRENT
  always @* begin
    dac_current = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++) if (C[bit_index]) dac_current += coarse_bit[bit_index];
    for (int bit_index = 0; bit_index < 3; bit_index++) if (F[bit_index]) dac_current += fine_bit[bit_index];
    if (COARSE_HALF) dac_current += coarse_half;
    if (FINE_HALF)   dac_current += fine_half;
  end

  // RAIL, LOAD NODE AND SENSE NODE
  // The replica carries exactly what the DACs sink, so VS - VL = switch_ohms x Iload - replica_ohms x Idac.
  always @* begin
    rail_volts  = vdd - source_ohms * (load_current + dac_current);
    load_volts  = rail_volts - switch_ohms * load_current;
    sense_volts = rail_volts - replica_ohms * dac_current;
  end

  // COMPARATOR
  // Sampled on the rising edge and delivered a decision time later; the SR latch holds DEC through the low half.
  always @(posedge CLK) begin : decide
    logic decision;
    decision = TEST ? (0.0 > test_offset) : (sense_volts - load_volts > offset);
    DEC <= #(decision_ns) decision;
  end

endmodule
