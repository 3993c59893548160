// ---------------------------------------------------------------------------
// ina.va  behavioural model of the budge-proof amplifier
// ---------------------------------------------------------------------------
// Pin-compatible with the ina subcircuit. The three op-amps are two-pole
// macromodels and the gain string, sense switches, lead capacitors and
// difference network are the resistors and capacitors of the circuit, so the
// bandwidth follows from op-amp gain, GBW and second pole and from the network.

`include "constants.vams"
`include "disciplines.vams"

module ina_model(VDD, VSS, INP, INN, VREF, RANGE, IBIAS, OUT);
  inout VDD, VSS, INP, INN, VREF, RANGE, IBIAS, OUT;
  electrical VDD, VSS, INP, INN, VREF, RANGE, IBIAS, OUT;

  // op-amp inputs, internal nodes and network
  electrical FB1, FB2, OUT1, OUT2, N30, N60, N90, N99, N101, N110, N140, N170, SUMP, SUMN;
  electrical A1, A2, A3, B1, B2, B3, D1, D2, D3, NOISE1, NOISE2, NOISE3;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // A1 and A2: DC gain, dominant pole, zero, second pole pair and its Q
  parameter real a0       = 1e5     from (1:inf);
  parameter real p1       = 200     from (0:inf);
  parameter real z        = 1e12    from (0:inf);
  parameter real p2       = 30e6    from (0:inf);
  parameter real q2       = 0.5     from (0:inf);
  parameter real cin      = 1e-12   from [0:inf);
  parameter real cdiff    = 1e-12   from [0:inf);

  // A3
  parameter real a0_3     = 1e5     from (1:inf);
  parameter real p1_3     = 200     from (0:inf);
  parameter real z_3      = 1e12    from (0:inf);
  parameter real p2_3     = 30e6    from (0:inf);
  parameter real q2_3     = 0.5     from (0:inf);
  parameter real cin_3    = 1e-12   from [0:inf);
  parameter real cdiff_3  = 1e-12   from [0:inf);

  // output limits of A1 and A2 and of A3, each with its knee width
  parameter real vlo       = 0.2;
  parameter real vhi       = 1.6;
  parameter real knee_lo   = 0.02    from (0:inf);
  parameter real knee_hi   = 0.02    from (0:inf);
  parameter real vlo_3     = 0.2;
  parameter real vhi_3     = 1.6;
  parameter real knee_lo_3 = 0.02    from (0:inf);
  parameter real knee_hi_3 = 0.02    from (0:inf);

  // input noise of one op-amp: white density and flicker coefficient
  parameter real en_white = 10e-9   from [0:inf);
  parameter real en_kf    = 0       from [0:inf);

  // network: string unit, sense switch, lead and feedback capacitors
  parameter real runit    = 500     from (0:inf);
  parameter real cunit    = 0       from [0:inf);
  parameter real ron      = 1e3     from (0:inf);
  parameter real roff     = 1e12    from (0:inf);
  parameter real clead    = 1e-12   from [0:inf);
  parameter real rdiff    = 50e3    from (0:inf);
  parameter real cfb      = 1e-12   from [0:inf);

  // common mode: ratio error of the difference network's output arm
  parameter real arm_error = 0;

  // input offset, supply and bias pin
  parameter real vos      = 0;
  parameter real idd      = 450e-6  from [0:inf);
  parameter real ribias   = 65e3    from (0:inf);

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  // softplus: smooth max(x, 0) with knee width w
  analog function real softplus;
    input x, w;
    real x, w;
    begin
      if (x / w > 40)
        softplus = x;
      else
        softplus = w * ln(1 + exp(x / w));
    end
  endfunction

  // smooth clamp of x into (low, high), knee widths at each limit
  analog function real clamp;
    input x, low, high, wlow, whigh;
    real x, low, high, wlow, whigh;
    begin
      clamp = x - softplus(x - high, whigh) + softplus(low - x, wlow);
    end
  endfunction

  // limiter current that holds a dominant node ten knees past its clamp
  analog function real limiter;
    input x, low, high, wlow, whigh;
    real x, low, high, wlow, whigh;
    begin
      limiter = softplus(x - high - 10 * whigh, whigh) - softplus(low - 10 * wlow - x, wlow);
    end
  endfunction

  real select, gon100, gon10, vnoise1, vnoise2, vnoise3, vd1, vd2, vd3;
  real mid, mid_3, span, span_3;

  analog begin
    // -------------------------------------------------------------------------
    // Range select
    // -------------------------------------------------------------------------
    // RANGE high gives G = 100; the switch conductances follow it smoothly.
    select = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
    gon100 = select / ron + 1 / roff;
    gon10  = (1 - select) / ron + 1 / roff;

    // -------------------------------------------------------------------------
    // Gain string: 200 units in nine sections, sense switches, lead capacitors
    // -------------------------------------------------------------------------
    // Each section is a pi model, half its units' capacitance at either end,
    // so the outer arms are split in three to follow the distributed line.
    I(OUT1, N30)  <+ V(OUT1, N30) / (30 * runit);
    I(N30, N60)   <+ V(N30, N60) / (30 * runit);
    I(N60, N90)   <+ V(N60, N90) / (30 * runit);
    I(N90, N99)   <+ V(N90, N99) / (9 * runit);
    I(N99, N101)  <+ V(N99, N101) / (2 * runit);
    I(N101, N110) <+ V(N101, N110) / (9 * runit);
    I(N110, N140) <+ V(N110, N140) / (30 * runit);
    I(N140, N170) <+ V(N140, N170) / (30 * runit);
    I(N170, OUT2) <+ V(N170, OUT2) / (30 * runit);
    I(OUT1, N30)  <+ white_noise(4 * `P_K * $temperature / (30 * runit), "string");
    I(N30, N60)   <+ white_noise(4 * `P_K * $temperature / (30 * runit), "string");
    I(N60, N90)   <+ white_noise(4 * `P_K * $temperature / (30 * runit), "string");
    I(N90, N99)   <+ white_noise(4 * `P_K * $temperature / (9 * runit), "string");
    I(N99, N101)  <+ white_noise(4 * `P_K * $temperature / (2 * runit), "string");
    I(N101, N110) <+ white_noise(4 * `P_K * $temperature / (9 * runit), "string");
    I(N110, N140) <+ white_noise(4 * `P_K * $temperature / (30 * runit), "string");
    I(N140, N170) <+ white_noise(4 * `P_K * $temperature / (30 * runit), "string");
    I(N170, OUT2) <+ white_noise(4 * `P_K * $temperature / (30 * runit), "string");

    I(OUT1, VSS)  <+ 15 * cunit * ddt(V(OUT1, VSS));
    I(N30, VSS)   <+ 30 * cunit * ddt(V(N30, VSS));
    I(N60, VSS)   <+ 30 * cunit * ddt(V(N60, VSS));
    I(N90, VSS)   <+ 19.5 * cunit * ddt(V(N90, VSS));
    I(N99, VSS)   <+ 5.5 * cunit * ddt(V(N99, VSS));
    I(N101, VSS)  <+ 5.5 * cunit * ddt(V(N101, VSS));
    I(N110, VSS)  <+ 19.5 * cunit * ddt(V(N110, VSS));
    I(N140, VSS)  <+ 30 * cunit * ddt(V(N140, VSS));
    I(N170, VSS)  <+ 30 * cunit * ddt(V(N170, VSS));
    I(OUT2, VSS)  <+ 15 * cunit * ddt(V(OUT2, VSS));

    I(N99, FB1)   <+ gon100 * V(N99, FB1);
    I(N90, FB1)   <+ gon10 * V(N90, FB1);
    I(N101, FB2)  <+ gon100 * V(N101, FB2);
    I(N110, FB2)  <+ gon10 * V(N110, FB2);
    I(N99, FB1)   <+ white_noise(4 * `P_K * $temperature * select / ron, "switch");
    I(N101, FB2)  <+ white_noise(4 * `P_K * $temperature * select / ron, "switch");
    I(N90, FB1)   <+ white_noise(4 * `P_K * $temperature * (1 - select) / ron, "switch");
    I(N110, FB2)  <+ white_noise(4 * `P_K * $temperature * (1 - select) / ron, "switch");

    I(OUT1, FB1)  <+ clead * ddt(V(OUT1, FB1));
    I(OUT2, FB2)  <+ clead * ddt(V(OUT2, FB2));
    I(FB1, VSS)   <+ cin * ddt(V(FB1, VSS));
    I(FB2, VSS)   <+ cin * ddt(V(FB2, VSS));
    I(INP, VSS)   <+ cin * ddt(V(INP, VSS));
    I(INN, VSS)   <+ cin * ddt(V(INN, VSS));
    I(INP, FB1)   <+ cdiff * ddt(V(INP, FB1));
    I(INN, FB2)   <+ cdiff * ddt(V(INN, FB2));

    // -------------------------------------------------------------------------
    // Difference network: four equal arms, feedback capacitor and its twin
    // -------------------------------------------------------------------------
    I(OUT1, SUMP) <+ V(OUT1, SUMP) / rdiff;
    I(SUMP, VREF) <+ V(SUMP, VREF) / rdiff;
    I(OUT2, SUMN) <+ V(OUT2, SUMN) / rdiff;
    I(SUMN, OUT)  <+ V(SUMN, OUT) / (rdiff * (1 + arm_error));
    I(OUT1, SUMP) <+ white_noise(4 * `P_K * $temperature / rdiff, "diff");
    I(SUMP, VREF) <+ white_noise(4 * `P_K * $temperature / rdiff, "diff");
    I(OUT2, SUMN) <+ white_noise(4 * `P_K * $temperature / rdiff, "diff");
    I(SUMN, OUT)  <+ white_noise(4 * `P_K * $temperature / rdiff, "diff");
    I(SUMN, OUT)  <+ cfb * ddt(V(SUMN, OUT));
    I(SUMP, VREF) <+ cfb * ddt(V(SUMP, VREF));
    I(SUMP, VSS)  <+ cin_3 * ddt(V(SUMP, VSS));
    I(SUMN, VSS)  <+ cin_3 * ddt(V(SUMN, VSS));
    I(SUMP, SUMN) <+ cdiff_3 * ddt(V(SUMP, SUMN));

    // -------------------------------------------------------------------------
    // Op-amp input noise, one unit resistor a node
    // -------------------------------------------------------------------------
    // A noise current of density en^2 into 1 Ohm is a noise voltage of en.
    I(NOISE1) <+ V(NOISE1);
    I(NOISE2) <+ V(NOISE2);
    I(NOISE3) <+ V(NOISE3);
    I(NOISE1) <+ white_noise(en_white * en_white, "opamp") + flicker_noise(en_kf, 1, "opamp");
    I(NOISE2) <+ white_noise(en_white * en_white, "opamp") + flicker_noise(en_kf, 1, "opamp");
    I(NOISE3) <+ white_noise(en_white * en_white, "opamp") + flicker_noise(en_kf, 1, "opamp");

    // -------------------------------------------------------------------------
    // Op-amps: vd into the dominant pole, then zero and second pole, then clamp
    // -------------------------------------------------------------------------
    // Each node holds the output swing about its middle in volts with a
    // 1 S conductance. The limiter stops a saturated dominant node ten knees
    // past its clamp, so it does not wind up during an overload.
    mid    = 0.5 * (vlo + vhi);
    span   = 0.5 * (vhi - vlo);
    mid_3  = 0.5 * (vlo_3 + vhi_3);
    span_3 = 0.5 * (vhi_3 - vlo_3);

    vd1 = V(INP, FB1) + vos + V(NOISE1);
    vd2 = V(INN, FB2) + V(NOISE2);
    vd3 = V(SUMP, SUMN) + V(NOISE3);

    I(A1) <+ V(A1) - a0 * vd1 + ddt(V(A1)) / (`M_TWO_PI * p1)
             + a0 * limiter(V(A1), -span, span, knee_lo, knee_hi);
    I(A2) <+ V(A2) - a0 * vd2 + ddt(V(A2)) / (`M_TWO_PI * p1)
             + a0 * limiter(V(A2), -span, span, knee_lo, knee_hi);
    I(A3) <+ V(A3) - a0_3 * vd3 + ddt(V(A3)) / (`M_TWO_PI * p1_3)
             + a0_3 * limiter(V(A3), -span_3, span_3, knee_lo_3, knee_hi_3);

    // Pole pair: B is the response, D its rate over the natural frequency,
    // so B (1 + s/(q2 wn) + s^2/wn^2) = A; the zero adds D wn/wz.
    I(B1) <+ ddt(V(B1)) / (`M_TWO_PI * p2) - V(D1);
    I(D1) <+ ddt(V(D1)) / (`M_TWO_PI * p2) + V(D1) / q2 + V(B1) - V(A1);
    I(B2) <+ ddt(V(B2)) / (`M_TWO_PI * p2) - V(D2);
    I(D2) <+ ddt(V(D2)) / (`M_TWO_PI * p2) + V(D2) / q2 + V(B2) - V(A2);
    I(B3) <+ ddt(V(B3)) / (`M_TWO_PI * p2_3) - V(D3);
    I(D3) <+ ddt(V(D3)) / (`M_TWO_PI * p2_3) + V(D3) / q2_3 + V(B3) - V(A3);

    V(OUT1, VSS) <+ mid + clamp(V(B1) + V(D1) * p2 / z, -span, span, knee_lo, knee_hi);
    V(OUT2, VSS) <+ mid + clamp(V(B2) + V(D2) * p2 / z, -span, span, knee_lo, knee_hi);
    V(OUT, VSS)  <+ mid_3 + clamp(V(B3) + V(D3) * p2_3 / z_3, -span_3, span_3, knee_lo_3, knee_hi_3);

    // -------------------------------------------------------------------------
    // Supply current and bias pin
    // -------------------------------------------------------------------------
    I(VDD, VSS)   <+ idd;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / ribias;
  end
endmodule
