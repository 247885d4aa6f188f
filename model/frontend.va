// Envelope model of the UHF RFID power front end: supply against carrier amplitude
`include "constants.vams"
`include "disciplines.vams"

module frontend(AMP, VDD, VSS);
    inout AMP, VDD, VSS;
    electrical AMP, VDD, VSS;

    // bridge and pin clamps, AMP in Vpp of the antenna EMF
    parameter real voc_offset = -0.316;   // V
    parameter real voc_gain = 0.379;      // V per Vpp
    parameter real g_offset = -4.1e-5;    // S
    parameter real g_gain = 8.5e-5;       // S per Vpp
    parameter real knee = 0.0506;         // V

    // limiter, divider and shunt
    parameter real r_divider = 3.25e6;    // Ohm
    parameter real i_shunt = 1e-6;        // A
    parameter real v_shunt = 2.0;         // V
    parameter real slope_shunt = 0.1;     // V

    // bias, reset and rail clamp
    parameter real i_bias = 1e-6;         // A
    parameter real v_bias = 0.9;          // V
    parameter real slope_bias = 0.05;     // V
    parameter real g_leak = 1e-8;         // S
    parameter real g_bias = 0.0;          // S

    // storage capacitor C1
    parameter real c_storage = 10e-12;    // F

    real amplitude, supply;
    real open_circuit, conductance, overdrive, i_bridge;
    real shunt_drive, i_limiter, i_q;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        amplitude = V(AMP, VSS);
        supply = V(VDD, VSS);

        // bridge: a conductance into the open-circuit level, with a smooth knee
        open_circuit = voc_offset + voc_gain*amplitude;
        conductance = max(g_offset + g_gain*amplitude, 0.0);
        overdrive = (open_circuit - supply)/knee;
        i_bridge = conductance*knee*softplus(overdrive);

        // limiter: divider current and the shunt in EKV form
        shunt_drive = softplus((supply - v_shunt)/(2.0*slope_shunt));
        i_limiter = supply/r_divider + i_shunt*shunt_drive*shunt_drive;

        // quiescent: the bias and the released reset once they start, and leakage
        i_q = (i_bias + g_bias*supply)/(1.0 + exp((v_bias - supply)/slope_bias)) + g_leak*supply;

        I(VDD, VSS) <+ i_limiter + i_q - i_bridge;
        I(VDD, VSS) <+ ddt(c_storage*V(VDD, VSS));
    end
endmodule
