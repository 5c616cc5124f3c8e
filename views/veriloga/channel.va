// Behavioural model of the cochlear channel: the bandpass, the half-wave rectifier and the log-domain lowpass.
//
// It is the description of A Speech Feature Extraction Circuit Suitable for Chip Technology, section 2, in the
// MOS form that the sizing uses: state equation (1) with the laws of T1 and of the follower T2 and an output
// conductance at each node, the rectifier (4) with the design's dead zone, and the lowpass (5) with I_K.
// T1 and T2 follow the EKV interpolation from weak to moderate inversion, I = Is ln^2(1 + exp(x/2)), which is the
// exponential law of section 2 where I << Is; T1 carries about a fifth of its specific current at 1 nA of bias,
// so its slope grows with the bias. The rectifier keeps its node: T6 charges it, T5 holds it low down to its
// triode, and T7 conducts above its turn-on, so the charge that lifts the node each period is lost to the output
// as in the circuit. Without the node's capacitance it is equation (4). Every current is a mirror ratio times the
// current of the bias diode at the ibias port, so a proportional or trimmed bias works in a bank. The parameters
// come from a model card that scripts/model_card.py writes for each corner from the design file; doc/model.rst
// is the guide.
//
// Not modelled: mismatch, noise, leakage, the supply voltage (every branch is taken as saturated), temperature
// (a card holds at its own temperature) and the turn-round mirror's own time constant.

`include "constants.vams"
`include "disciplines.vams"

// an exponential that grows linearly above exp(limit), so that Newton's first steps stay finite
`define safe_exp(x, limit) ((x) < (limit) ? exp(x) : exp(limit) * (1.0 + (x) - (limit)))

// ln(1 + exp(x)) without overflow, and without rounding to zero far below zero
`define softplus(x) ((x) > 30.0 ? (x) : ((x) < -30.0 ? exp(x) : ln(1.0 + exp(x))))

