`timescale 1ns / 1fs

module vref_poles import vref_fit::*; #(
    parameter int REAL_FIRST = 0,
    parameter int REALS = 0,
    parameter int PAIR_FIRST = 0,
    parameter int PAIRS = 0,
    parameter real DIRECT0 = 0.0,
    parameter real DIRECT1 = 0.0,
    parameter real DIRECT2 = 0.0,
    parameter real SLOPE0 = 0.0,
    parameter real SLOPE1 = 0.0,
    parameter real SLOPE2 = 0.0,
    parameter real STEP = 1e-9
) (
    input logic clk,
    input real u0,
    input real u1,
    input real u2,
    output real y
);

  localparam int REAL_SLOTS = REALS > 0 ? REALS : 1;
  localparam int PAIR_SLOTS = PAIRS > 0 ? PAIRS : 1;
  localparam real INVERSE_STEP = 1.0 / STEP;

  // reals live in arrays because Icarus reads array words directly but
  // scalar reals through its VPI layer, several times more slowly
  real a[REAL_SLOTS], b0[REAL_SLOTS], b1[REAL_SLOTS], b2[REAL_SLOTS], x[REAL_SLOTS];
  real ar[PAIR_SLOTS], ai[PAIR_SLOTS], xr[PAIR_SLOTS], xi[PAIR_SLOTS], xr_last[PAIR_SLOTS];
  real b0r[PAIR_SLOTS], b0i[PAIR_SLOTS], b1r[PAIR_SLOTS], b1i[PAIR_SLOTS], b2r[PAIR_SLOTS], b2i[PAIR_SLOTS];
  real u[3], u_last[3], direct[3];
  real total[1];

  initial begin
    for (int k = 0; k < 3; k++) begin
      u[k] = 0.0;
      u_last[k] = 0.0;
    end
    direct[0] = DIRECT0;
    direct[1] = DIRECT1;
    direct[2] = DIRECT2;
    total[0] = 0.0;
    y = 0.0;
  end

  // The inputs are taken and y is published at the rising edge, and the
  // states advance at the falling edge, so every term of y sees the same
  // input step. That matters where the direct and modal terms nearly cancel.
  //   y[n] = sum x[n] + sum_i (D_i u_i[n] + E_i (u_i[n] - u_i[n-1]) / STEP)
  always @(posedge clk) begin
    u[0] = u0;
    u[1] = u1;
    u[2] = u2;
    y <= total[0]
        + direct[0] * u[0] + SLOPE0 * (u[0] - u_last[0]) * INVERSE_STEP
        + direct[1] * u[1] + SLOPE1 * (u[1] - u_last[1]) * INVERSE_STEP
        + direct[2] * u[2] + SLOPE2 * (u[2] - u_last[2]) * INVERSE_STEP;
    total[0] = 0.0;
    u_last[0] = u[0];
    u_last[1] = u[1];
    u_last[2] = u[2];
  end

  // Each state is advanced exactly for inputs that are linear over the step
  // (first-order hold), which keeps the modal terms in phase with the direct
  // ones. For a pole p with residue r and a = exp(p STEP),
  //   x'[n+1] = a x'[n] + r c0 u[n] + r c1 u[n+1]
  //   c1 = (a - 1 - p STEP) / (p^2 STEP),  c0 = (a - 1) / p - c1
  // is kept as x[n] = x'[n] - r c1 u[n], which needs only the present input
  //   x[n+1] = a x[n] + r (a c1 + c0) u[n]
  // and adds r c1 to the direct term D. A pair's terms are doubled and
  // their real parts taken.
  for (genvar g = 0; g < REALS; g++) begin : real_pole
    initial begin
      real p, c0, c1;
      #0;
      p = pole_re[REAL_FIRST+g];
      a[g] = $exp(p * STEP);
      c1 = (a[g] - 1.0 - p * STEP) / (p * p * STEP);
      c0 = (a[g] - 1.0) / p - c1;
      b0[g] = residue0_re[REAL_FIRST+g] * (a[g] * c1 + c0);
      b1[g] = residue1_re[REAL_FIRST+g] * (a[g] * c1 + c0);
      b2[g] = residue2_re[REAL_FIRST+g] * (a[g] * c1 + c0);
      direct[0] = direct[0] + residue0_re[REAL_FIRST+g] * c1;
      direct[1] = direct[1] + residue1_re[REAL_FIRST+g] * c1;
      direct[2] = direct[2] + residue2_re[REAL_FIRST+g] * c1;
      x[g] = 0.0;
    end

    always @(negedge clk) begin
      x[g] = a[g] * x[g] + b0[g] * u[0] + b1[g] * u[1] + b2[g] * u[2];
      total[0] = total[0] + x[g];
    end
  end

  for (genvar g = 0; g < PAIRS; g++) begin : pole_pair
    initial begin
      real pr, pi, mr, mi, c1r, c1i, c0r, c0i, gr, gi, d, nr, ni;
      #0;
      pr = pole_re[PAIR_FIRST+g];
      pi = pole_im[PAIR_FIRST+g];
      ar[g] = $exp(pr * STEP) * $cos(pi * STEP);
      ai[g] = $exp(pr * STEP) * $sin(pi * STEP);

      // c1 = (a - 1 - p STEP) / (p^2 STEP)
      nr = ar[g] - 1.0 - pr * STEP;
      ni = ai[g] - pi * STEP;
      mr = (pr * pr - pi * pi) * STEP;
      mi = 2.0 * pr * pi * STEP;
      d = mr * mr + mi * mi;
      c1r = (nr * mr + ni * mi) / d;
      c1i = (ni * mr - nr * mi) / d;

      // c0 = (a - 1) / p - c1
      d = pr * pr + pi * pi;
      c0r = ((ar[g] - 1.0) * pr + ai[g] * pi) / d - c1r;
      c0i = (ai[g] * pr - (ar[g] - 1.0) * pi) / d - c1i;

      // g = 2 (a c1 + c0)
      gr = 2.0 * (ar[g] * c1r - ai[g] * c1i + c0r);
      gi = 2.0 * (ar[g] * c1i + ai[g] * c1r + c0i);

      b0r[g] = residue0_re[PAIR_FIRST+g] * gr - residue0_im[PAIR_FIRST+g] * gi;
      b0i[g] = residue0_re[PAIR_FIRST+g] * gi + residue0_im[PAIR_FIRST+g] * gr;
      b1r[g] = residue1_re[PAIR_FIRST+g] * gr - residue1_im[PAIR_FIRST+g] * gi;
      b1i[g] = residue1_re[PAIR_FIRST+g] * gi + residue1_im[PAIR_FIRST+g] * gr;
      b2r[g] = residue2_re[PAIR_FIRST+g] * gr - residue2_im[PAIR_FIRST+g] * gi;
      b2i[g] = residue2_re[PAIR_FIRST+g] * gi + residue2_im[PAIR_FIRST+g] * gr;
      direct[0] = direct[0] + 2.0 * (residue0_re[PAIR_FIRST+g] * c1r - residue0_im[PAIR_FIRST+g] * c1i);
      direct[1] = direct[1] + 2.0 * (residue1_re[PAIR_FIRST+g] * c1r - residue1_im[PAIR_FIRST+g] * c1i);
      direct[2] = direct[2] + 2.0 * (residue2_re[PAIR_FIRST+g] * c1r - residue2_im[PAIR_FIRST+g] * c1i);
      xr[g] = 0.0;
      xi[g] = 0.0;
    end

    always @(negedge clk) begin
      xr_last[g] = xr[g];
      xr[g] = ar[g] * xr[g] - ai[g] * xi[g] + b0r[g] * u[0] + b1r[g] * u[1] + b2r[g] * u[2];
      xi[g] = ai[g] * xr_last[g] + ar[g] * xi[g] + b0i[g] * u[0] + b1i[g] * u[1] + b2i[g] * u[2];
      total[0] = total[0] + xr[g];
    end
  end

endmodule
