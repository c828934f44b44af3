// ------------------------------------------------------------------
// chunorm.va  behavioural model of the current normalizer
// ------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module chunorm_model(vdd, vss, vref, iref, in1, in2, in3, in4,
                     out1, out2, out3, out4, rssi);
    inout vdd, vss, vref, iref, in1, in2, in3, in4;
    inout out1, out2, out3, out4, rssi;
    electrical vdd, vss, vref, iref, in1, in2, in3, in4;
    electrical out1, out2, out3, out4, rssi;
    electrical gate1, gate2, gate3, gate4, drain1, drain2, drain3, drain4, common;

    // ==============================================================
    // Parameters, taken from the transistor benches of one corner
    // ==============================================================
    parameter real itot   = 1e-6    from (0:inf);   // sum of the outputs (A)
    parameter real delta1 = 0       from (-1:inf);  // share offsets at equal inputs
    parameter real delta2 = 0       from (-1:inf);
    parameter real delta3 = 0       from (-1:inf);
    parameter real delta4 = 0       from (-1:inf);
    parameter real ioff   = 0       from [0:inf);   // offset current of each input (A)
    parameter real alpha0 = 1       from (0:inf);   // pair exponent at sum = itot
    parameter real alpha1 = 0;                      // its change per neper of sum
    parameter real n      = 1.3     from (0:inf);   // RSSI slope factor
    parameter real vr0    = 1.0;                    // RSSI at sum = itot (V)
    parameter real qgate  = 0.5e-12 from (0:inf);   // gate-line charge, lag = qgate / I (C)
    parameter real tauvc  = 2e-6    from (0:inf);   // lag of VC (s)
    parameter real qdrain = 0.4e-12 from (0:inf);   // drain-node charge, lag = qdrain / Iout (C)
    parameter real rin    = 1e3     from (0:inf);   // input resistance (Ohm)
    parameter real ifloor = 1e-15   from (0:inf);   // keeps ln() away from zero

    real sensed1, sensed2, sensed3, sensed4;
    real tracked1, tracked2, tracked3, tracked4, total, alpha;
    real weight1, weight2, weight3, weight4, weights, drawn, smallest;

    analog function real positive;
        input x, least;
        real x, least;
        positive = 0.5 * (x + sqrt(x * x + least * least));
    endfunction

    analog begin
        smallest = ifloor / itot;

        // inputs held at VREF
        I(vref, in1) <+ V(vref, in1) / rin;
        I(vref, in2) <+ V(vref, in2) / rin;
        I(vref, in3) <+ V(vref, in3) / rin;
        I(vref, in4) <+ V(vref, in4) / rin;
        sensed1 = positive(V(vref, in1) / rin, ifloor);
        sensed2 = positive(V(vref, in2) / rin, ifloor);
        sensed3 = positive(V(vref, in3) / rin, ifloor);
        sensed4 = positive(V(vref, in4) / rin, ifloor);

        // Each internal node holds a current over itot.

        // gate lines: each loop integrates its own current error, so
        // qgate d ln(tracked) / dt = sensed - tracked
        I(gate1) <+ V(gate1) - sensed1 / itot + ddt(qgate / itot * ln(positive(V(gate1), smallest)));
        I(gate2) <+ V(gate2) - sensed2 / itot + ddt(qgate / itot * ln(positive(V(gate2), smallest)));
        I(gate3) <+ V(gate3) - sensed3 / itot + ddt(qgate / itot * ln(positive(V(gate3), smallest)));
        I(gate4) <+ V(gate4) - sensed4 / itot + ddt(qgate / itot * ln(positive(V(gate4), smallest)));
        tracked1 = itot * positive(V(gate1), smallest);
        tracked2 = itot * positive(V(gate2), smallest);
        tracked3 = itot * positive(V(gate3), smallest);
        tracked4 = itot * positive(V(gate4), smallest);
        total    = tracked1 + tracked2 + tracked3 + tracked4;

        // pair law: Iout_i = itot (1+delta_i) g(I_i) / sum_j (1+delta_j) g(I_j)
        // with g(I) = (I + ioff)^alpha.  alpha is the ratio of the slope
        // factors of input and output devices, whose gate drives differ
        // by VR - VC, so it moves with ln(sum) away from weak inversion.
        alpha   = alpha0 + alpha1 * ln(total / itot);
        weight1 = (1 + delta1) * exp(alpha * ln((tracked1 + ioff) / itot));
        weight2 = (1 + delta2) * exp(alpha * ln((tracked2 + ioff) / itot));
        weight3 = (1 + delta3) * exp(alpha * ln((tracked3 + ioff) / itot));
        weight4 = (1 + delta4) * exp(alpha * ln((tracked4 + ioff) / itot));
        weights = weight1 + weight2 + weight3 + weight4;

        // VC: Itot charges it and the output devices draw drawn * itot,
        // drawn = weights exp(VC / n UT), so tauvc d ln(drawn / weights) / dt = 1 - drawn
        I(common) <+ V(common) - 1 + ddt(tauvc * ln(positive(V(common), smallest) / weights));
        drawn = positive(V(common), smallest);

        // drain nodes: each output device charges its own drain node,
        // so qdrain d ln(Iout) / dt = itot drawn weight_i / weights - Iout
        I(drain1) <+ V(drain1) - drawn * weight1 / weights + ddt(qdrain / itot * ln(positive(V(drain1), smallest)));
        I(drain2) <+ V(drain2) - drawn * weight2 / weights + ddt(qdrain / itot * ln(positive(V(drain2), smallest)));
        I(drain3) <+ V(drain3) - drawn * weight3 / weights + ddt(qdrain / itot * ln(positive(V(drain3), smallest)));
        I(drain4) <+ V(drain4) - drawn * weight4 / weights + ddt(qdrain / itot * ln(positive(V(drain4), smallest)));

        // outputs sink into the next stage, RSSI is VC through the buffer
        // and leaves the static law by ln(drawn) while VC moves
        I(out1, vss) <+ itot * V(drain1);
        I(out2, vss) <+ itot * V(drain2);
        I(out3, vss) <+ itot * V(drain3);
        I(out4, vss) <+ itot * V(drain4);
        V(rssi, vss) <+ vr0 - n * $vt * (ln(total / itot) - ln(drawn));
    end
endmodule
