`timescale 1ns / 1fs

module zarin_vref_model import vref_fit::*; #(
    parameter real STEP = 1e-9,
    parameter real RIPPLE = 0.1,
    parameter real RIPPLE_FREQUENCY = 13.56e6,
    parameter real RAIL_RESISTANCE = 1.0,
    parameter real RAIL_INDUCTANCE = 1e-9,
    parameter real NEIGHBOUR_LOW = 0.4e-3,
    parameter real NEIGHBOUR_HIGH = 20e-3,
    parameter real NEIGHBOUR_EDGE = 1e-9,
    parameter bit NEIGHBOUR_SWITCHING = 1'b0,
    parameter int NEIGHBOUR_SEED = 1,
    parameter int NEIGHBOUR_SHORTEST_NS = 1000,
    parameter int NEIGHBOUR_LONGEST_NS = 20000,
    parameter real ADC_LOAD = 1.5e-3,
    parameter bit SAR_RUNNING = 1'b0,
    parameter real SAR_RATE = 100e3,
    parameter int SAR_BITS = 10,
    parameter real SAR_TRACK = 1e-6,
    parameter real DAC_CAPACITANCE = 1e-12
) (
    input logic en,
    output logic tick,
    output logic ready,
    output logic decision,
    output real vrect,
    output real vref,
    output real vbg,
    output real vfilt
);

  real bias_rail, bandgap_supply, filter_in, pin_current, rldo_out, rldo_rail;
  real adc_current, node_current;

  vref_bias_model bias (
      .en(en),
      .ready(ready),
      .ib_bg(),
      .ib_ota(),
      .i_rail(bias_rail)
  );

  vref_bandgap_model #(.STEP(STEP)) bandgap (
      .clk(tick),
      .vref(vref),
      .vrect(vrect),
      .i_load(filter_in),
      .vbg(vbg),
      .i_supply(bandgap_supply)
  );

  vref_filter_model #(.STEP(STEP)) filter (
      .clk(tick),
      .vbg(vbg),
      .i_pin(pin_current),
      .vfilt(vfilt),
      .i_in(filter_in)
  );

  vref_rldo_model #(.STEP(STEP)) rldo (
      .clk(tick),
      .vrect(vrect),
      .vref(vref),
      .vfilt(vfilt),
      .i_out(rldo_out),
      .i_pin(pin_current),
      .i_rail(rldo_rail)
  );

  vref_decap_model #(.STEP(STEP)) decap (
      .clk(tick),
      .i_in(node_current),
      .vref(vref)
  );

  assign node_current = rldo_out - adc_current - bandgap_supply;

  // Every block updates on the rising edge of tick, one STEP apart, and
  // publishes with nonblocking assignments, so each block sees the others'
  // outputs of the step before.
  initial tick = 1'b0;
  always #(STEP * 0.5e9) tick = ~tick;

  localparam real PI = 3.141592653589793;
  localparam real INVERSE_STEP = 1.0 / STEP;
  localparam real EDGE_STEPS = NEIGHBOUR_EDGE > STEP ? $floor(NEIGHBOUR_EDGE / STEP + 0.5) : 1.0;
  localparam real TRACK_STEPS = $floor(SAR_TRACK / STEP + 0.5);
  localparam real BIT_STEPS = $floor((1.0 / SAR_RATE - SAR_TRACK) / STEP / SAR_BITS + 0.5);

  // ripple as a rotating phasor, to avoid a sine call a step
  localparam int COS = 0, SIN = 1, ROTATED = 2;
  localparam real TURN_COS = $cos(2.0 * PI * RIPPLE_FREQUENCY * STEP);
  localparam real TURN_SIN = $sin(2.0 * PI * RIPPLE_FREQUENCY * STEP);
  real phase[3], source[1];

  // Neighbour's load: levels held for a seeded uniform number of ns, then
  // ramped over one edge. It starts at full load, where the RLDO's operating
  // point was taken, because the outer loop takes milliseconds to settle
  // from another level. Counters are reals for speed in Icarus.
  localparam int LEVEL = 0, TARGET = 1, RATE = 2, HOLD = 3, RAMP = 4;
  real neighbour[5];
  int seed = NEIGHBOUR_SEED;

  localparam int NOW = 0, LAST = 1;
  real rail_current[2];

  // SAR: a track phase, then a trial at the start of each bit period and a
  // decision at its end
  localparam int WAIT = 0, BIT = 1, DECIDED = 2;
  localparam int SEEN = 0, STEADY = 1, TRIAL = 2;
  real sar[3], adc[3];

  initial begin
    phase[COS] = 1.0;
    phase[SIN] = 0.0;

    neighbour[LEVEL] = NEIGHBOUR_HIGH;
    neighbour[TARGET] = NEIGHBOUR_HIGH;
    neighbour[RATE] = 0.0;
    neighbour[RAMP] = 0.0;
    neighbour[HOLD] = $floor($dist_uniform(seed, NEIGHBOUR_SHORTEST_NS, NEIGHBOUR_LONGEST_NS) * 1e-9 / STEP + 0.5);

    rail_current[LAST] = NEIGHBOUR_HIGH + BIAS_RAIL_CURRENT + RLDO_IRAIL_OP;
    vrect = VDD - RAIL_RESISTANCE * rail_current[LAST];

    sar[WAIT] = TRACK_STEPS;
    sar[BIT] = -1.0;
    sar[DECIDED] = 0.0;
    adc_current = ADC_LOAD;
    decision = 1'b0;
  end

  always @(posedge tick) begin
    // rail
    phase[ROTATED] = phase[COS] * TURN_COS - phase[SIN] * TURN_SIN;
    phase[SIN] = phase[SIN] * TURN_COS + phase[COS] * TURN_SIN;
    phase[COS] = phase[ROTATED];
    source[0] = VDD + 0.5 * RIPPLE * phase[SIN];

    if (NEIGHBOUR_SWITCHING) begin
      if (neighbour[RAMP] > 0.5) begin
        neighbour[RAMP] = neighbour[RAMP] - 1.0;
        neighbour[LEVEL] = neighbour[RAMP] > 0.5 ? neighbour[LEVEL] + neighbour[RATE] : neighbour[TARGET];
      end
      neighbour[HOLD] = neighbour[HOLD] - 1.0;
      if (neighbour[HOLD] < 0.5) begin
        neighbour[TARGET] = neighbour[TARGET] == NEIGHBOUR_HIGH ? NEIGHBOUR_LOW : NEIGHBOUR_HIGH;
        neighbour[RATE] = (neighbour[TARGET] - neighbour[LEVEL]) / EDGE_STEPS;
        neighbour[RAMP] = EDGE_STEPS;
        neighbour[HOLD] = $floor($dist_uniform(seed, NEIGHBOUR_SHORTEST_NS, NEIGHBOUR_LONGEST_NS) * 1e-9 / STEP + 0.5);
      end
    end

    rail_current[NOW] = neighbour[LEVEL] + bias_rail + rldo_rail;
    vrect <= source[0] - RAIL_RESISTANCE * rail_current[NOW]
        - RAIL_INDUCTANCE * (rail_current[NOW] - rail_current[LAST]) * INVERSE_STEP;
    rail_current[LAST] = rail_current[NOW];

    // ADC reference load, which falls away below 1.4 V as in the chain benches
    adc[SEEN] = vref;
    adc[STEADY] = adc[SEEN] > 1.4 ? ADC_LOAD : (adc[SEEN] > 0.0 ? ADC_LOAD * adc[SEEN] / 1.4 : 0.0);

    // Each trial draws, within one step, the charge that takes the bottom
    // plate of its capacitor from VSS to VREF: DAC_CAPACITANCE / 2^(bit + 1)
    // of a binary DAC. The top plate's move is left out.
    adc[TRIAL] = 0.0;
    if (SAR_RUNNING) begin
      if (sar[DECIDED] > 0.5) begin
        decision <= 1'b0;
        sar[DECIDED] = 0.0;
      end
      sar[WAIT] = sar[WAIT] - 1.0;
      if (sar[WAIT] < 0.5) begin
        if (sar[BIT] > -0.5) begin
          decision <= 1'b1;
          sar[DECIDED] = 1.0;
        end
        sar[BIT] = sar[BIT] + 1.0;
        if (sar[BIT] > SAR_BITS - 0.5) begin
          sar[BIT] = -1.0;
          sar[WAIT] = TRACK_STEPS;
        end else begin
          adc[TRIAL] = DAC_CAPACITANCE * adc[SEEN] * $pow(0.5, sar[BIT] + 1.0);
          sar[WAIT] = BIT_STEPS;
        end
      end
    end
    adc_current <= adc[STEADY] + adc[TRIAL] * INVERSE_STEP;
  end

endmodule
