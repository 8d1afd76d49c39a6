`timescale 1ns / 1fs

module vref_bandgap_model import vref_fit::*; #(
    parameter real STEP = 1e-9
) (
    input logic clk,
    input real vref,
    input real vrect,
    input real i_load,
    output real vbg,
    output real i_supply
);

  // VBG(T) = VBG0 + TC1 (T - T0) + TC2 (T - T0)^2, taken at the corner
  localparam real DT = TEMP - BANDGAP_T0;
  localparam real VBG_DC = BANDGAP_VBG0 + BANDGAP_TC1 * DT + BANDGAP_TC2 * DT * DT;

  real supply, rail, rejection;

  assign supply = vref - BANDGAP_SUPPLY_OP;
  assign rail = vrect - BANDGAP_RAIL_OP;
  assign i_supply = BANDGAP_SUPPLY_CURRENT;

  // response to its VREF supply, and to the rail, which reaches it through
  // its bias current and the test mux
  vref_poles #(
      .REAL_FIRST(BANDGAP_REAL_FIRST),
      .REALS(BANDGAP_REALS),
      .PAIR_FIRST(BANDGAP_PAIR_FIRST),
      .PAIRS(BANDGAP_PAIRS),
      .DIRECT0(BANDGAP_DIRECT_SUPPLY),
      .DIRECT1(BANDGAP_DIRECT_RAIL),
      .STEP(STEP)
  ) rejection_response (
      .clk(clk),
      .u0(supply),
      .u1(rail),
      .u2(0.0),
      .y(rejection)
  );

  initial vbg = VBG_DC;

  always @(posedge clk) vbg <= VBG_DC + rejection - BANDGAP_ROUT * i_load;

endmodule
