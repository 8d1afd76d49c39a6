`timescale 1ns / 1ps

// design values in place of the bandgap and RLDO models
module vref_source_stand_in #(
  parameter real VREF_NOMINAL = 1.5,
  parameter real DIVIDER_GAIN = 1.212
) (
  output real vbg,
  output real vref
);

  assign vref = VREF_NOMINAL;
  assign vbg = VREF_NOMINAL / DIVIDER_GAIN;

endmodule

module vref_testctl_tb;

  parameter real SCK_PERIOD_NS = 100.0;

  // the specification's 1 mV at the test pad, checked after more than ten
  // time constants of each path (12 us for VBG, 0.1 us for VREF)
  parameter real PAD_TOLERANCE = 1e-3;
  parameter real VBG_SETTLE_NS = 150e3;
  parameter real VREF_SETTLE_NS = 5e3;

  // an open pad decays through the tester load alone, watched this long
  parameter real OPEN_WATCH_NS = 20e3;

  // sck stops this long in the stopped-clock cases
  parameter real PAUSE_NS = 20e3;

  localparam logic [7:0] KEY = 8'hA5;
  localparam int IDLE = 0;
  localparam int VBG = 1;
  localparam int VREF = 2;

  logic sck = 1'b0;
  logic sdi = 1'b0;
  logic en = 1'b1;
  logic por_n;
  logic sel_vbg, sel_vref;
  real  vbg, vref, tpad;

  int    failures = 0;
  int    cases = 0;
  string case_name = "power-up";

  vref_source_stand_in sources (
    .vbg(vbg),
    .vref(vref)
  );

  vref_testctl dut (
    .sck(sck),
    .sdi(sdi),
    .en(en),
    .por_n(por_n),
    .sel_vbg(sel_vbg),
    .sel_vref(sel_vref)
  );

  vref_testmux_model mux (
    .vbg(vbg),
    .vref(vref),
    .sel_vbg(sel_vbg),
    .sel_vref(sel_vref),
    .tpad(tpad)
  );

  function automatic string mode_name(input int mode);
    case (mode)
      IDLE: return "IDLE";
      VBG: return "VBG";
      VREF: return "VREF";
      default: return $sformatf("code %0d", mode);
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real now_us();
    return $realtime / 1e3;
  endfunction

  task automatic fail(input string detail);
    failures++;
    $display("FAIL %s: %s at %0.3f us", case_name, detail, now_us());
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
  endtask

  // expected state, kept from the bits that the bench sends
  logic [15:0] window = '0;
  int          expected_mode = IDLE;
  int          expected_active = IDLE;
  int          expected_wait = 0;
  realtime     take_time = 0.0;

  function automatic logic frame_valid(input logic [15:0] bits);
    return bits[15:8] == KEY && bits[7:4] == ~bits[3:0] && bits[7:4] <= 4'd2;
  endfunction

  always @(posedge sck)
    if (en === 1'b1 && por_n === 1'b1) begin
      if (frame_valid(window) && int'(window[7:4]) != expected_mode) begin
        expected_mode = window[7:4];
        expected_active = IDLE;
        expected_wait = 2;
        take_time = $realtime;
      end else if (expected_wait > 0) begin
        expected_wait--;
        if (expected_wait == 0) expected_active = expected_mode;
      end
      window = {window[14:0], sdi};
    end

  always @(negedge en or negedge por_n) begin
    window = '0;
    expected_mode = IDLE;
    expected_active = IDLE;
    expected_wait = 0;
  end

  // selects against the expected state, half a period after each edge
  logic mismatch = 1'b0;

  task automatic compare_selects();
    logic want_vbg, want_vref;
    want_vbg = expected_active == VBG;
    want_vref = expected_active == VREF;
    if (sel_vbg !== want_vbg || sel_vref !== want_vref) begin
      if (!mismatch)
        fail($sformatf("selects vbg %b vref %b after an sck edge, where %s is expected", sel_vbg, sel_vref,
                       mode_name(expected_active)));
      mismatch = 1'b1;
    end else begin
      mismatch = 1'b0;
    end
  endtask

  always @(negedge sck) compare_selects();

  // select monitors
  int      select_changes = 0;
  realtime last_drop = 0.0;

  always @(sel_vbg or sel_vref) begin
    select_changes++;
    if (sel_vbg === 1'b1 && sel_vref === 1'b1) fail("both selects high");
    if ($realtime > 0 && (^{sel_vbg, sel_vref}) === 1'bx) fail("select unknown");
  end

  always @(negedge sel_vbg or negedge sel_vref) last_drop = $realtime;

  // break-before-make, measured from the last drop and from the taking edge
  always @(posedge sel_vbg or posedge sel_vref)
    if (sel_vbg === 1'b1 || sel_vref === 1'b1) begin
      if ($realtime - last_drop < 2.0 * SCK_PERIOD_NS)
        fail($sformatf("select rose %0.1f ns after a select fell", $realtime - last_drop));
      if ($realtime - take_time < 2.0 * SCK_PERIOD_NS)
        fail($sformatf("select rose %0.1f ns after its frame was taken", $realtime - take_time));
    end

  // serial port
  task automatic clock_bit(input logic value);
    sdi = value;
    #(SCK_PERIOD_NS / 2.0) sck = 1'b1;
    #(SCK_PERIOD_NS / 2.0) sck = 1'b0;
  endtask

  task automatic send(input logic [31:0] word, input int count);
    for (int i = count - 1; i >= 0; i--) clock_bit(word[i]);
  endtask

  task automatic idle(input int count);
    send('0, count);
  endtask

  function automatic logic [15:0] frame(input logic [3:0] code);
    return {KEY, code, ~code};
  endfunction

  // case checks
  task automatic expect_mode(input int mode);
    if (sel_vbg !== (mode == VBG) || sel_vref !== (mode == VREF))
      fail($sformatf("selects vbg %b vref %b where %s is wanted", sel_vbg, sel_vref,
                     mode_name(mode)));
  endtask

  task automatic expect_no_change(input int since);
    if (select_changes != since)
      fail($sformatf("%0d select changes", select_changes - since));
  endtask

  task automatic expect_pad(input real target, input string source);
    if (magnitude(tpad - target) > PAD_TOLERANCE)
      fail($sformatf("pad at %0.4f V, %0.2f mV from %s", tpad, (tpad - target) * 1e3, source));
  endtask

  task automatic expect_pad_open();
    real start, ideal;
    if (magnitude(mux.mid_vbg) > PAD_TOLERANCE || magnitude(mux.mid_vref) > PAD_TOLERANCE)
      fail($sformatf("midpoints at %0.4f V and %0.4f V, not VSS", mux.mid_vbg, mux.mid_vref));
    start = tpad;
    #(OPEN_WATCH_NS);
    ideal = start * $exp(-OPEN_WATCH_NS * 1e-9 / (mux.R_PAD * mux.C_PAD));
    if (magnitude(tpad - ideal) > 0.1 * magnitude(start - ideal) + 1e-6)
      fail($sformatf("open pad went from %0.4f V to %0.4f V, not to %0.4f V", start, tpad, ideal));
  endtask

  // a frame and the three edges that the tester adds after it
  task automatic enter(input int mode);
    send(frame(mode), 16);
    idle(3);
    expect_mode(mode);
  endtask

  task automatic valid_frames();
    begin_case("power-up in IDLE");
    expect_mode(IDLE);
    expect_pad(0.0, "VSS");

    begin_case("IDLE to VBG");
    enter(VBG);
    #(VBG_SETTLE_NS);
    expect_pad(vbg, "VBG");

    begin_case("VBG to VREF");
    enter(VREF);
    #(VREF_SETTLE_NS);
    expect_pad(vref, "VREF");

    begin_case("VREF to VBG");
    enter(VBG);
    #(VBG_SETTLE_NS);
    expect_pad(vbg, "VBG");

    begin_case("VBG to IDLE");
    enter(IDLE);
    expect_pad_open();

    begin_case("IDLE to VREF");
    enter(VREF);
    #(VREF_SETTLE_NS);
    expect_pad(vref, "VREF");

    begin_case("VREF to IDLE");
    enter(IDLE);
    expect_pad_open();
  endtask

  task automatic repeated_frames();
    int since;
    for (int mode = IDLE; mode <= VREF; mode++) begin
      begin_case({mode_name(mode), " frame repeated"});
      enter(mode);
      since = select_changes;
      enter(mode);
      expect_no_change(since);
    end
  endtask

  // every ordered pair with no idle bit between them, so the first frame is
  // taken on the first edge of the second
  task automatic back_to_back();
    int since;
    for (int first = IDLE; first <= VREF; first++)
      for (int second = IDLE; second <= VREF; second++) begin
        begin_case({mode_name(first), " then ", mode_name(second), " back to back"});
        enter((first + 1) % 3);
        send(frame(first), 16);
        send(frame(second) >> 13, 3);
        expect_mode(first);
        since = select_changes;
        send(frame(second), 13);
        expect_no_change(since);
        expect_mode(first);
        idle(3);
        expect_mode(second);
        idle(16);
      end
  endtask

  task automatic send_invalid(input logic [15:0] bits, input int mode);
    int since;
    since = select_changes;
    send(bits, 16);
    idle(16);
    expect_no_change(since);
    expect_mode(mode);
  endtask

  task automatic damaged_frames();
    logic [39:0] keys;
    logic [15:0] complements;
    logic [7:0]  key;
    logic [3:0]  complement;

    keys = 40'h00_FF_5A_A4_4B;
    for (int i = 0; i < 5; i++) begin
      key = keys[8 * i +: 8];
      begin_case($sformatf("VREF frame with key %h", key));
      enter(VBG);
      send_invalid({key, 4'd2, 4'hD}, VBG);
    end

    complements = 16'h2_0_F_E;
    for (int i = 0; i < 4; i++) begin
      complement = complements[4 * i +: 4];
      begin_case($sformatf("VREF frame with complement %h", complement));
      enter(VBG);
      send_invalid({KEY, 4'd2, complement}, VBG);
    end

    for (int code = IDLE; code <= VREF; code++)
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        begin_case($sformatf("%s frame with bit %0d flipped", mode_name(code), bit_index));
        enter((code + 1) % 3);
        send_invalid(frame(code) ^ (16'd1 << bit_index), (code + 1) % 3);
      end
  endtask

  // idle low sdi completes a VBG frame cut after 15 bits, because its last
  // bit is 0, so that cut is checked to load
  task automatic truncated_frames();
    logic [15:0] lengths;
    int          length, since;

    lengths = {4'd4, 4'd8, 4'd12, 4'd15};
    for (int code = IDLE; code <= VREF; code++)
      for (int i = 0; i < 4; i++) begin
        length = lengths[4 * i +: 4];
        begin_case($sformatf("%s frame cut after %0d bits", mode_name(code), length));
        enter((code + 1) % 3);
        since = select_changes;
        send(frame(code) >> (16 - length), length);
        idle(16);
        if (code == VBG && length == 15) expect_mode(VBG);
        else begin
          expect_no_change(since);
          expect_mode((code + 1) % 3);
        end
      end

    begin_case("VREF frame cut after 8 bits, then a VBG frame");
    enter(IDLE);
    send(frame(VREF) >> 8, 8);
    enter(VBG);
  endtask

  task automatic all_codes();
    int start;
    for (int code = 0; code < 16; code++) begin
      begin_case($sformatf("code %0d", code));
      start = code == VBG ? VREF : VBG;
      enter(start);
      if (code <= VREF) begin
        enter(code);
        idle(16);
        expect_mode(code);
      end else begin
        send_invalid(frame(code), start);
      end
    end

    // code 11 followed by code 10 or 11 holds a valid VREF frame across the boundary
    for (int second = 10; second <= 11; second++) begin
      begin_case($sformatf("code 11 then code %0d, VREF frame across the boundary", second));
      enter(VBG);
      send(frame(11), 16);
      send(frame(second), 16);
      idle(16);
      expect_mode(VREF);
    end
  endtask

  task automatic pulse_clear(input bit use_en);
    #(SCK_PERIOD_NS / 4.0);
    if (use_en) en = 1'b0;
    else por_n = 1'b0;
    #0.01;
    expect_mode(IDLE);
    #(SCK_PERIOD_NS * 10.0);
    if (use_en) en = 1'b1;
    else por_n = 1'b1;
    #(SCK_PERIOD_NS * 3.0 / 4.0);
  endtask

  task automatic clears();
    int    since;
    string pin;
    for (int use_en = 1; use_en >= 0; use_en--) begin
      pin = use_en ? "EN" : "por_n";

      // the register is cleared, so the second half alone forms no frame
      begin_case({pin, " low in the middle of a VREF frame"});
      enter(VBG);
      send(frame(VREF) >> 8, 8);
      pulse_clear(use_en);
      send(frame(VREF), 8);
      idle(16);
      expect_mode(IDLE);
      enter(VREF);

      begin_case({pin, " low in the wait after a VBG frame"});
      enter(IDLE);
      send(frame(VBG), 16);
      idle(2);
      pulse_clear(use_en);
      since = select_changes;
      idle(16);
      expect_no_change(since);
      expect_mode(IDLE);

      begin_case({pin, " low in the wait from VBG to VREF"});
      enter(VBG);
      send(frame(VREF), 16);
      idle(1);
      pulse_clear(use_en);
      since = select_changes;
      idle(16);
      expect_no_change(since);
      expect_mode(IDLE);

      begin_case({pin, " low with VREF selected"});
      enter(VREF);
      #(VREF_SETTLE_NS);
      pulse_clear(use_en);
      expect_pad_open();
      idle(16);
      expect_mode(IDLE);
    end
  endtask

  task automatic stopped_clock();
    int since;

    begin_case("sck stopped in the middle of a VREF frame");
    enter(VBG);
    since = select_changes;
    send(frame(VREF) >> 6, 10);
    #(PAUSE_NS);
    expect_no_change(since);
    expect_mode(VBG);
    send(frame(VREF), 6);
    idle(3);
    expect_mode(VREF);

    begin_case("sck stopped before the taking edge");
    since = select_changes;
    send(frame(VBG), 16);
    #(PAUSE_NS);
    expect_no_change(since);
    expect_mode(VREF);
    idle(3);
    expect_mode(VBG);

    begin_case("sck stopped in the wait");
    send(frame(VREF), 16);
    idle(2);
    since = select_changes;
    expect_mode(IDLE);
    expect_pad_open();
    #(PAUSE_NS);
    expect_no_change(since);
    idle(1);
    expect_mode(VREF);
    #(VREF_SETTLE_NS);
    expect_pad(vref, "VREF");
  endtask

  // the power-on reset output is unknown for the first nanosecond, so its
  // fall is an event that the flip-flops see
  initial begin
    #1 por_n = 1'b0;
    #(SCK_PERIOD_NS) por_n = 1'b1;
    #(SCK_PERIOD_NS);

    valid_frames();
    repeated_frames();
    back_to_back();
    damaged_frames();
    truncated_frames();
    all_codes();
    clears();
    stopped_clock();

    $display("cases run: %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
