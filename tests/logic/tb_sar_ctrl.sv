// sar_ctrl bench around a linear stand-in

// The stand-in is its own three-stage chain, not the circuit's wiring: each trim carries a wiring
// sign chosen so that the sense of step i is POL[i-1], and a golden SAR on the same stand-in gives
// the exact codes. The last line is failures = N.
`timescale 1ns/1ps
module tb_sar_ctrl;
`ifdef SAR_POL
  wire       [5:0]       POL   = `SAR_POL;   // a gate-level DUT has no parameter: given here
`else
  wire       [5:0]       POL   = dut.POL;    // the DUT's senses; the model follows them
`endif
`ifdef SAR_VOTED
  wire       [17:0]      VOTED = `SAR_VOTED; // voted bits by step, as in the RTL
`else
  wire       [17:0]      VOTED = dut.VOTED;
`endif
  localparam real        TCLK  = 200.0;      // 5 MHz
  localparam real        LSB   = 10.0e-3 / 64.0;
  localparam logic [5:0] NAT   = 6'b110101;  // natural senses (wiring sign +1): tb + t2 - t1 + d1 - d2 + +

  // ---------------- DUT ----------------
  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, cal_start = 1'b0;
  logic [4:0]  gain = 5'd0;
  logic        cmp = 1'b0;
  logic        cal_done, sh1, sh2, shb, cmp_clk, cmp_en;
  logic [2:0]  s1;
  logic [14:0] s2;
  logic [6:0]  tb, t2, t1, d1, d2;

  sar_ctrl dut (
    .clk, .rst_n, .en, .cal_start, .gain, .cmp,
    .cal_done, .s1, .s2, .sh1, .sh2, .shb, .tb, .t2, .t1, .d1, .d2, .cmp_clk, .cmp_en
  );

  logic clk_run = 1'b1;
  always #(TCLK / 2.0) if (clk_run) clk = ~clk;

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    $display("FAIL  t=%t  %s", $realtime, what);
  endtask

  // ---------------- stand-in of the analog chain ----------------
  real vob, vo2, vo1, ve1, ve2, vc;  // offsets (V): buffer, stage-2, stage-1 opamps; stage
                                     // inputs 1 and 2; comparator
  logic [5:0] wrong_sign = '0;       // control case: model sign of step i inverted

  function automatic real wsign(input int i);  // wiring sign of trim i (0 tb .. 4 d2)
    int k;
    k = (i == 4) ? 4 : i;
    wsign = ((POL[k] == NAT[k]) ? 1.0 : -1.0) * (wrong_sign[k] ? -1.0 : 1.0);
  endfunction

  function automatic real g1_of(input logic [2:0] s);
    case (s)
      3'b001:  g1_of = 1.0;
      3'b010:  g1_of = 5.011872336;   // 14 dB
      3'b100:  g1_of = 7.943282347;   // 18 dB
      default: g1_of = -1.0;          // not one-hot
    endcase
  endfunction

  function automatic real g2_of(input logic [14:0] s);
    g2_of = -1.0;
    for (int k = 0; k < 15; k++)
      if (s == (15'd1 << k)) g2_of = 10.0 ** (k / 20.0);
  endfunction

  // comparator input (V) for a set-up and codes
  function automatic real chain(input real g1, input real g2, input logic a1, input logic a2,
                                input logic ab, input int ctb, input int ct2, input int ct1,
                                input int cd1, input int cd2);
    real in1, out1, in2, out2, inb;
    in1  = a1 ? 0.0 : (ve1 + wsign(3) * (cd1 - 64) * LSB);
    out1 = -g1 * in1 + (1.0 + g1) * (vo1 + wsign(2) * (ct1 - 64) * LSB);
    in2  = a2 ? 0.0 : (out1 + ve2 + wsign(4) * (cd2 - 64) * LSB);
    out2 = -g2 * in2 + (1.0 + g2) * (vo2 + wsign(1) * (ct2 - 64) * LSB);
    inb  = ab ? 0.0 : out2;
    chain = -inb + 2.0 * (vob + wsign(0) * (ctb - 64) * LSB) + vc;
  endfunction

  // set-up of step i (0..5 = steps 1..6)
  function automatic logic [2:0] s1_of_step(input int i);
    s1_of_step = (i == 2 || i == 3) ? 3'b100 : (i == 5) ? 3'b010 : 3'b001;
  endfunction
  function automatic logic [14:0] s2_of_step(input int i);
    s2_of_step = (i == 0) ? 15'd1 : (15'd1 << 14);
  endfunction
  function automatic logic [2:0] sh_of_step(input int i);  // {sh1, sh2, shb}
    sh_of_step = (i == 0) ? 3'b111 : (i == 1) ? 3'b110 : (i == 2) ? 3'b100 : 3'b000;
  endfunction

  // comparator input in step i with codes c[0..5] (tb t2 t1 d1 d2[0] d2[1])
  function automatic real chain_step(input int i, input int c0, input int c1, input int c2,
                                     input int c3, input int c4, input int c5);
    logic [2:0] sh;
    sh = sh_of_step(i);
    chain_step = chain(g1_of(s1_of_step(i)), g2_of(s2_of_step(i)), sh[2], sh[1], sh[0],
                       c0, c1, c2, c3, (i == 5) ? c5 : c4);
  endfunction

  // golden SAR on the model, and the ideal crossing of each step given the DUT's codes
  int gold[6];
  int fin[6];   // codes of the last completed calibration
  real ideal[6];
  task automatic golden();
    int c[6];
    for (int k = 0; k < 6; k++) c[k] = 64;
    for (int i = 0; i < 6; i++) begin
      int acc;
      acc = 0;
      for (int b = 6; b >= 0; b--) begin
        logic cm;
        c[i] = acc | (1 << b);
        cm = chain_step(i, c[0], c[1], c[2], c[3], c[4], c[5]) > 0.0;
        if (cm ^ POL[i]) acc = c[i];
      end
      c[i] = acc;
      gold[i] = acc;
    end
  endtask
  task automatic ideals();  // from the codes in fin[]
    int c[6];
    real v0, v1;
    for (int i = 0; i < 6; i++) begin
      for (int k = 0; k < 6; k++) c[k] = (k < i) ? fin[k] : 64;
      v0 = chain_step(i, c[0], c[1], c[2], c[3], c[4], c[5]);
      c[i] = 65;
      v1 = chain_step(i, c[0], c[1], c[2], c[3], c[4], c[5]);
      ideal[i] = 64.0 - v0 / (v1 - v0);
    end
  endtask

  // comparator stand-in (in the observer below): decides at the strobe's rising edge, answers
  // 20 ns later and holds; flaky mode inverts chosen votes of every voted bit
  logic [4:0] flip_votes = '0;

  // strobes of a calibration: bits below VOTED[step] take 5 votes, the others one strobe
  function automatic int voted(input int i);
    voted = VOTED[3 * i +: 3];
  endfunction
  function automatic int first_strobe(input int i);
    first_strobe = 0;
    for (int s = 0; s < i; s++) first_strobe += 7 + 4 * voted(s);
  endfunction
  // step, strobe in the step, bit and vote (-1 for one strobe) of strobe n
  task automatic locate(input int n, output int i, output int k, output int b, output int v);
    i = 0;
    while (i < 5 && n >= first_strobe(i + 1)) i++;
    k = n - first_strobe(i);
    b = 6;
    v = (b < voted(i)) ? 0 : -1;
    for (int m = 0; m < k; m++)
      if (v < 0 || v == 4) begin
        b--;
        v = (b < voted(i)) ? 0 : -1;
      end else v++;
  endtask

  // ---------------- calibration observer ----------------
  int          n_cal = 0, n_done = 0, n_strobe;
  realtime     t_cal, t_en_rise = 0, t_setup, t_posclk = 0, t_pre_posclk = 0;
  logic [22:0] setup_now;

  always @(posedge en) t_en_rise = $realtime;
  always @(posedge clk) begin
    t_pre_posclk = t_posclk;
    t_posclk = $realtime;
  end

  assign setup_now = {s1, s2, sh1, sh2, shb, cmp_en};
  always @(setup_now) t_setup = $realtime;

  always @(posedge cmp_en) begin
    n_cal++;
    n_strobe = 0;
    t_cal = $realtime;
  end

  always @(posedge cmp_clk) begin : strobe
    int i, k, b, vote;
    logic [2:0] sh;
    logic [6:0] code;
    real v;
    logic ans;
    locate(n_strobe, i, k, b, vote);
    sh = sh_of_step(i);

    // comparator
    if (!cmp_en) fail("strobe while the comparator is off (cmp_en = 0)");
    v = chain(g1_of(s1), g2_of(s2), sh1, sh2, shb, tb, t2, t1, d1, d2);
    ans = (v > 0.0);
    if (n_strobe < 90 && vote >= 0 && flip_votes[vote]) ans = ~ans;
    cmp <= #20 ans;

    // sequence
    if (n_strobe >= 90) fail("more than 90 strobes in one calibration");
    else begin
      code = (i == 0) ? tb : (i == 1) ? t2 : (i == 2) ? t1 : (i == 3) ? d1 : d2;
      if ((code & ((7'd2 << b) - 7'd1)) !== (7'd1 << b))
        fail($sformatf("step %0d strobe %0d: code %0d is not a trial of bit %0d", i + 1, k,
                       code, b));
      if (s1 !== s1_of_step(i) || s2 !== s2_of_step(i) || {sh1, sh2, shb} !== sh)
        fail($sformatf("step %0d strobe %0d: set-up s1=%b s2=%b sh=%b", i + 1, k, s1, s2,
                       {sh1, sh2, shb}));
      // codes of later steps are still mid-code
      if (i < 1 && t2 !== 7'd64) fail("t2 not 64 before its search");
      if (i < 2 && t1 !== 7'd64) fail("t1 not 64 before its search");
      if (i < 3 && d1 !== 7'd64) fail("d1 not 64 before its search");
      if (i < 4 && d2 !== 7'd64) fail("d2 not 64 before its search");
      if (i == 5 && k == 0 && d2 !== 7'd64) fail("d2[1] not 64 at its first decision");
      if (n_strobe == 0) begin
        if ($realtime - t_cal < 8 * TCLK) fail("first decision < 8 clocks after the start");
        if ($realtime - t_en_rise < 1200.0) fail("first decision < 1.2 us after en");
      end
      if (k == 0 && $realtime - t_setup < 2 * TCLK)
        fail($sformatf("step %0d: first strobe %0.0f ns after its set-up", i + 1,
                       $realtime - t_setup));
    end
    n_strobe++;
  end

  // ---------------- the host's view of the handshake ----------------
  // A host reads cal_done at each rising clk edge. cal_start high at an edge with en high, after
  // it was low at an earlier edge, is a request: it is owed a calibration that starts at least
  // two edges later, and cal_done must read 0 until that calibration ends. Otherwise cal_done
  // reads 1 after a completed calibration, except while cal_start is high and not yet taken.
  logic    low_seen = 1'b1, owed = 1'b0, done_exp = 1'b0;
  realtime t_rise = 0;
  int      n_requests = 0;
  always @(posedge clk) begin : host_view
    logic expected;
    if (rst_n !== 1'b1) begin
      low_seen = 1'b1;
      owed     = 1'b0;
      done_exp = 1'b0;
    end else begin
      if (cal_start === 1'b0) low_seen = 1'b1;
      else if (en === 1'b1 && low_seen) begin
        low_seen = 1'b0;
        owed     = 1'b1;
        t_rise   = $realtime;
        n_requests++;
      end
      expected = owed ? 1'b0 : (done_exp & ~(cal_start & low_seen));
      if (cal_done !== expected)
        fail($sformatf("host read cal_done %b, expected %b (request %s)", cal_done, expected,
                       owed ? "owed" : "served"));
    end
  end

  // cal_done rises only as a calibration ends
  always @(posedge cal_done) if (rst_n === 1'b1 && $realtime - t_posclk > 20.0 && owed)
    fail("cal_done rose off a clock edge while a request is owed");

  // a calibration that ran to its end (en and rst_n high when cmp_en fell)
  always @(negedge cmp_en) begin : end_check
    realtime len;
    len = $realtime - t_cal;
    #5;
    if (rst_n && en) begin
      n_done++;
      if (owed && t_rise < t_cal - 1.5 * TCLK) owed = 1'b0;
      done_exp = ~owed;
      if (cal_done !== done_exp)
        fail($sformatf("cal_done %b at the end of a calibration, expected %b", cal_done, done_exp));
      fin[0] = tb; fin[1] = t2; fin[2] = t1; fin[3] = d1;
      gain = 5'd0; #1 fin[4] = d2;
      gain = 5'd20; #1 fin[5] = d2;
      if (n_strobe != 90) fail($sformatf("%0d strobes, not 90", n_strobe));
      if (len > 108 * TCLK + 10.0 || len < 108 * TCLK - 10.0)
        fail($sformatf("calibration lasted %0.0f ns, not 108 clocks", len));
      check_result();
    end
  end

  task automatic check_result();
    golden();
    ideals();
    for (int i = 0; i < 6; i++) begin
      if (wrong_sign != '0) begin
        // control case: only the step with the wrong sign is judged (later ones may saturate)
        if (wrong_sign[i] && fin[i] != 0 && fin[i] != 127)
          fail($sformatf("control: step %0d with a wrong model sign ended at %0d, not an end code",
                         i + 1, fin[i]));
      end else begin
        if (fin[i] != gold[i])
          fail($sformatf("step %0d code %0d, golden SAR %0d", i + 1, fin[i], gold[i]));
        if (fin[i] - ideal[i] > 1.0 || ideal[i] - fin[i] > 1.0)
          fail($sformatf("step %0d code %0d, ideal %0.2f", i + 1, fin[i], ideal[i]));
      end
    end
    $display("  codes tb t2 t1 d1 d2[0] d2[1] = %0d %0d %0d %0d %0d %0d", fin[0], fin[1], fin[2],
             fin[3], fin[4], fin[5]);
    $display("  ideal                        = %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f", ideal[0],
             ideal[1], ideal[2], ideal[3], ideal[4], ideal[5]);
    $display("  residual output offset at 0/14/28 dB (model, mV) = %0.2f %0.2f %0.2f",
             1e3 * chain(1.0, 1.0, 0, 0, 0, fin[0], fin[1], fin[2], fin[3], fin[4]) - 1e3 * vc,
             1e3 * chain(1.0, 5.011872336, 0, 0, 0, fin[0], fin[1], fin[2], fin[3], fin[4]) - 1e3 * vc,
             1e3 * chain(5.011872336, 5.011872336, 0, 0, 0, fin[0], fin[1], fin[2], fin[3], fin[5])
             - 1e3 * vc);
  endtask

  // ---------------- timing monitors ----------------
  // the strobe is high only in the low half of clk
  always @(posedge cmp_clk) if (clk !== 1'b0) fail("cmp_clk rose while clk high");
  always @(posedge clk) #1 if (cmp_clk !== 1'b0) fail("cmp_clk high in the high half");
  // during calibration, codes and set-up change only at a rising clk edge (within 20 ns of it:
  // a gate-level netlist with unit delays takes a few)
  logic [56:0] calout;
  assign calout = {s1, s2, sh1, sh2, shb, tb, t2, t1, d1, d2};
  always @(calout) if (cmp_en === 1'b1 && en && rst_n && $realtime > t_posclk + 20.0)
    fail("an output changed off the rising clk edge during calibration");

  // register clock activity
  int n_gclk = 0;
  always @(posedge dut.gclk) n_gclk++;

  // ---------------- helpers ----------------
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #(TCLK / 4.0);  // act off the edges, like a host on its own clock
  endtask

  task automatic offsets(input real b, input real o2, input real o1, input real e1, input real e2,
                         input real c);
    vob = b; vo2 = o2; vo1 = o1; ve1 = e1; ve2 = e2; vc = c;
  endtask

  task automatic expect_codes(input string what, input int c0, input int c1, input int c2,
                              input int c3, input int c4, input int c5);
    logic [4:0] gsave;
    gsave = gain;
    gain = 5'd3; #1;
    if (tb !== c0 || t2 !== c1 || t1 !== c2 || d1 !== c3 || d2 !== c4)
      fail($sformatf("%s: codes %0d %0d %0d %0d d2[0] %0d, expected %0d %0d %0d %0d %0d", what,
                     tb, t2, t1, d1, d2, c0, c1, c2, c3, c4));
    gain = 5'd27; #1;
    if (d2 !== c5) fail($sformatf("%s: d2[1] %0d, expected %0d", what, d2, c5));
    gain = gsave; #1;
  endtask

  task automatic expect_idle_outputs(input string what);
    if (sh1 !== 1'b0 || sh2 !== 1'b0 || shb !== 1'b0 || cmp_en !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf("%s: shorts %b%b%b cmp_en %b cmp_clk %b", what, sh1, sh2, shb, cmp_en,
                     cmp_clk));
  endtask

  // a host on clk: it changes cal_start phase ns after a rising edge and reads cal_done at each
  // edge; it holds cal_start until it reads 1, then leaves it low for gap edges
  task automatic host_cal(input string what, input real phase, input int gap);
    int n0, k;
    n0 = n_done;
    @(posedge clk) #(phase);
    cal_start = 1'b1;
    k = 0;
    do begin
      @(posedge clk);
      k++;
    end while (cal_done !== 1'b1 && k < 200);
    #(phase);
    cal_start = 1'b0;
    if (n_done != n0 + 1)
      fail($sformatf("%s: %0d calibrations completed, not 1", what, n_done - n0));
    repeat (gap - 1) @(posedge clk);
  endtask

  // the same host reading cal_done until it is 1, with cal_start as it is
  task automatic host_wait(input string what, input int n_expected);
    int n0, k;
    n0 = n_done;
    k = 0;
    do begin
      @(posedge clk);
      k++;
    end while (cal_done !== 1'b1 && k < 400);
    if (n_done != n0 + n_expected)
      fail($sformatf("%s: %0d calibrations completed, not %0d", what, n_done - n0, n_expected));
  endtask

  // ---------------- the cases ----------------
  int ret[6];
  int n0, n1, g0;

  task automatic save_ret();
    for (int k = 0; k < 6; k++) ret[k] = fin[k];
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    #0;
    if (POL[4] != POL[5]) begin
      fail("POL[4] and POL[5] differ: both d2 searches use the same DAC");
    end
    if (first_strobe(6) != 90)
      fail($sformatf("the vote mask %h gives %0d decisions, not 90", VOTED, first_strobe(6)));
    offsets(1.7e-3, -2.3e-3, 1.9e-3, 5.0e-3, -1.1e-3, 0.8e-3);

    // reset
    clocks(3);
    expect_codes("after reset", 64, 64, 64, 64, 64, 64);
    expect_idle_outputs("after reset");
    if (cal_done !== 1'b0) fail("cal_done not 0 after reset");
    rst_n = 1'b1;
    clocks(3);

    // case: held cal_start, exactly one calibration
    $display("case held cal_start (offsets A)");
    en = 1'b1;
    clocks(10);
    n0 = n_cal;
    cal_start = 1'b1;
    wait (cal_done === 1'b1);
    clocks(300);
    if (n_cal != n0 + 1) fail($sformatf("held cal_start: %0d calibrations, not 1", n_cal - n0));
    if (cal_done !== 1'b1) fail("held cal_start: cal_done fell");
    expect_idle_outputs("after calibration");
    save_ret();
    expect_codes("held cal_start, 300 clocks on", ret[0], ret[1], ret[2], ret[3], ret[4], ret[5]);
    cal_start = 1'b0;
    clocks(5);

    // case: gain decode, clock running and stopped
    $display("case gain 0..31");
    for (int pass = 0; pass < 2; pass++) begin
      clk_run = (pass == 0);
      for (int gg = 0; gg < 32; gg++) begin
        int ge;
        gain = gg[4:0];
        #7;
        ge = (gg > 28) ? 28 : gg;
        if (s1 !== ((ge <= 14) ? 3'b001 : 3'b010))
          fail($sformatf("gain %0d: s1 = %b", gg, s1));
        if (s2 !== (15'd1 << ((ge <= 14) ? ge : ge - 14)))
          fail($sformatf("gain %0d: s2 = %b", gg, s2));
        if (d2 !== ((ge <= 14) ? ret[4] : ret[5]))
          fail($sformatf("gain %0d: d2 = %0d", gg, d2));
        if (tb !== ret[0] || t2 !== ret[1] || t1 !== ret[2] || d1 !== ret[3])
          fail($sformatf("gain %0d: trims changed", gg));
        expect_idle_outputs($sformatf("gain %0d", gg));
      end
      clk_run = 1'b1;
      clocks(2);
    end
    if (ret[4] == ret[5]) fail("d2[0] = d2[1]: the gain decode of d2 is not shown");

    // case: no register clocked with en = 0 and clk running
    $display("case en = 0, clk running");
    en = 1'b0;
    clocks(5);
    g0 = n_gclk;
    clocks(200);                                   // armed, cal_start low
    cal_start = 1'b1; clocks(200);                 // armed, cal_start high (pending, en = 0)
    if (n_gclk != g0) fail($sformatf("en = 0: %0d register clocks", n_gclk - g0));
    if (n_cal != 1) fail("en = 0: a calibration started");

    // case: cal_start raised before en (offsets B): one calibration once en rises
    $display("case cal_start before en (offsets B)");
    offsets(-4.0e-3, 3.5e-3, -2.8e-3, -5.0e-3, 1.5e-3, -1.2e-3);
    n0 = n_cal;
    clocks(2);
    en = 1'b1;
    wait (cal_done === 1'b1);
    clocks(300);
    if (n_cal != n0 + 1) fail($sformatf("cal_start before en: %0d calibrations", n_cal - n0));
    save_ret();
    // cal_start still high, not armed, en = 0: no register clocked either
    en = 1'b0;
    clocks(3);
    g0 = n_gclk;
    clocks(100);
    if (n_gclk != g0) fail($sformatf("en = 0, not armed: %0d register clocks", n_gclk - g0));
    cal_start = 1'b0;                              // re-arm (a few clocks, en = 0)
    clocks(10);
    g0 = n_gclk;
    clocks(100);
    if (n_gclk != g0) fail($sformatf("en = 0, re-armed: %0d register clocks", n_gclk - g0));
    expect_codes("after en = 0", ret[0], ret[1], ret[2], ret[3], ret[4], ret[5]);

    // case: a pulse while en = 0 is not a request
    $display("case cal_start pulse while en = 0");
    n0 = n_cal;
    cal_start = 1'b1; clocks(20);
    cal_start = 1'b0; clocks(20);
    en = 1'b1; clocks(300);
    if (n_cal != n0) fail("a cal_start pulse while en = 0 started a calibration");
    expect_codes("cal_start pulse while en = 0", ret[0], ret[1], ret[2], ret[3], ret[4], ret[5]);

    // case: en falling mid-calibration (step 4, in a vote of bit 1) with cal_start held, offsets C
    $display("case en falling mid-calibration, cal_start held");
    offsets(3.0e-3, 1.0e-3, -1.0e-3, 2.0e-3, -2.0e-3, 0.3e-3);
    n0 = n_cal;
    g0 = n_done;
    cal_start = 1'b1;
    wait (n_cal == n0 + 1 && n_strobe == 35);
    @(posedge cmp_clk) #30;
    en = 1'b0;
    #10;                                           // at once: gate delays, no clock edge
    expect_idle_outputs("en fell mid-calibration");
    expect_codes("en fell mid-calibration", ret[0], ret[1], ret[2], ret[3], ret[4], ret[5]);
    if (cal_done !== 1'b0) fail("en fell mid-calibration: cal_done not 0");
    clocks(5);
    n1 = n_gclk;
    clocks(100);
    if (n_gclk != n1) fail($sformatf("en = 0, request held: %0d register clocks", n_gclk - n1));
    en = 1'b1;                                     // the abandoned request runs again
    host_wait("en fell mid-calibration, en back", 1);
    if (n_cal != n0 + 2) fail($sformatf("en fell mid-calibration: %0d starts, not 2", n_cal - n0));
    clocks(20);                                    // cal_start still held: cal_done stays 1
    if (n_cal != n0 + 2) fail("en fell mid-calibration: a third start with cal_start held");
    save_ret();
    cal_start = 1'b0;
    clocks(5);

    // case: reset mid-calibration (step 5, between votes of bit 0)
    $display("case reset mid-calibration");
    n0 = n_cal;
    cal_start = 1'b1;
    wait (n_cal == n0 + 1 && n_strobe == 65);
    clocks(1);
    rst_n = 1'b0;
    cal_start = 1'b0;
    #10;
    expect_codes("reset mid-calibration", 64, 64, 64, 64, 64, 64);
    expect_idle_outputs("reset mid-calibration");
    if (cal_done !== 1'b0) fail("reset mid-calibration: cal_done not 0");
    clocks(5);
    rst_n = 1'b1;
    clocks(50);
    if (n_cal != n0 + 1) fail("reset mid-calibration: calibration restarted");
    expect_codes("after reset", 64, 64, 64, 64, 64, 64);

    // case: majority of 5 against a flaky comparator (votes 0 and 4, then 1 and 3, inverted)
    $display("case flaky comparator, votes 0 and 4 inverted (offsets A)");
    offsets(1.7e-3, -2.3e-3, 1.9e-3, 5.0e-3, -1.1e-3, 0.8e-3);
    flip_votes = 5'b10001;
    host_cal("flaky 0/4", TCLK / 4.0, 3);
    $display("case flaky comparator, votes 1 and 3 inverted (offsets D)");
    offsets(-0.6e-3, -4.1e-3, 0.7e-3, 3.3e-3, 2.4e-3, -0.2e-3);
    flip_votes = 5'b01010;
    host_cal("flaky 1/3", TCLK / 4.0, 3);
    flip_votes = '0;

    // case: three calibrations back to back, each held until cal_done reads 1
    $display("case three calibrations back to back (offsets B)");
    offsets(-4.0e-3, 3.5e-3, -2.8e-3, -5.0e-3, 1.5e-3, -1.2e-3);
    for (int k = 0; k < 3; k++) host_cal($sformatf("back to back %0d", k + 1), TCLK / 4.0, 2);

    // case: a host on clk raises cal_start just after an edge and reads cal_done at the next
    $display("case second request from a host on clk");
    for (int k = 0; k < 2; k++) host_cal($sformatf("host on clk %0d", k + 1), 1.0, 3);

    // case: one clock low between requests
    $display("case one-clock gap between requests");
    host_cal("before a one-clock gap", 1.0, 1);
    host_cal("after a one-clock gap, early host", 1.0, 1);
    host_cal("after a one-clock gap, late host", 0.75 * TCLK, 1);

    // case: one-clock pulse
    $display("case one-clock cal_start pulse");
    n0 = n_cal;
    @(posedge clk) #1;
    cal_start = 1'b1;
    @(posedge clk) #1;
    cal_start = 1'b0;
    host_wait("one-clock pulse", 1);
    if (n_cal != n0 + 1) fail("one-clock pulse: not one calibration");

    // case: a rise during a calibration gets a calibration of its own
    $display("case new request during a calibration");
    n0 = n_cal;
    @(posedge clk) #1;
    cal_start = 1'b1;
    clocks(40);
    cal_start = 1'b0;
    clocks(1);
    cal_start = 1'b1;
    host_wait("new request during a calibration", 2);
    if (n_cal != n0 + 2) fail($sformatf("new request during a calibration: %0d starts", n_cal - n0));
    @(posedge clk) #1;
    cal_start = 1'b0;
    clocks(3);

    // case: a one-clock request just before en falls: the clock stops, the request runs later
    $display("case one-clock request just before en falls");
    for (int k = 0; k < 3; k++) begin
      n0 = n_cal;
      @(posedge clk) #1;
      cal_start = 1'b1;
      @(posedge clk) #1;
      cal_start = 1'b0;
      repeat (k) @(posedge clk);
      #1 en = 1'b0;
      clocks(3);
      n1 = n_gclk;
      clocks(100);
      if (n_gclk != n1)
        fail($sformatf("request %0d clocks before en fell: %0d register clocks with en = 0", k + 1,
                       n_gclk - n1));
      if (n_cal > n0 + 1) fail("request before en fell: more than one start");
      en = 1'b1;
      host_wait($sformatf("request %0d clocks before en fell", k + 1), 1);
      clocks(3);
    end
    save_ret();

    // case: en low between cal_start rising and the start: the request waits for en
    $display("case en dropped before the start, cal_start held");
    n0 = n_cal;
    @(posedge clk) #30;
    cal_start = 1'b1;
    @(posedge clk);
    @(posedge clk) #30;                            // request in the synchroniser
    en = 1'b0;
    clocks(20);
    if (n_cal != n0) fail("en dropped before the start: a calibration started with en = 0");
    en = 1'b1;
    host_wait("en dropped before the start", 1);
    clocks(150);
    if (n_cal != n0 + 1) fail("en dropped before the start: not one calibration");
    cal_start = 1'b0;
    clocks(5);

    // control: a wrong model sign at step 3 must send t1 to an end code
    $display("control: wrong model sign at step 3 (t1)");
    wrong_sign = 6'b000100;
    host_cal("control", TCLK / 4.0, 3);
    wrong_sign = '0;

    clocks(5);
    $display("calibrations started %0d, completed %0d", n_cal, n_done);
    if (n_cal != 23 || n_done != 21)
      fail($sformatf("calibrations started %0d (23 expected), completed %0d (21 expected)", n_cal,
                     n_done));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
