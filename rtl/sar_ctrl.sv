// sar_ctrl - the VGA's only logic: gain decode, calibration sequencer, SAR trim searches with a
// polarity bit a step, retained trim codes, and its own clock gate.
//
// Ports
//   clk        calibration clock, at most 5 MHz (200 ns); gated inside, so it may run always
//   rst_n      asynchronous reset, active low: retained trims to 64 (mid-code), cal_done to 0
//   en         1 = VGA active; 0 = powered down (trims kept, clock gated, calibration abandoned)
//   cal_start  calibration request, one calibration per assertion (see below)
//   gain[4:0]  0..28 = dB, decoded without the clock; 29..31 are held at 28 dB
//   cmp        comparator: 1 = voutp > voutn at the last strobe (SR latch output, held)
//   cal_done   1 once the six searches are done; cleared at the start of a calibration and by reset
//   s1[2:0]    stage-1 tap, one-hot: [0] 0 dB, [1] 14 dB, [2] 18 dB (calibration only)
//   s2[14:0]   stage-2 tap, one-hot: [k] = k dB
//   sh1/sh2/shb input shorts at N1, N2, Nb; 1 = closed (calibration only)
//   tb,t2,t1   opamp-offset trims (buffer, stage 2, stage 1), 7-bit codes, 64 = mid
//   d1, d2     external-offset trims of stage 1 and stage 2; d2 is the selected one of two codes:
//              d2[0] serves gains 0..14 dB, d2[1] gains 15..28 dB
//   cmp_clk    comparator strobe, 1 = evaluate; = strobing & ~clk, high only in the low half
//   cmp_en     comparator power, 1 only while calibrating
//
// Out of calibration (combinational from the pins): g = min(gain, 28); s1 = 0 dB and s2 = g for
// g <= 14, s1 = 14 dB and s2 = g - 14 for g >= 15; d2 = retained d2[0] or d2[1] likewise; shorts
// open; tb, t2, t1, d1 = retained codes.
//
// Calibration: six SAR searches of 7 bits, MSB first, each in its own set-up:
//   step 1 tb     sh1 sh2 shb closed   s1 0 dB    s2 0 dB
//   step 2 t2     sh1 sh2 closed       s1 0 dB    s2 14 dB
//   step 3 t1     sh1 closed           s1 18 dB   s2 14 dB
//   step 4 d1     no short             s1 18 dB   s2 14 dB
//   step 5 d2[0]  no short             s1 0 dB    s2 14 dB   (d2 = the d2[0] code searched)
//   step 6 d2[1]  no short             s1 14 dB   s2 14 dB   (d2 = the d2[1] code searched)
// Every working code is 64 at the start (which is also the MSB trial of each search). An ordinary
// decision takes one clock: the code changes at the rising edge, the chain settles for the high
// half, the comparator is strobed in the low half, and cmp is sampled at the next rising edge.
// Decision rule, POL[i-1] for step i (1 = raising the code raises voutp - voutn): the trial bit is
// cleared when cmp == POL[i-1] (code too high for POL = 1, too low for POL = 0), else kept.
// Bits 1 and 0 of each search are majorities of 5 strobes (5 clocks each). A change of set-up
// gets 2 clocks before its first decision; the first decision of a calibration is strobed 8 clocks
// after the calibration starts (1.6 us at 5 MHz; >= 1.2 us after en, as a start needs en high).
// Length: 8 + 15 + 5 x (2 + 15) = 108 clocks from the start edge to cal_done (21.6 us at 5 MHz),
// plus 2 to 3 clocks from cal_start (or en) to the start edge (input synchronisers).
// Working codes drive the DACs during calibration, retained codes outside it. The retained codes
// take the working ones only at the end of the sixth search. en falling or rst_n low during a
// calibration abandons it at once (asynchronously): outputs return to the retained codes.
//
// cal_start: a calibration starts when cal_start (synchronised) and en are high and the start is
// armed; starting disarms it, and it re-arms only once cal_start has been seen low. A host that
// holds cal_start until cal_done gets exactly one calibration; a host that raises cal_start before
// en gets its calibration once en rises; cal_start while en = 0 never starts a search. An
// abandoned calibration used up its assertion: drop cal_start and raise it again to retry.
// Minimum cal_start pulse: high for 3 clock periods (with en high for the last of them, and the
// start armed), and low for 3 clock periods to re-arm (two synchroniser stages + the start edge).
//
// Clocking: every register runs on gclk from sar_icg (kit cell dlclkp_1 in synthesis), enabled
// only while calibrating, while a start is pending with en high, or while a re-arm is pending
// (cal_start low and not armed: at most 3 clocks after cal_start falls, with en high or low).
// With en = 0, cal_start steady and clk running, no register is clocked.
// Resets, all asynchronous and active low: rst_n (retained codes, cal_done, start logic);
// rst_n & en (the en synchroniser); its output en_s (the sequencer and working codes), which
// asserts at once when en falls or rst_n goes low and releases on a clock edge two clocks after
// en rises.
module sar_ctrl #(
  // Sense of each step, bit i-1 for step i (tb, t2, t1, d1, d2[0], d2[1]). In cells/vga.spice
  // every stage is non-inverting (voutp - voutn = +G (vinp - vinn)), a t DAC's rising code lowers
  // its opamp's output (its op output sinks from the aux pair's trp gate) and a d DAC's rising
  // code sinks more from N+: every rising code lowers voutp - voutn, so every sense is 0.
  parameter logic [5:0] POL = 6'b000000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        cal_start,
  input  logic [4:0]  gain,
  input  logic        cmp,
  output logic        cal_done,
  output logic [2:0]  s1,
  output logic [14:0] s2,
  output logic        sh1,
  output logic        sh2,
  output logic        shb,
  output logic [6:0]  tb,
  output logic [6:0]  t2,
  output logic [6:0]  t1,
  output logic [6:0]  d1,
  output logic [6:0]  d2,
  output logic        cmp_clk,
  output logic        cmp_en
);

  localparam logic [6:0] MID        = 7'd64;
  localparam logic [2:0] FIRST_WAIT = 3'd7;  // start edge + 7 clocks: first strobe 8 clocks in
  localparam logic [2:0] SETUP_WAIT = 3'd1;  // set-up edge + 1 clock: first strobe 2 clocks in
  localparam logic [2:0] LAST_VOTE  = 3'd4;  // votes 0..4: majority of 5
  // working and retained code index: 0 tb, 1 t2, 2 t1, 3 d1, 4 d2[0], 5 d2[1] (= step - 1)

  // ---------------- clock gate ----------------
  logic gclk, gate_en;
  logic busy, armed;
  assign gate_en = busy | (en & cal_start & armed) | (~cal_start & ~armed);
  sar_icg u_icg (.clk(clk), .en(gate_en), .gclk(gclk));

  // ---------------- en synchroniser (async clear, sync release) ----------------
  logic en_clr_n, es1, en_s;
  assign en_clr_n = rst_n & en;
  always_ff @(posedge gclk or negedge en_clr_n) begin
    if (!en_clr_n) begin
      es1  <= 1'b0;
      en_s <= 1'b0;
    end else begin
      es1  <= 1'b1;
      en_s <= es1;
    end
  end

  // ---------------- cal_start synchroniser ----------------
  logic cs1, cs_s;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      cs1  <= 1'b0;
      cs_s <= 1'b0;
    end else begin
      cs1  <= cal_start;
      cs_s <= cs1;
    end
  end

  // ---------------- sequencer state (reset by en_s) ----------------
  logic             dec;    // 1 = decision clocks (strobing), 0 = set-up wait
  logic [2:0]       step;   // 0..5 = steps 1..6
  logic [2:0]       bitn;   // bit under decision, 6..0
  logic [2:0]       cnt;    // set-up wait count down, or vote count up
  logic [2:0]       ones;   // votes to keep the trial bit so far
  logic [5:0][6:0]  w;      // working codes
  logic [5:0][6:0]  r;      // retained codes

  logic             start, done, upd;
  logic             busy_n, dec_n;
  logic [2:0]       step_n, bitn_n, cnt_n, ones_n;
  logic [5:0][6:0]  w_n;
  logic [6:0]       cur, cur_n, bitmask;
  logic             keep, decided, decide;

  assign start   = en_s & cs_s & armed & ~busy;
  assign cur     = w[step];
  assign keep    = cmp ^ POL[step];                   // 1 = keep the trial bit
  assign bitmask = 7'd1 << bitn;
  // an ordinary bit decides on this strobe; a voted bit on its fifth, by majority of 5
  assign decided = (bitn >= 3'd2) ? keep : ((ones + {2'b00, keep}) >= 3'd3);
  assign decide  = (bitn >= 3'd2) | (cnt == LAST_VOTE);
  // decided bit in place, next bit set as the trial
  assign cur_n   = (cur & ~bitmask) | (decided ? bitmask : 7'd0) | (bitmask >> 1);

  always_comb begin
    busy_n = busy;
    dec_n  = dec;
    step_n = step;
    bitn_n = bitn;
    cnt_n  = cnt;
    ones_n = ones;
    upd    = 1'b0;
    done   = 1'b0;
    if (!busy) begin
      if (start) begin
        busy_n = 1'b1;
        dec_n  = 1'b0;
        step_n = 3'd0;
        bitn_n = 3'd6;
        cnt_n  = FIRST_WAIT;
        ones_n = 3'd0;
      end
    end else if (!dec) begin
      if (cnt == 3'd0) dec_n = 1'b1;
      else             cnt_n = cnt - 3'd1;
    end else if (!decide) begin
      cnt_n  = cnt + 3'd1;                             // one more vote
      ones_n = ones + {2'b00, keep};
    end else begin
      upd    = 1'b1;                                   // cur_n into w[step]
      cnt_n  = 3'd0;
      ones_n = 3'd0;
      if (bitn != 3'd0) begin
        bitn_n = bitn - 3'd1;
      end else begin                                   // search done
        bitn_n = 3'd6;
        dec_n  = 1'b0;
        if (step == 3'd5) begin
          busy_n = 1'b0;
          done   = 1'b1;
        end else begin
          step_n = step + 3'd1;
          cnt_n  = SETUP_WAIT;
        end
      end
    end
  end

  // working codes: all 64 at the start, the searched one updated at each decision
  for (genvar k = 0; k < 6; k++) begin : g_work
    assign w_n[k] = start ? MID : ((upd && step == k) ? cur_n : w[k]);
  end

  always_ff @(posedge gclk or negedge en_s) begin
    if (!en_s) begin
      busy <= 1'b0;
      dec  <= 1'b0;
      step <= 3'd0;
      bitn <= 3'd6;
      cnt  <= 3'd0;
      ones <= 3'd0;
      w    <= {6{MID}};
    end else begin
      busy <= busy_n;
      dec  <= dec_n;
      step <= step_n;
      bitn <= bitn_n;
      cnt  <= cnt_n;
      ones <= ones_n;
      w    <= w_n;
    end
  end

  // ---------------- start arming, cal_done, retained codes (reset by rst_n) ----------------
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      armed    <= 1'b1;
      cal_done <= 1'b0;
      r        <= {6{MID}};
    end else begin
      if (start) begin
        armed    <= 1'b0;
        cal_done <= 1'b0;
      end else if (!cs_s) begin
        armed    <= 1'b1;
      end
      if (done) begin
        cal_done <= 1'b1;
        r        <= w_n;
      end
    end
  end

  // ---------------- outputs ----------------
  logic [4:0] g;
  logic       hi;
  assign g  = (gain > 5'd28) ? 5'd28 : gain;
  assign hi = (g >= 5'd15);

  // calibration set-up by step (0..5 = steps 1..6); out of calibration from the gain pins
  assign sh1 = busy & (step <= 3'd2);
  assign sh2 = busy & (step <= 3'd1);
  assign shb = busy & (step == 3'd0);
  assign s1  = busy ? ((step == 3'd2 || step == 3'd3) ? 3'b100 :      // 18 dB
                       (step == 3'd5)                 ? 3'b010 :      // 14 dB
                                                        3'b001)       // 0 dB
                    : (hi ? 3'b010 : 3'b001);
  assign s2  = busy ? ((step == 3'd0) ? 15'd1 : (15'd1 << 14))        // 0 dB, then 14 dB
                    : (15'd1 << (hi ? (g - 5'd14) : g));
  assign tb  = busy ? w[0] : r[0];
  assign t2  = busy ? w[1] : r[1];
  assign t1  = busy ? w[2] : r[2];
  assign d1  = busy ? w[3] : r[3];
  assign d2  = busy ? ((step == 3'd5) ? w[5] : w[4]) : (hi ? r[5] : r[4]);

  assign cmp_en  = busy;
  assign cmp_clk = dec & ~clk;  // dec changes just after the rising edge, while ~clk is 0

endmodule
