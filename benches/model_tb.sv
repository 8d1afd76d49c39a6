`timescale 1ns / 1fs

// rail ripple with the neighbour at full load, every step of a window
module model_psr_tb;
  parameter real STEP = 1e-9;
  parameter real SETTLE = 10e-6;
  parameter real WINDOW = 20e-6;

  logic en = 1'b1;
  logic tick, ready, decision;
  real vrect, vref, vbg, vfilt;
  integer file;

  zarin_vref_model #(.STEP(STEP)) dut (.*);

  initial begin
    file = $fopen("model_psr.txt", "w");
    #(SETTLE * 1e9);
    repeat ($rtoi(WINDOW / STEP)) begin
      @(negedge tick);
      $fwrite(file, "%.6f %.12e %.12e\n", $realtime, vrect, vref);
    end
    $fclose(file);
    $finish;
  end
endmodule

// the RLDO and its decoupling alone, as in their block bench: VFILT held,
// the rail at its operating value with the neighbour at full load, and the
// ADC's load stepped by LOAD_STEP at STEP_TIME. The step moves the rail by
// microvolts through 1 ohm, so the rail is held.
module model_step_tb;
  parameter real STEP = 1e-9;
  parameter real LOAD_STEP = 10e-6;
  parameter real STEP_TIME = 2e-6;
  parameter real DURATION = 12e-6;
  parameter real NEIGHBOUR = 20e-3;
  parameter real ADC_LOAD = 1.5e-3;

  logic tick = 1'b0;
  real vrect, vref, i_out, i_pin, i_rail, node;
  real load[1], steps[1];
  integer file;

  vref_rldo_model #(.STEP(STEP)) rldo (
      .clk(tick),
      .vrect(vrect),
      .vref(vref),
      .vfilt(vref_fit::RLDO_VFILT_OP),
      .i_out(i_out),
      .i_pin(i_pin),
      .i_rail(i_rail)
  );

  vref_decap_model #(.STEP(STEP)) decap (
      .clk(tick),
      .i_in(node),
      .vref(vref)
  );

  assign node = i_out - load[0];

  always #(STEP * 0.5e9) tick = ~tick;

  initial begin
    steps[0] = 0.0;
    load[0] = ADC_LOAD + vref_fit::BANDGAP_SUPPLY_CURRENT;
    vrect = vref_fit::VDD - (NEIGHBOUR + vref_fit::BIAS_RAIL_CURRENT + vref_fit::RLDO_IRAIL_OP);
  end

  always @(posedge tick) begin
    steps[0] = steps[0] + 1.0;
    load[0] <= ADC_LOAD + vref_fit::BANDGAP_SUPPLY_CURRENT + (steps[0] * STEP >= STEP_TIME ? LOAD_STEP : 0.0);
  end

  initial begin
    file = $fopen("model_step.txt", "w");
    repeat ($rtoi(DURATION / STEP)) begin
      @(negedge tick);
      $fwrite(file, "%.6f %.12e\n", $realtime, vref);
    end
    $fclose(file);
    $finish;
  end
endmodule

// long record: seeded neighbour sequence, ripple and the SAR's bit trials;
// VREF at every bit decision and its mean over the record
module model_record_tb;
  parameter real STEP = 1e-9;
  parameter real SETTLE = 100e-6;
  parameter real RECORD = 10e-3;
  parameter int SEED = 1;

  logic en = 1'b1;
  logic tick, ready, decision;
  real vrect, vref, vbg, vfilt;
  integer file;

  // sum and count of VREF over the record, in an array for speed in Icarus
  localparam int SUM = 0, COUNT = 1, RECORDING = 2;
  real record[3];

  zarin_vref_model #(
      .STEP(STEP),
      .NEIGHBOUR_SWITCHING(1'b1),
      .NEIGHBOUR_SEED(SEED),
      .SAR_RUNNING(1'b1)
  ) dut (.*);

  always @(negedge tick) begin
    if (record[RECORDING] > 0.5) begin
      record[SUM] = record[SUM] + vref;
      record[COUNT] = record[COUNT] + 1.0;
    end
  end

  always @(posedge decision)
    if (record[RECORDING] > 0.5) $fwrite(file, "%.6f %.12e\n", $realtime, vref);

  initial begin
    record[SUM] = 0.0;
    record[COUNT] = 0.0;
    record[RECORDING] = 0.0;
    file = $fopen("model_record.txt", "w");
    #(SETTLE * 1e9);
    record[RECORDING] = 1.0;
    #(RECORD * 1e9);
    record[RECORDING] = 0.0;
    $fwrite(file, "mean %.12e %0d\n", record[SUM] / record[COUNT], $rtoi(record[COUNT]));
    $fclose(file);
    $finish;
  end
endmodule
