// Reset test: every output of khutap_ctl is known after reset.
`timescale 1ns/1ps
module reset_tb;
  logic       clk = 1'b0, rst_n;
  logic [8:1] q;
  logic       qe, ql, ddec, vdec, wen;
  logic [3:0] addr;
  logic [7:0] wdata;

  // plain start and strapped start, as the loop bench runs it
  logic [2*56-1:0] outs;
  logic [55:0]     o0, o1;
  int              unknown = 0, worst = 0;

  khutap_ctl u0 (
    .clk_ctl(clk), .rst_n, .q, .qe, .ql, .ddec, .vdec,
    .pol(o0[0]), .t(o0[8:1]), .bt(o0[11:9]), .s(o0[17:12]),
    .preset(o0[18]), .psel(o0[19]), .start(o0[20]), .wsel(o0[21]), .strobe(o0[22]),
    .addr, .wdata, .wen, .rdata(o0[30:23]),
    .locked(o0[31]), .trim_fail(o0[32]), .no_band(o0[33]), .state(o0[36:34])
  );

  khutap_ctl #(.STRAP(1'b1), .STRAP_BAND(2'd2), .STRAP_TRIM(9'h15a)) u1 (
    .clk_ctl(clk), .rst_n, .q, .qe, .ql, .ddec, .vdec,
    .pol(o1[0]), .t(o1[8:1]), .bt(o1[11:9]), .s(o1[17:12]),
    .preset(o1[18]), .psel(o1[19]), .start(o1[20]), .wsel(o1[21]), .strobe(o1[22]),
    .addr, .wdata, .wen, .rdata(o1[30:23]),
    .locked(o1[31]), .trim_fail(o1[32]), .no_band(o1[33]), .state(o1[36:34])
  );

  assign o0[55:37] = '0;
  assign o1[55:37] = '0;

  // $isunknown on a concatenation gives stale answers: test one vector
  always_comb outs = {o1, o0};

  always #5 clk = !clk;

  task automatic check(input string when);
    unknown = 0;
    for (int k = 0; k < $bits(outs); k++)
      if ($isunknown(outs[k])) unknown++;
    if (unknown > worst) worst = unknown;
    if (unknown != 0) $display("unknown outputs %s: %0d (%b)", when, unknown, outs);
  endtask

  initial begin
    // inputs unknown through reset: the synchronisers hold them off
    {q, qe, ql, ddec, vdec} = 'x;
    addr  = 4'd0;
    wdata = 8'h00;
    wen   = 1'b0;
    #1 rst_n = 1'b0;
    #1 check("at reset");
    repeat (4) @(posedge clk);
    #1 check("in reset");
    {q, qe, ql, ddec, vdec} = '0;
    #3 rst_n = 1'b1;
    for (int n = 0; n < 200; n++) begin
      @(posedge clk);
      #2;
      addr = 4'(n % 8);
      check("after reset");
    end
    $display("unknown_outputs = %0d", worst);
    if (worst != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end
endmodule
