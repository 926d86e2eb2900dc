// anavarlc tank beside the coil subcircuit, as a van der Pol element between P and N

`include "constants.vams"
`include "disciplines.vams"

module anavarlc_dco(p, n);
    inout p, n;
    electrical p, n;

    // F, the code's capacitance, half the per-side figure
    (* type = "instance" *) parameter real c = 1.0e-12 from (0:inf);
    // S, tank loss beside the coil's series resistance
    (* type = "instance" *) parameter real g = 1.0e-3 from [0:inf);
    // S, small-signal negative conductance of the pair
    (* type = "instance" *) parameter real g1 = 5.0e-3 from [0:inf);
    // A/V^3, compression of the pair
    (* type = "instance" *) parameter real g3 = 5.0e-3 from [0:inf);

    real v;

    analog begin
        v = V(p, n);

        // i = c dv/dt + g v - g1 v + g3 v^3
        I(p, n) <+ c * ddt(v);
        I(p, n) <+ g * v;
        I(p, n) <+ -g1 * v + g3 * v * v * v;
    end
endmodule
