// anavarlc tank as a van der Pol oscillator: the code's capacitance, the tank's loss and the
// cross-coupled pair across P and N, for use with the coil subcircuit. All parameters are
// differential (between P and N): c is half the per-side capacitance.

`include "constants.vams"
`include "disciplines.vams"

module anavarlc_dco(p, n);
    inout p, n;
    electrical p, n;

    (* type = "instance" *) parameter real c = 1.0e-12 from (0:inf);     // F, tank capacitance of the code
    (* type = "instance" *) parameter real g = 1.0e-3 from [0:inf);      // S, tank loss beside the coil's series resistance
    (* type = "instance" *) parameter real g1 = 5.0e-3 from [0:inf);     // S, pair small-signal negative conductance
    (* type = "instance" *) parameter real g3 = 5.0e-3 from [0:inf);     // A/V^3, pair compression

    real v;

    analog begin
        v = V(p, n);

        // i = C dv/dt + G v - g1 v + g3 v^3
        I(p, n) <+ c * ddt(v);
        I(p, n) <+ g * v;
        I(p, n) <+ -g1 * v + g3 * v * v * v;
    end
endmodule
