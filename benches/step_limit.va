// Time-step limit

`include "disciplines.vams"

module step_limit(step);
    inout step;
    electrical step;

    // bound every step to V(step) picoseconds while V(step) is positive
    analog begin
        if (V(step) > 0)
            $bound_step(V(step) * 1e-12);
    end
endmodule
