// gm_obccp behavioural model: odd-polynomial transconductor into a floating load
`include "constants.vams"
`include "disciplines.vams"

module obccp(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical u;

    // transconductance, (I1 - I2) / 2 against inp - inn
    parameter real g1 = 12.57e-6;
    parameter real g3 = 0.0;
    parameter real g5 = 0.0;

    // excess phase as a second pole on the input
    parameter real fp = 1e12 from (0:inf);

    // output conductance a side (go/2 across the pair), capacitances to vss
    parameter real go = 0.0;
    parameter real cin = 0.0;
    parameter real cout = 0.0;

    // common mode held at vocm, standing in for the macro's CMFB
    parameter real vocm = 0.9;
    parameter real gcm = 1e-4;

    // the pole node runs at the scale of the cell's own currents
    parameter real gu = 1e-6;

    real vd, id, vcm;

    analog begin
        I(u, vss) <+ gu * (V(u, vss) - V(inp, inn));
        I(u, vss) <+ gu / (`M_TWO_PI * fp) * ddt(V(u, vss));

        vd = V(u, vss);
        id = g1 * vd + g3 * pow(vd, 3) + g5 * pow(vd, 5);
        I(outn, outp) <+ id;
        I(outp, outn) <+ 0.5 * go * V(outp, outn);

        vcm = 0.5 * (V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ gcm * (vcm - vocm);
        I(outn, vss) <+ gcm * (vcm - vocm);

        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
    end
endmodule
