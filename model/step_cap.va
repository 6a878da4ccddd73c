// gastrel model step cap
`include "disciplines.vams"

// Caps the transient's time step at tmax while en is above 0.5 V, and leaves it free below.
module step_cap(en);
    inout en;
    electrical en;
    parameter real tmax = 5e-12 from (0:inf);

    analog begin
        if (V(en) > 0.5)
            $bound_step(tmax);
    end
endmodule
