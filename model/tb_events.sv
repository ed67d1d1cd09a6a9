// Outpost-Rail model enable and short
`timescale 1ns / 1ps

module tb_events;
  // model/extract.py sets every one of these to its own run
  parameter int RANGE = 0;
  parameter real VIN = 0.0;
  parameter real ESR = 0.0;
  parameter real RLOAD = 0.0;
  parameter real EDGE = 0.0;
  parameter real SHORT_START = 0.0;
  parameter real SHORT_RAMP = 0.0;
  parameter real SHORT_OHM = 0.0;
  parameter real STOP = 0.0;

  real vin, vref, iload, vout, ivin, t, conductance;
  logic en, out_range;
  logic [3:0] trim;
  int trace, steps;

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
    en = 1'b0;
    out_range = RANGE != 0;
    trim = 4'd8;
    iload = 0.0;
    trace = $fopen("model_events.txt", "w");
    if (trace == 0) $fatal(1, "cannot write model_events.txt");

    // enable into the resistive load, then ramp the short's conductance in
    steps = $rtoi(STOP * 1e9 + 0.5);
    for (int index = 0; index <= steps; index++) begin
      t = index * 1e-9;
      en = t >= EDGE;
      conductance = t <= SHORT_START ? 0.0 : (t >= SHORT_START + SHORT_RAMP ? 1.0 : (t - SHORT_START) / SHORT_RAMP);
      conductance = conductance / SHORT_OHM;
      iload = vout * (1.0 / RLOAD + conductance);
      if (index % 20 == 0 || index == steps) $fdisplay(trace, "%.9e %.9e %.9e", t, vout, ivin);
      #1;
    end
    $fclose(trace);
    $finish;
  end
endmodule
