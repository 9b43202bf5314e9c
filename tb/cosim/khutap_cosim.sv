// khutap_ctl for ngspice's d_cosim: one input vector, one output vector.
`timescale 1ns/1ps
module khutap_cosim #(
  parameter logic       STRAP      = 1'b0,
  parameter logic [1:0] STRAP_BAND = 2'd0,
  parameter logic [8:0] STRAP_TRIM = 9'h000,
  parameter int         SP         = 20,
  parameter int         EVERY      = 64
) (
  // first node of a vector is its MSB
  input  logic [13:0] din,    // clk_ctl rst_n q1..q8 qe ql ddec vdec
  output logic [28:0] dout    // pol t7..t0 bt2..bt0 s5..s0 preset psel start wsel strobe locked trim_fail no_band state2..0
);
  logic       pol, preset, psel, start, wsel, strobe, locked, trim_fail, no_band;
  logic [7:0] t;
  logic [2:0] bt, state;
  logic [5:0] s;
  logic [7:0] rdata;
  logic [8:1] q;

  assign q = {din[4], din[5], din[6], din[7], din[8], din[9], din[10], din[11]};

  khutap_ctl #(
    .STRAP(STRAP), .STRAP_BAND(STRAP_BAND), .STRAP_TRIM(STRAP_TRIM), .SP(SP), .EVERY(EVERY)
  ) u_ctl (
    .clk_ctl(din[13]), .rst_n(din[12]),
    .q, .qe(din[3]), .ql(din[2]), .ddec(din[1]), .vdec(din[0]),
    .pol, .t, .bt, .s, .preset, .psel, .start, .wsel, .strobe,
    .addr(4'd0), .wdata(8'd0), .wen(1'b0), .rdata,
    .locked, .trim_fail, .no_band, .state
  );

  assign dout = {pol, t, bt, s, preset, psel, start, wsel, strobe, locked, trim_fail, no_band, state};
endmodule
