`timescale 1ns / 1fs

module vref_decap_model import vref_fit::*; #(
    parameter real STEP = 1e-9
) (
    input logic clk,
    input real i_in,
    output real vref
);

  real charge_voltage[1], current[1];

  initial begin
    charge_voltage[0] = RLDO_VREF_OP;
    vref = charge_voltage[0];
  end

  // capacitance C behind its series resistance R
  always @(posedge clk) begin
    current[0] = i_in;
    charge_voltage[0] = charge_voltage[0] + current[0] * (STEP / DECAP_C);
    vref <= charge_voltage[0] + DECAP_R * current[0];
  end

endmodule
