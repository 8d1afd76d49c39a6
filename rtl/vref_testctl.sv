module vref_testctl (
  input  logic sck,
  input  logic sdi,
  input  logic en,
  input  logic por_n,
  output logic sel_vbg,
  output logic sel_vref
);

  localparam logic [7:0] KEY = 8'hA5;
  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] VBG = 2'd1;
  localparam logic [1:0] VREF = 2'd2;

  logic        clear_n;
  logic [15:0] shift;
  logic [3:0]  code;
  logic        valid;
  logic [1:0]  mode, active, gap;

  // EN low or the supply's power-on reset clears everything at once
  assign clear_n = en & por_n;

  assign code = shift[7:4];
  assign valid = shift[15:8] == KEY && code == ~shift[3:0] && code <= 4'd2;

  always_ff @(posedge sck or negedge clear_n)
    if (!clear_n) shift <= '0;
    else shift <= {shift[14:0], sdi};

  // a frame is taken on the edge after its last bit, which drops the pad, and
  // the new select rises two sck periods later
  always_ff @(posedge sck or negedge clear_n)
    if (!clear_n) begin
      mode <= IDLE;
      active <= IDLE;
      gap <= '0;
    end else if (valid && code[1:0] != mode) begin
      mode <= code[1:0];
      active <= IDLE;
      gap <= 2'd2;
    end else if (gap != 0) begin
      gap <= gap - 1'b1;
      if (gap == 2'd1) active <= mode;
    end

  // active only ever steps between IDLE and one mode, so neither decode can glitch
  assign sel_vbg = active == VBG;
  assign sel_vref = active == VREF;

endmodule
