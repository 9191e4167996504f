// Testbench that runs the real-number model on a load profile and prints the code after every falling edge.
`timescale 1ns/1ps

module tb_ragtrack;

  localparam real PERIOD = 1000.0;     // ns, 1 MHz
  localparam real EDGE   = 2.0;        // ns, clock and reset edges of the transistor bench

  logic       CLK = 1'b0, RST_N = 1'b0, TEST = 1'b0;
  logic [7:0] FCODE = 8'h00;
  logic [7:0] CODE;
  logic       RANGE, OVR, DOUT;
  real        load_current = 0.0;
  real        sense_volts, load_volts;

  real        profile_time [$];        // ns
  real        profile_current [$];     // A
  real        first_edge, reset_time;  // ns, start of the first rising clock edge and of the RST_N edge
  real        grid = 10.0;             // ns between updates of the load current
  integer     clocks;
  real        edge_current = 0.0;      // load at the last rising edge
  real        code_current = 0.0;      // load at the decision that the present CODE follows

  ragtrack dut (.*);

  // LOAD PROFILE
  function automatic real profile_at(input real now);
    if (now <= profile_time[0]) return profile_current[0];
    for (int index = 1; index < profile_time.size(); index++)
      if (now <= profile_time[index])
        return profile_current[index - 1] + (profile_current[index] - profile_current[index - 1])
               * (now - profile_time[index - 1]) / (profile_time[index] - profile_time[index - 1]);
    return profile_current[profile_time.size() - 1];
  endfunction

  task automatic read_profile(input string path);
    integer file, count;
    real    seconds, amperes;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "load profile: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", seconds, amperes);
      if (count != 2) $fatal(1, "load profile: unreadable line in %s", path);
      if (profile_time.size() > 0 && seconds * 1e9 <= profile_time[profile_time.size() - 1])
        $fatal(1, "load profile: times must rise in %s", path);
      profile_time.push_back(seconds * 1e9);
      profile_current.push_back(amperes);
    end
    $fclose(file);
    if (profile_time.size() == 0) $fatal(1, "load profile: no points in %s", path);
  endtask

  // STIMULUS
  task automatic drive_clock;
    #(first_edge + EDGE / 2);
    forever begin
      CLK = 1'b1;
      #(PERIOD / 2) CLK = 1'b0;
      #(PERIOD / 2);
    end
  endtask

  task automatic drive_load;
    forever begin
      load_current = profile_at($realtime);
      #(grid);
    end
  endtask

  always @(posedge CLK) edge_current = load_current;
  always @(negedge CLK) code_current = edge_current;

  // READINGS
  // CODE is read 0.9 of a clock after each falling edge, as on transistors, with the load at the decision behind it.
  task automatic read_codes;
    for (int index = 0; index < clocks; index++) begin
      @(negedge CLK);
      #(0.9 * PERIOD - EDGE / 2);
      $display("reading %0d %.1f %0d %0d %0d %0d %.6e", index, $realtime, CODE, RANGE, OVR, DOUT, code_current);
    end
    $display("done %0d", clocks);
    $finish;
  endtask

  initial begin : run
    string path;
    if (!$value$plusargs("profile=%s", path)) $fatal(1, "no +profile=FILE");
    read_profile(path);
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("first_edge=%f", first_edge)) $fatal(1, "no +first_edge=NS");
    if (!$value$plusargs("reset=%f", reset_time)) $fatal(1, "no +reset=NS");
    if (!$value$plusargs("clocks=%d", clocks) || clocks < 1) $fatal(1, "no +clocks=COUNT");
    if ($value$plusargs("grid=%f", grid) && !(grid > 0.0)) $fatal(1, "+grid=NS must be positive");
    fork
      drive_clock;
      drive_load;
      read_codes;
      #(reset_time + EDGE / 2) RST_N = 1'b1;
    join_none
  end

endmodule
