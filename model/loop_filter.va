// gastrel loop filter
`include "disciplines.vams"

// Loop capacitor on vctrl; the pump's current enters the node from outside. r_hold gives the
// operating point a path to v_hold (under 2 pA inside the window).
module loop_filter(vc);
    inout vc;
    electrical vc;
    parameter real c_loop = 500e-15 from (0:inf);
    parameter real r_hold = 1e11 from (0:inf);
    parameter real v_hold = 0.35;

    analog begin
        I(vc) <+ c_loop * ddt(V(vc));
        I(vc) <+ (V(vc) - v_hold) / r_hold;
    end
endmodule
