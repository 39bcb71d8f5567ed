// Quadrature LO tripler, phasor model fitted from block runs at one corner.

`include "disciplines.vams"
`include "constants.vams"

`define AT_LEVEL(y0, y1, y2, y3, y4, y5, y6) line7(level, level0, level1, level2, level3, level4, level5, level6, y0, y1, y2, y3, y4, y5, y6)

// One path from its summing-node phasors to its Norton output current
`define PATH_CURRENT(current) \
    s1_im = product(main1_re, main1_im, main_code, 0, s1_re) + product(second1_re, second1_im, second_code, 0, part_re); \
    s1_re = s1_re + part_re + sum1_re; \
    s1_im = s1_im + sum1_im; \
    s3_im = product(main3_re, main3_im, main_code, 0, s3_re) + product(second3_re, second3_im, second_code, 0, part_re); \
    s3_re = s3_re + part_re + sum3_re; \
    s3_im = s3_im + sum3_im; \
    s5_im = product(main5_re, main5_im, main_code, 0, s5_re) + product(second5_re, second5_im, second_code, 0, part_re); \
    s5_re = s5_re + part_re + sum5_re; \
    s5_im = s5_im + sum5_im; \
    s2_re = sum2_re; \
    s2_im = sum2_im; \
    s3_size = sqrt(s3_re * s3_re + s3_im * s3_im + 1e-30); \
    gain1_im = polar(`AT_LEVEL(gain1_db0, gain1_db1, gain1_db2, gain1_db3, gain1_db4, gain1_db5, gain1_db6), `AT_LEVEL(gain1_deg0, gain1_deg1, gain1_deg2, gain1_deg3, gain1_deg4, gain1_deg5, gain1_deg6), gain1_re); \
    gain2_im = polar(`AT_LEVEL(gain2_db0, gain2_db1, gain2_db2, gain2_db3, gain2_db4, gain2_db5, gain2_db6), `AT_LEVEL(gain2_deg0, gain2_deg1, gain2_deg2, gain2_deg3, gain2_deg4, gain2_deg5, gain2_deg6), gain2_re); \
    gain3_im = polar(`AT_LEVEL(gain3_db0, gain3_db1, gain3_db2, gain3_db3, gain3_db4, gain3_db5, gain3_db6), `AT_LEVEL(gain3_deg0, gain3_deg1, gain3_deg2, gain3_deg3, gain3_deg4, gain3_deg5, gain3_deg6), gain3_re); \
    made_im = polar(`AT_LEVEL(made_db0, made_db1, made_db2, made_db3, made_db4, made_db5, made_db6), `AT_LEVEL(made_deg0, made_deg1, made_deg2, made_deg3, made_deg4, made_deg5, made_deg6), made_re); \
    turn_re = (s3_re * s3_re - s3_im * s3_im) / (s3_size * s3_size); \
    turn_im = 2 * s3_re * s3_im / (s3_size * s3_size); \
    mix_im = product(turn_re, turn_im, s5_re, -s5_im, mix_re); \
    out1_im = product(gain1_re, gain1_im, s1_re, s1_im, out1_re) + product(made_re, made_im, mix_re, mix_im, part_re); \
    out1_re = out1_re + part_re; \
    out2_im = product(gain2_re, gain2_im, s2_re, s2_im, out2_re); \
    out3_im = product(gain3_re, gain3_im, s3_re, s3_im, out3_re); \
    load1_im = product(out1_re, out1_im, g_out, omega * (c_out + c_fit), load1_re); \
    load2_im = product(out2_re, out2_im, g_out, 2 * omega * (c_out + c_fit), load2_re); \
    load3_im = product(out3_re, out3_im, g_out, 3 * omega * (c_out + c_fit), load3_re); \
    current = load1_re * cos1 - load1_im * sin1 + load2_re * cos2 - load2_im * sin2 + load3_re * cos3 - load3_im * sin3;

module tripler(VDD, VSS, EN, LOIP, LOIN, LOQP, LOQN, OUTIP, OUTIN, OUTQP, OUTQN,
               CII6, CII5, CII4, CII3, CII2, CII1, CII0, CIQ6, CIQ5, CIQ4, CIQ3, CIQ2, CIQ1, CIQ0,
               CQI6, CQI5, CQI4, CQI3, CQI2, CQI1, CQI0, CQQ6, CQQ5, CQQ4, CQQ3, CQQ2, CQQ1, CQQ0);

inout VDD, VSS, EN, LOIP, LOIN, LOQP, LOQN, OUTIP, OUTIN, OUTQP, OUTQN;
inout CII6, CII5, CII4, CII3, CII2, CII1, CII0, CIQ6, CIQ5, CIQ4, CIQ3, CIQ2, CIQ1, CIQ0;
inout CQI6, CQI5, CQI4, CQI3, CQI2, CQI1, CQI0, CQQ6, CQQ5, CQQ4, CQQ3, CQQ2, CQQ1, CQQ0;
electrical VDD, VSS, EN, LOIP, LOIN, LOQP, LOQN, OUTIP, OUTIN, OUTQP, OUTQN;
electrical CII6, CII5, CII4, CII3, CII2, CII1, CII0, CIQ6, CIQ5, CIQ4, CIQ3, CIQ2, CIQ1, CIQ0;
electrical CQI6, CQI5, CQI4, CQI3, CQI2, CQI1, CQI0, CQQ6, CQQ5, CQQ4, CQQ3, CQQ2, CQQ1, CQQ0;

// FIT POINTS
// LO levels are the amplitude per pin in dB re 1 V.
parameter real f_fit = 813.5e6;
parameter real level0 = -16, level1 = -14, level2 = -12, level3 = -10, level4 = -8, level5 = -6, level6 = -4;

