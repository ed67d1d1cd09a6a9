// Outpost-Rail model testbench
`timescale 1ns / 1ps

module tb_outpost_rail;
  localparam int DT_NS = 10;
  localparam real VNOM_0 = 1.2;
  localparam real VNOM_1 = 1.8;
  localparam real STEP = 0.005;

  real vin, vref, iload, vout, ivin;
  logic en, out_range;
  logic [3:0] trim;
  int checks, misses;
  real reference, value, low, high, expected, peak, took;
  real rload_ohm;
  logic nan_reported;

  outpost_rail #(.DT_NS(DT_NS)) dut (
      .vin(vin), .vref(vref), .en(en), .out_range(out_range), .trim(trim), .iload(iload),
      .vout(vout), .ivin(ivin)
  );

  task automatic check(input string what, input real got, input real low, input real high);
    checks++;
    if (got >= low && got <= high)
      $display("pass  %-44s %12.6f in [%.6f, %.6f]", what, got, low, high);
    else begin
      misses++;
      $display("MISS  %-44s %12.6f not in [%.6f, %.6f]", what, got, low, high);
    end
  endtask

  task automatic settle(input real seconds);
    #(seconds * 1e9);
  endtask

  function automatic real programmed(input logic sel, input logic [3:0] code);
    programmed = (sel ? VNOM_1 : VNOM_0) * (1.0 + STEP * ($itor(code) - 8.0));
  endfunction

  // time until VOUT first reaches a level, in us, and its peak over the wait
  task automatic rise_to(input real level, input real seconds, output real took_us, output real highest);
    took_us = -1.0;
    highest = vout;
    for (int step = 0; step * DT_NS * 1e-9 < seconds; step++) begin
      #(DT_NS);
      if (vout > highest) highest = vout;
      if (took_us < 0.0 && vout >= level) took_us = (step + 1) * DT_NS * 1e-3;
    end
  endtask

  // resistive load, when set
  always #(DT_NS) if (rload_ohm > 0.0) iload = vout / rload_ohm;

  // an output that is not a number counts as a miss, reported once
  always #(DT_NS)
    if ((vout != vout || ivin != ivin) && !nan_reported) begin
      nan_reported = 1'b1;
      misses++;
      $display("MISS  VOUT or the VIN current is not a number at %0t", $time);
    end

  initial begin
    checks = 0;
    misses = 0;
    rload_ohm = 0.0;
    nan_reported = 1'b0;
    vin = 3.3;
    vref = 0.6;
    en = 1'b0;
    out_range = 1'b0;
    trim = 4'd8;
    iload = 1e-3;

    // disabled from power-up: nothing on the output, only the off current drawn
    settle(20e-6);
    check("EN low at power-up: VOUT (V)", vout, 0.0, 1e-3);
    check("EN low at power-up: VIN current (uA)", ivin * 1e6, 0.0, 5.0);

    // start-up: within 1 % in 200 us, no overshoot above 3 %
    en = 1'b1;
    reference = 0.0;
    for (int step = 0; step < 200; step++) begin
      settle(1e-6);
      if (vout > reference) reference = vout;
    end
    check("start-up: VOUT 200 us after EN (V)", vout, 0.99 * VNOM_0, 1.01 * VNOM_0);
    check("start-up: peak VOUT (V)", reference, 0.0, 1.03 * VNOM_0);

    // every code in both ranges against its programmed value, and against code 8 by its step
    for (int sel = 0; sel < 2; sel++) begin
      out_range = sel[0];
      trim = 4'd8;
      settle(300e-6);
      reference = vout;
      check($sformatf("range %0d code 8 (V)", sel), vout, 0.985 * programmed(out_range, 4'd8),
            1.015 * programmed(out_range, 4'd8));
      for (int code = 0; code < 16; code++) begin
        if (code == 8) continue;
        trim = code[3:0];
        settle(150e-6);
        check($sformatf("range %0d code %0d (V)", sel, code), vout, 0.985 * programmed(out_range, trim),
              1.015 * programmed(out_range, trim));
        value = 100.0 * (vout / reference - programmed(out_range, trim) / programmed(out_range, 4'd8));
        check($sformatf("range %0d code %0d step from code 8 (%%)", sel, code), value, -0.05, 0.05);
      end
    end

    // load sweep at code 8, from the full load down so that a range change is discharged quickly:
    // within 1.5 %, rising as the load falls, ground current in its range
    for (int sel = 1; sel >= 0; sel--) begin
      iload = 5e-2;
      out_range = sel[0];
      trim = 4'd8;
      for (int index = 0; index < 4; index++) begin
        iload = index == 0 ? 5e-2 : (index == 1 ? 1e-2 : (index == 2 ? 1e-3 : 1e-4));
        settle(300e-6);
        check($sformatf("range %0d, %0.1f mA: VOUT (V)", sel, iload * 1e3), vout, 0.985 * programmed(out_range, 4'd8),
              1.015 * programmed(out_range, 4'd8));
        if (index > 0)
          check($sformatf("range %0d, %0.1f mA: change from heavier load (mV)", sel, iload * 1e3),
                1e3 * (vout - reference), 0.0, 20.0);
        check($sformatf("range %0d, %0.1f mA: ground current (uA)", sel, iload * 1e3),
              1e6 * (ivin - iload - vout / dut.R_DIV), 20.0, 400.0);
        reference = vout;
      end
    end

    // dropout, 1.8 V range at 50 mA: lower VIN in 10 mV steps until VOUT falls 1 %
    out_range = 1'b1;
    iload = 5e-2;
    vin = VNOM_1 + 0.8;
    settle(300e-6);
    check("dropout: VOUT at VIN 2.6 V, 50 mA (V)", vout, 0.99 * VNOM_1, 1.01 * VNOM_1);
    reference = vout;
    while (vout >= 0.99 * reference && vin > VNOM_1) begin
      vin = vin - 0.01;
      settle(20e-6);
    end
    check("dropout: VIN - 1.8 V where VOUT falls 1 % (V)", vin - VNOM_1, 0.05, 0.8);
    vin = 3.3;
    settle(300e-6);

    // disabled: the pass device is off, so a 10 mA load discharges the 1 uF in under 200 us
    iload = 1e-2;
    en = 1'b0;
    settle(400e-6);
    check("EN low, 10 mA load: VOUT after 400 us (V)", vout, 0.0, 0.01);
    check("EN low: VIN current (uA)", ivin * 1e6, 0.0, 5.0);

    // enabled again: back to the programmed value
    en = 1'b1;
    settle(300e-6);
    check("EN high again, 10 mA: VOUT (V)", vout, 0.985 * VNOM_1, 1.015 * VNOM_1);

    // soft start from a discharged output: the reference ramps at SS_RATE from VFB, so VOUT reaches
    // 90 % when SS passes 0.9 VREF, and the output capacitor draws C SS_RATE / beta on the way
    out_range = 1'b0;
    iload = 1e-2;
    en = 1'b0;
    settle(400e-6);
    check("soft start: VOUT before EN (V)", vout, 0.0, 0.01);
    iload = 1e-3;
    en = 1'b1;
    peak = 0.0;
    took = -1.0;
    value = 0.0;
    for (int step = 0; step * DT_NS * 1e-9 < 100e-6; step++) begin
      #(DT_NS);
      if (ivin > peak) peak = ivin;
      if (value == 0.0 && vout >= 0.5 * VNOM_0) value = ivin;
      if (took < 0.0 && vout >= 0.9 * VNOM_0) took = (step + 1) * DT_NS * 1e-3;
    end
    expected = 0.9 * vref / dut.SS_RATE * 1e6;
    check("soft start: EN to 90 % of VOUT (us)", took, 0.8 * expected, 1.25 * expected);
    expected = dut.C_OUT * dut.SS_RATE / dut.BETA_0 + iload;
    check("soft start: VIN current at half VOUT (mA)", 1e3 * value, 0.9e3 * expected, 1.1e3 * expected);
    check("soft start: peak VIN current (mA)", 1e3 * peak, 0.0, 150.0);
    check("soft start: VOUT 100 us after EN (V)", vout, 0.99 * VNOM_0, 1.01 * VNOM_0);

    // current limit: 90 % of the limit regulates, a larger load holds the pass current at the
    // limit and the output falls to what the load draws there
    iload = 0.9 * dut.I_LIM;
    settle(100e-6);
    check("limit: VOUT at 90 % of I_LIM (V)", vout, 0.985 * VNOM_0, 1.015 * VNOM_0);
    iload = 1.5 * dut.I_LIM;
    settle(10e-6);
    check("limit: pass current at 1.5 I_LIM (mA)", 1e3 * dut.ip, 0.999e3 * dut.I_LIM, 1e3 * dut.I_LIM);
    check("limit: VIN current at 1.5 I_LIM (mA)", 1e3 * ivin, 1e3 * dut.I_LIM, 1.01e3 * dut.I_LIM);
    settle(40e-6);
    check("limit: VOUT at 1.5 I_LIM (V)", vout, 0.0, 0.01);
    rload_ohm = 8.0;
    settle(100e-6);
    check("limit: VOUT into 8 Ohm over I_LIM x 8 Ohm", vout / (8.0 * dut.I_LIM), 0.98, 1.0);

    // overload released: back on the soft-start ramp, without overshoot
    rload_ohm = 0.0;
    iload = 1e-3;
    rise_to(0.99 * VNOM_0, 100e-6, took, peak);
    check("limit released: time to 99 % of VOUT (us)", took, 1.0, 30.0);
    check("limit released: peak VOUT (V)", peak, 0.0, 1.03 * VNOM_0);

    // lockout: a dip to just above the threshold regulates; below it the pass device is off, the
    // bias stays on and the output is not discharged
    settle(100e-6);
    vin = dut.V_UVLO + 0.03;
    settle(20e-6);
    check("lockout: VOUT with VIN 30 mV above V_UVLO (V)", vout, 0.985 * VNOM_0, 1.015 * VNOM_0);
    vin = dut.V_UVLO - 0.03;
    settle(20e-6);
    check("lockout: pass current with VIN 30 mV below V_UVLO (uA)", 1e6 * dut.ip, -1.0, 1.0);
    check("lockout: VIN current, bias on (uA)", 1e6 * ivin, 0.9e6 * dut.IQ_BASE, 1.1e6 * dut.IQ_BASE);
    check("lockout: VOUT after 20 us (V)", vout, 0.95 * VNOM_0, VNOM_0);
    vin = 3.3;
    rise_to(0.99 * VNOM_0, 100e-6, took, peak);
    check("lockout released: time to 99 % of VOUT (us)", took, 0.1, 20.0);
    check("lockout released: peak VOUT (V)", peak, 0.0, 1.03 * VNOM_0);

    // reverse current: a dip below the 1.8 V output locks the pass device out, and the output
    // capacitor drains back into VIN until VOUT is a few tenths above it
    out_range = 1'b1;
    iload = 1e-4;
    settle(300e-6);
    vin = 1.2;
    settle(1e-6);
    check("reverse, locked out: pass current at VOUT - VIN 0.6 V (mA)", 1e3 * dut.ip, -100.0, -1.0);
    check("reverse, locked out: VIN current (mA)", 1e3 * ivin, -100.0, -1.0);
    settle(200e-6);
    check("reverse, locked out: VOUT - VIN after 200 us (V)", vout - vin, 0.2, 0.5);
    vin = 3.3;
    settle(300e-6);
    check("reverse: VOUT regulated again (V)", vout, 0.985 * VNOM_1, 1.015 * VNOM_1);

    // reverse current through an open channel: VIN stepped 10 mV below VOUT while regulating
    trim = 4'd15;
    iload = 1e-3;
    vin = 2.0;
    settle(300e-6);
    reference = vout;
    vin = reference - 0.01;
    #(DT_NS);
    check("reverse, running: VIN above V_UVLO (V)", vin - dut.V_UVLO, 0.0, 1.0);
    check("reverse, running: pass current at VOUT - VIN 10 mV (mA)", 1e3 * dut.ip, -100.0, -0.05);
    vin = 3.3;
    trim = 4'd8;
    settle(300e-6);

    $display("%0d checks, %0d misses", checks, misses);
    if (misses != 0) $fatal(1, "model testbench: %0d misses", misses);
    $finish;
  end
endmodule
