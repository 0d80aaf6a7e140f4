`timescale 1ns / 1fs

// the model under a piecewise-linear input and clock, as a spice deck drives the transistors
module pwl_tb #(
  parameter PARAMETERS = "karsett.par",
  parameter STIMULUS = "stimulus.txt",
  parameter RECORD = "model.txt",
  parameter real VDD = 1.2,
  parameter real VCM = 0.75,
  parameter real IREF = 20e-6,
  parameter integer SEED = 1,
  parameter bit NOISE = 1,
  parameter real PRINT = 0.1
);
  localparam integer SIZE = 131072;

  real vin, vcm, out, vdd, vss, iref;
  logic clk;
  real times[0:SIZE-1], inputs[0:SIZE-1], clocks[0:SIZE-1];
  integer count, fd, code, i, k;
  real t, stop, next_print, low, high;

  // the segment that holds x, searched from point i, which may lie one segment off near a breakpoint
  function integer segment(input integer i, input real x);
    integer k;
    begin
      k = i;
      while (k > 0 && x < times[k]) k = k - 1;
      while (k < count - 2 && x > times[k + 1]) k = k + 1;
      segment = k;
    end
  endfunction

  function real share(input integer k, input real x);
    share = (x - times[k]) / (times[k + 1] - times[k]);
  endfunction

  karsett #(.PARAMETERS(PARAMETERS), .SEED(SEED), .NOISE(NOISE)) dut (
    .vin(vin), .vcm(vcm), .out(out), .clk(clk), .iref(iref), .vdd(vdd), .vss(vss));

  initial begin
    fd = $fopen(STIMULUS, "r");
    if (fd == 0) $fatal(1, "pwl_tb: cannot open %0s", STIMULUS);
    count = 0;
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%f %f %f\n", times[count], inputs[count], clocks[count]);
      if (code != 3) $fatal(1, "pwl_tb: unparsed line %0d in %0s", count + 1, STIMULUS);
      if (count > 0 && times[count] <= times[count - 1]) $fatal(1, "pwl_tb: time goes back at line %0d", count + 1);
      count = count + 1;
    end
    $fclose(fd);
    if (count < 2) $fatal(1, "pwl_tb: %0s has fewer than two points", STIMULUS);

    vdd = VDD;
    vss = 0.0;
    vcm = VCM;
    iref = IREF;
    vin = inputs[0];
    clk = clocks[0] > VDD / 2;
    stop = times[count - 1] * 1e9;
    fd = $fopen(RECORD, "w");
    $fdisplay(fd, "time out");
    next_print = 0.0;
    i = 0;

    // vin changes half a step ahead of the model's steps, with its value at those steps, so the model
    // never races the testbench for it; clk changes at the exact time its level crosses vdd/2
    #(dut.STEP / 2);
    low = clocks[0] + share(0, dut.STEP / 2 * 1e-9) * (clocks[1] - clocks[0]);
    while ($realtime < stop) begin
      t = ($realtime + dut.STEP / 2) * 1e-9;
      while (i < count - 2 && t > times[i + 1]) i = i + 1;
      vin = inputs[i] + share(i, t) * (inputs[i + 1] - inputs[i]);
      k = segment(i, t + dut.STEP * 1e-9);
      high = clocks[k] + share(k, t + dut.STEP * 1e-9) * (clocks[k + 1] - clocks[k]);
      if ((low > VDD / 2) != (high > VDD / 2))
        clk <= #(dut.STEP / 2 + dut.STEP * (0.5 * VDD - low) / (high - low)) high > VDD / 2;
      low = high;
      if ($realtime >= next_print - 1e-6) begin
        $fdisplay(fd, "%.6e %.9f", $realtime * 1e-9, out);
        next_print = next_print + PRINT;
      end
      #(dut.STEP);
    end
    $fclose(fd);
    $finish;
  end
endmodule
