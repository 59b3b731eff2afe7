`timescale 1ns / 1ps

module integrating_sampler_testbench;

  parameter real SUPPLY = 1.8;
  parameter real READ_DELAY = 1000.0;
  parameter real READ_END = 0.95;

  wire VDD = 1'b1;
  wire VSS = 1'b0;
  real INP = 0.0;
  real INN = 0.0;
  real IBIAS = 20e-9;
  logic CLK = 1'bx;
  wire DOUT;

  integrating_sampler dut (.VDD, .VSS, .INP, .INN, .IBIAS, .CLK, .DOUT);

  // DOUT record
  realtime changes[$];
  logic levels[$];

  always @(DOUT) begin
    changes.push_back($realtime);
    levels.push_back(DOUT);
  end

  // rising edges and the input sign held before each
  realtime edges[$];
  bit must_be_high[$];

  string path;
  real bit_time = 100000.0;
  reg [8 * 256 - 1:0] line, rest;
  integer file, count, number, level;
  real time_ns, inp, inn;

  initial begin
    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "no stimulus file, give +stimulus=PATH");
    void'($value$plusargs("bit=%f", bit_time));
    void'($value$plusargs("bias=%f", IBIAS));
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open stimulus file %s", path);

    // drive each line at its time
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      if (line[7:0] == "\n")
        line = line >> 8;
      count = $sscanf(line, "%f %d %f %f %s", time_ns, level, inp, inn, rest);
      if (count != 4 || (level !== 0 && level !== 1))
        $fatal(1, "%s:%0d: expected time in ns, CLK 0 or 1, INP and INN in V, read %0s", path, number, line);
      if (time_ns < $realtime)
        $fatal(1, "%s:%0d: time %f ns lies before the time of the line above", path, number, time_ns);

      // the first line waits a zero delay, so the model is already waiting on its inputs at time 0
      #(time_ns - $realtime);
      if (CLK === 1'b0 && level == 1) begin
        edges.push_back($realtime);
        must_be_high.push_back(INP > INN);
      end
      INP = inp;
      INN = inn;
      CLK = level[0];
    end
    $fclose(file);
    if (number == 0)
      $fatal(1, "%s: no stimulus lines", path);

    foreach (edges[index])
      if (edges[index] + READ_END * bit_time <= $realtime)
        read(index);
    $finish;
  end

  // least or greatest DOUT level over one bit's read interval, named as the pattern bench names it
  realtime start, stop;
  logic held;
  bit unknown, low, high;
  string name;

  task read(input integer index);
    start = edges[index] + READ_DELAY;
    stop = edges[index] + READ_END * bit_time;
    name = must_be_high[index] ? "lowest" : "highest";

    // DOUT may change at the very start, so the level there is the last one recorded at or before it
    held = 1'bx;
    foreach (changes[change])
      if (changes[change] <= start)
        held = levels[change];
    unknown = $isunknown(held);
    low = held === 1'b0;
    high = held === 1'b1;
    foreach (changes[change])
      if (changes[change] > start && changes[change] <= stop) begin
        unknown |= $isunknown(levels[change]);
        low |= levels[change] === 1'b0;
        high |= levels[change] === 1'b1;
      end

    if (unknown)
      $display("%s%0d = x", name, index);
    else if (must_be_high[index])
      $display("%s%0d = %e", name, index, low ? 0.0 : SUPPLY);
    else
      $display("%s%0d = %e", name, index, high ? SUPPLY : 0.0);
  endtask

endmodule
