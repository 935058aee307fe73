// vibtrim behavioural model

`include "constants.vams"
`include "disciplines.vams"

module vibtrim_lna(rf, out);
    inout rf, out;
    electrical rf, out;
    electrical block, gate, plate, drn, shunt;
    branch (rf, block) gate_loop;
    branch (gate, plate) gate_loss;
    branch (drn) drain_coil;
    branch (drn, shunt) shunt_loss;

    // coils of quality factor coil_q at f0
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real coil_q = 8 from (0:inf);
    parameter real lg = 16.5e-9 from (0:inf);
    parameter real ls = 0.05e-9 from [0:inf);
    parameter real ld = 6e-9 from (0:inf);

    // input loop: DC block and the rest of the core's series loss, then Ctot of the code
    // (Cgs plus the bank) with its own loss
    parameter real c_block = 2.5e-12 from (0:inf);
    parameter real r_block = 0;
    parameter real ctot = 230e-15 from (0:inf);
    parameter real r_gs = 0;

    // drain current against vgs, cubic term in A/V^3 and the cubic's part in quadrature, which
    // two tones bring out and one tone does not
    parameter real gm = 18e-3 from (0:inf);
    parameter real gm3 = 0;
    parameter real gm3_quadrature = 0;

    // drain node: its capacitance and the de-Q conductance, with Ld, and a cubic conductance in A/V^3
    parameter real c_tank = 0.7e-12 from (0:inf);
    parameter real g_tank = 3e-3 from [0:inf);
    parameter real g3_tank = 0;

    // bypass: the shunt across the tank, its series loss and DC block, and the node's cubic
    // conductance at the bypass swing in place of g3_tank
    parameter integer bypass = 0 from [0:1];
    parameter real r_shunt = 38 from (0:inf);
    parameter real c_shunt = 5.9e-12 from (0:inf);
    parameter real g3_bypass = 0;

    // follower's gain into the mixer load and the detector, and its cubic term in 1/V^2
    parameter real a_follower = 0.76;
    parameter real a3_follower = 0;

    // white input noise in series with the source, V^2/Hz
    parameter real noise_psd = 0 from [0:inf);

    real w0, r_loop, vgs, g3;

    analog begin
        w0 = 2 * `M_PI * f0;

        // series loop: coil losses, Re(Zin) = gm Ls / Ctot, Lg + Ls
        r_loop = w0 * (lg + ls) / coil_q + gm * ls / ctot + r_block;
        V(gate_loop) <+ r_loop * I(gate_loop) + (lg + ls) * ddt(I(gate_loop))
                        + white_noise(noise_psd, "input");
        I(block, gate) <+ c_block * ddt(V(block, gate));
        V(gate_loss) <+ r_gs * I(gate_loss);
        I(plate) <+ ctot * ddt(V(plate));

        // input device and cascode
        vgs = V(gate);
        I(drn) <+ gm * vgs + gm3 * vgs * vgs * vgs + gm3_quadrature / w0 * ddt(vgs * vgs * vgs);

        // drain tank
        I(drn) <+ g_tank * V(drn) + c_tank * ddt(V(drn));
        V(drain_coil) <+ w0 * ld / coil_q * I(drain_coil) + ld * ddt(I(drain_coil));

        // shunt, which carries no current in high gain
        I(shunt_loss) <+ V(shunt_loss) / r_shunt;
        I(shunt) <+ bypass * c_shunt * ddt(V(shunt));

        // drain node's cubic term of the mode
        g3 = bypass ? g3_bypass : g3_tank;
        I(drn) <+ g3 * V(drn) * V(drn) * V(drn);

        // follower
        V(out) <+ a_follower * V(drn) + a3_follower * V(drn) * V(drn) * V(drn);
    end
endmodule
