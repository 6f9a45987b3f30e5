// SAR calibration controller

module sar_ctrl #(
  // Sense of each step, bit i-1 for step i (tb, t2, t1, d1, d2[0], d2[1]). In cells/vga_analog.spice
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
  // bits decided by a majority of 5, by step (index 0 = step 1): where the .noise estimate of
  // decision noise nears or passes one LSB (tb 0.6, d1 0.5, d2 1.6 to 3.1 LSB rms), none where it
  // is below 0.3 LSB (t2, t1); the calibration stays 108 clocks long
  localparam logic [17:0] VOTED = {3'd4, 3'd4, 3'd2, 3'd0, 3'd0, 3'd2};
  // working and retained code index: 0 tb, 1 t2, 2 t1, 3 d1, 4 d2[0], 5 d2[1] (= step - 1)

  // ---------------- clock gate ----------------
  // Every term but the re-arm needs en, so a request around power-down can't keep the clock
  // running. The re-arm term runs for one edge at most, which samples cal_start low into armed.
  logic gclk, gate_en;
  logic cs1, cs_s, cs_d;  // cal_start synchroniser, and its last level
  logic armed;            // cal_start seen low since the last request was taken
  logic pending;          // request taken, calibration not started
  logic active;           // calibration started, not completed (kept while en = 0)
  logic in_transit;
  assign in_transit = (cal_start ^ cs1) | (cs1 ^ cs_s) | (cs_s ^ cs_d);
  assign gate_en    = (en & (pending | active | in_transit)) | (~cal_start & ~armed);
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

  // ---------------- cal_start synchroniser and rise ----------------
  logic rising, capture;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      cs1  <= 1'b0;
      cs_s <= 1'b0;
      cs_d <= 1'b0;
    end else begin
      cs1  <= cal_start;
      cs_s <= cs1;
      cs_d <= cs_s;
    end
  end
  assign capture = cs_s & ~cs_d;
  assign rising  = (cs1 & ~cs_s) | capture;

  // ---------------- sequencer state (reset by en_s) ----------------
  logic             busy;   // searching
  logic             dec;    // 1 = decision clocks (strobing), 0 = set-up wait
  logic [2:0]       step;   // 0..5 = steps 1..6
  logic [2:0]       bitn;   // bit under decision, 6..0
  logic [2:0]       cnt;    // set-up wait count down, or vote count up
  logic [2:0]       ones;   // votes to keep the trial bit so far
  logic [5:0][6:0]  w;      // working codes
  logic [5:0][6:0]  r;      // retained codes

  logic             start, finish, upd;
  logic             busy_n, dec_n;
  logic [2:0]       step_n, bitn_n, cnt_n, ones_n;
  logic [5:0][6:0]  w_n;
  logic [6:0]       cur, cur_n, bitmask;
  logic             keep, decided, decide, single;

  assign start   = en_s & (pending | active) & ~busy;
  assign cur     = w[step];
  assign keep    = cmp ^ POL[step];                   // 1 = keep the trial bit
  assign bitmask = 7'd1 << bitn;
  // an ordinary bit decides on this strobe; a voted bit on its fifth, by majority of 5
  assign single  = (bitn >= VOTED[3 * step +: 3]);
  assign decided = single ? keep : ((ones + {2'b00, keep}) >= 3'd3);
  assign decide  = single | (cnt == LAST_VOTE);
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
    finish = 1'b0;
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
          finish = 1'b1;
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

  // ---------------- request, cal_done, retained codes (reset by rst_n) ----------------
  // armed and done sample cal_start directly, not through the synchroniser, so that cal_done
  // reads 0 from the first edge after a rise, a one-clock pulse or gap included. While cal_start
  // is high and armed, the mask in cal_done covers the synchroniser's three clocks.
  logic done;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      armed   <= 1'b1;
      pending <= 1'b0;
      active  <= 1'b0;
      done    <= 1'b0;
      r       <= {6{MID}};
    end else begin
      armed   <= ~cal_start | (armed & ~capture);
      pending <= ~start & (pending | capture);
      if (start)       active <= 1'b1;
      else if (finish) active <= 1'b0;
      if ((cal_start & armed) | rising) done <= 1'b0;
      else if (finish & ~pending)        done <= 1'b1;
      if (finish) r <= w_n;
    end
  end
  assign cal_done = done & ~(cal_start & armed);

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
