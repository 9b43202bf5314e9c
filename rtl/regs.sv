// Register block on the clk_ctl bus.
module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  output logic [7:0] rdata,
  // status
  input  logic [2:0] state,
  input  logic       locked,
  input  logic       trim_fail,
  input  logic       no_band,
  input  logic [1:0] band_now,
  input  logic [8:0] trim_now,
  input  logic       reject,     // one rejected pattern
  // control
  output logic       enable,
  output logic       hold,
  output logic       ovr_band,
  output logic       ovr_trim,
  output logic       ovr_phase,
  output logic [1:0] band_reg,
  output logic [8:0] trim_reg,   // {pol, t7..t0}
  output logic [5:0] phase_reg,
  output logic       phase_wr
);
  logic [7:0] rejects;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable    <= 1'b1;
      hold      <= 1'b0;
      ovr_band  <= 1'b0;
      ovr_trim  <= 1'b0;
      ovr_phase <= 1'b0;
      band_reg  <= '0;
      trim_reg  <= '0;
      phase_reg <= '0;
      phase_wr  <= 1'b0;
      rejects   <= '0;
    end else begin
      phase_wr <= 1'b0;
      if (wen) begin
        case (addr)
          4'd0: {ovr_phase, ovr_trim, ovr_band, hold, enable} <= wdata[4:0];
          4'd1: band_reg      <= wdata[1:0];
          4'd2: trim_reg[7:0] <= wdata;
          4'd3: trim_reg[8]   <= wdata[0];
          4'd4: begin
            phase_reg <= wdata[5:0];
            phase_wr  <= 1'b1;
          end
          default: ;
        endcase
      end
      // a write clears the count; it saturates
      if (wen && addr == 4'd6)         rejects <= '0;
      else if (reject && rejects != 8'hff) rejects <= rejects + 8'd1;
    end

  logic [7:0] trim_lo;
  logic       trim_pol;

  assign {trim_pol, trim_lo} = trim_now;

  always_comb
    case (addr)
      4'd0:    rdata = {3'b000, ovr_phase, ovr_trim, ovr_band, hold, enable};
      4'd1:    rdata = {6'b0, band_now};
      4'd2:    rdata = trim_lo;
      4'd3:    rdata = {7'b0, trim_pol};
      4'd4:    rdata = {2'b00, phase_reg};
      4'd5:    rdata = {2'b00, no_band, trim_fail, locked, state};
      4'd6:    rdata = rejects;
      default: rdata = 8'h00;
    endcase
endmodule
