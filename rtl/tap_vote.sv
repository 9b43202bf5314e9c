// Majority of eight reads of q1..q8, bit by bit.
module tap_vote (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clr,
  input  logic [7:0] q,
  output logic       valid,
  output logic [7:0] pat
);
  logic [7:0][2:0] ones;    // ones in the first seven reads
  logic [2:0]      n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ones  <= '0;
      n     <= '0;
      valid <= 1'b0;
      pat   <= '0;
    end else if (clr) begin
      ones  <= '0;
      n     <= '0;
      valid <= 1'b0;
    end else begin
      n     <= n + 3'd1;
      valid <= (n == 3'd7);
      for (int k = 0; k < 8; k++) begin
        if (n == 3'd7) begin
          pat[k]  <= ({1'b0, ones[k]} + {3'b000, q[k]}) >= 4'd5;   // 5 of 8; a tie reads 0
          ones[k] <= '0;
        end else begin
          ones[k] <= ones[k] + {2'b00, q[k]};
        end
      end
    end
endmodule
