`timescale 1ns / 1ps

module vref_testctl_reset_tb;

  parameter real SCK_PERIOD_NS = 100.0;

  localparam logic [15:0] VBG_FRAME = 16'hA51E;

  logic       sck = 1'b0;
  logic       sdi = 1'b0;
  logic       en = 1'b1;
  logic       por_n;
  logic [2:0] sel_vbg, sel_vref;
  int         unknown = 0;

  // one controller for each start state, all on the same pins
  vref_testctl start_zero (
    .sck(sck), .sdi(sdi), .en(en), .por_n(por_n),
    .sel_vbg(sel_vbg[0]), .sel_vref(sel_vref[0])
  );

  vref_testctl start_one (
    .sck(sck), .sdi(sdi), .en(en), .por_n(por_n),
    .sel_vbg(sel_vbg[1]), .sel_vref(sel_vref[1])
  );

  vref_testctl start_unknown (
    .sck(sck), .sdi(sdi), .en(en), .por_n(por_n),
    .sel_vbg(sel_vbg[2]), .sel_vref(sel_vref[2])
  );

  function automatic string run_name(input int run);
    case (run)
      0: return "flip-flops at 0";
      1: return "flip-flops at 1";
      default: return "flip-flops unknown";
    endcase
  endfunction

  task automatic count(input string run, input string output_name, input logic value,
                       input logic want, input string when);
    if (value !== want) begin
      unknown++;
      if ($isunknown(value)) $display("UNKNOWN %s: %s %s", run, output_name, when);
      else $display("WRONG %s: %s %s", run, output_name, when);
    end
  endtask

  // an output counts if it is unknown or differs from the value that the
  // reset or the last frame sets
  task automatic check(input string when, input logic want_vbg, input logic want_vref);
    for (int run = 0; run < 3; run++) begin
      count(run_name(run), "sel_vbg", sel_vbg[run], want_vbg, when);
      count(run_name(run), "sel_vref", sel_vref[run], want_vref, when);
    end
  endtask

  // both selects high counts as a failure of the same figure
  always @(sel_vbg or sel_vref)
    for (int run = 0; run < 3; run++)
      if (sel_vbg[run] === 1'b1 && sel_vref[run] === 1'b1) begin
        unknown++;
        $display("CONFLICT %s: both selects high at %0.3f us", run_name(run), $realtime / 1e3);
      end

  task automatic clock_bit(input logic value);
    sdi = value;
    #(SCK_PERIOD_NS / 2.0) sck = 1'b1;
    #(SCK_PERIOD_NS / 2.0) sck = 1'b0;
  endtask

  // every flip-flop of the controller, deposited before the reset falls
  initial begin
    start_zero.shift = '0;
    start_zero.mode = '0;
    start_zero.active = '0;
    start_zero.gap = '0;
    start_one.shift = '1;
    start_one.mode = '1;
    start_one.active = '1;
    start_one.gap = '1;
  end

  // the power-on reset output is unknown for the first nanosecond, so its
  // fall is an event that the flip-flops see
  initial begin
    #1 por_n = 1'b0;
    #0.01;
    check("while reset is asserted", 1'b0, 1'b0);

    #(SCK_PERIOD_NS * 2.0) por_n = 1'b1;
    #0.01;
    check("when reset is released", 1'b0, 1'b0);

    for (int edge_count = 1; edge_count <= 20; edge_count++) begin
      clock_bit(1'b0);
      check($sformatf("after sck edge %0d with sdi low", edge_count), 1'b0, 1'b0);
    end

    for (int i = 15; i >= 0; i--) clock_bit(VBG_FRAME[i]);
    for (int i = 0; i < 3; i++) clock_bit(1'b0);
    check("after a VBG frame", 1'b1, 1'b0);

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
