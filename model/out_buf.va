// out_buf behavioural model: differential gain with a cubic, level shift and output pole
`include "constants.vams"
`include "disciplines.vams"

module outbuf(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;

    // vod = a1 vid + a3 vid^3
    parameter real a1 = 0.989;
    parameter real a3 = 0.0;

    // output common mode vocm at input common mode vicm, moving with gain acm
    parameter real vicm = 0.9;
    parameter real vocm = 0.47;
    parameter real acm = 0.989;

    // Thevenin output: rout into the external load sets the bandwidth
    parameter real rout = 4e3 from (0:inf);
    parameter real cin = 0.0;

    real vid, vic, vod, voc;

    analog begin
        vid = V(inp, inn);
        vic = 0.5 * (V(inp, vss) + V(inn, vss));
        vod = a1 * vid + a3 * pow(vid, 3);
        voc = vocm + acm * (vic - vicm);

        I(outp, vss) <+ (V(outp, vss) - voc - 0.5 * vod) / rout;
        I(outn, vss) <+ (V(outn, vss) - voc + 0.5 * vod) / rout;

        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
    end
endmodule