// PATH I SUMMING NODE
// Magnitude in dB re 1 V and angle in degrees against the LO phase, at level0..6, all
// differential. sum1..sum5 are the harmonics at the held code (main_ref, second_ref), and the
// main and second vectors their change per LSB from it toward higher (above) or lower (below)
// codes, since the binary legs do not step alike on the two sides.
parameter real i_main_ref = 0, i_second_ref = 0;
parameter real i_sum1_db0 = -300, i_sum1_db1 = -300, i_sum1_db2 = -300, i_sum1_db3 = -300, i_sum1_db4 = -300, i_sum1_db5 = -300, i_sum1_db6 = -300;
parameter real i_sum1_deg0 = 0, i_sum1_deg1 = 0, i_sum1_deg2 = 0, i_sum1_deg3 = 0, i_sum1_deg4 = 0, i_sum1_deg5 = 0, i_sum1_deg6 = 0;
parameter real i_sum2_db0 = -300, i_sum2_db1 = -300, i_sum2_db2 = -300, i_sum2_db3 = -300, i_sum2_db4 = -300, i_sum2_db5 = -300, i_sum2_db6 = -300;
parameter real i_sum2_deg0 = 0, i_sum2_deg1 = 0, i_sum2_deg2 = 0, i_sum2_deg3 = 0, i_sum2_deg4 = 0, i_sum2_deg5 = 0, i_sum2_deg6 = 0;
parameter real i_sum3_db0 = -300, i_sum3_db1 = -300, i_sum3_db2 = -300, i_sum3_db3 = -300, i_sum3_db4 = -300, i_sum3_db5 = -300, i_sum3_db6 = -300;
parameter real i_sum3_deg0 = 0, i_sum3_deg1 = 0, i_sum3_deg2 = 0, i_sum3_deg3 = 0, i_sum3_deg4 = 0, i_sum3_deg5 = 0, i_sum3_deg6 = 0;
parameter real i_sum5_db0 = -300, i_sum5_db1 = -300, i_sum5_db2 = -300, i_sum5_db3 = -300, i_sum5_db4 = -300, i_sum5_db5 = -300, i_sum5_db6 = -300;
parameter real i_sum5_deg0 = 0, i_sum5_deg1 = 0, i_sum5_deg2 = 0, i_sum5_deg3 = 0, i_sum5_deg4 = 0, i_sum5_deg5 = 0, i_sum5_deg6 = 0;
parameter real i_main1_above_db0 = -300, i_main1_above_db1 = -300, i_main1_above_db2 = -300, i_main1_above_db3 = -300, i_main1_above_db4 = -300, i_main1_above_db5 = -300, i_main1_above_db6 = -300;
parameter real i_main1_above_deg0 = 0, i_main1_above_deg1 = 0, i_main1_above_deg2 = 0, i_main1_above_deg3 = 0, i_main1_above_deg4 = 0, i_main1_above_deg5 = 0, i_main1_above_deg6 = 0;
parameter real i_main1_below_db0 = -300, i_main1_below_db1 = -300, i_main1_below_db2 = -300, i_main1_below_db3 = -300, i_main1_below_db4 = -300, i_main1_below_db5 = -300, i_main1_below_db6 = -300;
parameter real i_main1_below_deg0 = 0, i_main1_below_deg1 = 0, i_main1_below_deg2 = 0, i_main1_below_deg3 = 0, i_main1_below_deg4 = 0, i_main1_below_deg5 = 0, i_main1_below_deg6 = 0;
parameter real i_main3_above_db0 = -300, i_main3_above_db1 = -300, i_main3_above_db2 = -300, i_main3_above_db3 = -300, i_main3_above_db4 = -300, i_main3_above_db5 = -300, i_main3_above_db6 = -300;
parameter real i_main3_above_deg0 = 0, i_main3_above_deg1 = 0, i_main3_above_deg2 = 0, i_main3_above_deg3 = 0, i_main3_above_deg4 = 0, i_main3_above_deg5 = 0, i_main3_above_deg6 = 0;
parameter real i_main3_below_db0 = -300, i_main3_below_db1 = -300, i_main3_below_db2 = -300, i_main3_below_db3 = -300, i_main3_below_db4 = -300, i_main3_below_db5 = -300, i_main3_below_db6 = -300;
parameter real i_main3_below_deg0 = 0, i_main3_below_deg1 = 0, i_main3_below_deg2 = 0, i_main3_below_deg3 = 0, i_main3_below_deg4 = 0, i_main3_below_deg5 = 0, i_main3_below_deg6 = 0;
parameter real i_main5_above_db0 = -300, i_main5_above_db1 = -300, i_main5_above_db2 = -300, i_main5_above_db3 = -300, i_main5_above_db4 = -300, i_main5_above_db5 = -300, i_main5_above_db6 = -300;
parameter real i_main5_above_deg0 = 0, i_main5_above_deg1 = 0, i_main5_above_deg2 = 0, i_main5_above_deg3 = 0, i_main5_above_deg4 = 0, i_main5_above_deg5 = 0, i_main5_above_deg6 = 0;
parameter real i_main5_below_db0 = -300, i_main5_below_db1 = -300, i_main5_below_db2 = -300, i_main5_below_db3 = -300, i_main5_below_db4 = -300, i_main5_below_db5 = -300, i_main5_below_db6 = -300;
parameter real i_main5_below_deg0 = 0, i_main5_below_deg1 = 0, i_main5_below_deg2 = 0, i_main5_below_deg3 = 0, i_main5_below_deg4 = 0, i_main5_below_deg5 = 0, i_main5_below_deg6 = 0;
parameter real i_second1_above_db0 = -300, i_second1_above_db1 = -300, i_second1_above_db2 = -300, i_second1_above_db3 = -300, i_second1_above_db4 = -300, i_second1_above_db5 = -300, i_second1_above_db6 = -300;
parameter real i_second1_above_deg0 = 0, i_second1_above_deg1 = 0, i_second1_above_deg2 = 0, i_second1_above_deg3 = 0, i_second1_above_deg4 = 0, i_second1_above_deg5 = 0, i_second1_above_deg6 = 0;
parameter real i_second1_below_db0 = -300, i_second1_below_db1 = -300, i_second1_below_db2 = -300, i_second1_below_db3 = -300, i_second1_below_db4 = -300, i_second1_below_db5 = -300, i_second1_below_db6 = -300;
parameter real i_second1_below_deg0 = 0, i_second1_below_deg1 = 0, i_second1_below_deg2 = 0, i_second1_below_deg3 = 0, i_second1_below_deg4 = 0, i_second1_below_deg5 = 0, i_second1_below_deg6 = 0;
parameter real i_second3_above_db0 = -300, i_second3_above_db1 = -300, i_second3_above_db2 = -300, i_second3_above_db3 = -300, i_second3_above_db4 = -300, i_second3_above_db5 = -300, i_second3_above_db6 = -300;
parameter real i_second3_above_deg0 = 0, i_second3_above_deg1 = 0, i_second3_above_deg2 = 0, i_second3_above_deg3 = 0, i_second3_above_deg4 = 0, i_second3_above_deg5 = 0, i_second3_above_deg6 = 0;
parameter real i_second3_below_db0 = -300, i_second3_below_db1 = -300, i_second3_below_db2 = -300, i_second3_below_db3 = -300, i_second3_below_db4 = -300, i_second3_below_db5 = -300, i_second3_below_db6 = -300;
parameter real i_second3_below_deg0 = 0, i_second3_below_deg1 = 0, i_second3_below_deg2 = 0, i_second3_below_deg3 = 0, i_second3_below_deg4 = 0, i_second3_below_deg5 = 0, i_second3_below_deg6 = 0;
parameter real i_second5_above_db0 = -300, i_second5_above_db1 = -300, i_second5_above_db2 = -300, i_second5_above_db3 = -300, i_second5_above_db4 = -300, i_second5_above_db5 = -300, i_second5_above_db6 = -300;
parameter real i_second5_above_deg0 = 0, i_second5_above_deg1 = 0, i_second5_above_deg2 = 0, i_second5_above_deg3 = 0, i_second5_above_deg4 = 0, i_second5_above_deg5 = 0, i_second5_above_deg6 = 0;
parameter real i_second5_below_db0 = -300, i_second5_below_db1 = -300, i_second5_below_db2 = -300, i_second5_below_db3 = -300, i_second5_below_db4 = -300, i_second5_below_db5 = -300, i_second5_below_db6 = -300;
parameter real i_second5_below_deg0 = 0, i_second5_below_deg1 = 0, i_second5_below_deg2 = 0, i_second5_below_deg3 = 0, i_second5_below_deg4 = 0, i_second5_below_deg5 = 0, i_second5_below_deg6 = 0;

