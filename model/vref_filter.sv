`timescale 1ns / 1fs

module vref_filter_model import vref_fit::*; #(
    parameter real STEP = 1e-9
) (
    input logic clk,
    input real vbg,
    input real i_pin,
    output real vfilt,
    output real i_in
);

  localparam real DECAY = $exp(-STEP / (FILTER_R * FILTER_C));

  real v[1], target[1], source[1];

  initial begin
    v[0] = RLDO_VFILT_OP;
    vfilt = v[0];
    i_in = 0.0;
  end

  // C dv/dt = (vbg - v) / R + i_pin, exact for inputs held over the step;
  // i_pin is what the RLDO's reference input pushes into VFILT
  always @(posedge clk) begin
    source[0] = vbg;
    target[0] = source[0] + FILTER_R * i_pin;
    v[0] = target[0] + (v[0] - target[0]) * DECAY;
    vfilt <= v[0];
    i_in <= (source[0] - v[0]) / FILTER_R;
  end

endmodule
