comparator dec: decision time and sign at +/-0.2 mV and +/-0.6 V, supply on/off, offset, kickback
* Signoff deck: models, .temp and vdd come from the corner header; cell comparator from
* cells/comparator.spice. With mismatch seeds, vos_mv is one sample of the input offset.
* Inputs: ideal sources at vcm = vdd/2 +/- vid/2, each through 1 kohm into 1 pF (the VGA output
* node); kick_*_mv is the largest disturbance of those nodes while the comparator runs.
* Bias: a PMOS mirror from vdd sources 10 uA into ib (the bias block); with en = 0 the cell's
* switch opens and the mirror runs into its rail. Supply = cell vdd current + current into ib.
* en: 0 until 2 us, 1 until 46 us, then 0. clk: 1 ns edges, high 100 ns of each 200 ns from 2.1 us
* to 46 us (strobe in the low half of the logic clock), static low otherwise.
* Cases (one cycle each, input set at the cycle start, strobe 100 ns later): +0.2 mV, -0.2 mV,
* +0.6 V, -0.2 mV, +0.2 mV, -0.6 V, +0.2 mV, -0.2 mV: decision time from the strobe edge (50%)
* to out at vdd/2; out is checked just before the strobe falls (where the logic samples) and in
* the reset phase after (SR hold): sign_errors counts wrong samples (0 expected at nominal).
* Offset: vid ramps -5 mV -> +5 mV over 200 strobes (0.05 mV a strobe, 5 us..45 us); vos_mv is
* the input at the first strobe that gives out = 1, less half a step.
.option reltol=1e-4
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
xpd pg pg vdb vdb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref pg 0 10u
xpo ibx pg vdb vdb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vmib ibx ib 0
vid vid 0 pwl(0.0000u -0.0002 3.2000u -0.0002 3.2010u 0.0002 3.4000u 0.0002 3.4010u -0.0002 3.6000u -0.0002 3.6010u 0.6 3.8000u 0.6 3.8010u -0.0002 4.0000u -0.0002 4.0010u 0.0002 4.2000u 0.0002 4.2010u -0.6 4.4000u -0.6 4.4010u 0.0002 4.6000u 0.0002 4.6010u -0.0002 4.8000u -0.0002 4.8010u -0.005 5.0000u -0.005 45.0000u 0.005 45.2000u 0.005 45.2010u 0)
esp sp 0 vol='vdd/2 + v(vid)/2'
esn sn 0 vol='vdd/2 - v(vid)/2'
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 1p
cinn inn 0 1p
ven en 0 pwl(0 0 2u 0 2.001u {vdd} 46u {vdd} 46.001u 0)
vclk clk 0 pwl(0 0 2.1000u 0 2.1010u {vdd} 2.2000u {vdd} 2.2010u 0 2.3000u 0 2.3010u {vdd} 2.4000u {vdd} 2.4010u 0 2.5000u 0 2.5010u {vdd} 2.6000u {vdd} 2.6010u 0
+ 2.7000u 0 2.7010u {vdd} 2.8000u {vdd} 2.8010u 0 2.9000u 0 2.9010u {vdd} 3.0000u {vdd} 3.0010u 0 3.1000u 0 3.1010u {vdd} 3.2000u {vdd} 3.2010u 0 3.3000u 0 3.3010u {vdd} 3.4000u {vdd} 3.4010u 0
+ 3.5000u 0 3.5010u {vdd} 3.6000u {vdd} 3.6010u 0 3.7000u 0 3.7010u {vdd} 3.8000u {vdd} 3.8010u 0 3.9000u 0 3.9010u {vdd} 4.0000u {vdd} 4.0010u 0 4.1000u 0 4.1010u {vdd} 4.2000u {vdd} 4.2010u 0
+ 4.3000u 0 4.3010u {vdd} 4.4000u {vdd} 4.4010u 0 4.5000u 0 4.5010u {vdd} 4.6000u {vdd} 4.6010u 0 4.7000u 0 4.7010u {vdd} 4.8000u {vdd} 4.8010u 0 4.9000u 0 4.9010u {vdd} 5.0000u {vdd} 5.0010u 0
+ 5.1000u 0 5.1010u {vdd} 5.2000u {vdd} 5.2010u 0 5.3000u 0 5.3010u {vdd} 5.4000u {vdd} 5.4010u 0 5.5000u 0 5.5010u {vdd} 5.6000u {vdd} 5.6010u 0 5.7000u 0 5.7010u {vdd} 5.8000u {vdd} 5.8010u 0
+ 5.9000u 0 5.9010u {vdd} 6.0000u {vdd} 6.0010u 0 6.1000u 0 6.1010u {vdd} 6.2000u {vdd} 6.2010u 0 6.3000u 0 6.3010u {vdd} 6.4000u {vdd} 6.4010u 0 6.5000u 0 6.5010u {vdd} 6.6000u {vdd} 6.6010u 0
+ 6.7000u 0 6.7010u {vdd} 6.8000u {vdd} 6.8010u 0 6.9000u 0 6.9010u {vdd} 7.0000u {vdd} 7.0010u 0 7.1000u 0 7.1010u {vdd} 7.2000u {vdd} 7.2010u 0 7.3000u 0 7.3010u {vdd} 7.4000u {vdd} 7.4010u 0
+ 7.5000u 0 7.5010u {vdd} 7.6000u {vdd} 7.6010u 0 7.7000u 0 7.7010u {vdd} 7.8000u {vdd} 7.8010u 0 7.9000u 0 7.9010u {vdd} 8.0000u {vdd} 8.0010u 0 8.1000u 0 8.1010u {vdd} 8.2000u {vdd} 8.2010u 0
+ 8.3000u 0 8.3010u {vdd} 8.4000u {vdd} 8.4010u 0 8.5000u 0 8.5010u {vdd} 8.6000u {vdd} 8.6010u 0 8.7000u 0 8.7010u {vdd} 8.8000u {vdd} 8.8010u 0 8.9000u 0 8.9010u {vdd} 9.0000u {vdd} 9.0010u 0
+ 9.1000u 0 9.1010u {vdd} 9.2000u {vdd} 9.2010u 0 9.3000u 0 9.3010u {vdd} 9.4000u {vdd} 9.4010u 0 9.5000u 0 9.5010u {vdd} 9.6000u {vdd} 9.6010u 0 9.7000u 0 9.7010u {vdd} 9.8000u {vdd} 9.8010u 0
+ 9.9000u 0 9.9010u {vdd} 10.0000u {vdd} 10.0010u 0 10.1000u 0 10.1010u {vdd} 10.2000u {vdd} 10.2010u 0 10.3000u 0 10.3010u {vdd} 10.4000u {vdd} 10.4010u 0 10.5000u 0 10.5010u {vdd} 10.6000u {vdd} 10.6010u 0
+ 10.7000u 0 10.7010u {vdd} 10.8000u {vdd} 10.8010u 0 10.9000u 0 10.9010u {vdd} 11.0000u {vdd} 11.0010u 0 11.1000u 0 11.1010u {vdd} 11.2000u {vdd} 11.2010u 0 11.3000u 0 11.3010u {vdd} 11.4000u {vdd} 11.4010u 0
+ 11.5000u 0 11.5010u {vdd} 11.6000u {vdd} 11.6010u 0 11.7000u 0 11.7010u {vdd} 11.8000u {vdd} 11.8010u 0 11.9000u 0 11.9010u {vdd} 12.0000u {vdd} 12.0010u 0 12.1000u 0 12.1010u {vdd} 12.2000u {vdd} 12.2010u 0
+ 12.3000u 0 12.3010u {vdd} 12.4000u {vdd} 12.4010u 0 12.5000u 0 12.5010u {vdd} 12.6000u {vdd} 12.6010u 0 12.7000u 0 12.7010u {vdd} 12.8000u {vdd} 12.8010u 0 12.9000u 0 12.9010u {vdd} 13.0000u {vdd} 13.0010u 0
+ 13.1000u 0 13.1010u {vdd} 13.2000u {vdd} 13.2010u 0 13.3000u 0 13.3010u {vdd} 13.4000u {vdd} 13.4010u 0 13.5000u 0 13.5010u {vdd} 13.6000u {vdd} 13.6010u 0 13.7000u 0 13.7010u {vdd} 13.8000u {vdd} 13.8010u 0
+ 13.9000u 0 13.9010u {vdd} 14.0000u {vdd} 14.0010u 0 14.1000u 0 14.1010u {vdd} 14.2000u {vdd} 14.2010u 0 14.3000u 0 14.3010u {vdd} 14.4000u {vdd} 14.4010u 0 14.5000u 0 14.5010u {vdd} 14.6000u {vdd} 14.6010u 0
+ 14.7000u 0 14.7010u {vdd} 14.8000u {vdd} 14.8010u 0 14.9000u 0 14.9010u {vdd} 15.0000u {vdd} 15.0010u 0 15.1000u 0 15.1010u {vdd} 15.2000u {vdd} 15.2010u 0 15.3000u 0 15.3010u {vdd} 15.4000u {vdd} 15.4010u 0
+ 15.5000u 0 15.5010u {vdd} 15.6000u {vdd} 15.6010u 0 15.7000u 0 15.7010u {vdd} 15.8000u {vdd} 15.8010u 0 15.9000u 0 15.9010u {vdd} 16.0000u {vdd} 16.0010u 0 16.1000u 0 16.1010u {vdd} 16.2000u {vdd} 16.2010u 0
+ 16.3000u 0 16.3010u {vdd} 16.4000u {vdd} 16.4010u 0 16.5000u 0 16.5010u {vdd} 16.6000u {vdd} 16.6010u 0 16.7000u 0 16.7010u {vdd} 16.8000u {vdd} 16.8010u 0 16.9000u 0 16.9010u {vdd} 17.0000u {vdd} 17.0010u 0
+ 17.1000u 0 17.1010u {vdd} 17.2000u {vdd} 17.2010u 0 17.3000u 0 17.3010u {vdd} 17.4000u {vdd} 17.4010u 0 17.5000u 0 17.5010u {vdd} 17.6000u {vdd} 17.6010u 0 17.7000u 0 17.7010u {vdd} 17.8000u {vdd} 17.8010u 0
+ 17.9000u 0 17.9010u {vdd} 18.0000u {vdd} 18.0010u 0 18.1000u 0 18.1010u {vdd} 18.2000u {vdd} 18.2010u 0 18.3000u 0 18.3010u {vdd} 18.4000u {vdd} 18.4010u 0 18.5000u 0 18.5010u {vdd} 18.6000u {vdd} 18.6010u 0
+ 18.7000u 0 18.7010u {vdd} 18.8000u {vdd} 18.8010u 0 18.9000u 0 18.9010u {vdd} 19.0000u {vdd} 19.0010u 0 19.1000u 0 19.1010u {vdd} 19.2000u {vdd} 19.2010u 0 19.3000u 0 19.3010u {vdd} 19.4000u {vdd} 19.4010u 0
+ 19.5000u 0 19.5010u {vdd} 19.6000u {vdd} 19.6010u 0 19.7000u 0 19.7010u {vdd} 19.8000u {vdd} 19.8010u 0 19.9000u 0 19.9010u {vdd} 20.0000u {vdd} 20.0010u 0 20.1000u 0 20.1010u {vdd} 20.2000u {vdd} 20.2010u 0
+ 20.3000u 0 20.3010u {vdd} 20.4000u {vdd} 20.4010u 0 20.5000u 0 20.5010u {vdd} 20.6000u {vdd} 20.6010u 0 20.7000u 0 20.7010u {vdd} 20.8000u {vdd} 20.8010u 0 20.9000u 0 20.9010u {vdd} 21.0000u {vdd} 21.0010u 0
+ 21.1000u 0 21.1010u {vdd} 21.2000u {vdd} 21.2010u 0 21.3000u 0 21.3010u {vdd} 21.4000u {vdd} 21.4010u 0 21.5000u 0 21.5010u {vdd} 21.6000u {vdd} 21.6010u 0 21.7000u 0 21.7010u {vdd} 21.8000u {vdd} 21.8010u 0
+ 21.9000u 0 21.9010u {vdd} 22.0000u {vdd} 22.0010u 0 22.1000u 0 22.1010u {vdd} 22.2000u {vdd} 22.2010u 0 22.3000u 0 22.3010u {vdd} 22.4000u {vdd} 22.4010u 0 22.5000u 0 22.5010u {vdd} 22.6000u {vdd} 22.6010u 0
+ 22.7000u 0 22.7010u {vdd} 22.8000u {vdd} 22.8010u 0 22.9000u 0 22.9010u {vdd} 23.0000u {vdd} 23.0010u 0 23.1000u 0 23.1010u {vdd} 23.2000u {vdd} 23.2010u 0 23.3000u 0 23.3010u {vdd} 23.4000u {vdd} 23.4010u 0
+ 23.5000u 0 23.5010u {vdd} 23.6000u {vdd} 23.6010u 0 23.7000u 0 23.7010u {vdd} 23.8000u {vdd} 23.8010u 0 23.9000u 0 23.9010u {vdd} 24.0000u {vdd} 24.0010u 0 24.1000u 0 24.1010u {vdd} 24.2000u {vdd} 24.2010u 0
+ 24.3000u 0 24.3010u {vdd} 24.4000u {vdd} 24.4010u 0 24.5000u 0 24.5010u {vdd} 24.6000u {vdd} 24.6010u 0 24.7000u 0 24.7010u {vdd} 24.8000u {vdd} 24.8010u 0 24.9000u 0 24.9010u {vdd} 25.0000u {vdd} 25.0010u 0
+ 25.1000u 0 25.1010u {vdd} 25.2000u {vdd} 25.2010u 0 25.3000u 0 25.3010u {vdd} 25.4000u {vdd} 25.4010u 0 25.5000u 0 25.5010u {vdd} 25.6000u {vdd} 25.6010u 0 25.7000u 0 25.7010u {vdd} 25.8000u {vdd} 25.8010u 0
+ 25.9000u 0 25.9010u {vdd} 26.0000u {vdd} 26.0010u 0 26.1000u 0 26.1010u {vdd} 26.2000u {vdd} 26.2010u 0 26.3000u 0 26.3010u {vdd} 26.4000u {vdd} 26.4010u 0 26.5000u 0 26.5010u {vdd} 26.6000u {vdd} 26.6010u 0
+ 26.7000u 0 26.7010u {vdd} 26.8000u {vdd} 26.8010u 0 26.9000u 0 26.9010u {vdd} 27.0000u {vdd} 27.0010u 0 27.1000u 0 27.1010u {vdd} 27.2000u {vdd} 27.2010u 0 27.3000u 0 27.3010u {vdd} 27.4000u {vdd} 27.4010u 0
+ 27.5000u 0 27.5010u {vdd} 27.6000u {vdd} 27.6010u 0 27.7000u 0 27.7010u {vdd} 27.8000u {vdd} 27.8010u 0 27.9000u 0 27.9010u {vdd} 28.0000u {vdd} 28.0010u 0 28.1000u 0 28.1010u {vdd} 28.2000u {vdd} 28.2010u 0
+ 28.3000u 0 28.3010u {vdd} 28.4000u {vdd} 28.4010u 0 28.5000u 0 28.5010u {vdd} 28.6000u {vdd} 28.6010u 0 28.7000u 0 28.7010u {vdd} 28.8000u {vdd} 28.8010u 0 28.9000u 0 28.9010u {vdd} 29.0000u {vdd} 29.0010u 0
+ 29.1000u 0 29.1010u {vdd} 29.2000u {vdd} 29.2010u 0 29.3000u 0 29.3010u {vdd} 29.4000u {vdd} 29.4010u 0 29.5000u 0 29.5010u {vdd} 29.6000u {vdd} 29.6010u 0 29.7000u 0 29.7010u {vdd} 29.8000u {vdd} 29.8010u 0
+ 29.9000u 0 29.9010u {vdd} 30.0000u {vdd} 30.0010u 0 30.1000u 0 30.1010u {vdd} 30.2000u {vdd} 30.2010u 0 30.3000u 0 30.3010u {vdd} 30.4000u {vdd} 30.4010u 0 30.5000u 0 30.5010u {vdd} 30.6000u {vdd} 30.6010u 0
+ 30.7000u 0 30.7010u {vdd} 30.8000u {vdd} 30.8010u 0 30.9000u 0 30.9010u {vdd} 31.0000u {vdd} 31.0010u 0 31.1000u 0 31.1010u {vdd} 31.2000u {vdd} 31.2010u 0 31.3000u 0 31.3010u {vdd} 31.4000u {vdd} 31.4010u 0
+ 31.5000u 0 31.5010u {vdd} 31.6000u {vdd} 31.6010u 0 31.7000u 0 31.7010u {vdd} 31.8000u {vdd} 31.8010u 0 31.9000u 0 31.9010u {vdd} 32.0000u {vdd} 32.0010u 0 32.1000u 0 32.1010u {vdd} 32.2000u {vdd} 32.2010u 0
+ 32.3000u 0 32.3010u {vdd} 32.4000u {vdd} 32.4010u 0 32.5000u 0 32.5010u {vdd} 32.6000u {vdd} 32.6010u 0 32.7000u 0 32.7010u {vdd} 32.8000u {vdd} 32.8010u 0 32.9000u 0 32.9010u {vdd} 33.0000u {vdd} 33.0010u 0
+ 33.1000u 0 33.1010u {vdd} 33.2000u {vdd} 33.2010u 0 33.3000u 0 33.3010u {vdd} 33.4000u {vdd} 33.4010u 0 33.5000u 0 33.5010u {vdd} 33.6000u {vdd} 33.6010u 0 33.7000u 0 33.7010u {vdd} 33.8000u {vdd} 33.8010u 0
+ 33.9000u 0 33.9010u {vdd} 34.0000u {vdd} 34.0010u 0 34.1000u 0 34.1010u {vdd} 34.2000u {vdd} 34.2010u 0 34.3000u 0 34.3010u {vdd} 34.4000u {vdd} 34.4010u 0 34.5000u 0 34.5010u {vdd} 34.6000u {vdd} 34.6010u 0
+ 34.7000u 0 34.7010u {vdd} 34.8000u {vdd} 34.8010u 0 34.9000u 0 34.9010u {vdd} 35.0000u {vdd} 35.0010u 0 35.1000u 0 35.1010u {vdd} 35.2000u {vdd} 35.2010u 0 35.3000u 0 35.3010u {vdd} 35.4000u {vdd} 35.4010u 0
+ 35.5000u 0 35.5010u {vdd} 35.6000u {vdd} 35.6010u 0 35.7000u 0 35.7010u {vdd} 35.8000u {vdd} 35.8010u 0 35.9000u 0 35.9010u {vdd} 36.0000u {vdd} 36.0010u 0 36.1000u 0 36.1010u {vdd} 36.2000u {vdd} 36.2010u 0
+ 36.3000u 0 36.3010u {vdd} 36.4000u {vdd} 36.4010u 0 36.5000u 0 36.5010u {vdd} 36.6000u {vdd} 36.6010u 0 36.7000u 0 36.7010u {vdd} 36.8000u {vdd} 36.8010u 0 36.9000u 0 36.9010u {vdd} 37.0000u {vdd} 37.0010u 0
+ 37.1000u 0 37.1010u {vdd} 37.2000u {vdd} 37.2010u 0 37.3000u 0 37.3010u {vdd} 37.4000u {vdd} 37.4010u 0 37.5000u 0 37.5010u {vdd} 37.6000u {vdd} 37.6010u 0 37.7000u 0 37.7010u {vdd} 37.8000u {vdd} 37.8010u 0
+ 37.9000u 0 37.9010u {vdd} 38.0000u {vdd} 38.0010u 0 38.1000u 0 38.1010u {vdd} 38.2000u {vdd} 38.2010u 0 38.3000u 0 38.3010u {vdd} 38.4000u {vdd} 38.4010u 0 38.5000u 0 38.5010u {vdd} 38.6000u {vdd} 38.6010u 0
+ 38.7000u 0 38.7010u {vdd} 38.8000u {vdd} 38.8010u 0 38.9000u 0 38.9010u {vdd} 39.0000u {vdd} 39.0010u 0 39.1000u 0 39.1010u {vdd} 39.2000u {vdd} 39.2010u 0 39.3000u 0 39.3010u {vdd} 39.4000u {vdd} 39.4010u 0
+ 39.5000u 0 39.5010u {vdd} 39.6000u {vdd} 39.6010u 0 39.7000u 0 39.7010u {vdd} 39.8000u {vdd} 39.8010u 0 39.9000u 0 39.9010u {vdd} 40.0000u {vdd} 40.0010u 0 40.1000u 0 40.1010u {vdd} 40.2000u {vdd} 40.2010u 0
+ 40.3000u 0 40.3010u {vdd} 40.4000u {vdd} 40.4010u 0 40.5000u 0 40.5010u {vdd} 40.6000u {vdd} 40.6010u 0 40.7000u 0 40.7010u {vdd} 40.8000u {vdd} 40.8010u 0 40.9000u 0 40.9010u {vdd} 41.0000u {vdd} 41.0010u 0
+ 41.1000u 0 41.1010u {vdd} 41.2000u {vdd} 41.2010u 0 41.3000u 0 41.3010u {vdd} 41.4000u {vdd} 41.4010u 0 41.5000u 0 41.5010u {vdd} 41.6000u {vdd} 41.6010u 0 41.7000u 0 41.7010u {vdd} 41.8000u {vdd} 41.8010u 0
+ 41.9000u 0 41.9010u {vdd} 42.0000u {vdd} 42.0010u 0 42.1000u 0 42.1010u {vdd} 42.2000u {vdd} 42.2010u 0 42.3000u 0 42.3010u {vdd} 42.4000u {vdd} 42.4010u 0 42.5000u 0 42.5010u {vdd} 42.6000u {vdd} 42.6010u 0
+ 42.7000u 0 42.7010u {vdd} 42.8000u {vdd} 42.8010u 0 42.9000u 0 42.9010u {vdd} 43.0000u {vdd} 43.0010u 0 43.1000u 0 43.1010u {vdd} 43.2000u {vdd} 43.2010u 0 43.3000u 0 43.3010u {vdd} 43.4000u {vdd} 43.4010u 0
+ 43.5000u 0 43.5010u {vdd} 43.6000u {vdd} 43.6010u 0 43.7000u 0 43.7010u {vdd} 43.8000u {vdd} 43.8010u 0 43.9000u 0 43.9010u {vdd} 44.0000u {vdd} 44.0010u 0 44.1000u 0 44.1010u {vdd} 44.2000u {vdd} 44.2010u 0
+ 44.3000u 0 44.3010u {vdd} 44.4000u {vdd} 44.4010u 0 44.5000u 0 44.5010u {vdd} 44.6000u {vdd} 44.6010u 0 44.7000u 0 44.7010u {vdd} 44.8000u {vdd} 44.8010u 0 44.9000u 0 44.9010u {vdd} 45.0000u {vdd} 45.0010u 0
+ 45.1000u 0 45.1010u {vdd} 45.2000u {vdd} 45.2010u 0 45.3000u 0 45.3010u {vdd} 45.4000u {vdd} 45.4010u 0 45.5000u 0 45.5010u {vdd} 45.6000u {vdd} 45.6010u 0 45.7000u 0 45.7010u {vdd} 45.8000u {vdd} 45.8010u 0
+ 45.9000u 0 45.9010u {vdd} 46.0000u {vdd} 46.0010u 0)
x1 inp inn clk en out ib vdd 0 comparator
.control
set num_threads=1
save v(out) v(inp) v(inn) v(sp) v(sn) i(vdd) i(vmib) v(vdd)
tran 0.1n 48u 0 1n
let vh = v(vdd)[0]/2
meas tran td_p0m2_16 trig at=3.3005u targ v(out) val=$&vh rise=1 td=3.3005u
meas tran os_p0m2_16 find v(out) at=3.3990u
meas tran oh_p0m2_16 find v(out) at=3.4900u
meas tran td_n0m2_17 trig at=3.5005u targ v(out) val=$&vh fall=1 td=3.5005u
meas tran os_n0m2_17 find v(out) at=3.5990u
meas tran oh_n0m2_17 find v(out) at=3.6900u
meas tran td_p0v6_18 trig at=3.7005u targ v(out) val=$&vh rise=1 td=3.7005u
meas tran os_p0v6_18 find v(out) at=3.7990u
meas tran oh_p0v6_18 find v(out) at=3.8900u
meas tran td_n0m2_19 trig at=3.9005u targ v(out) val=$&vh fall=1 td=3.9005u
meas tran os_n0m2_19 find v(out) at=3.9990u
meas tran oh_n0m2_19 find v(out) at=4.0900u
meas tran td_p0m2_20 trig at=4.1005u targ v(out) val=$&vh rise=1 td=4.1005u
meas tran os_p0m2_20 find v(out) at=4.1990u
meas tran oh_p0m2_20 find v(out) at=4.2900u
meas tran td_n0v6_21 trig at=4.3005u targ v(out) val=$&vh fall=1 td=4.3005u
meas tran os_n0v6_21 find v(out) at=4.3990u
meas tran oh_n0v6_21 find v(out) at=4.4900u
meas tran td_p0m2_22 trig at=4.5005u targ v(out) val=$&vh rise=1 td=4.5005u
meas tran os_p0m2_22 find v(out) at=4.5990u
meas tran oh_p0m2_22 find v(out) at=4.6900u
meas tran td_n0m2_23 trig at=4.7005u targ v(out) val=$&vh fall=1 td=4.7005u
meas tran os_n0m2_23 find v(out) at=4.7990u
meas tran oh_n0m2_23 find v(out) at=4.8900u
let sign_errors = (os_p0m2_16 lt vh) + (oh_p0m2_16 lt vh) + (os_n0m2_17 gt vh) + (oh_n0m2_17 gt vh) + (os_p0v6_18 lt vh) + (oh_p0v6_18 lt vh) + (os_n0m2_19 gt vh) + (oh_n0m2_19 gt vh) + (os_p0m2_20 lt vh) + (oh_p0m2_20 lt vh) + (os_n0v6_21 gt vh) + (oh_n0v6_21 gt vh) + (os_p0m2_22 lt vh) + (oh_p0m2_22 lt vh) + (os_n0m2_23 gt vh) + (oh_n0m2_23 gt vh)
let td_p0m2_16_ns = td_p0m2_16*1e9
let td_n0m2_17_ns = td_n0m2_17*1e9
let td_n0m2_19_ns = td_n0m2_19*1e9
let td_p0m2_20_ns = td_p0m2_20*1e9
let td_p0m2_22_ns = td_p0m2_22*1e9
let td_n0m2_23_ns = td_n0m2_23*1e9
let td_p0v6_18_ns = td_p0v6_18*1e9
let td_n0v6_21_ns = td_n0v6_21*1e9
meas tran tx when v(out)=$&vh rise=1 td=5.1u
let ts = floor((tx - 100n)/200n)*200n + 100n
let vos_mv = (-5m + 10m*(ts - 5u)/40u - 0.025m)*1e3
let icmp = i(vmib) - i(vdd)
meas tran ion avg icmp from=10u to=40u
meas tran ioff1 avg icmp from=0.5u to=1.9u
meas tran ioff2 avg icmp from=46.5u to=48u
meas tran out_off find v(out) at=47.9u
let idd_en_ua = ion*1e6
let idd_dis_na = (ioff1 + ioff2 + abs(ioff1 - ioff2))/2*1e9
let out_dis_v = out_off
let kd = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
let kc = abs((v(inp) + v(inn))/2 - (v(sp) + v(sn))/2)
meas tran kdm max kd from=5.1u to=45u
meas tran kcm max kc from=5.1u to=45u
let kick_diff_mv = kdm*1e3
let kick_cm_mv = kcm*1e3
print sign_errors vos_mv
print td_p0m2_16_ns td_n0m2_17_ns td_n0m2_19_ns td_p0m2_20_ns td_p0m2_22_ns td_n0m2_23_ns td_p0v6_18_ns td_n0v6_21_ns
print idd_en_ua idd_dis_na out_dis_v kick_diff_mv kick_cm_mv
.endc
.end
