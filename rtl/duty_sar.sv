// Duty trim: 9-step SAR on {pol, t7..t0}, then tracking steps.
module duty_sar #(
  parameter logic [8:0] INIT  = 9'h000,  // {pol, t7..t0} out of reset
  parameter int         EVERY = 64       // strobes between tracking steps
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,        // start a full trim
  input  logic       active,     // the sequencer is in the trim step
  input  logic       track,
  input  logic       kick,       // phase-code write
  input  logic       hold,
  input  logic       rd,         // ddec valid after a strobe
  input  logic       ddec,
  input  logic [7:0] taps,       // synced q1..q8
  output logic [8:0] code,       // {pol, t7..t0}
  output logic       done,
  output logic       trim_fail
);
  typedef enum logic [1:0] {IDLE, POL, BITS, CHECK} st_t;

  localparam int GUARD = 4;      // line and synchroniser settle after a code change

  st_t        st;
  logic       side;              // ddec at code 0: the starting side
  logic [2:0] bit_n;
  logic [2:0] guard_n;
  logic [4:0] n_edge, n_flat;
  logic       flat, noedge;
  logic       past;
  logic [3:0] hist;              // last four ddec readings in track
  logic [2:0] n_hist;
  logic [6:0] n_strobe;
  logic       fast;              // a step every four readings
  logic       stepped, last_up;
  logic       one_side;          // every reading of this window alike

  // taps flat at the level the trim pushes toward: the high phase is wider than the line,
  // or the narrow phase was lost
  assign noedge = code[8] ? (taps == 8'hff) : (taps == 8'h00);
  assign flat   = n_flat > n_edge;
  assign past   = (ddec != side) || flat;

  // one LSB of duty up or down; pol changes at code 0
  function automatic logic [8:0] step(input logic [8:0] c, input logic up);
    logic       p;
    logic [7:0] t;
    {p, t} = c;
    if (up == p) begin
      if (t != 8'hff) t = t + 8'd1;
    end else if (t != 8'h00) begin
      t = t - 8'd1;
    end else begin
      p = up;
    end
    return {p, t};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st        <= IDLE;
      code      <= INIT;
      side      <= 1'b0;
      bit_n     <= '0;
      guard_n   <= '0;
      n_edge    <= '0;
      n_flat    <= '0;
      done      <= 1'b0;
      trim_fail <= 1'b0;
      hist      <= '0;
      n_hist    <= '0;
      n_strobe  <= '0;
      fast      <= 1'b0;
      stepped   <= 1'b0;
      last_up   <= 1'b0;
      one_side  <= 1'b1;
    end else begin
      done <= 1'b0;

      // tap edge count since the last code change
      if (rd && st != IDLE) begin
        guard_n <= 3'(GUARD);
        n_edge  <= '0;
        n_flat  <= '0;
      end else if (guard_n != 3'd0) begin
        guard_n <= guard_n - 3'd1;
      end else begin
        if (noedge) n_flat <= (n_flat == 5'h1f) ? n_flat : n_flat + 5'd1;
        else        n_edge <= (n_edge == 5'h1f) ? n_edge : n_edge + 5'd1;
      end

      if (run) begin
        st        <= POL;
        code[7:0] <= 8'h00;
        trim_fail <= 1'b0;
        guard_n   <= 3'(GUARD);
        n_edge    <= '0;
        n_flat    <= '0;
      end else if (!active) begin
        st <= IDLE;
      end else if (!hold) begin
        case (st)
          POL:
            if (rd) begin
              side  <= ddec;
              code  <= {~ddec, 8'h80};
              bit_n <= 3'd7;
              st    <= BITS;
            end
          BITS:
            if (rd) begin
              if (past) code[bit_n] <= 1'b0;
              if (bit_n == 3'd0) begin
                if (!past && code[7:0] == 8'hff) begin
                  st <= CHECK;
                end else begin
                  st   <= IDLE;
                  done <= 1'b1;
                end
              end else begin
                bit_n            <= bit_n - 3'd1;
                code[bit_n - 1]  <= 1'b1;
              end
            end
          CHECK:
            // full scale: one more strobe there
            if (rd) begin
              trim_fail <= !past;
              st        <= IDLE;
              done      <= 1'b1;
            end
          default: ;
        endcase
      end

      // tracking: a step after four equal readings, every EVERY strobes; every four strobes
      // after a phase write or a window read all on one side, up to the first reversal
      if (run || !track || kick) begin
        n_hist   <= '0;
        n_strobe <= '0;
        fast     <= kick && track && !run;
        stepped  <= 1'b0;
        one_side <= 1'b1;
      end else if (rd && !hold) begin
        hist     <= {hist[2:0], ddec};
        n_hist   <= (n_hist == 3'd4) ? n_hist : n_hist + 3'd1;
        n_strobe <= n_strobe + 7'd1;
        if (n_hist != 3'd0 && ddec != hist[0]) one_side <= 1'b0;
        if (fast ? (n_hist >= 3'd3) : (n_strobe == 7'(EVERY - 1))) begin
          n_strobe <= '0;
          one_side <= 1'b1;
          if (n_hist >= 3'd3 && ({hist[2:0], ddec} == 4'h0 || {hist[2:0], ddec} == 4'hf)) begin
            code    <= step(code, !ddec);
            n_hist  <= '0;
            last_up <= !ddec;
            stepped <= 1'b1;
            if (fast) begin
              if (stepped && last_up != !ddec) fast <= 1'b0;
            end else if (one_side && !(n_hist != 3'd0 && ddec != hist[0])) begin
              fast <= 1'b1;
            end
          end else begin
            fast <= 1'b0;
          end
        end
      end
    end
endmodule
