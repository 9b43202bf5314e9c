// Upward band search at vtest on majority reads of q1..q8.
module band_search
  import khutap_pkg::*;
#(
  parameter logic [1:0] INIT   = 2'd0,
  parameter int         SETTLE = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       go,
  input  logic       active,     // the sequencer is in the band step
  input  logic       hold,
  input  logic       vote_valid,
  input  logic [7:0] vote_pat,
  output logic       vote_clr,
  output logic [1:0] band,
  output logic       done,
  output logic       no_band
);
  typedef enum logic [1:0] {IDLE, SETTLING, READ} st_t;

  st_t        st;
  logic [3:0] wait_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= IDLE;
      wait_n   <= '0;
      band     <= INIT;
      done     <= 1'b0;
      no_band  <= 1'b0;
      vote_clr <= 1'b0;
    end else begin
      done     <= 1'b0;
      vote_clr <= 1'b0;
      if (go) begin
        st      <= SETTLING;
        band    <= 2'd0;
        no_band <= 1'b0;
        wait_n  <= 4'(SETTLE);
      end else if (!active) begin
        st <= IDLE;
      end else if (!hold) begin
        case (st)
          SETTLING:
            if (wait_n == 4'd0) begin
              st       <= READ;
              vote_clr <= 1'b1;
            end else begin
              wait_n <= wait_n - 4'd1;
            end
          READ:
            if (vote_valid && !vote_clr) begin
              if (pat_short(vote_pat)) begin
                if (band == 2'd3) begin
                  st   <= IDLE;       // still short: the slowest band
                  done <= 1'b1;
                end else begin
                  band   <= band + 2'd1;
                  st     <= SETTLING;
                  wait_n <= 4'(SETTLE);
                end
              end else begin
                // not shorter: keep the band before it
                if (band == 2'd0) no_band <= 1'b1;
                else              band    <= band - 2'd1;
                st   <= IDLE;
                done <= 1'b1;
              end
            end
          default: ;
        endcase
      end
    end
endmodule
