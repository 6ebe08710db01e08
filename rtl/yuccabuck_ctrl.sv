// yuccabuck_ctrl: start sequence and PWM flop of the converter (VCTL domain).
//
// Reset: BOK low (the bias cell's power-on reset) clears every register.
// EN passes a two-flop synchroniser on CLK.
// Start (design-review F7): while enabled and not yet running, HOLD makes
//   pwm_comp compare the ramp with VCTL/2 (VCTL/12 above its valley) in
//   place of VC; RUN rises only after 8 consecutive clock cycles in which
//   TRIP rose and fell, with VINOK and CLKOK high. Then HOLD falls.
// Stop: RUN falls at once (asynchronous clear) when EN, VINOK or CLKOK falls.
// Latch-off: a loss of VINOK or CLKOK after EN, or a start that has not
//   completed within START_WINDOW cycles of EN, latches the converter off
//   until EN goes low and high again, so that the converter never restarts by
//   itself with VREF already up (no soft start would follow).
// PWM (design-review F1): cleared when RST rises (each CLK edge); set when RST
//   falls if TRIP is low and RUN is high; cleared when TRIP rises. Duty spans
//   0 to 90 % with no minimum on-time beyond the comparator's.
// Clock gating: the start sequence's registers (synchroniser, proof, window,
//   RUN's set) need CLK and RST only until the start is granted or refused.
//   Two kit clock-gate cells (sg13g2_lgcp_1) stop both clocks from then until
//   EN falls, so that while switching only the PWM flop toggles with RST: less
//   VCTL current, and fewer logic edges for the converter's transient decks.
module yuccabuck_ctrl #(
    parameter int PROOF_CYCLES = 8,
    parameter int START_WINDOW = 32
) (
    input  logic CLK,
    input  logic EN,
    input  logic TRIP,
    input  logic RST,
    input  logic BOK,
    input  logic CLKOK,
    input  logic VINOK,
    output logic PWM,
    output logic RUN,
    output logic HOLD
);

  // ---- conditions that stop the converter at once --------------------------
  // ok_n is high whenever EN, VINOK or CLKOK is low, or BOK is low.
  logic ok_n;
  assign ok_n = ~(EN & VINOK & CLKOK & BOK);

  // ---- EN synchroniser, cleared with EN (asynchronous) ---------------------
  logic en_clr_n;
  assign en_clr_n = EN & BOK;
  logic en_s1, en_s2;

  // ---- gated clocks of the start sequence ----------------------------------
  // seq_on: the start is neither granted nor refused yet. The gate cells latch
  // it while their clock is low, so the gated clocks never glitch.
  logic started, expired, seq_on, gclk, grst;
  assign seq_on = ~(started | expired);
  sg13g2_lgcp_1 u_cg_clk (.GCLK(gclk), .CLK(CLK), .GATE(seq_on));
  sg13g2_lgcp_1 u_cg_rst (.GCLK(grst), .CLK(RST), .GATE(seq_on));

  always_ff @(posedge gclk or negedge en_clr_n)
    if (!en_clr_n) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
    end

  // ---- TRIP edge detection on CLK: TRIP sampled at each clock --------------
  // TRIP is high from the ramp crossing until RST; sampled on the rising CLK
  // edge (the ramp is then at its peak) it shows that the ramp crossed VC in
  // the cycle before; sampled low one RST later shows that TRIP fell.
  logic trip_q;          // TRIP at this CLK edge
  logic trip_low_seen;   // TRIP seen low during RST of this cycle
  always_ff @(posedge gclk or negedge en_clr_n)
    if (!en_clr_n) trip_q <= 1'b0;
    else           trip_q <= TRIP;

  always_ff @(negedge grst or negedge en_clr_n)
    if (!en_clr_n) trip_low_seen <= 1'b0;
    else           trip_low_seen <= ~TRIP;

  // ---- start proof counter, start window and latch-off ---------------------
  // `started` remembers that RUN was granted since EN rose: RUN is granted once
  // an enable, so a dropout (RUN cleared at once below) latches the converter
  // off until EN goes low and high again. A start that has not completed
  // within START_WINDOW cycles of the synchronised EN is refused the same way.
  logic [3:0] proof;
  logic [5:0] window;
  logic       run_q;
  logic       good_cycle;
  logic       grant;
  assign good_cycle = trip_q & trip_low_seen & VINOK & CLKOK;
  assign expired    = (window == 6'(START_WINDOW));
  assign grant      = en_s2 & ~started & ~expired & (proof == 4'(PROOF_CYCLES));

  always_ff @(posedge gclk or negedge en_clr_n)
    if (!en_clr_n) begin
      proof   <= '0;
      window  <= '0;
      started <= 1'b0;
    end else begin
      if (grant) started <= 1'b1;
      if (en_s2 && !started) begin
        proof  <= good_cycle ? ((proof == 4'(PROOF_CYCLES)) ? proof : proof + 4'd1) : 4'd0;
        window <= expired ? window : window + 6'd1;
      end
    end

  // RUN: set by the grant, cleared at once (no clock) when EN, VINOK, CLKOK
  // or BOK falls.
  logic run_clr_n;
  assign run_clr_n = ~ok_n;
  // RUN is set at the same gclk edge as `started`, the last edge the gate
  // passes, so it may share the gated clock.
  always_ff @(posedge gclk or negedge run_clr_n)
    if (!run_clr_n)  run_q <= 1'b0;
    else if (grant)  run_q <= 1'b1;

  assign RUN  = run_q;
  assign HOLD = ~run_q;

  // ---- PWM flop (F1) --------------------------------------------------------
  // pwm_q is loaded at RST falling with "TRIP low and RUN high", and cleared at
  // once while TRIP is high or RUN is low. The output is gated by RST, so PWM
  // falls when RST rises, at every clock edge: duty 0 to 90 %.
  logic pwm_q;
  logic pwm_clr_n;
  assign pwm_clr_n = ~(TRIP | ~run_q);
  always_ff @(negedge RST or negedge pwm_clr_n)
    if (!pwm_clr_n) pwm_q <= 1'b0;
    else            pwm_q <= ~TRIP & run_q;
  assign PWM = pwm_q & ~RST;

endmodule
