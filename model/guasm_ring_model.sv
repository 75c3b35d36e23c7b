// ============================================================================
//  guasm_ring_model.sv
//  Real-number model of the analog top
// ============================================================================

// Equations, with x = V - 1.80 V, tau = T - T_FIT and s = vss1 - VSS1_FIT:
//
//   I(V)   = I0 * (1 + I1*x + I2*x^2)                     ring current from the rail
//   Vcal   = vcal_level - R_SOURCE * I(vcal_level)         pin behind the source
//   Vr     = V - I(V) * RHO_m / (V - VTP)                  header m drop
//   f      = F0_m * (1 + A1_m*y + A2_m*y^2 + A3_m*y^3 + A4_m*y^4)    y = Vr - 1.80 V
//            * (1 + tau*(K10 + K11*y + K12*y^2 + K13*y^3 + K14*y^4)
//                 + tau^2*(K20 + K21*y + K22*y^2 + K23*y^3 + K24*y^4))
//            * (1 + S_m*s)
//
// V is the sensed rail of the selected header m over VSS1 (vdd1 for PA, the
// VCAL pin for PB). Each header has its own curve, because the two rails
// reach VR through different source impedances and VR's ripple differs.
// The defaults are a fit to the extracted core at tt (1.80 V, 27 C), and
// only the logic bench uses them. The model bench replaces them at every
// corner, tt included, and for every mismatch sample, with that run's own
// fit, so its model_agreement judges that fit and not these defaults.

`timescale 1ps/1fs

module guasm_ring_model #(
  parameter real F0_A      = 3.96073e+08,
  parameter real A1_A      = 1.28328,
  parameter real A2_A      = -0.136602,
  parameter real A3_A      = -0.158449,
  parameter real A4_A      = 0.0681464,
  parameter real F0_B      = 3.96089e+08,
  parameter real A1_B      = 1.28301,
  parameter real A2_B      = -0.138621,
  parameter real A3_B      = -0.148987,
  parameter real A4_B      = 0.125474,
  parameter real VTP       = 0.560969,
  parameter real RHO_A     = 100.596,
  parameter real RHO_B     = 100.444,
  parameter real I0        = 0.000108054,
  parameter real I1        = 1.95567,
  parameter real I2        = 0.833067,
  parameter real R_SOURCE  = 5.0,
  parameter real T_FIT     = 27.0,
  parameter real K10       = -0.000298512,
  parameter real K11       = -0.00357679,
  parameter real K12       = 0.00416848,
  parameter real K13       = -0.0050149,
  parameter real K14       = 0.00620208,
  parameter real K20       = 1.17673e-06,
  parameter real K21       = 8.1817e-06,
  parameter real K22       = -8.37959e-06,
  parameter real K23       = 8.61969e-06,
  parameter real K24       = -1.23476e-05,
  parameter real VSS1_FIT  = 0.0,
  parameter real S_A       = -3.55011e-05,
  parameter real S_B       = 0.000121686,
  parameter real T_START_A = 1.53762e-09,
  parameter real T_START_B = 4.73857e-09
) (
  input  real  vdd1,
  input  real  vcal_level,
  input  real  vss1,
  input  real  temp,
  input  logic sel_vdd1,
  input  logic sel_cal,
  input  logic ring_en,
  output logic ring_clk
);

  // ---------------------------------------------------------------------------
  //  Equations
  // ---------------------------------------------------------------------------

  function automatic real current(input real volts);
    real x;
    x = volts - 1.80;
    return I0 * (1.0 + I1 * x + I2 * x * x);
  endfunction

  function automatic real ring_volts(input real volts, input real rho);
    return volts - current(volts) * rho / (volts - VTP);
  endfunction

  function automatic real frequency(input logic through_a, input real rail, input real celsius, input real shift);
    real y;
    real tau;
    real shape;
    y   = rail - 1.80;
    tau = celsius - T_FIT;
    if (through_a)
      shape = F0_A * (1.0 + y * (A1_A + y * (A2_A + y * (A3_A + y * A4_A))));
    else
      shape = F0_B * (1.0 + y * (A1_B + y * (A2_B + y * (A3_B + y * A4_B))));
    return shape
              * (1.0 + tau * (K10 + y * (K11 + y * (K12 + y * (K13 + y * K14))))
                     + tau * tau * (K20 + y * (K21 + y * (K22 + y * (K23 + y * K24)))))
              * (1.0 + shift);
  endfunction

  real vcal_pin;
  real rail;
  real hertz;
  logic powered;

  always_comb begin
    vcal_pin = vcal_level - R_SOURCE * current(vcal_level);
    powered  = ring_en && (sel_vdd1 ^ sel_cal);
    if (sel_vdd1)
      rail = ring_volts(vdd1, RHO_A);
    else
      rail = ring_volts(vcal_pin, RHO_B);
    hertz = frequency(sel_vdd1, rail, temp, (sel_vdd1 ? S_A : S_B) * (vss1 - VSS1_FIT));
  end

  // ---------------------------------------------------------------------------
  //  Ring
  // ---------------------------------------------------------------------------

  // Each half period is taken from the supply at its start, and the first
  // rising edge comes T_START_A or T_START_B after the ring is powered,
  // according to the header. Both headers on, or neither, leaves VR
  // unsupplied and the ring stopped.
  initial ring_clk = 1'b0;

  always begin
    if (!powered) begin
      ring_clk = 1'b0;
      @(posedge powered);
      #((sel_vdd1 ? T_START_A : T_START_B) * 1.0e12);
      if (powered)
        ring_clk = 1'b1;
    end else if (hertz > 0.0) begin
      #(0.5e12 / hertz);
      if (powered)
        ring_clk = ~ring_clk;
    end else begin
      @(hertz);
    end
  end

endmodule
