// Lock and loss of lock on qe, ql and the vctrl window; the false-lock guard.
module lock_detect
  import khutap_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       acq,
  input  logic       track,
  input  logic       qe,
  input  logic       ql,
  input  logic       rd,         // vdec valid after a strobe
  input  logic       rd_wsel,
  input  logic       vdec,
  input  logic       vote_valid,
  input  logic [7:0] vote_pat,
  output logic       lock_ok,    // acq: 16 good reads, window and pattern
  output logic       lost,       // track: most of 16 reads bad, or out of the window
  output logic       false_lock
);
  logic       good;
  logic [4:0] run_n;             // consecutive good reads, to 16
  logic       above_lo, below_start, one_run;
  logic [3:0] blk_n;
  logic [4:0] blk_bad;
  logic       bad_pat, out_win;

  assign good    = !qe && ql;
  assign bad_pat = vote_valid && (pat_multi(vote_pat) || (track && vote_pat == 8'h00));
  assign out_win = rd && (rd_wsel ? vdec : !vdec);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_n       <= '0;
      above_lo    <= 1'b0;
      below_start <= 1'b0;
      one_run     <= 1'b0;
      blk_n       <= '0;
      blk_bad     <= '0;
      lock_ok     <= 1'b0;
      lost        <= 1'b0;
      false_lock  <= 1'b0;
    end else if (!acq && !track) begin
      run_n       <= '0;
      above_lo    <= 1'b0;
      below_start <= 1'b0;
      one_run     <= 1'b0;
      blk_n       <= '0;
      blk_bad     <= '0;
      lock_ok     <= 1'b0;
      lost        <= 1'b0;
      false_lock  <= 1'b0;
    end else begin
      run_n <= !good ? 5'd0 : (run_n == 5'd16) ? run_n : run_n + 5'd1;
      if (rd && !rd_wsel) above_lo    <= vdec;
      if (rd &&  rd_wsel) below_start <= !vdec;
      if (vote_valid) one_run <= !pat_multi(vote_pat) && vote_pat != 8'h00;

      lock_ok    <= acq && run_n == 5'd16 && above_lo && below_start && one_run;
      false_lock <= bad_pat;

      // loss of lock: blocks of 16 reads
      blk_n   <= blk_n + 4'd1;
      blk_bad <= (blk_n == 4'd0) ? 5'(!good) : blk_bad + 5'(!good);
      lost    <= track && ((blk_n == 4'd15 && blk_bad + 5'(!good) > 5'd8) || out_win);
    end
endmodule