// PATH Q SUMMING NODE
parameter real q_main_ref = 0, q_second_ref = 0;
parameter real q_sum1_db0 = -300, q_sum1_db1 = -300, q_sum1_db2 = -300, q_sum1_db3 = -300, q_sum1_db4 = -300, q_sum1_db5 = -300, q_sum1_db6 = -300;
parameter real q_sum1_deg0 = 0, q_sum1_deg1 = 0, q_sum1_deg2 = 0, q_sum1_deg3 = 0, q_sum1_deg4 = 0, q_sum1_deg5 = 0, q_sum1_deg6 = 0;
parameter real q_sum2_db0 = -300, q_sum2_db1 = -300, q_sum2_db2 = -300, q_sum2_db3 = -300, q_sum2_db4 = -300, q_sum2_db5 = -300, q_sum2_db6 = -300;
parameter real q_sum2_deg0 = 0, q_sum2_deg1 = 0, q_sum2_deg2 = 0, q_sum2_deg3 = 0, q_sum2_deg4 = 0, q_sum2_deg5 = 0, q_sum2_deg6 = 0;
parameter real q_sum3_db0 = -300, q_sum3_db1 = -300, q_sum3_db2 = -300, q_sum3_db3 = -300, q_sum3_db4 = -300, q_sum3_db5 = -300, q_sum3_db6 = -300;
parameter real q_sum3_deg0 = 0, q_sum3_deg1 = 0, q_sum3_deg2 = 0, q_sum3_deg3 = 0, q_sum3_deg4 = 0, q_sum3_deg5 = 0, q_sum3_deg6 = 0;
parameter real q_sum5_db0 = -300, q_sum5_db1 = -300, q_sum5_db2 = -300, q_sum5_db3 = -300, q_sum5_db4 = -300, q_sum5_db5 = -300, q_sum5_db6 = -300;
parameter real q_sum5_deg0 = 0, q_sum5_deg1 = 0, q_sum5_deg2 = 0, q_sum5_deg3 = 0, q_sum5_deg4 = 0, q_sum5_deg5 = 0, q_sum5_deg6 = 0;
parameter real q_main1_above_db0 = -300, q_main1_above_db1 = -300, q_main1_above_db2 = -300, q_main1_above_db3 = -300, q_main1_above_db4 = -300, q_main1_above_db5 = -300, q_main1_above_db6 = -300;
parameter real q_main1_above_deg0 = 0, q_main1_above_deg1 = 0, q_main1_above_deg2 = 0, q_main1_above_deg3 = 0, q_main1_above_deg4 = 0, q_main1_above_deg5 = 0, q_main1_above_deg6 = 0;
parameter real q_main1_below_db0 = -300, q_main1_below_db1 = -300, q_main1_below_db2 = -300, q_main1_below_db3 = -300, q_main1_below_db4 = -300, q_main1_below_db5 = -300, q_main1_below_db6 = -300;
parameter real q_main1_below_deg0 = 0, q_main1_below_deg1 = 0, q_main1_below_deg2 = 0, q_main1_below_deg3 = 0, q_main1_below_deg4 = 0, q_main1_below_deg5 = 0, q_main1_below_deg6 = 0;
parameter real q_main3_above_db0 = -300, q_main3_above_db1 = -300, q_main3_above_db2 = -300, q_main3_above_db3 = -300, q_main3_above_db4 = -300, q_main3_above_db5 = -300, q_main3_above_db6 = -300;
parameter real q_main3_above_deg0 = 0, q_main3_above_deg1 = 0, q_main3_above_deg2 = 0, q_main3_above_deg3 = 0, q_main3_above_deg4 = 0, q_main3_above_deg5 = 0, q_main3_above_deg6 = 0;
parameter real q_main3_below_db0 = -300, q_main3_below_db1 = -300, q_main3_below_db2 = -300, q_main3_below_db3 = -300, q_main3_below_db4 = -300, q_main3_below_db5 = -300, q_main3_below_db6 = -300;
parameter real q_main3_below_deg0 = 0, q_main3_below_deg1 = 0, q_main3_below_deg2 = 0, q_main3_below_deg3 = 0, q_main3_below_deg4 = 0, q_main3_below_deg5 = 0, q_main3_below_deg6 = 0;
parameter real q_main5_above_db0 = -300, q_main5_above_db1 = -300, q_main5_above_db2 = -300, q_main5_above_db3 = -300, q_main5_above_db4 = -300, q_main5_above_db5 = -300, q_main5_above_db6 = -300;
parameter real q_main5_above_deg0 = 0, q_main5_above_deg1 = 0, q_main5_above_deg2 = 0, q_main5_above_deg3 = 0, q_main5_above_deg4 = 0, q_main5_above_deg5 = 0, q_main5_above_deg6 = 0;
parameter real q_main5_below_db0 = -300, q_main5_below_db1 = -300, q_main5_below_db2 = -300, q_main5_below_db3 = -300, q_main5_below_db4 = -300, q_main5_below_db5 = -300, q_main5_below_db6 = -300;
parameter real q_main5_below_deg0 = 0, q_main5_below_deg1 = 0, q_main5_below_deg2 = 0, q_main5_below_deg3 = 0, q_main5_below_deg4 = 0, q_main5_below_deg5 = 0, q_main5_below_deg6 = 0;
parameter real q_second1_above_db0 = -300, q_second1_above_db1 = -300, q_second1_above_db2 = -300, q_second1_above_db3 = -300, q_second1_above_db4 = -300, q_second1_above_db5 = -300, q_second1_above_db6 = -300;
parameter real q_second1_above_deg0 = 0, q_second1_above_deg1 = 0, q_second1_above_deg2 = 0, q_second1_above_deg3 = 0, q_second1_above_deg4 = 0, q_second1_above_deg5 = 0, q_second1_above_deg6 = 0;
parameter real q_second1_below_db0 = -300, q_second1_below_db1 = -300, q_second1_below_db2 = -300, q_second1_below_db3 = -300, q_second1_below_db4 = -300, q_second1_below_db5 = -300, q_second1_below_db6 = -300;
parameter real q_second1_below_deg0 = 0, q_second1_below_deg1 = 0, q_second1_below_deg2 = 0, q_second1_below_deg3 = 0, q_second1_below_deg4 = 0, q_second1_below_deg5 = 0, q_second1_below_deg6 = 0;
parameter real q_second3_above_db0 = -300, q_second3_above_db1 = -300, q_second3_above_db2 = -300, q_second3_above_db3 = -300, q_second3_above_db4 = -300, q_second3_above_db5 = -300, q_second3_above_db6 = -300;
parameter real q_second3_above_deg0 = 0, q_second3_above_deg1 = 0, q_second3_above_deg2 = 0, q_second3_above_deg3 = 0, q_second3_above_deg4 = 0, q_second3_above_deg5 = 0, q_second3_above_deg6 = 0;
parameter real q_second3_below_db0 = -300, q_second3_below_db1 = -300, q_second3_below_db2 = -300, q_second3_below_db3 = -300, q_second3_below_db4 = -300, q_second3_below_db5 = -300, q_second3_below_db6 = -300;
parameter real q_second3_below_deg0 = 0, q_second3_below_deg1 = 0, q_second3_below_deg2 = 0, q_second3_below_deg3 = 0, q_second3_below_deg4 = 0, q_second3_below_deg5 = 0, q_second3_below_deg6 = 0;
parameter real q_second5_above_db0 = -300, q_second5_above_db1 = -300, q_second5_above_db2 = -300, q_second5_above_db3 = -300, q_second5_above_db4 = -300, q_second5_above_db5 = -300, q_second5_above_db6 = -300;
parameter real q_second5_above_deg0 = 0, q_second5_above_deg1 = 0, q_second5_above_deg2 = 0, q_second5_above_deg3 = 0, q_second5_above_deg4 = 0, q_second5_above_deg5 = 0, q_second5_above_deg6 = 0;
parameter real q_second5_below_db0 = -300, q_second5_below_db1 = -300, q_second5_below_db2 = -300, q_second5_below_db3 = -300, q_second5_below_db4 = -300, q_second5_below_db5 = -300, q_second5_below_db6 = -300;
parameter real q_second5_below_deg0 = 0, q_second5_below_deg1 = 0, q_second5_below_deg2 = 0, q_second5_below_deg3 = 0, q_second5_below_deg4 = 0, q_second5_below_deg5 = 0, q_second5_below_deg6 = 0;

