// VGA behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Ports are vga_analog's, in its order, with the comparator's decision noise input cmp_vn last.
module vga_model(vdd, vss, vinp, vinn, voutp, voutn, ibias, en, s1_0, s1_14, s1_18, s2_0, s2_1, s2_2, s2_3,
    s2_4, s2_5, s2_6, s2_7, s2_8, s2_9, s2_10, s2_11, s2_12, s2_13, s2_14, sh1, sh2, shb, tb0,
    tb1, tb2, tb3, tb4, tb5, tb6, t20, t21, t22, t23, t24, t25, t26, t10, t11, t12, t13, t14,
    t15, t16, d10, d11, d12, d13, d14, d15, d16, d20, d21, d22, d23, d24, d25, d26, cmp_clk,
    cmp_en, cmp_out, cmp_vn);

  inout vdd, vss, vinp, vinn, voutp, voutn, ibias;
  input en;
  input s1_0, s1_14, s1_18;
  input s2_0, s2_1, s2_2, s2_3, s2_4, s2_5, s2_6, s2_7, s2_8, s2_9, s2_10, s2_11, s2_12, s2_13, s2_14;
  input sh1, sh2, shb;
  input tb0, tb1, tb2, tb3, tb4, tb5, tb6;
  input t20, t21, t22, t23, t24, t25, t26;
  input t10, t11, t12, t13, t14, t15, t16;
  input d10, d11, d12, d13, d14, d15, d16;
  input d20, d21, d22, d23, d24, d25, d26;
  input cmp_clk, cmp_en;
  output cmp_out;
  input cmp_vn;
  electrical vdd, vss, vinp, vinn, voutp, voutn, ibias, en, s1_0, s1_14, s1_18, s2_0, s2_1, s2_2, s2_3, s2_4,
    s2_5, s2_6, s2_7, s2_8, s2_9, s2_10, s2_11, s2_12, s2_13, s2_14, sh1, sh2, shb, tb0, tb1, tb2,
    tb3, tb4, tb5, tb6, t20, t21, t22, t23, t24, t25, t26, t10, t11, t12, t13, t14, t15, t16, d10,
    d11, d12, d13, d14, d15, d16, d20, d21, d22, d23, d24, d25, d26, cmp_clk, cmp_en, cmp_out,
    cmp_vn;
  electrical n1p, n1n, u1p, u1n, o1p, o1n, x1;
  electrical n2p, n2n, u2p, u2n, o2p, o2n, x2;
  electrical nbp, nbn, ubp, ubn, xb;

  // stage 1: R0, tap resistances from N and to the output end (side p, then side n), opamp,
  // input short; each opamp's output common mode sits vcmo from half the supply
  parameter real r0_1p = 4e3 from (0:inf);
  parameter real r0_1n = 4e3 from (0:inf);
  parameter real rab1_0p = 1e4 from (0:inf);
  parameter real rab1_0n = 1e4 from (0:inf);
  parameter real rab1_14p = 1e4 from (0:inf);
  parameter real rab1_14n = 1e4 from (0:inf);
  parameter real rab1_18p = 1e4 from (0:inf);
  parameter real rab1_18n = 1e4 from (0:inf);
  parameter real rf1_0p = 1e4 from (0:inf);
  parameter real rf1_0n = 1e4 from (0:inf);
  parameter real rf1_14p = 1e4 from (0:inf);
  parameter real rf1_14n = 1e4 from (0:inf);
  parameter real rf1_18p = 1e4 from (0:inf);
  parameter real rf1_18n = 1e4 from (0:inf);
  parameter real rsh_1 = 300 from (0:inf);
  parameter real rin_1 = 2.2e4 from (0:inf);
  parameter real a0_1 = 1e3 from (1:inf);
  parameter real gbw_1 = 1e8 from (0:inf);
  parameter real vos_1 = 0;
  parameter real kt_1 = -7e3;
  parameter real vsw_1 = 1.6 from (0:inf);
  parameter real vcmo_1 = 0;

  // stage 2
  parameter real r0_2p = 5e3 from (0:inf);
  parameter real r0_2n = 5e3 from (0:inf);
  parameter real rab2_0p = 1e4 from (0:inf);
  parameter real rab2_0n = 1e4 from (0:inf);
  parameter real rab2_1p = 1e4 from (0:inf);
  parameter real rab2_1n = 1e4 from (0:inf);
  parameter real rab2_2p = 1e4 from (0:inf);
  parameter real rab2_2n = 1e4 from (0:inf);
  parameter real rab2_3p = 1e4 from (0:inf);
  parameter real rab2_3n = 1e4 from (0:inf);
  parameter real rab2_4p = 1e4 from (0:inf);
  parameter real rab2_4n = 1e4 from (0:inf);
  parameter real rab2_5p = 1e4 from (0:inf);
  parameter real rab2_5n = 1e4 from (0:inf);
  parameter real rab2_6p = 1e4 from (0:inf);
  parameter real rab2_6n = 1e4 from (0:inf);
  parameter real rab2_7p = 1e4 from (0:inf);
  parameter real rab2_7n = 1e4 from (0:inf);
  parameter real rab2_8p = 1e4 from (0:inf);
  parameter real rab2_8n = 1e4 from (0:inf);
  parameter real rab2_9p = 1e4 from (0:inf);
  parameter real rab2_9n = 1e4 from (0:inf);
  parameter real rab2_10p = 1e4 from (0:inf);
  parameter real rab2_10n = 1e4 from (0:inf);
  parameter real rab2_11p = 1e4 from (0:inf);
  parameter real rab2_11n = 1e4 from (0:inf);
  parameter real rab2_12p = 1e4 from (0:inf);
  parameter real rab2_12n = 1e4 from (0:inf);
  parameter real rab2_13p = 1e4 from (0:inf);
  parameter real rab2_13n = 1e4 from (0:inf);
  parameter real rab2_14p = 1e4 from (0:inf);
  parameter real rab2_14n = 1e4 from (0:inf);
  parameter real rf2_0p = 1e4 from (0:inf);
  parameter real rf2_0n = 1e4 from (0:inf);
  parameter real rf2_1p = 1e4 from (0:inf);
  parameter real rf2_1n = 1e4 from (0:inf);
  parameter real rf2_2p = 1e4 from (0:inf);
  parameter real rf2_2n = 1e4 from (0:inf);
  parameter real rf2_3p = 1e4 from (0:inf);
  parameter real rf2_3n = 1e4 from (0:inf);
  parameter real rf2_4p = 1e4 from (0:inf);
  parameter real rf2_4n = 1e4 from (0:inf);
  parameter real rf2_5p = 1e4 from (0:inf);
  parameter real rf2_5n = 1e4 from (0:inf);
  parameter real rf2_6p = 1e4 from (0:inf);
  parameter real rf2_6n = 1e4 from (0:inf);
  parameter real rf2_7p = 1e4 from (0:inf);
  parameter real rf2_7n = 1e4 from (0:inf);
  parameter real rf2_8p = 1e4 from (0:inf);
  parameter real rf2_8n = 1e4 from (0:inf);
  parameter real rf2_9p = 1e4 from (0:inf);
  parameter real rf2_9n = 1e4 from (0:inf);
  parameter real rf2_10p = 1e4 from (0:inf);
  parameter real rf2_10n = 1e4 from (0:inf);
  parameter real rf2_11p = 1e4 from (0:inf);
  parameter real rf2_11n = 1e4 from (0:inf);
  parameter real rf2_12p = 1e4 from (0:inf);
  parameter real rf2_12n = 1e4 from (0:inf);
  parameter real rf2_13p = 1e4 from (0:inf);
  parameter real rf2_13n = 1e4 from (0:inf);
  parameter real rf2_14p = 1e4 from (0:inf);
  parameter real rf2_14n = 1e4 from (0:inf);
  parameter real rsh_2 = 300 from (0:inf);
  parameter real a0_2 = 1e3 from (1:inf);
  parameter real gbw_2 = 1e8 from (0:inf);
  parameter real vos_2 = 0;
  parameter real kt_2 = -7e3;
  parameter real vsw_2 = 1.6 from (0:inf);
  parameter real vcmo_2 = 0;

  // buffer
  parameter real r0_bp = 5e3 from (0:inf);
  parameter real r0_bn = 5e3 from (0:inf);
  parameter real rab_bp = 5e3 from (0:inf);
  parameter real rab_bn = 5e3 from (0:inf);
  parameter real rf_bp = 1e4 from (0:inf);
  parameter real rf_bn = 1e4 from (0:inf);
  parameter real rsh_b = 300 from (0:inf);
  parameter real a0_b = 1e3 from (1:inf);
  parameter real gbw_b = 1e8 from (0:inf);
  parameter real vos_b = 0;
  parameter real kt_b = -7e3;
  parameter real vsw_b = 1.6 from (0:inf);
  parameter real vcmo_b = 0;

  // power: ibias pin as a resistive load while enabled, tied low while powered down; opamp
  // output resistance on and off
  parameter real rib_on = 6e4 from (0:inf);
  parameter real rib_off = 5e3 from (0:inf);
  parameter real ro_on = 1 from (0:inf);
  parameter real ro_off = 1e9 from (0:inf);

  // trim DAC bit currents (A), bit 0 first
  parameter real itb_0 = 15.6n; parameter real itb_1 = 31.2n; parameter real itb_2 = 62.4n; parameter real itb_3 = 124.8n; parameter real itb_4 = 249.6n; parameter real itb_5 = 499.2n; parameter real itb_6 = 998.4n;
  parameter real it2_0 = 15.6n; parameter real it2_1 = 31.2n; parameter real it2_2 = 62.4n; parameter real it2_3 = 124.8n; parameter real it2_4 = 249.6n; parameter real it2_5 = 499.2n; parameter real it2_6 = 998.4n;
  parameter real it1_0 = 15.6n; parameter real it1_1 = 31.2n; parameter real it1_2 = 62.4n; parameter real it1_3 = 124.8n; parameter real it1_4 = 249.6n; parameter real it1_5 = 499.2n; parameter real it1_6 = 998.4n;
  parameter real id1_0 = 15.6n; parameter real id1_1 = 31.2n; parameter real id1_2 = 62.4n; parameter real id1_3 = 124.8n; parameter real id1_4 = 249.6n; parameter real id1_5 = 499.2n; parameter real id1_6 = 998.4n;
  parameter real id2_0 = 15.6n; parameter real id2_1 = 31.2n; parameter real id2_2 = 62.4n; parameter real id2_3 = 124.8n; parameter real id2_4 = 249.6n; parameter real id2_5 = 499.2n; parameter real id2_6 = 998.4n;

  // comparator: trip point and width of its smooth sign
  parameter real cmp_trip = 0;
  parameter real cmp_width = 10u from (0:inf);

  real vh, vcm, on, gout;
  real g1_0, g1_14, g1_18, gsum1, gab1p, gab1n, gf1p, gf1n;
  real g2_0, g2_1, g2_2, g2_3, g2_4, g2_5, g2_6, g2_7, g2_8, g2_9, g2_10, g2_11, g2_12, g2_13, g2_14;
  real gsum2, gab2p, gab2n, gf2p, gf2n;
  real itb_p, itb_n, it2_p, it2_n, it1_p, it1_n, id1_p, id1_n, id2_p, id2_n;
  real e1, e2, eb;

  `define LEVEL(pin) min(max(V(pin, vss) / vh, 0.0), 1.0)
  `define CLIP(x, lim) ((x) / pow(1.0 + pow(abs(x) / (lim), 8.0), 0.125))

  analog begin
    vh = max(V(vdd, vss), 0.1);
    vcm = 0.5 * vh;
    on = `LEVEL(en);
    gout = on / ro_on + (1.0 - on) / ro_off;
    I(ibias, vss) <+ V(ibias, vss) * (on / rib_on + (1.0 - on) / rib_off);

    // tap selects, normalised so a select edge never opens the loop
    g1_0 = `LEVEL(s1_0); g1_14 = `LEVEL(s1_14); g1_18 = `LEVEL(s1_18);
    gsum1 = max(g1_0 + g1_14 + g1_18, 1e-3);
    gab1p = (g1_0 / rab1_0p + g1_14 / rab1_14p + g1_18 / rab1_18p) / gsum1;
    gab1n = (g1_0 / rab1_0n + g1_14 / rab1_14n + g1_18 / rab1_18n) / gsum1;
    gf1p = (g1_0 / rf1_0p + g1_14 / rf1_14p + g1_18 / rf1_18p) / gsum1;
    gf1n = (g1_0 / rf1_0n + g1_14 / rf1_14n + g1_18 / rf1_18n) / gsum1;
    g2_0 = `LEVEL(s2_0);
    g2_1 = `LEVEL(s2_1);
    g2_2 = `LEVEL(s2_2);
    g2_3 = `LEVEL(s2_3);
    g2_4 = `LEVEL(s2_4);
    g2_5 = `LEVEL(s2_5);
    g2_6 = `LEVEL(s2_6);
    g2_7 = `LEVEL(s2_7);
    g2_8 = `LEVEL(s2_8);
    g2_9 = `LEVEL(s2_9);
    g2_10 = `LEVEL(s2_10);
    g2_11 = `LEVEL(s2_11);
    g2_12 = `LEVEL(s2_12);
    g2_13 = `LEVEL(s2_13);
    g2_14 = `LEVEL(s2_14);
    gsum2 = max(g2_0 + g2_1 + g2_2 + g2_3 + g2_4 + g2_5 + g2_6 + g2_7 + g2_8 + g2_9 + g2_10 + g2_11 + g2_12 + g2_13 + g2_14, 1e-3);
    gab2p = (g2_0 / rab2_0p + g2_1 / rab2_1p + g2_2 / rab2_2p + g2_3 / rab2_3p + g2_4 / rab2_4p + g2_5 / rab2_5p + g2_6 / rab2_6p + g2_7 / rab2_7p + g2_8 / rab2_8p + g2_9 / rab2_9p + g2_10 / rab2_10p + g2_11 / rab2_11p + g2_12 / rab2_12p + g2_13 / rab2_13p + g2_14 / rab2_14p) / gsum2;
    gab2n = (g2_0 / rab2_0n + g2_1 / rab2_1n + g2_2 / rab2_2n + g2_3 / rab2_3n + g2_4 / rab2_4n + g2_5 / rab2_5n + g2_6 / rab2_6n + g2_7 / rab2_7n + g2_8 / rab2_8n + g2_9 / rab2_9n + g2_10 / rab2_10n + g2_11 / rab2_11n + g2_12 / rab2_12n + g2_13 / rab2_13n + g2_14 / rab2_14n) / gsum2;
    gf2p = (g2_0 / rf2_0p + g2_1 / rf2_1p + g2_2 / rf2_2p + g2_3 / rf2_3p + g2_4 / rf2_4p + g2_5 / rf2_5p + g2_6 / rf2_6p + g2_7 / rf2_7p + g2_8 / rf2_8p + g2_9 / rf2_9p + g2_10 / rf2_10p + g2_11 / rf2_11p + g2_12 / rf2_12p + g2_13 / rf2_13p + g2_14 / rf2_14p) / gsum2;
    gf2n = (g2_0 / rf2_0n + g2_1 / rf2_1n + g2_2 / rf2_2n + g2_3 / rf2_3n + g2_4 / rf2_4n + g2_5 / rf2_5n + g2_6 / rf2_6n + g2_7 / rf2_7n + g2_8 / rf2_8n + g2_9 / rf2_9n + g2_10 / rf2_10n + g2_11 / rf2_11n + g2_12 / rf2_12n + g2_13 / rf2_13n + g2_14 / rf2_14n) / gsum2;

    // trim DAC currents: op sinks the set bits, on the rest
    itb_p = `LEVEL(tb0) * itb_0 + `LEVEL(tb1) * itb_1 + `LEVEL(tb2) * itb_2 + `LEVEL(tb3) * itb_3 + `LEVEL(tb4) * itb_4 + `LEVEL(tb5) * itb_5 + `LEVEL(tb6) * itb_6;
    itb_n = itb_0 + itb_1 + itb_2 + itb_3 + itb_4 + itb_5 + itb_6 - itb_p;
    it2_p = `LEVEL(t20) * it2_0 + `LEVEL(t21) * it2_1 + `LEVEL(t22) * it2_2 + `LEVEL(t23) * it2_3 + `LEVEL(t24) * it2_4 + `LEVEL(t25) * it2_5 + `LEVEL(t26) * it2_6;
    it2_n = it2_0 + it2_1 + it2_2 + it2_3 + it2_4 + it2_5 + it2_6 - it2_p;
    it1_p = `LEVEL(t10) * it1_0 + `LEVEL(t11) * it1_1 + `LEVEL(t12) * it1_2 + `LEVEL(t13) * it1_3 + `LEVEL(t14) * it1_4 + `LEVEL(t15) * it1_5 + `LEVEL(t16) * it1_6;
    it1_n = it1_0 + it1_1 + it1_2 + it1_3 + it1_4 + it1_5 + it1_6 - it1_p;
    id1_p = `LEVEL(d10) * id1_0 + `LEVEL(d11) * id1_1 + `LEVEL(d12) * id1_2 + `LEVEL(d13) * id1_3 + `LEVEL(d14) * id1_4 + `LEVEL(d15) * id1_5 + `LEVEL(d16) * id1_6;
    id1_n = id1_0 + id1_1 + id1_2 + id1_3 + id1_4 + id1_5 + id1_6 - id1_p;
    id2_p = `LEVEL(d20) * id2_0 + `LEVEL(d21) * id2_1 + `LEVEL(d22) * id2_2 + `LEVEL(d23) * id2_3 + `LEVEL(d24) * id2_4 + `LEVEL(d25) * id2_5 + `LEVEL(d26) * id2_6;
    id2_n = id2_0 + id2_1 + id2_2 + id2_3 + id2_4 + id2_5 + id2_6 - id2_p;

    // stage 1 network: input shunt with the 0 dB tap, R0 into N1, the string from N1 to the summing node and on to outn
    I(vinp, vinn) <+ V(vinp, vinn) * g1_0 / gsum1 / rin_1;
    I(vinp, n1p) <+ V(vinp, n1p) / r0_1p;
    I(vinn, n1n) <+ V(vinn, n1n) / r0_1n;
    I(n1p, u1p) <+ V(n1p, u1p) * gab1p;
    I(n1n, u1n) <+ V(n1n, u1n) * gab1n;
    I(u1p, o1n) <+ V(u1p, o1n) * gf1p;
    I(u1n, o1p) <+ V(u1n, o1p) * gf1n;
    I(n1p, n1n) <+ V(n1p, n1n) * `LEVEL(sh1) / rsh_1;
    I(n1p, vss) <+ id1_p;
    I(n1n, vss) <+ id1_n;

    // opamp 1: one pole, offset and aux-pair trim at its input, output clipped at its swing
    // and left floating while powered down
    e1 = V(u1p, u1n) + vos_1 + kt_1 * (it1_p - it1_n);
    I(x1) <+ V(x1) / a0_1 + ddt(V(x1)) / (`M_TWO_PI * gbw_1) - on * e1;
    I(o1p, vss) <+ (V(o1p, vss) - vcm - vcmo_1 - 0.5 * `CLIP(V(x1), vsw_1)) * gout;
    I(o1n, vss) <+ (V(o1n, vss) - vcm - vcmo_1 + 0.5 * `CLIP(V(x1), vsw_1)) * gout;

    // stage 2
    I(o1p, n2p) <+ V(o1p, n2p) / r0_2p;
    I(o1n, n2n) <+ V(o1n, n2n) / r0_2n;
    I(n2p, u2p) <+ V(n2p, u2p) * gab2p;
    I(n2n, u2n) <+ V(n2n, u2n) * gab2n;
    I(u2p, o2n) <+ V(u2p, o2n) * gf2p;
    I(u2n, o2p) <+ V(u2n, o2p) * gf2n;
    I(n2p, n2n) <+ V(n2p, n2n) * `LEVEL(sh2) / rsh_2;
    I(n2p, vss) <+ id2_p;
    I(n2n, vss) <+ id2_n;

    e2 = V(u2p, u2n) + vos_2 + kt_2 * (it2_p - it2_n);
    I(x2) <+ V(x2) / a0_2 + ddt(V(x2)) / (`M_TWO_PI * gbw_2) - on * e2;
    I(o2p, vss) <+ (V(o2p, vss) - vcm - vcmo_2 - 0.5 * `CLIP(V(x2), vsw_2)) * gout;
    I(o2n, vss) <+ (V(o2n, vss) - vcm - vcmo_2 + 0.5 * `CLIP(V(x2), vsw_2)) * gout;

    // buffer
    I(o2p, nbp) <+ V(o2p, nbp) / r0_bp;
    I(o2n, nbn) <+ V(o2n, nbn) / r0_bn;
    I(nbp, ubp) <+ V(nbp, ubp) / rab_bp;
    I(nbn, ubn) <+ V(nbn, ubn) / rab_bn;
    I(ubp, voutn) <+ V(ubp, voutn) / rf_bp;
    I(ubn, voutp) <+ V(ubn, voutp) / rf_bn;
    I(nbp, nbn) <+ V(nbp, nbn) * `LEVEL(shb) / rsh_b;

    eb = V(ubp, ubn) + vos_b + kt_b * (itb_p - itb_n);
    I(xb) <+ V(xb) / a0_b + ddt(V(xb)) / (`M_TWO_PI * gbw_b) - on * eb;
    I(voutp, vss) <+ (V(voutp, vss) - vcm - vcmo_b - 0.5 * `CLIP(V(xb), vsw_b)) * gout;
    I(voutn, vss) <+ (V(voutn, vss) - vcm - vcmo_b + 0.5 * `CLIP(V(xb), vsw_b)) * gout;

    // comparator: a smooth sign while enabled, sampled by the logic at its strobe
    V(cmp_out, vss) <+ 0.5 * vh * on * `LEVEL(cmp_en)
                       * (1 + tanh((V(voutp, voutn) - cmp_trip - V(cmp_vn, vss)) / cmp_width));
  end
endmodule
