// One rosedge pixel as the equations of its blocks. Currents are in amperes; the diffusor node and the
// PH2 state carry 1 V for each microampere of H and L. The pixel subtracts a*H and k*L from its own light
// and adds I_s, clamps the sum at zero as the one-quadrant PH1 diode does, and mirrors it to the output.

`include "constants.vams"
`include "disciplines.vams"

module rosedge_pixel(pd, dnode, dleft, dright, out);
    inout pd, dnode, dleft, dright, out;
    electrical pd, dnode, dleft, dright, out;
    electrical state;

    // from the block runs at the corner
    parameter real tau = 20e-6 from (0:inf);
    parameter real ratio1 = 0.5 from (0:inf);
    parameter real ratio2 = 2 from (0:inf);
    parameter real ratio3 = 4 from (0:inf);
    parameter real a = 0.5 from [0:1];
    parameter real k = 0.3 from [0:1];
    parameter real is = 2e-9 from [0:inf);
    parameter real gain = 5 from (0:inf);
    parameter real lambda = 1.5 from (0:inf);
    parameter real copy_ph1 = 1 from (0:inf);
    parameter real copy_dif = 1 from (0:inf);
    parameter real copy_ph2 = 1 from (0:inf);

    // time-constant code, tau_sel[1:0]; ratio1 to ratio3 are tau at codes 1 to 3 over tau at code 0
    parameter integer code = 0 from [0:3];

    // The light enters through 1 kohm, so 300 nA lifts the input by 0.3 mV.
    parameter real rin = 1e3 from (0:inf);
    // corner of the clamp, far below I_s
    parameter real corner = 10e-12 from (0:inf);

    localparam real gv = 1e-6;

    real light, glat, h, l, total, ph1, tau_code;

    analog begin
        // photo input and its three copies
        light = V(pd) / rin;
        I(pd) <+ V(pd) / rin;

        // Diffusor node: the copy flows in, H leaves through gv. Each pixel holds half of the link to
        // either neighbour, so two adjacent halves make glat, and r = exp(-1/lambda) solves the network.
        glat = gv / (2 * (cosh(1 / lambda) - 1));
        I(dnode) <+ gv * V(dnode) - copy_dif * light;
        I(dleft, dnode) <+ 0.5 * glat * V(dleft, dnode);
        I(dright, dnode) <+ 0.5 * glat * V(dright, dnode);
        h = gv * V(dnode);

        // PH2: tau_code dL/dt = I_in - L
        case (code)
            1: tau_code = ratio1 * tau;
            2: tau_code = ratio2 * tau;
            3: tau_code = ratio3 * tau;
            default: tau_code = tau;
        endcase
        I(state) <+ gv * V(state) - copy_ph2 * light + ddt(gv * tau_code * V(state));
        l = gv * V(state);

        // PH1: the sum, clamped at zero
        total = copy_ph1 * light - a * h - k * l + is;
        ph1 = 0.5 * (total + sqrt(total * total + corner * corner));

        // readout mirror into the output pin
        I(out) <+ gain * ph1;
    end
endmodule
