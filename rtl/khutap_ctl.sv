// khutap control logic, all on clk_ctl.
module khutap_ctl #(
  parameter logic       STRAP       = 1'b0,    // start in lock from the codes below
  parameter logic [1:0] STRAP_BAND  = 2'd0,
  parameter logic [8:0] STRAP_TRIM  = 9'h000,  // {pol, t7..t0}
  parameter int         SP          = 20,      // strobe period: 8 tau of the 16 ns pole, the read, the code
  parameter int         LAT         = 3,       // strobe to synced ddec, vdec
  parameter int         EVERY       = 64,      // strobes between tracking steps
  parameter int         PRESET_WAIT = 48,      // vctrl preset settles in ~350 ns
  parameter int         MIN_WAIT    = 48,
  parameter int         ACQ_MAX     = 512,
  parameter int         BAND_SETTLE = 6
) (
  input  logic       clk_ctl,
  input  logic       rst_n,
  // analog side
  input  logic [8:1] q,
  input  logic       qe,
  input  logic       ql,
  input  logic       ddec,
  input  logic       vdec,
  output logic       pol,
  output logic [7:0] t,
  output logic [2:0] bt,
  output logic [5:0] s,
  output logic       preset,
  output logic       psel,
  output logic       start,
  output logic       wsel,
  output logic       strobe,
  // register bus
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  output logic [7:0] rdata,
  // status
  output logic       locked,
  output logic       trim_fail,
  output logic       no_band,
  output logic [2:0] state
);
  typedef enum logic [2:0] {
    OFF = 3'd0, PRESET = 3'd1, BAND = 3'd2, TRIM = 3'd3,
    ACQ = 3'd4, TRACK = 3'd5, MIN = 3'd6
  } st_t;

  logic rst_s, rst_meta;          // release synchronised to clk_ctl

  always_ff @(posedge clk_ctl or negedge rst_n)
    if (!rst_n) {rst_s, rst_meta} <= 2'b00;
    else        {rst_s, rst_meta} <= {rst_meta, 1'b1};

  // ---- synchronisers ----
  logic [7:0] q_s;
  logic       qe_s, ql_s, ddec_s, vdec_s;

  khutap_sync #(.W(12)) u_sync (
    .clk(clk_ctl), .rst_n(rst_s),
    .d({q, qe, ql, ddec, vdec}), .q({q_s, qe_s, ql_s, ddec_s, vdec_s})
  );

  // ---- registers ----
  logic       enable, hold, ovr_band, ovr_trim, ovr_phase, phase_wr;
  logic [1:0] band_reg;
  logic [8:0] trim_reg;
  logic [5:0] phase_reg;
  logic [1:0] band_now;
  logic [8:0] trim_now;
  logic       reject;

  regs u_regs (
    .clk(clk_ctl), .rst_n(rst_s),
    .addr, .wdata, .wen, .rdata,
    .state, .locked, .trim_fail, .no_band,
    .band_now, .trim_now, .reject,
    .enable, .hold, .ovr_band, .ovr_trim, .ovr_phase,
    .band_reg, .trim_reg, .phase_reg, .phase_wr
  );

  // ---- sequencer ----
  st_t        st, nx;
  logic [9:0] timer;
  logic       bs_go, bs_done, bs_no_band, vote_clr, vote_valid;
  logic [1:0] bs_band;
  logic [7:0] vote_pat;
  logic       sar_run, sar_done, sar_fail, kick, was_track;
  logic [8:0] sar_code;
  logic       lock_ok, lost, false_lock;
  logic       strobing, fired, rd;
  logic [4:0] st_cnt;

  assign state     = st;
  assign locked    = (st == TRACK);
  assign trim_fail = sar_fail;
  assign no_band   = bs_no_band;
  assign band_now  = ovr_band ? band_reg : bs_band;
  assign trim_now  = ovr_trim ? trim_reg : sar_code;

  always_comb begin
    nx = st;
    if (!enable) begin
      nx = OFF;
    end else if (!hold) begin
      case (st)
        OFF:    nx = PRESET;
        PRESET: if (timer == 10'd0) begin
                  if (!ovr_band)     nx = BAND;
                  else if (ovr_trim) nx = ACQ;
                  else               nx = TRIM;
                end
        BAND:   if (bs_done) begin
                  if (ovr_trim) nx = ACQ;
                  else          nx = TRIM;
                end
        TRIM:   if (sar_done) nx = ACQ;
        ACQ:    if (false_lock || timer == 10'd0) nx = MIN;
                else if (lock_ok) nx = TRACK;
        TRACK:  if (false_lock) nx = MIN;
                else if (lost) nx = PRESET;
        MIN:    if (timer == 10'd0) nx = PRESET;
        default: nx = OFF;
      endcase
    end
  end

  assign bs_go   = (nx == BAND)  && (st != BAND);
  assign sar_run = (nx == TRIM)  && (st != TRIM);
  assign reject  = false_lock && (st == ACQ || st == TRACK) && !hold && enable;
  assign kick    = st == TRACK && (phase_wr || (!was_track && !ovr_phase && phase_reg != 6'd0));

  always_ff @(posedge clk_ctl or negedge rst_s)
    if (!rst_s) begin
      st     <= STRAP ? st_t'(ACQ) : st_t'(PRESET);
      timer  <= STRAP ? 10'(ACQ_MAX) : 10'(PRESET_WAIT);
      preset <= !STRAP;
      psel   <= STRAP;
      start  <= 1'b0;
      bt     <= STRAP ? {STRAP_BAND == 2'd3, STRAP_BAND >= 2'd2, STRAP_BAND != 2'd0} : 3'b000;
      pol    <= STRAP ? STRAP_TRIM[8] : 1'b0;
      t      <= STRAP ? STRAP_TRIM[7:0] : 8'h00;
      s      <= '0;
      was_track <= 1'b0;
    end else begin
      st        <= nx;
      was_track <= (st == TRACK);
      if (nx != st) begin
        case (nx)
          PRESET:  timer <= 10'(PRESET_WAIT);
          ACQ:     timer <= 10'(ACQ_MAX);
          MIN:     timer <= 10'(MIN_WAIT);
          default: timer <= '0;
        endcase
      end else if (timer != 10'd0 && !hold) begin
        timer <= timer - 10'd1;
      end
      // vctrl: vtest while the band is judged, vstart for the trim and the start
      preset <= !(nx == ACQ || nx == TRACK);
      psel   <= (nx == TRIM || nx == ACQ || nx == TRACK || nx == MIN);
      start  <= (nx == ACQ || nx == TRACK);
      case ((nx == MIN) ? 2'd0 : band_now)
        2'd0:    bt <= 3'b000;
        2'd1:    bt <= 3'b001;
        2'd2:    bt <= 3'b011;
        default: bt <= 3'b111;
      endcase
      {pol, t} <= trim_now;
      s        <= (ovr_phase || nx == TRACK) ? phase_reg : 6'd0;
    end

  // ---- strobes: wsel alternates; rd when ddec and vdec are back through the synchroniser ----
  assign strobing = (st == TRIM || st == ACQ || st == TRACK);
  assign rd       = strobing && fired && (st_cnt == 5'(LAT));

  always_ff @(posedge clk_ctl or negedge rst_s)
    if (!rst_s) begin
      st_cnt <= '0;
      fired  <= 1'b0;
      strobe <= 1'b0;
      wsel   <= 1'b0;
    end else if (!strobing || sar_run) begin
      st_cnt <= '0;
      fired  <= 1'b0;
      strobe <= 1'b0;
    end else begin
      st_cnt <= (st_cnt == 5'(SP - 1)) ? 5'd0 : st_cnt + 5'd1;
      strobe <= (st_cnt == 5'(SP - 1));
      if (st_cnt == 5'(SP - 1)) fired <= 1'b1;
      if (rd) wsel <= !wsel;
    end

  // ---- blocks ----
  tap_vote u_vote (
    .clk(clk_ctl), .rst_n(rst_s), .clr(vote_clr), .q(q_s),
    .valid(vote_valid), .pat(vote_pat)
  );

  band_search #(.INIT(STRAP ? STRAP_BAND : 2'd0), .SETTLE(BAND_SETTLE)) u_band (
    .clk(clk_ctl), .rst_n(rst_s), .go(bs_go), .active(st == BAND), .hold,
    .vote_valid, .vote_pat, .vote_clr,
    .band(bs_band), .done(bs_done), .no_band(bs_no_band)
  );

  duty_sar #(.INIT(STRAP ? STRAP_TRIM : 9'h000), .EVERY(EVERY)) u_sar (
    .clk(clk_ctl), .rst_n(rst_s),
    .run(sar_run), .active(st == TRIM), .track(st == TRACK && !ovr_trim), .kick, .hold,
    .rd, .ddec(ddec_s), .taps(q_s),
    .code(sar_code), .done(sar_done), .trim_fail(sar_fail)
  );

  lock_detect u_lock (
    .clk(clk_ctl), .rst_n(rst_s),
    .acq(st == ACQ), .track(st == TRACK),
    .qe(qe_s), .ql(ql_s), .rd, .rd_wsel(wsel), .vdec(vdec_s),
    .vote_valid, .vote_pat,
    .lock_ok, .lost, .false_lock
  );
endmodule