// OUTPUT STAGE
// Differential output over summing node at fo, 2fo and 3fo, and the fundamental that the stage
// makes from 2 x 3fo - 5fo, at level0..6, each measured with the held code's summing-node
// waveform at that level. The made term is per volt of 5fo at the angle of S3^2 conj(S5).
parameter real gain1_db0 = -300, gain1_db1 = -300, gain1_db2 = -300, gain1_db3 = -300, gain1_db4 = -300, gain1_db5 = -300, gain1_db6 = -300;
parameter real gain1_deg0 = 0, gain1_deg1 = 0, gain1_deg2 = 0, gain1_deg3 = 0, gain1_deg4 = 0, gain1_deg5 = 0, gain1_deg6 = 0;
parameter real gain2_db0 = -300, gain2_db1 = -300, gain2_db2 = -300, gain2_db3 = -300, gain2_db4 = -300, gain2_db5 = -300, gain2_db6 = -300;
parameter real gain2_deg0 = 0, gain2_deg1 = 0, gain2_deg2 = 0, gain2_deg3 = 0, gain2_deg4 = 0, gain2_deg5 = 0, gain2_deg6 = 0;
parameter real gain3_db0 = -300, gain3_db1 = -300, gain3_db2 = -300, gain3_db3 = -300, gain3_db4 = -300, gain3_db5 = -300, gain3_db6 = -300;
parameter real gain3_deg0 = 0, gain3_deg1 = 0, gain3_deg2 = 0, gain3_deg3 = 0, gain3_deg4 = 0, gain3_deg5 = 0, gain3_deg6 = 0;
parameter real made_db0 = -300, made_db1 = -300, made_db2 = -300, made_db3 = -300, made_db4 = -300, made_db5 = -300, made_db6 = -300;
parameter real made_deg0 = 0, made_deg1 = 0, made_deg2 = 0, made_deg3 = 0, made_deg4 = 0, made_deg5 = 0, made_deg6 = 0;

