`timescale 1ns / 1fs

module vref_bias_model import vref_fit::*; (
    input logic en,
    output logic ready,
    output real ib_bg,
    output real ib_ota,
    output real i_rail
);

  // The model starts at its operating point, so an enable that is already
  // high at time zero counts as started. A later rising edge of en raises
  // ready after the start-up delay of the bias core.
  initial begin
    #0;
    ready = en;
  end

  always @(negedge en) begin
    disable start_up;
    ready = 1'b0;
  end

  always @(posedge en) begin : start_up
    if ($realtime > 0) begin
      ready = 1'b0;
      #(BIAS_START_DELAY * 1e9) ready = 1'b1;
    end
  end

  assign ib_bg = ready ? BIAS_IB_BG : 0.0;
  assign ib_ota = ready ? BIAS_IB_OTA : 0.0;
  assign i_rail = ready ? BIAS_RAIL_CURRENT : 0.0;

endmodule
