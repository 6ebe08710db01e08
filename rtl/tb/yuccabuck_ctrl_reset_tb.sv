`timescale 1ns / 10ps

module yuccabuck_ctrl_reset_tb;

  localparam int CASES = 64;
  localparam int CYCLES = 48;

  logic             bok;
  logic [CASES-1:0] clk, rst, en, trip, clkok, vinok;
  wire  [CASES-1:0] pwm, run, hold;

  for (genvar i = 0; i < CASES; i++) begin : g_case
    yuccabuck_ctrl dut (
        .CLK  (clk[i]),
        .EN   (en[i]),
        .TRIP (trip[i]),
        .RST  (rst[i]),
        .BOK  (bok),
        .CLKOK(clkok[i]),
        .VINOK(vinok[i]),
        .PWM  (pwm[i]),
        .RUN  (run[i]),
        .HOLD (hold[i])
    );
  end

  // every state of the six other inputs, one case each
  initial begin
    for (int i = 0; i < CASES; i++) begin
      {clk[i], rst[i], en[i], trip[i], clkok[i], vinok[i]} = 6'(i);
    end
  end

  // outputs seen unknown after BOK rose, each counted once, and PWM seen high
  logic [CASES-1:0] unknown_pwm = '0, unknown_run = '0, unknown_hold = '0;
  logic [CASES-1:0] pulsed = '0;
  logic             armed = 1'b0;

  task automatic check(input string phase);
    for (int i = 0; i < CASES; i++) begin
      if (pwm[i] === 1'b1) pulsed[i] = 1'b1;
      if ($isunknown(pwm[i]) && !unknown_pwm[i]) begin
        unknown_pwm[i] = 1'b1;
        $display("case %0d: PWM unknown at %0.1f ns (%s)", i, $realtime, phase);
      end
      if ($isunknown(run[i]) && !unknown_run[i]) begin
        unknown_run[i] = 1'b1;
        $display("case %0d: RUN unknown at %0.1f ns (%s)", i, $realtime, phase);
      end
      if ($isunknown(hold[i]) && !unknown_hold[i]) begin
        unknown_hold[i] = 1'b1;
        $display("case %0d: HOLD unknown at %0.1f ns (%s)", i, $realtime, phase);
      end
    end
  endtask

  string phase = "reset";
  always #1 if (armed) check(phase);

  // BOK is undefined for the first nanosecond of power-up, then held low
  initial begin
    bok = 1'bx;
    #1 bok = 1'b0;
    #200.5 bok = 1'b1;
    armed = 1'b1;

    // inputs held in their states
    phase = "held";
    #500;

    // then CLK at 20 MHz with its RST pulse and a comparator trip every
    // cycle (PWM high 5-30 ns), the enables still in their states
    phase = "clocked";
    repeat (CYCLES) begin
      clk = '1;
      rst = '1;
      #1 trip = '0;
      #4 rst = '0;
      #20 clk = '0;
      #5 trip = '1;
      #20;
    end

    $display("cases started: %0d of %0d", $countones(run), CASES);
    $display("unknown outputs: %0d", $countones(unknown_pwm) + $countones(unknown_run) + $countones(unknown_hold));

    // the start proof must have run exactly where EN, VINOK and CLKOK are high
    // (a case with an unknown output is counted above)
    for (int i = 0; i < CASES; i++) begin
      if (!(unknown_pwm[i] | unknown_run[i] | unknown_hold[i])
          && (run[i] != (en[i] & clkok[i] & vinok[i]) || pulsed[i] != run[i])) begin
        $display("case %0d: RUN %b, PWM pulsed %b, EN %b VINOK %b CLKOK %b", i, run[i],
                 pulsed[i], en[i], vinok[i], clkok[i]);
        $fatal(1, "the clocked phase did not start the converter where it should");
      end
    end
    $finish;
  end

endmodule