module rufmatch_channel(vdd, vss, ibias, bp, out);
    inout vdd, vss, ibias, bp, out;
    electrical vdd, vss, ibias, bp, out;
    electrical node1, rnode;

    // thermal voltage of the card's temperature, and the bias that the levels below were measured at
    parameter real vt = 0.025865 from (0:inf);
    parameter real ibias_nom = 1e-9 from (0:inf);

    // bias diode MP0: its slope factor and its source-gate voltage at ibias_nom
    parameter real np = 1.55 from (0:inf);
    parameter real vsg0 = 0.5 from (0:inf);

    // mirror ratios to the bias: I_D0, I_E0, the MN0 diode, the cascode bias chain (MNC, and MPC through MN2),
    // T5 to T1, I_K, T8 to T7 and the gain from T7 to the output
    parameter real r_d0 = 2.3 from (0:inf);
    parameter real r_e0 = 0.2 from (0:inf);
    parameter real r_mn0 = 0.4 from [0:inf);
    parameter real r_nc = 0.5 from [0:inf);
    parameter real r_5 = 1.0 from (0:inf);
    parameter real r_k = 0.1 from (0:inf);
    parameter real r_8 = 2.0 from [0:inf);
    parameter real gain = 4.0 from (0:inf);

    // dead zone of the rectifier, d = 1 - I6/I5 at rest
    parameter real dead = 0.13 from [0:1);

    // T1: slope factor in weak inversion, specific current, and node 2's level where it carries I_D0 at ibias_nom
    parameter real n1 = 1.2 from (0:inf);
    parameter real is1 = 1e-8 from (0:inf);
    parameter real v20 = 0.5 from (-inf:inf);

    // T2: gate coupling, source slope in weak inversion, specific current, and node 1's level where it carries
    // I_E0 with its source at v20
    parameter real kappa = 0.89 from (0:inf);
    parameter real m2 = 1.02 from (0:inf);
    parameter real is2 = 1e-7 from (0:inf);
    parameter real v10 = 0.6 from (-inf:inf);

    // output conductances of node 1 and node 2 at ibias_nom; they scale with the bias
    parameter real g1 = 3.5e-12 from [0:inf);
    parameter real g2 = 1.4e-12 from [0:inf);

    // T7: slope factor, and the rectifier node's level where it carries I_K of ibias_nom
    parameter real n7 = 1.34 from (0:inf);
    parameter real vr7 = 0.38 from (-inf:inf);

    // T9: slope factor, and the output level where it carries I_K of ibias_nom
    parameter real n9 = 1.4 from (0:inf);
    parameter real vout0 = 0.39 from (-inf:inf);

    // capacitance of node 1, node 2, the rectifier node and the output, with the devices' and the wiring's
    parameter real c1 = 1.5e-12 from (0:inf);
    parameter real c2 = 6e-12 from (0:inf);
    parameter real cr = 60e-15 from [0:inf);
    parameter real co = 9e-12 from (0:inf);

    real a1, a2, gleak, ib, scale, v1, v2, vr, vo, it1, it2, i5, i6, i7, it9;

    analog begin
        // a thousandth of the simulator's gmin across every node, so that the matrix is never singular where
        // every current is exponentially small (ngspice adds its gmin to its own devices only)
        gleak = 1e-3 * $simparam("gmin", 1e-12);

        v1 = V(node1, vss);
        v2 = V(bp, vss);
        vr = V(rnode, vss);
        vo = V(out, vss);

        // bias diode, and the scale of every mirror
        ib = ibias_nom * `safe_exp((V(vdd, ibias) - vsg0) / (np * vt), 40.0);
        scale = ib / ibias_nom;

        // state equation (1): T1 sinks node 1, the follower T2 feeds node 2, the mirrors feed and sink them;
        // a1 and a2 put each law through its measured point
        a1 = ln(exp(sqrt(r_d0 * ibias_nom / is1)) - 1.0);
        a2 = ln(exp(sqrt(r_e0 * ibias_nom / is2)) - 1.0);
        it1 = is1 * pow(`softplus((v2 - v20) / (2.0 * n1 * vt) + a1), 2.0);
        it2 = is2 * pow(`softplus((kappa * (v1 - v10) - (v2 - v20)) / (2.0 * m2 * vt) + a2), 2.0);

        // rectifier (4): T6 sources I6 short of I5 by the dead zone, T5 copies T1 until its drain falls to a few
        // Vt, and T7 takes what T5 leaves
        i6 = (1.0 - dead) * r_5 * r_d0 * ib;
        i5 = r_5 * it1 * (1.0 - `safe_exp(-vr / vt, 10.0));
        i7 = r_k * ibias_nom * `safe_exp((vr - vr7) / (n7 * vt), 40.0);

        // lowpass (5): I_K and the mirrored I7 into the output, T9 out of it
        it9 = r_k * ibias_nom * `safe_exp((vo - vout0) / (n9 * vt), 40.0);

        I(vdd, ibias) <+ ib + gleak * V(vdd, ibias);
        I(vdd, node1) <+ r_d0 * ib;
        I(node1, vss) <+ it1 + g1 * scale * (v1 - v10) + c1 * ddt(v1) + gleak * v1;
        I(vdd, bp) <+ it2;
        I(bp, vss) <+ r_e0 * ib + g2 * scale * (v2 - v20) + c2 * ddt(v2) + gleak * v2;
        I(vdd, rnode) <+ i6;
        I(rnode, vss) <+ i5 + i7 + cr * ddt(vr) + gleak * vr;
        I(vdd, out) <+ r_k * ib + gain * i7;
        I(out, vss) <+ it9 + co * ddt(vo) + gleak * vo;

        // the branches that only draw supply current: MN0, the cascode bias chain, and T8 through MR0
        I(vdd, vss) <+ (r_mn0 + 2.0 * r_nc) * ib + r_8 * i7;
    end
endmodule
