// Outpost-Rail model load step
`timescale 1ns / 1ps

module tb_step;
  // model/extract.py sets every one of these to its own step
  parameter int RANGE = 0;
  parameter real VIN = 0.0;
  parameter real ESR = 0.0;
  parameter real SETTLE = 0.0;
  parameter real START = 0.0;
  parameter real EDGE = 0.0;
  parameter real BASE = 0.0;
  parameter real SIZE = 0.0;
  parameter real STOP = 0.0;

  real vin, vref, iload, vout, ivin, t;
  logic en, out_range;
  logic [3:0] trim;
  int trace;

  outpost_rail #(
      .ESR(ESR),
`include "params.svh"
  ) dut (
      .vin(vin), .vref(vref), .en(en), .out_range(out_range), .trim(trim), .iload(iload),
      .vout(vout), .ivin(ivin)
  );

  initial begin
    vin = VIN;
    vref = 0.6;
    en = 1'b1;
    out_range = RANGE != 0;
    trim = 4'd8;
    iload = BASE;
    trace = $fopen("model_step.txt", "w");
    if (trace == 0) $fatal(1, "cannot write model_step.txt");

    // settle at the base load, then run the step on the transistor bench's time axis
    #(SETTLE * 1e9);

    // start from the operating point, as the transistors do: power-up leaves NC below VIN for long
    if (dut.nc > VIN + 1e-3 || dut.nc < VIN - 1e-3)
      $fatal(1, "tb_step: NC is %.4f V from VIN after %.0f us of settling", dut.nc - VIN, SETTLE * 1e6);

    for (int index = 0; index * 1e-9 <= STOP; index++) begin
      t = index * 1e-9;
      iload = BASE + SIZE * (t <= START ? 0.0 : (t >= START + EDGE ? 1.0 : (t - START) / EDGE));
      if (index % 20 == 0) $fdisplay(trace, "%.9e %.9e", t, vout);
      #1;
    end
    $fclose(trace);
    $finish;
  end
endmodule
