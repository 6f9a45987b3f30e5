// sar_ctrl checker
`timescale 1ns/1ps
module sar_ctrl_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        cal_start,
  input  logic [4:0]  gain,
  input  logic        cmp,
  input  logic        report,
  input  logic        cal_done,
  input  logic [2:0]  s1,
  input  logic [14:0] s2,
  input  logic        sh1,
  input  logic        sh2,
  input  logic        shb,
  input  logic [6:0]  tb,
  input  logic [6:0]  t2,
  input  logic [6:0]  t1,
  input  logic [6:0]  d1,
  input  logic [6:0]  d2,
  input  logic        cmp_clk,
  input  logic        cmp_en,
  output logic        push_up,
  output logic        push_down,
  output logic        host_cs
);
  localparam int      STEPS      = 6;
  localparam int      STROBES    = 90;
  localparam int      HEAD       = 11;
  localparam int      PER_STROBE = 11;
  localparam int      WORDS      = HEAD + PER_STROBE * STROBES;
  localparam int      CAL_CLOCKS = 108;
  localparam realtime EN_WAIT    = 1200.0;

  // plan: counts, gain sweep, vote flips, final codes, then each strobe's codes, answer, set-up,
  // step and vote (1..5, or 0 for a bit decided on one strobe)
  logic [7:0] plan [0:WORDS-1];
  string      plan_file;

  logic [6:0]  kept [0:STEPS-1];
  logic        done_expected = 1'b0;
  logic        calibrating = 1'b0;
  logic        low_seen = 1'b1, owed = 1'b0;
  int          strobe = 0, since_start = 0, after_last = 0;
  int          step_now = -1, step_first = 0;
  logic        answer_due = 1'b0, answer_expected;
  int          pushes_now = 0, pushed = 0, pushes_planned = 0;
  int          en_high = 0, owed_clocks = 0;
  int          failures = 0, shown = 0;
  int          starts = 0, completed = 0, abandoned = 0;
  logic [31:0] gains_seen = '0;
  realtime     t_edge = 0, period = 0, t_start = 0, t_en = 0, t_setup = 0, t_rise = 0;

  task automatic fail(input string what);
    failures++;
    if (shown < 20) begin
      shown++;
      $display("sar_ctrl_check: FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  // read the plan
  initial begin
    push_up = 1'b0;
    push_down = 1'b0;
    for (int k = 0; k < STEPS; k++) kept[k] = 7'd64;
    for (int k = 0; k < WORDS; k++) plan[k] = 'x;
    if (!$value$plusargs("plan+%s", plan_file)) fail("no plan (+plan+FILE)");
    else $readmemh(plan_file, plan);
    if ($isunknown(plan[0]) || $isunknown(plan[WORDS-1])) fail("plan missing or short");
    for (int n = 0; n < STROBES; n++) begin
      logic [7:0] vote;
      vote = plan[HEAD + PER_STROBE * n + 10];
      if (vote > 5) fail($sformatf("plan: strobe %0d has vote %0d", n, vote));
      else if (vote != 0 && plan[4][vote - 1]) pushes_planned++;
    end
  end

  // cal_done as the host must read it: 0 while a request is owed; otherwise 1 after a completed
  // calibration, except while cal_start is high and not yet counted as a request
  function automatic logic done_now();
    done_now = owed ? 1'b0 : (done_expected & ~(cal_start & low_seen));
  endfunction

  // A host on clk (+host_requests=N): it raises cal_start host_phase ns after a rising edge,
  // reads cal_done at each edge, holds cal_start until it reads 1, then leaves it low for
  // host_gap edges. It begins after host_after edges.
  int      host_requests = 0, host_gap = 1, host_after = 0;
  realtime host_phase = 1.0;
  initial begin : host
    int k;
    host_cs = 1'b0;
    void'($value$plusargs("host_requests=%d", host_requests));
    void'($value$plusargs("host_gap=%d", host_gap));
    void'($value$plusargs("host_after=%d", host_after));
    void'($value$plusargs("host_phase=%f", host_phase));
    if (host_requests > 0) begin
      if (host_gap < 1 || host_phase <= 0.0) fail("host: gap under one clock or no phase");
      repeat (host_after) @(posedge clk);
      for (int n = 0; n < host_requests; n++) begin
        @(posedge clk) #(host_phase);
        host_cs = 1'b1;
        k = 0;
        do begin
          @(posedge clk);
          k++;
        end while (cal_done !== 1'b1 && k < 2 * CAL_CLOCKS);
        if (cal_done !== 1'b1) fail($sformatf("host: request %0d, no cal_done", n + 1));
        #(host_phase);
        host_cs = 1'b0;
        repeat (host_gap - 1) @(posedge clk);
      end
    end
  end

  // outputs out of calibration: taps and d2 from the gain pins, the kept codes, all else off
  task automatic check_idle(input string where);
    logic [4:0] g;
    logic       hi;
    g  = (gain > 5'd28) ? 5'd28 : gain;
    hi = (g >= 5'd15);
    if (s1 !== (hi ? 3'b010 : 3'b001) || s2 !== (15'd1 << (hi ? g - 5'd14 : g)))
      fail($sformatf("%s, gain %0d: s1 %b s2 %b", where, gain, s1, s2));
    if ({sh1, sh2, shb} !== 3'b000 || cmp_en !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf("%s: shorts %b%b%b cmp_en %b cmp_clk %b", where, sh1, sh2, shb, cmp_en,
                     cmp_clk));
    if (tb !== kept[0] || t2 !== kept[1] || t1 !== kept[2] || d1 !== kept[3]
        || d2 !== (hi ? kept[5] : kept[4]))
      fail($sformatf("%s, gain %0d: codes %0d %0d %0d %0d d2 %0d, kept %0d %0d %0d %0d %0d %0d",
                     where, gain, tb, t2, t1, d1, d2, kept[0], kept[1], kept[2], kept[3],
                     kept[4], kept[5]));
    if (cal_done !== done_now())
      fail($sformatf("%s: cal_done %b, expected %b", where, cal_done, done_now()));
    if (!$isunknown(gain)) gains_seen[gain] = 1'b1;
  endtask

  always @(posedge en) t_en = $realtime;
  always @(s1, s2, sh1, sh2, shb) t_setup = $realtime;

  // Requests, starts and the end of each calibration, at the rising clock edge. cal_start high at
  // an edge with en high, after it was low at an earlier edge, is a request: it is owed a
  // calibration that starts at least two edges later, and the host must read cal_done = 0 until
  // that calibration ends.
  always @(posedge clk) begin : at_edge
    logic enabled, read_done;
    enabled   = en & rst_n;
    read_done = cal_done;
    period    = $realtime - t_edge;
    t_edge    = $realtime;

    // the answer that sar_ctrl samples: the model's, or the pushed vote turned over
    if (answer_due && cmp !== answer_expected)
      fail($sformatf("step %0d strobe %0d: comparator %b, expected %b", step_now + 1,
                     strobe - 1 - step_first, cmp, answer_expected));
    answer_due = 1'b0;
    push_up    = 1'b0;
    push_down  = 1'b0;

    // the host's reading of cal_done, before this edge acts
    if (rst_n === 1'b1) begin
      if (cal_start === 1'b0) low_seen = 1'b1;
      else if (en === 1'b1 && low_seen) begin
        low_seen = 1'b0;
        owed     = 1'b1;
        t_rise   = t_edge;
      end
      if (read_done !== done_now())
        fail($sformatf("host read cal_done %b, expected %b", read_done, done_now()));
    end

    #1;
    if (!calibrating && cmp_en === 1'b1) begin
      if (!(owed && enabled && en_high >= 2))
        fail($sformatf("a calibration started: request %s, en for %0d clocks",
                       owed ? "owed" : "none", en_high));
      calibrating   = 1'b1;
      starts++;
      strobe        = 0;
      step_now      = -1;
      pushes_now    = 0;
      since_start   = 0;
      after_last    = 0;
      t_start       = t_edge;
    end else if (calibrating) begin
      since_start++;
      if (cmp_en !== 1'b1 && enabled) begin
        if (strobe != STROBES) fail($sformatf("cmp_en fell after %0d strobes", strobe));
        if (since_start != CAL_CLOCKS)
          fail($sformatf("cal_done %0d clocks after the start", since_start));
        for (int k = 0; k < STEPS; k++) kept[k] = plan[5 + k][6:0];
        if (owed && t_rise < t_start - 1.5 * period) owed = 1'b0;
        done_expected = 1'b1;
        calibrating   = 1'b0;
        completed++;
        pushed += pushes_now;
        if (cal_done !== done_now())
          fail($sformatf("cal_done %b at the end of a calibration", cal_done));
      end else if (strobe == STROBES && ++after_last > 2) begin
        fail("no end after the last decision");
        calibrating = 1'b0;
      end
    end

    en_high     = enabled ? en_high + 1 : 0;
    owed_clocks = (owed && !calibrating && enabled) ? owed_clocks + 1 : 0;
    if (owed_clocks >= 6 && en_high >= 6) begin
      fail("no calibration for a request with en high");
      owed_clocks = 0;
    end
  end

  // cal_done may rise only at the end of a calibration while a request is owed
  always @(posedge cal_done)
    if (owed && rst_n === 1'b1 && $realtime - t_edge > 20.0)
      fail("cal_done rose off a clock edge while a request is owed");

  // each strobe: its step's set-up, the codes that the model's answers lead to, and the timing
  always @(posedge cmp_clk) begin : at_strobe
    int base, step, k, vote;
    logic first;
    if (!calibrating) fail("strobe out of calibration");
    else if (strobe >= STROBES) fail("more than 90 strobes");
    else begin
      base  = HEAD + PER_STROBE * strobe;
      step  = plan[base + 9];
      vote  = plan[base + 10];
      first = (step != step_now);
      if (first) begin
        step_now   = step;
        step_first = strobe;
      end
      k = strobe - step_first;
      if (clk !== 1'b0) fail("strobe while clk is high");
      if (cmp_en !== 1'b1 || cal_done !== 1'b0)
        fail($sformatf("step %0d strobe %0d: cmp_en %b cal_done %b", step + 1, k, cmp_en,
                       cal_done));
      if (s1 !== plan[base + 6][2:0] || s2 !== (15'd1 << plan[base + 7])
          || {sh1, sh2, shb} !== plan[base + 8][2:0])
        fail($sformatf("step %0d strobe %0d: set-up s1 %b s2 %b shorts %b%b%b", step + 1, k, s1,
                       s2, sh1, sh2, shb));
      if ({tb, t2, t1, d1, d2} !== {plan[base][6:0], plan[base + 1][6:0], plan[base + 2][6:0],
                                    plan[base + 3][6:0], plan[base + 4][6:0]})
        fail($sformatf("step %0d strobe %0d: codes %0d %0d %0d %0d %0d, not %0d %0d %0d %0d %0d",
                       step + 1, k, tb, t2, t1, d1, d2, plan[base], plan[base + 1],
                       plan[base + 2], plan[base + 3], plan[base + 4]));
      if (strobe == 0) begin
        if ($realtime - t_en < EN_WAIT)
          fail($sformatf("first decision %0.0f ns after en", $realtime - t_en));
        if ($realtime - t_start < 8 * period - 1.0)
          fail($sformatf("first decision %0.0f ns after the start", $realtime - t_start));
      end else if (first && $realtime - t_setup < 2 * period - 1.0)
        fail($sformatf("step %0d: first decision %0.0f ns after its set-up", step + 1,
                       $realtime - t_setup));

      // decision noise: turn the chosen votes of every voted bit against the model's answer
      answer_expected = plan[base + 5][0];
      if (vote != 0 && plan[4][vote - 1]) begin
        if (plan[base + 5][0]) push_up = 1'b1;
        else                   push_down = 1'b1;
        answer_expected = ~answer_expected;
        pushes_now++;
      end
      answer_due = 1'b1;
    end
    strobe++;
  end

  // en falling or reset: the calibration is abandoned at once
  always @(negedge en or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < STEPS; k++) kept[k] = 7'd64;
      done_expected = 1'b0;
      low_seen = 1'b1;
      owed = 1'b0;
    end
    if (calibrating) begin
      calibrating = 1'b0;
      answer_due  = 1'b0;
      abandoned++;
      #5 check_idle(!rst_n ? "reset during a calibration" : "en fell during a calibration");
    end
  end

  always @(negedge clk) if (!calibrating && $realtime > 0) check_idle("idle");
  always @(gain) #5 if (!calibrating) check_idle("gain changed");

  always @(posedge report) begin
    if (starts != plan[0] || completed != plan[1] || abandoned != plan[2])
      fail($sformatf("%0d started, %0d completed, %0d abandoned; expected %0d, %0d, %0d", starts,
                     completed, abandoned, plan[0], plan[1], plan[2]));
    if (plan[3][0] && gains_seen !== '1) fail($sformatf("gain codes seen %b", gains_seen));
    if (pushed != completed * pushes_planned)
      fail($sformatf("%0d votes pushed in completed calibrations, expected %0d", pushed,
                     completed * pushes_planned));
    $display(
      "sar_ctrl_check: failures %0d starts %0d completed %0d abandoned %0d gains %0d pushed %0d",
      failures, starts, completed, abandoned, $countones(gains_seen), pushed);
  end
endmodule
