`timescale 1ns / 1fs

// held samples of a coherent sine, read a fixed time after each rising clock edge
module sine_tb #(
  parameter PARAMETERS = "karsett.par",
  parameter RECORD = "samples.txt",
  parameter real VDD = 1.2,
  parameter real VCM = 0.75,
  parameter real IREF = 20e-6,
  parameter integer SEED = 1,
  parameter bit NOISE = 1,
  parameter real FS = 25e6,
  parameter real FIN = 12.4267578125e6,
  parameter real CENTRE = 0.55,
  parameter real AMPLITUDE = 0.2,
  parameter integer COUNT = 1024,
  parameter integer WARMUP = 4,
  parameter real READ = 18.0
);
  real vin, vcm, out, vdd, vss, iref;
  logic clk;
  real period;
  integer fd, cycle;

  karsett #(.PARAMETERS(PARAMETERS), .SEED(SEED), .NOISE(NOISE)) dut (
    .vin(vin), .vcm(vcm), .out(out), .clk(clk), .iref(iref), .vdd(vdd), .vss(vss));

  // input, half a step ahead of the model's steps with the value at those steps, so the model never
  // races the testbench for it
  initial begin
    vin = CENTRE;
    #(dut.STEP / 2);
    forever begin
      vin = CENTRE + AMPLITUDE * $sin(2.0 * 3.14159265358979 * FIN * ($realtime + dut.STEP / 2) * 1e-9);
      #(dut.STEP);
    end
  end

  initial begin
    vdd = VDD;
    vss = 0.0;
    vcm = VCM;
    iref = IREF;
    clk = 0;
    period = 1e9 / FS;
    fd = $fopen(RECORD, "w");
    $fdisplay(fd, "# fs_hz = %.10g", FS);
    $fdisplay(fd, "# fin_hz = %.10g", FIN);
    $fdisplay(fd, "# samples = %0d", COUNT);
    $fdisplay(fd, "# read_ns = %.6g", READ);
    for (cycle = 0; cycle < COUNT + WARMUP; cycle = cycle + 1) begin
      #(period / 2) clk = 1;
      #(READ);
      if (cycle >= WARMUP) $fdisplay(fd, "%.9f", out);
      #(period / 2 - READ) clk = 0;
    end
    $fclose(fd);
    $finish;
  end
endmodule
