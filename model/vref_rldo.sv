`timescale 1ns / 1fs

module vref_rldo_model import vref_fit::*; #(
    parameter real STEP = 1e-9
) (
    input logic clk,
    input real vrect,
    input real vref,
    input real vfilt,
    output real i_out,
    output real i_pin,
    output real i_rail
);

  localparam int RAIL = 0, OUTPUT = 1, REFERENCE = 2;
  localparam real INVERSE_STEP = 1.0 / STEP;

  real rail, output_voltage, reference, response;
  real deviation[3], last[3];

  assign rail = vrect - RLDO_VRECT_OP;
  assign output_voltage = vref - RLDO_VREF_OP;
  assign reference = vfilt - RLDO_VFILT_OP;
  assign i_out = RLDO_IOUT_OP + response;

  // the rail current is held at its operating value, because its changes
  // move the rail by microvolts
  assign i_rail = RLDO_IRAIL_OP;

  // Norton form about the operating point, fitted with VREF held: the
  // output current answers the rail, VREF and VFILT through shared poles.
  // These hold both loops, the OTA and its VSET capacitor giving the low
  // ones and the FVF's pass gate and fold those near and above 1 MHz. The
  // loops close through the decoupling at VREF.
  vref_poles #(
      .REAL_FIRST(RLDO_OUT_REAL_FIRST),
      .REALS(RLDO_OUT_REALS),
      .PAIR_FIRST(RLDO_OUT_PAIR_FIRST),
      .PAIRS(RLDO_OUT_PAIRS),
      .DIRECT0(RLDO_OUT_DIRECT_RAIL),
      .DIRECT1(RLDO_OUT_DIRECT_VREF),
      .DIRECT2(RLDO_OUT_DIRECT_VFILT),
      .SLOPE0(RLDO_OUT_SLOPE_RAIL),
      .SLOPE1(RLDO_OUT_SLOPE_VREF),
      .SLOPE2(RLDO_OUT_SLOPE_VFILT),
      .STEP(STEP)
  ) output_response (
      .clk(clk),
      .u0(rail),
      .u1(output_voltage),
      .u2(reference),
      .y(response)
  );

  initial begin
    for (int k = 0; k < 3; k++) last[k] = 0.0;
    i_pin = 0.0;
  end

  // The OTA's input device couples the rail and VREF into VFILT through its
  // gate capacitances, which the filter's high impedance turns into VFILT
  // ripple below about 100 kHz.
  always @(posedge clk) begin
    deviation[RAIL] = rail;
    deviation[OUTPUT] = output_voltage;
    deviation[REFERENCE] = reference;
    i_pin <= (RLDO_PIN_RAIL * (deviation[RAIL] - last[RAIL]) + RLDO_PIN_VREF * (deviation[OUTPUT] - last[OUTPUT])
        + RLDO_PIN_VFILT * (deviation[REFERENCE] - last[REFERENCE])) * INVERSE_STEP;
    last[RAIL] = deviation[RAIL];
    last[OUTPUT] = deviation[OUTPUT];
    last[REFERENCE] = deviation[REFERENCE];
  end

endmodule
