`timescale 1ns / 1ps

module vref_testmux_model #(
  // path resistances at tt and a 2.2 V rail, from an operating point of the
  // transistor mux with 10 mV across it (ss: 271 k, 3.0 k and 1.19 k, ff:
  // 219 k, 1.2 k and 0.95 k). The VBG gates are the weaker because their NMOS
  // half has almost no overdrive at 1.24 V.
  parameter real R_SERIES = 244e3,
  parameter real R_GATE_VBG = 2.0e3,
  parameter real R_GATE_VREF = 1.05e3,

  // shunt 4/0.5 um with its gate at the rail, estimated from W/L
  parameter real R_SHUNT = 800.0,
  parameter real R_OPEN = 1e12,

  // tester load
  parameter real R_PAD = 1e9,
  parameter real C_PAD = 50e-12,

  // explicit update, so the step must stay well under the 0.1 us pad time
  // constant of VREF mode
  parameter real TIME_STEP_NS = 1.0
) (
  input  real  vbg,
  input  real  vref,
  input  logic sel_vbg,
  input  logic sel_vref,
  output real  tpad
);

  logic on_vbg, on_vref;
  real  gate_vbg, gate_vref, shunt_vbg, shunt_vref;
  real  mid_vbg = 0.0, mid_vref = 0.0, v_pad = 0.0, i_pad;

  // rail-side interlock
  // an unknown select opens both switches, as the level shifter's output
  // defaults low while its input is undefined
  assign on_vbg = sel_vbg === 1'b1 && sel_vref === 1'b0;
  assign on_vref = sel_vref === 1'b1 && sel_vbg === 1'b0;

  // t-switches
  assign gate_vbg = on_vbg ? R_GATE_VBG : R_OPEN;
  assign shunt_vbg = on_vbg ? R_OPEN : R_SHUNT;
  assign gate_vref = on_vref ? R_GATE_VREF : R_OPEN;
  assign shunt_vref = on_vref ? R_OPEN : R_SHUNT;

  // the midpoints hold a few femtofarads against the 50 pF pad, so they are
  // solved as dividers at every step
  function automatic real midpoint(input real source, input real r_in, input real r_out,
                                   input real r_shunt, input real pad);
    return (source / r_in + pad / r_out) / (1.0 / r_in + 1.0 / r_out + 1.0 / r_shunt);
  endfunction

  // pad node
  always #(TIME_STEP_NS) begin
    mid_vbg = midpoint(vbg, R_SERIES + gate_vbg, gate_vbg, shunt_vbg, v_pad);
    mid_vref = midpoint(vref, gate_vref, gate_vref, shunt_vref, v_pad);
    i_pad = (mid_vbg - v_pad) / gate_vbg + (mid_vref - v_pad) / gate_vref - v_pad / R_PAD;
    v_pad = v_pad + i_pad * TIME_STEP_NS * 1e-9 / C_PAD;
  end

  assign tpad = v_pad;

endmodule