// PORTS
parameter real g_out = 1.28e-3 from (0:inf);    // S, own load per output side
parameter real c_out = 30e-15 from [0:inf);     // F, own load per output side
parameter real c_fit = 100e-15 from [0:inf);    // F, external load per side during the fit
parameter real i_out = 0.6e-3 from [0:inf);     // A, DC sink per output side
parameter real i_rest = 0 from [0:inf);         // A, supply current besides the output sinks
parameter real g_in = 0 from [0:inf);           // S, LO pin to AC ground
parameter real c_in = 0 from [0:inf);           // F, LO pin to AC ground
parameter real v_edge = 0.02 from (0:inf);      // V, width of a logic threshold

real vdd, enable, vi, vq, radius, level, omega;
real cos1, sin1, cos2, sin2, cos3, sin3;
real main_code, second_code;
real sum1_re, sum1_im, main1_re, main1_im, second1_re, second1_im, sum2_re, sum2_im;
real sum3_re, sum3_im, main3_re, main3_im, second3_re, second3_im;
real sum5_re, sum5_im, main5_re, main5_im, second5_re, second5_im;
real s1_re, s1_im, s2_re, s2_im, s3_re, s3_im, s5_re, s5_im, s3_size, turn_re, turn_im, mix_re, mix_im;
real gain1_re, gain1_im, gain2_re, gain2_im, gain3_re, gain3_im, made_re, made_im;
real out1_re, out1_im, out2_re, out2_im, out3_re, out3_im, part_re;
real load1_re, load1_im, load2_re, load2_im, load3_re, load3_im;
real current_i, current_q;

// Piecewise linear through the fit points, continued along the end segments.
analog function real line7;
    input x, x0, x1, x2, x3, x4, x5, x6, y0, y1, y2, y3, y4, y5, y6;
    real x, x0, x1, x2, x3, x4, x5, x6, y0, y1, y2, y3, y4, y5, y6;
    begin
        if (x < x1)
            line7 = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        else if (x < x2)
            line7 = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
        else if (x < x3)
            line7 = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
        else if (x < x4)
            line7 = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
        else if (x < x5)
            line7 = y4 + (y5 - y4) * (x - x4) / (x5 - x4);
        else
            line7 = y5 + (y6 - y5) * (x - x5) / (x6 - x5);
    end
endfunction

// Imaginary part of a phasor given in dB and degrees; the real part goes to re.
analog function real polar;
    input db, deg;
    output re;
    real db, deg, re;
    begin
        re = pow(10, db / 20) * cos(deg * `M_PI / 180);
        polar = pow(10, db / 20) * sin(deg * `M_PI / 180);
    end
endfunction

// A code pin is a 1 above vdd/2.
analog function real bit;
    input v, vdd, width;
    real v, vdd, width;
    begin
        bit = 0.5 * (1 + tanh((v - vdd / 2) / width));
    end
endfunction

// Bit 6 is the sign (1 is negative), bits 5..0 the magnitude.
analog function real code;
    input b6, b5, b4, b3, b2, b1, b0;
    real b6, b5, b4, b3, b2, b1, b0;
    begin
        code = (1 - 2 * b6) * (32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0);
    end
endfunction

// Imaginary part of a b; the real part goes to re.
analog function real product;
    input a_re, a_im, b_re, b_im;
    output re;
    real a_re, a_im, b_re, b_im, re;
    begin
        re = a_re * b_re - a_im * b_im;
        product = a_re * b_im + a_im * b_re;
    end
endfunction

