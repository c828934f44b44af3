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
    electrical share1, share2, share3, share4, level;

    // ==============================================================
    // Parameters, taken from the transistor benches of one corner
    // ==============================================================
    parameter real itot   = 1e-6  from (0:inf);   // sum of the outputs (A)
    parameter real delta1 = 0     from (-1:inf);  // share offsets at equal inputs
    parameter real delta2 = 0     from (-1:inf);
    parameter real delta3 = 0     from (-1:inf);
    parameter real delta4 = 0     from (-1:inf);
    parameter real ioff   = 0     from [0:inf);   // offset current of each input (A)
    parameter real alpha0 = 1     from (0:inf);   // pair exponent at sum = itot
    parameter real alpha1 = 0;                    // its change per neper of sum
    parameter real n      = 1.3   from (0:inf);   // RSSI slope factor
    parameter real vr0    = 1.0;                  // RSSI at sum = itot (V)
    parameter real tau    = 1e-6  from (0:inf);   // output time constant (s)
    parameter real rin    = 1e3   from (0:inf);   // input resistance (Ohm)
    parameter real ifloor = 1e-15 from (0:inf);   // keeps ln() away from zero

    real sensed1, sensed2, sensed3, sensed4, total, alpha;
    real weight1, weight2, weight3, weight4, weights;

    analog function real positive;
        input x, least;
        real x, least;
        positive = 0.5 * (x + sqrt(x * x + least * least));
    endfunction

    analog begin
        // inputs held at VREF
        I(vref, in1) <+ V(vref, in1) / rin;
        I(vref, in2) <+ V(vref, in2) / rin;
        I(vref, in3) <+ V(vref, in3) / rin;
        I(vref, in4) <+ V(vref, in4) / rin;
        sensed1 = positive(V(vref, in1) / rin, ifloor);
        sensed2 = positive(V(vref, in2) / rin, ifloor);
        sensed3 = positive(V(vref, in3) / rin, ifloor);
        sensed4 = positive(V(vref, in4) / rin, ifloor);
        total   = sensed1 + sensed2 + sensed3 + sensed4;

        // pair law: Iout_i = itot (1+delta_i) g(I_i) / sum_j (1+delta_j) g(I_j)
        // with g(I) = (I + ioff)^alpha.  alpha is the ratio of the slope
        // factors of input and output devices, whose gate drives differ
        // by VR - VC, so it moves with ln(sum) away from weak inversion.
        alpha   = alpha0 + alpha1 * ln(total / itot);
        weight1 = (1 + delta1) * exp(alpha * ln((sensed1 + ioff) / itot));
        weight2 = (1 + delta2) * exp(alpha * ln((sensed2 + ioff) / itot));
        weight3 = (1 + delta3) * exp(alpha * ln((sensed3 + ioff) / itot));
        weight4 = (1 + delta4) * exp(alpha * ln((sensed4 + ioff) / itot));
        weights = weight1 + weight2 + weight3 + weight4;

        // first-order lag on every share and on the common node
        I(share1) <+ V(share1) - weight1 / weights;
        I(share1) <+ ddt(tau * V(share1));
        I(share2) <+ V(share2) - weight2 / weights;
        I(share2) <+ ddt(tau * V(share2));
        I(share3) <+ V(share3) - weight3 / weights;
        I(share3) <+ ddt(tau * V(share3));
        I(share4) <+ V(share4) - weight4 / weights;
        I(share4) <+ ddt(tau * V(share4));
        I(level)  <+ V(level) - (vr0 - n * $vt * ln(total / itot));
        I(level)  <+ ddt(tau * V(level));

        // outputs sink into the next stage, RSSI through the buffer
        I(out1, vss) <+ itot * V(share1);
        I(out2, vss) <+ itot * V(share2);
        I(out3, vss) <+ itot * V(share3);
        I(out4, vss) <+ itot * V(share4);
        V(rssi, vss) <+ V(level);
    end
endmodule
