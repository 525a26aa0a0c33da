// Time-step limit

`include "disciplines.vams"

module step_limit(enable);
    inout enable;
    electrical enable;
    parameter real step = 0.099e-12 from (0:inf);

    // bound every step while enable is high
    analog begin
        if (V(enable) > 0.5)
            $bound_step(step);
    end
endmodule