analog begin
    vdd = V(VDD, VSS);
    enable = bit(V(EN, VSS), vdd, v_edge);
    omega = 2 * `M_PI * f_fit;

    // LO PHASE AND LEVEL
    // cos(k theta) and sin(k theta) come from the unit vector (vI, vQ)/r by the angle sums, which
    // is theta = atan2(vQ, vI) without its singular derivative where the LO is off.
    vi = V(LOIP, LOIN);
    vq = V(LOQP, LOQN);
    radius = sqrt(vi * vi + vq * vq + 1e-12);
    cos1 = vi / radius;
    sin1 = vq / radius;
    cos2 = cos1 * cos1 - sin1 * sin1;
    sin2 = 2 * sin1 * cos1;
    cos3 = cos1 * cos2 - sin1 * sin2;
    sin3 = sin1 * cos2 + cos1 * sin2;
    level = min(max(20 * log(radius / 2), level0 - 20), level6 + 10);

    // PATH I
    main_code = code(bit(V(CII6, VSS), vdd, v_edge), bit(V(CII5, VSS), vdd, v_edge), bit(V(CII4, VSS), vdd, v_edge),
                   bit(V(CII3, VSS), vdd, v_edge), bit(V(CII2, VSS), vdd, v_edge), bit(V(CII1, VSS), vdd, v_edge),
                   bit(V(CII0, VSS), vdd, v_edge)) - i_main_ref;
    second_code = code(bit(V(CIQ6, VSS), vdd, v_edge), bit(V(CIQ5, VSS), vdd, v_edge), bit(V(CIQ4, VSS), vdd, v_edge),
                     bit(V(CIQ3, VSS), vdd, v_edge), bit(V(CIQ2, VSS), vdd, v_edge), bit(V(CIQ1, VSS), vdd, v_edge),
                     bit(V(CIQ0, VSS), vdd, v_edge)) - i_second_ref;
    sum1_im = polar(`AT_LEVEL(i_sum1_db0, i_sum1_db1, i_sum1_db2, i_sum1_db3, i_sum1_db4, i_sum1_db5, i_sum1_db6), `AT_LEVEL(i_sum1_deg0, i_sum1_deg1, i_sum1_deg2, i_sum1_deg3, i_sum1_deg4, i_sum1_deg5, i_sum1_deg6), sum1_re);
    sum2_im = polar(`AT_LEVEL(i_sum2_db0, i_sum2_db1, i_sum2_db2, i_sum2_db3, i_sum2_db4, i_sum2_db5, i_sum2_db6), `AT_LEVEL(i_sum2_deg0, i_sum2_deg1, i_sum2_deg2, i_sum2_deg3, i_sum2_deg4, i_sum2_deg5, i_sum2_deg6), sum2_re);
    sum3_im = polar(`AT_LEVEL(i_sum3_db0, i_sum3_db1, i_sum3_db2, i_sum3_db3, i_sum3_db4, i_sum3_db5, i_sum3_db6), `AT_LEVEL(i_sum3_deg0, i_sum3_deg1, i_sum3_deg2, i_sum3_deg3, i_sum3_deg4, i_sum3_deg5, i_sum3_deg6), sum3_re);
    sum5_im = polar(`AT_LEVEL(i_sum5_db0, i_sum5_db1, i_sum5_db2, i_sum5_db3, i_sum5_db4, i_sum5_db5, i_sum5_db6), `AT_LEVEL(i_sum5_deg0, i_sum5_deg1, i_sum5_deg2, i_sum5_deg3, i_sum5_deg4, i_sum5_deg5, i_sum5_deg6), sum5_re);
    if (main_code >= 0) begin
        main1_im = polar(`AT_LEVEL(i_main1_above_db0, i_main1_above_db1, i_main1_above_db2, i_main1_above_db3, i_main1_above_db4, i_main1_above_db5, i_main1_above_db6), `AT_LEVEL(i_main1_above_deg0, i_main1_above_deg1, i_main1_above_deg2, i_main1_above_deg3, i_main1_above_deg4, i_main1_above_deg5, i_main1_above_deg6), main1_re);
        main3_im = polar(`AT_LEVEL(i_main3_above_db0, i_main3_above_db1, i_main3_above_db2, i_main3_above_db3, i_main3_above_db4, i_main3_above_db5, i_main3_above_db6), `AT_LEVEL(i_main3_above_deg0, i_main3_above_deg1, i_main3_above_deg2, i_main3_above_deg3, i_main3_above_deg4, i_main3_above_deg5, i_main3_above_deg6), main3_re);
        main5_im = polar(`AT_LEVEL(i_main5_above_db0, i_main5_above_db1, i_main5_above_db2, i_main5_above_db3, i_main5_above_db4, i_main5_above_db5, i_main5_above_db6), `AT_LEVEL(i_main5_above_deg0, i_main5_above_deg1, i_main5_above_deg2, i_main5_above_deg3, i_main5_above_deg4, i_main5_above_deg5, i_main5_above_deg6), main5_re);
    end else begin
        main1_im = polar(`AT_LEVEL(i_main1_below_db0, i_main1_below_db1, i_main1_below_db2, i_main1_below_db3, i_main1_below_db4, i_main1_below_db5, i_main1_below_db6), `AT_LEVEL(i_main1_below_deg0, i_main1_below_deg1, i_main1_below_deg2, i_main1_below_deg3, i_main1_below_deg4, i_main1_below_deg5, i_main1_below_deg6), main1_re);
        main3_im = polar(`AT_LEVEL(i_main3_below_db0, i_main3_below_db1, i_main3_below_db2, i_main3_below_db3, i_main3_below_db4, i_main3_below_db5, i_main3_below_db6), `AT_LEVEL(i_main3_below_deg0, i_main3_below_deg1, i_main3_below_deg2, i_main3_below_deg3, i_main3_below_deg4, i_main3_below_deg5, i_main3_below_deg6), main3_re);
        main5_im = polar(`AT_LEVEL(i_main5_below_db0, i_main5_below_db1, i_main5_below_db2, i_main5_below_db3, i_main5_below_db4, i_main5_below_db5, i_main5_below_db6), `AT_LEVEL(i_main5_below_deg0, i_main5_below_deg1, i_main5_below_deg2, i_main5_below_deg3, i_main5_below_deg4, i_main5_below_deg5, i_main5_below_deg6), main5_re);
    end
    if (second_code >= 0) begin
        second1_im = polar(`AT_LEVEL(i_second1_above_db0, i_second1_above_db1, i_second1_above_db2, i_second1_above_db3, i_second1_above_db4, i_second1_above_db5, i_second1_above_db6), `AT_LEVEL(i_second1_above_deg0, i_second1_above_deg1, i_second1_above_deg2, i_second1_above_deg3, i_second1_above_deg4, i_second1_above_deg5, i_second1_above_deg6), second1_re);
        second3_im = polar(`AT_LEVEL(i_second3_above_db0, i_second3_above_db1, i_second3_above_db2, i_second3_above_db3, i_second3_above_db4, i_second3_above_db5, i_second3_above_db6), `AT_LEVEL(i_second3_above_deg0, i_second3_above_deg1, i_second3_above_deg2, i_second3_above_deg3, i_second3_above_deg4, i_second3_above_deg5, i_second3_above_deg6), second3_re);
        second5_im = polar(`AT_LEVEL(i_second5_above_db0, i_second5_above_db1, i_second5_above_db2, i_second5_above_db3, i_second5_above_db4, i_second5_above_db5, i_second5_above_db6), `AT_LEVEL(i_second5_above_deg0, i_second5_above_deg1, i_second5_above_deg2, i_second5_above_deg3, i_second5_above_deg4, i_second5_above_deg5, i_second5_above_deg6), second5_re);
    end else begin
        second1_im = polar(`AT_LEVEL(i_second1_below_db0, i_second1_below_db1, i_second1_below_db2, i_second1_below_db3, i_second1_below_db4, i_second1_below_db5, i_second1_below_db6), `AT_LEVEL(i_second1_below_deg0, i_second1_below_deg1, i_second1_below_deg2, i_second1_below_deg3, i_second1_below_deg4, i_second1_below_deg5, i_second1_below_deg6), second1_re);
        second3_im = polar(`AT_LEVEL(i_second3_below_db0, i_second3_below_db1, i_second3_below_db2, i_second3_below_db3, i_second3_below_db4, i_second3_below_db5, i_second3_below_db6), `AT_LEVEL(i_second3_below_deg0, i_second3_below_deg1, i_second3_below_deg2, i_second3_below_deg3, i_second3_below_deg4, i_second3_below_deg5, i_second3_below_deg6), second3_re);
        second5_im = polar(`AT_LEVEL(i_second5_below_db0, i_second5_below_db1, i_second5_below_db2, i_second5_below_db3, i_second5_below_db4, i_second5_below_db5, i_second5_below_db6), `AT_LEVEL(i_second5_below_deg0, i_second5_below_deg1, i_second5_below_deg2, i_second5_below_deg3, i_second5_below_deg4, i_second5_below_deg5, i_second5_below_deg6), second5_re);
    end
    `PATH_CURRENT(current_i)

    // PATH Q
    main_code = code(bit(V(CQQ6, VSS), vdd, v_edge), bit(V(CQQ5, VSS), vdd, v_edge), bit(V(CQQ4, VSS), vdd, v_edge),
                   bit(V(CQQ3, VSS), vdd, v_edge), bit(V(CQQ2, VSS), vdd, v_edge), bit(V(CQQ1, VSS), vdd, v_edge),
                   bit(V(CQQ0, VSS), vdd, v_edge)) - q_main_ref;
    second_code = code(bit(V(CQI6, VSS), vdd, v_edge), bit(V(CQI5, VSS), vdd, v_edge), bit(V(CQI4, VSS), vdd, v_edge),
                     bit(V(CQI3, VSS), vdd, v_edge), bit(V(CQI2, VSS), vdd, v_edge), bit(V(CQI1, VSS), vdd, v_edge),
                     bit(V(CQI0, VSS), vdd, v_edge)) - q_second_ref;
    sum1_im = polar(`AT_LEVEL(q_sum1_db0, q_sum1_db1, q_sum1_db2, q_sum1_db3, q_sum1_db4, q_sum1_db5, q_sum1_db6), `AT_LEVEL(q_sum1_deg0, q_sum1_deg1, q_sum1_deg2, q_sum1_deg3, q_sum1_deg4, q_sum1_deg5, q_sum1_deg6), sum1_re);
    sum2_im = polar(`AT_LEVEL(q_sum2_db0, q_sum2_db1, q_sum2_db2, q_sum2_db3, q_sum2_db4, q_sum2_db5, q_sum2_db6), `AT_LEVEL(q_sum2_deg0, q_sum2_deg1, q_sum2_deg2, q_sum2_deg3, q_sum2_deg4, q_sum2_deg5, q_sum2_deg6), sum2_re);
    sum3_im = polar(`AT_LEVEL(q_sum3_db0, q_sum3_db1, q_sum3_db2, q_sum3_db3, q_sum3_db4, q_sum3_db5, q_sum3_db6), `AT_LEVEL(q_sum3_deg0, q_sum3_deg1, q_sum3_deg2, q_sum3_deg3, q_sum3_deg4, q_sum3_deg5, q_sum3_deg6), sum3_re);
    sum5_im = polar(`AT_LEVEL(q_sum5_db0, q_sum5_db1, q_sum5_db2, q_sum5_db3, q_sum5_db4, q_sum5_db5, q_sum5_db6), `AT_LEVEL(q_sum5_deg0, q_sum5_deg1, q_sum5_deg2, q_sum5_deg3, q_sum5_deg4, q_sum5_deg5, q_sum5_deg6), sum5_re);
    if (main_code >= 0) begin
        main1_im = polar(`AT_LEVEL(q_main1_above_db0, q_main1_above_db1, q_main1_above_db2, q_main1_above_db3, q_main1_above_db4, q_main1_above_db5, q_main1_above_db6), `AT_LEVEL(q_main1_above_deg0, q_main1_above_deg1, q_main1_above_deg2, q_main1_above_deg3, q_main1_above_deg4, q_main1_above_deg5, q_main1_above_deg6), main1_re);
        main3_im = polar(`AT_LEVEL(q_main3_above_db0, q_main3_above_db1, q_main3_above_db2, q_main3_above_db3, q_main3_above_db4, q_main3_above_db5, q_main3_above_db6), `AT_LEVEL(q_main3_above_deg0, q_main3_above_deg1, q_main3_above_deg2, q_main3_above_deg3, q_main3_above_deg4, q_main3_above_deg5, q_main3_above_deg6), main3_re);
        main5_im = polar(`AT_LEVEL(q_main5_above_db0, q_main5_above_db1, q_main5_above_db2, q_main5_above_db3, q_main5_above_db4, q_main5_above_db5, q_main5_above_db6), `AT_LEVEL(q_main5_above_deg0, q_main5_above_deg1, q_main5_above_deg2, q_main5_above_deg3, q_main5_above_deg4, q_main5_above_deg5, q_main5_above_deg6), main5_re);
    end else begin
        main1_im = polar(`AT_LEVEL(q_main1_below_db0, q_main1_below_db1, q_main1_below_db2, q_main1_below_db3, q_main1_below_db4, q_main1_below_db5, q_main1_below_db6), `AT_LEVEL(q_main1_below_deg0, q_main1_below_deg1, q_main1_below_deg2, q_main1_below_deg3, q_main1_below_deg4, q_main1_below_deg5, q_main1_below_deg6), main1_re);
        main3_im = polar(`AT_LEVEL(q_main3_below_db0, q_main3_below_db1, q_main3_below_db2, q_main3_below_db3, q_main3_below_db4, q_main3_below_db5, q_main3_below_db6), `AT_LEVEL(q_main3_below_deg0, q_main3_below_deg1, q_main3_below_deg2, q_main3_below_deg3, q_main3_below_deg4, q_main3_below_deg5, q_main3_below_deg6), main3_re);
        main5_im = polar(`AT_LEVEL(q_main5_below_db0, q_main5_below_db1, q_main5_below_db2, q_main5_below_db3, q_main5_below_db4, q_main5_below_db5, q_main5_below_db6), `AT_LEVEL(q_main5_below_deg0, q_main5_below_deg1, q_main5_below_deg2, q_main5_below_deg3, q_main5_below_deg4, q_main5_below_deg5, q_main5_below_deg6), main5_re);
    end
    if (second_code >= 0) begin
        second1_im = polar(`AT_LEVEL(q_second1_above_db0, q_second1_above_db1, q_second1_above_db2, q_second1_above_db3, q_second1_above_db4, q_second1_above_db5, q_second1_above_db6), `AT_LEVEL(q_second1_above_deg0, q_second1_above_deg1, q_second1_above_deg2, q_second1_above_deg3, q_second1_above_deg4, q_second1_above_deg5, q_second1_above_deg6), second1_re);
        second3_im = polar(`AT_LEVEL(q_second3_above_db0, q_second3_above_db1, q_second3_above_db2, q_second3_above_db3, q_second3_above_db4, q_second3_above_db5, q_second3_above_db6), `AT_LEVEL(q_second3_above_deg0, q_second3_above_deg1, q_second3_above_deg2, q_second3_above_deg3, q_second3_above_deg4, q_second3_above_deg5, q_second3_above_deg6), second3_re);
        second5_im = polar(`AT_LEVEL(q_second5_above_db0, q_second5_above_db1, q_second5_above_db2, q_second5_above_db3, q_second5_above_db4, q_second5_above_db5, q_second5_above_db6), `AT_LEVEL(q_second5_above_deg0, q_second5_above_deg1, q_second5_above_deg2, q_second5_above_deg3, q_second5_above_deg4, q_second5_above_deg5, q_second5_above_deg6), second5_re);
    end else begin
        second1_im = polar(`AT_LEVEL(q_second1_below_db0, q_second1_below_db1, q_second1_below_db2, q_second1_below_db3, q_second1_below_db4, q_second1_below_db5, q_second1_below_db6), `AT_LEVEL(q_second1_below_deg0, q_second1_below_deg1, q_second1_below_deg2, q_second1_below_deg3, q_second1_below_deg4, q_second1_below_deg5, q_second1_below_deg6), second1_re);
        second3_im = polar(`AT_LEVEL(q_second3_below_db0, q_second3_below_db1, q_second3_below_db2, q_second3_below_db3, q_second3_below_db4, q_second3_below_db5, q_second3_below_db6), `AT_LEVEL(q_second3_below_deg0, q_second3_below_deg1, q_second3_below_deg2, q_second3_below_deg3, q_second3_below_deg4, q_second3_below_deg5, q_second3_below_deg6), second3_re);
        second5_im = polar(`AT_LEVEL(q_second5_below_db0, q_second5_below_db1, q_second5_below_db2, q_second5_below_db3, q_second5_below_db4, q_second5_below_db5, q_second5_below_db6), `AT_LEVEL(q_second5_below_deg0, q_second5_below_deg1, q_second5_below_deg2, q_second5_below_deg3, q_second5_below_deg4, q_second5_below_deg5, q_second5_below_deg6), second5_re);
    end
    `PATH_CURRENT(current_q)

    // OUTPUTS
    // Norton current into the stage's own load, so that the external load acts as on the transistors
    I(VDD, OUTIP) <+ g_out * V(VDD, OUTIP) + c_out * ddt(V(VDD, OUTIP));
    I(VDD, OUTIN) <+ g_out * V(VDD, OUTIN) + c_out * ddt(V(VDD, OUTIN));
    I(VDD, OUTQP) <+ g_out * V(VDD, OUTQP) + c_out * ddt(V(VDD, OUTQP));
    I(VDD, OUTQN) <+ g_out * V(VDD, OUTQN) + c_out * ddt(V(VDD, OUTQN));
    I(OUTIP, VSS) <+ enable * (i_out - current_i / 2);
    I(OUTIN, VSS) <+ enable * (i_out + current_i / 2);
    I(OUTQP, VSS) <+ enable * (i_out - current_q / 2);
    I(OUTQN, VSS) <+ enable * (i_out + current_q / 2);

    // SUPPLY AND LO LOAD
    I(VDD, VSS) <+ enable * i_rest;
    I(LOIP, LOIN) <+ 0.5 * (g_in * V(LOIP, LOIN) + c_in * ddt(V(LOIP, LOIN)));
    I(LOQP, LOQN) <+ 0.5 * (g_in * V(LOQP, LOQN) + c_in * ddt(V(LOQP, LOQN)));
end

endmodule
