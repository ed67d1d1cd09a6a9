// Outpost-Rail real-number model
`timescale 1ns / 1ps

// The defaults are the extraction at tt (3.3 V, 27 C) in the 1.2 V range, from the model bench
// on the cells of this release. They follow the core's schematic, not its layout. For the drawn
// core, include the params.svh of the model bench's run, at tt too; an instance for another
// corner or range takes the params.svh that the bench writes into that run's folder.
module outpost_rail #(
    // time step of the state update, in ns
    parameter int DT_NS = 1,

    // off-chip output capacitor
    parameter real C_OUT = 1e-6,
    parameter real ESR = 0.01,

    // thermal voltage at the extraction's temperature
    parameter real PHI_T = 0.0258649,

    // divider and mux: ratio at code 8 in each range, string resistance, and the time constants of
    // the transfer's two zeros and two poles (Cff and the distributed string)
    parameter real BETA_0 = 0.499994,
    parameter real BETA_1 = 0.333328,
    parameter real R_DIV = 885048,
    parameter real DIV_TZ1 = 1.59728e-07,
    parameter real DIV_TP1 = 1.40424e-07,
    parameter real DIV_TZ2 = 1.50142e-08,
    parameter real DIV_TP2 = 9.90757e-09,

    // pass device, EKV: specific current, threshold, slope factor, output conductance per A
    parameter real IS_P = 0.000811054,
    parameter real VT_P = 0.578,
    parameter real N_P = 1.39,
    parameter real LAMBDA_P = 0.0390953,

    // error amplifier, normalised to its transconductance: DC gain, output level below VIN at
    // zero input, and the capacitances on ea_out as time constants: its own node, the lag
    // capacitor XCC, and the follower's gate to GATE
    parameter real A0 = 303.731,
    parameter real EA_HEADROOM = 0.64579,
    parameter real TAU_O = 2.52402e-10,
    parameter real TAU_C = 2.15704e-08,
    parameter real TAU_F = 1.0171e-09,

    // the lag network's node NC, in the same units: its wiring and junctions, and the gate
    // capacitance of the lag channel XMRC, which couples NC to PD while the channel conducts
    parameter real TAU_N = 1.64345e-11,
    parameter real TAU_G = 2.00065e-09,

    // mirror-stage diode (its Vsg against the load, EKV in load-current units), and the lag
    // network's channel XMRC on the same Vsg, EKV: zero-Vds conductance scale over the
    // amplifier's gm, threshold, its own slope factor
    parameter real IS_D = 0.00161197,
    parameter real IB_D = 0.00132824,
    parameter real VT_D = 0.655709,
    parameter real G_LAG = 0.00365973,
    parameter real VT_LAG = 0.637,
    parameter real N_LAG = 1.55,

    // gate follower, in load-current units: specific current, pull-up base, threshold,
    // pass-gate capacitance over the pull-up ratio
    parameter real IS_F = 0.00370307,
    parameter real IB_F = 0.00154749,
    parameter real VT_F = 0.596043,
    parameter real CG_EQ = 4.59949e-09,

    // amplifier output's floor and the knee over which its output stage compresses onto it;
    // sensed current where the mirror stage clamps it, in load units
    parameter real VEA_FLOOR = 0.226,
    parameter real VEA_KNEE = 0.150647,
    parameter real IP_CLAMP = 0.0798078,

    // ground current: base, share of the pass current, with EN low; output discharge
    parameter real K_I = 0.00384392,
    parameter real IQ_BASE = 2.1264e-05,
    parameter real IQ_OFF = 1.16528e-06,
    parameter real G_DIS = 0.000108659,

    // current limit on the pass current
    parameter real I_LIM = 0.108021,

    // soft start: ramp rate of SS and its clamp, slope factor of the input pair's handover
    parameter real SS_RATE = 20339.2,
    parameter real SS_CLAMP = 1.2633,
    parameter real N_SS = 1.935,

    // lockout: falling VIN threshold, no hysteresis
    parameter real V_UVLO = 1.8315,

    // pass device with VOUT above VIN, VOUT its source: EKV channel (specific current, threshold,
    // slope factor) in series with a resistance that shows at high gate drive
    parameter real IS_R = 0.00091189,
    parameter real VT_R = 0.386,
    parameter real N_R = 0.925,
    parameter real R_REV = 0.539884
) (
    input  real vin,
    input  real vref,
    input  logic en,
    input  logic out_range,
    input  logic [3:0] trim,
    input  real iload,
    output real vout,
    output real ivin
);

  localparam real DT = DT_NS * 1e-9;
  localparam real TRIM_STEP = 0.005;
  localparam real W_SS = N_SS * PHI_T;

  // state
  real vc;      // output capacitor
  real vfb;     // divider tap
  real w1, w2;  // the divider's two lag states
  real ua;      // amplifier output before the output stage's floor
  real vea;     // amplifier output
  real nc;      // lag network's node between XCC and XMRC
  real vpd;     // mirror-stage diode PD, the lag channel's gate
  real vg;      // pass gate
  real dvg;     // pass gate's change over the last step
  real ip;      // pass current
  real ss;      // soft-start node SS

  logic run;       // EN high and VIN above the lockout's threshold
  logic limiting;  // the pass device would carry more than I_LIM
  logic [5:0] pins_reported;

  // step-local values
  real beta, stage, reference, balance;
  real vsg, vsd, xf, xr, xs, i_channel, gm_p, i_sense, vsg_d, dpd, x_vin, x_nc, i_lag, g_nc, q_vin, q_nc, c_gd;
  real slope, c_nc, r_nc, vea_last, xfol, i_fol, gm_fol, vg_last, i_cap;

  function automatic real ekv(input real x);
    if (x > 60.0) ekv = (x / 2.0) ** 2;
    else ekv = $ln(1.0 + $exp(x / 2.0)) ** 2;
  endfunction

  // inversion charge from the EKV current, i = q^2 + q
  function automatic real charge(input real x);
    charge = ($sqrt(1.0 + 4.0 * ekv(x)) - 1.0) / 2.0;
  endfunction

  function automatic real sigmoid(input real x);
    if (x < -60.0) sigmoid = 0.0;
    else sigmoid = 1.0 / (1.0 + $exp(-x));
  endfunction

  // feedback ratio of the pins: each code step scales the output by TRIM_STEP
  function automatic real ratio(input logic sel, input logic [3:0] code);
    ratio = (sel ? BETA_1 : BETA_0) / (1.0 + TRIM_STEP * ($itor(code) - 8.0));
  endfunction

  function automatic real softplus(input real x);
    if (x > 40.0) softplus = x;
    else softplus = $ln(1.0 + $exp(x));
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    clamp = x < low ? low : (x > high ? high : x);
  endfunction

  // reference of the input pair with SS beside VREF, -w ln(exp(-SS/w) + exp(-VREF/w))
  function automatic real handover(input real level, input real target);
    real lower, gap;
    lower = level < target ? level : target;
    gap = level < target ? target - level : level - target;
    handover = lower - W_SS * $ln(1.0 + $exp(-gap / W_SS));
  endfunction

  // the SS that gives a reference below VREF
  function automatic real handover_inverse(input real wanted, input real target);
    handover_inverse = wanted - W_SS * $ln(1.0 - $exp(-(target - wanted) / W_SS));
  endfunction

  initial begin
    vc = 0.0;
    vout = 0.0;
    vfb = 0.0;
    w1 = 0.0;
    w2 = 0.0;
    ua = 0.0;
    vea = 0.0;
    nc = 0.0;
    vpd = 0.0;
    vg = 0.0;
    dvg = 0.0;
    ip = 0.0;
    ss = 0.0;
    ivin = 0.0;
  end

  always #(DT_NS) begin
    // report an unknown pin once per change
    if ((^{en, out_range, trim}) === 1'bx && {en, out_range, trim} !== pins_reported)
      $error("outpost_rail: EN, RANGE or T3..T0 is unknown (%b %b %b)", en, out_range, trim);
    pins_reported = {en, out_range, trim};

    // held off by EN or the lockout: gate, amplifier, NC and PD at VIN
    run = en === 1'b1 && vin > V_UVLO;
    if (!run) begin
      ua = vin;
      vea = vin;
      nc = vin;
      vpd = vin;
      vg = vin;
      dvg = 0.0;
    end

    // pass device, forward minus reverse EKV; with VOUT above VIN, VOUT is the source and the
    // channel is in series with R_REV
    vsg = vin - vg;
    vsd = vin - vout;
    xf = (vsg - VT_P) / (N_P * PHI_T);
    if (vsd >= 0.0) begin
      xr = xf - vsd / PHI_T;
      ip = IS_P * (ekv(xf) - ekv(xr)) * (1.0 + LAMBDA_P * vsd);
    end else begin
      xs = (vout - vg - VT_R) / (N_R * PHI_T);
      i_channel = IS_R * (ekv(xs) - ekv(xs + vsd / PHI_T));
      ip = i_channel * vsd / (R_REV * i_channel - vsd);
    end
    gm_p = IS_P * $sqrt(ekv(xf)) * sigmoid(xf / 2.0) / (N_P * PHI_T) * (1.0 + LAMBDA_P * (vsd > 0.0 ? vsd : 0.0));

    // current limit
    limiting = run && ip > I_LIM;
    if (limiting) ip = I_LIM;

    // divider tap: two lead-lag sections, (1 + s TZ)/(1 + s TP) = TZ/TP + (1 - TZ/TP)/(1 + s TP), implicit
    beta = ratio(out_range, trim);
    w1 = (w1 + DT / DIV_TP1 * (1.0 - DIV_TZ1 / DIV_TP1) * vout) / (1.0 + DT / DIV_TP1);
    stage = DIV_TZ1 / DIV_TP1 * vout + w1;
    w2 = (w2 + DT / DIV_TP2 * (1.0 - DIV_TZ2 / DIV_TP2) * stage) / (1.0 + DT / DIV_TP2);
    vfb = beta * (DIV_TZ2 / DIV_TP2 * stage + w2);

    // soft start: SS follows VFB while held off, then ramps to its clamp
    // While the limit holds, it pulls SS down to where the amplifier balances at its present
    // output, as Y does through XMSY, so the loop keeps the pass current at the limit and the
    // output comes back from an overload on the ramp.
    if (!run) ss = vfb;
    else if (limiting) begin
      balance = vfb - (ua - (vin - EA_HEADROOM)) / A0;
      if (balance < vref && handover_inverse(balance, vref) < ss) ss = handover_inverse(balance, vref);
    end else ss = ss + DT * SS_RATE < SS_CLAMP ? ss + DT * SS_RATE : SS_CLAMP;
    reference = handover(ss, vref);

    if (run) begin
      // mirror-stage diode on the clamped sense copy; its node PD is the lag channel's gate
      i_sense = clamp(ip, 0.0, IP_CLAMP);
      vsg_d = VT_D + 2.0 * N_P * PHI_T * $ln($exp($sqrt((i_sense + IB_D) / IS_D)) - 1.0);
      dpd = vin - vsg_d - vpd;
      vpd = vin - vsg_d;

      // lag channel XMRC from NC to VIN, forward minus reverse EKV: it saturates when NC falls
      // below VIN and conducts hard when NC rises above it
      x_vin = (vsg_d - VT_LAG) / (N_LAG * PHI_T);
      x_nc = x_vin - (vin - nc) / PHI_T;
      i_lag = G_LAG * PHI_T * (ekv(x_nc) - ekv(x_vin));
      g_nc = G_LAG * $sqrt(ekv(x_nc)) * sigmoid(x_nc / 2.0);

      // its gate-to-NC capacitance, EKV, from the inversion charges at both ends: half the gate
      // at zero Vds in strong inversion, none once NC has pinched the channel off
      q_vin = charge(x_vin);
      q_nc = charge(x_nc);
      c_gd = TAU_G * q_nc * (2.0 * q_nc + 4.0 * q_vin + 3.0) / (3.0 * (q_vin + q_nc + 1.0) ** 2);

      // NC's reply to a step of ea_out through XCC, implicit: NC moves by (TAU_C dvea + r_nc)/c_nc
      c_nc = TAU_C + TAU_N + c_gd + DT * g_nc;
      r_nc = c_gd * dpd - DT * i_lag;

      // amplifier: its linear output, implicit in its own conductance and in the loads on ea_out
      // (XCC against NC, the follower's gate against GATE's last step), through the slope of the
      // output stage's compression onto its floor near GND
      slope = sigmoid((ua - VEA_FLOOR) / VEA_KNEE);
      ua = ua + (DT * ((vfb - reference) - (ua - (vin - EA_HEADROOM)) / A0) + TAU_F * dvg + TAU_C * r_nc / c_nc)
                / (TAU_O + DT / A0 + slope * (TAU_C + TAU_F - TAU_C * TAU_C / c_nc));
      ua = clamp(ua, VEA_FLOOR - 1.0, vin);
      vea_last = vea;
      vea = VEA_FLOOR + VEA_KNEE * softplus((ua - VEA_FLOOR) / VEA_KNEE);
      vea = vea > vin ? vin : vea;

      // NC after the swing that ea_out took
      nc = nc + (TAU_C * (vea - vea_last) + r_nc) / c_nc;

      // follower on the gate against the pull-up copy of the pass current; one Newton step
      xfol = (vg - vea - VT_F) / (N_P * PHI_T);
      i_fol = IS_F * ekv(xfol);
      gm_fol = IS_F * $sqrt(ekv(xfol)) * sigmoid(xfol / 2.0) / (N_P * PHI_T);
      vg_last = vg;
      vg = vg + DT * (i_sense + IB_F - i_fol) / (CG_EQ + DT * (gm_p + gm_fol));
      vg = clamp(vg, 0.0, vin);
      dvg = vg - vg_last;
      ivin = ip + IQ_BASE + K_I * (ip > 0.0 ? ip : 0.0);
    end else if (en === 1'b1) begin
      // the lockout keeps the bias on
      ivin = ip + IQ_BASE;
    end else begin
      ivin = ip + IQ_OFF;
    end

    // output capacitor and its ESR; the output cannot be pulled below GND
    i_cap = ip - iload - vout / R_DIV - (en === 1'b1 ? 0.0 : G_DIS * vout);
    vc = vc + DT * i_cap / C_OUT;
    if (vc < 0.0) begin
      vc = 0.0;
      i_cap = 0.0;
    end
    vout = vc + ESR * i_cap;
    if (vout < 0.0) vout = 0.0;
  end

endmodule
