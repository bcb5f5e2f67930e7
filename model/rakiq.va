`include "constants.vams"
`include "disciplines.vams"

module rakiq(iin, vcm, out, vss);
    inout iin, vcm, out, vss;
    electrical iin, vcm, out, vss;

    // filter nodes, at rest at the level of vss
    electrical f, z;

    // internal currents, held as voltages across 1 MOhm so that they sit far above the voltage tolerance
    electrical pin, port1, port2, port3, sensed, transfer;

    // function select, as fsel of rakiq_top
    (* type="instance" *) parameter integer fsel = 1 from [0:7];

    // input follower: input impedance, port gains and lags
    parameter real rin = 2e3 from (0:inf);
    parameter real lin = 0 from [0:inf);
    parameter real a1 = 1 from [0:inf);
    parameter real a1x = 2 from [0:inf);
    parameter real a2 = 1 from [0:inf);
    parameter real a3 = 1 from [0:inf);
    parameter real tau1 = 0 from [0:inf);
    parameter real tau1x = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real ibq = 0.65e-6 from (0:inf);

    // f-stage: If = vq sinh(v/vq) / rf + h2 v^2 + q2 d(v^2)/dt, sensed with a lag
    parameter real rf = 25e3 from (0:inf);
    parameter real vq = 0.033 from (0:inf);
    parameter real h2 = 0;
    parameter real q2 = 0;
    parameter real taux = 0 from [0:inf);
    parameter real kz = 1;
    parameter real kzc = 1;

    // transconductor: two tanh pairs with opposite offsets, gm at the origin
    parameter real gm = 10e-6 from (0:inf);
    parameter real vs = 0.07 from (0:inf);
    parameter real vo = 0 from [0:inf);
    parameter real taug = 0 from [0:inf);

    // terminal parasitics, the capacitors and the output bias into iout
    parameter real cf = 0;
    parameter real gf = 0;
    parameter real cz = 0;
    parameter real gz = 0;
    parameter real czf = 0;
    parameter real cout = 0;
    parameter real gout = 0;
    parameter real c1 = 60e-12 from (0:inf);
    parameter real c2 = 15e-12 from (0:inf);
    parameter real iout_dc = 0;
    parameter real vout_dc = 0;

    // noise densities: A^2/Hz, V^2/Hz for the follower's input voltage, and A^2 at 1 Hz for the flicker term
    parameter real noise_pin = 0 from [0:inf);
    parameter real noise_vin = 0 from [0:inf);
    parameter real noise_fstage = 0 from [0:inf);
    parameter real noise_f = 0 from [0:inf);
    parameter real noise_z = 0 from [0:inf);
    parameter real noise_out = 0 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);

    localparam real rs = 1e6;

    real on1, on1x, on2, on3;
    real gain1, lag1, ipin, idiode, icopy, slow, i1, i2, i3, ifx, ix, it, vf, vzn;

    analog begin
        // ports of each function
        on1 = 0; on1x = 0; on2 = 0; on3 = 0;
        case (fsel)
            0: on2 = 1;
            1: on1 = 1;
            2: begin on1 = 1; on2 = 1; on3 = 1; end
            3: begin on1 = 1; on3 = 1; end
            4: begin on1x = 1; on3 = 1; end
        endcase

        // follower: iin is held at vcm behind rin + s lin, and the pin current is copied to the ports
        ipin = V(pin) / rs;
        I(iin, vss) <+ ipin;
        I(pin) <+ V(pin) + lin / rin * ddt(V(pin)) - rs / rin * V(iin, vcm);
        I(pin) <+ white_noise(noise_vin * (rs / rin) * (rs / rin), "follower_voltage");
        I(vss, iin) <+ white_noise(noise_pin, "follower_current");

        // the copies are class A: their diode carries ibq less the pin current and cannot go below zero, and
        // the gate lines' poles follow that current, which gives the ports their second harmonic
        idiode = ibq - ipin;
        idiode = 0.5 * (idiode + sqrt(idiode * idiode + 4e-4 * ibq * ibq));
        icopy = (ibq - idiode) * rs;
        slow = ibq / idiode;

        // in all-pass port 1 is the doubled copy
        gain1 = on1 * a1 + on1x * a1x;
        lag1 = on1 * tau1 + on1x * tau1x;
        I(port1) <+ V(port1) + slow * lag1 * ddt(V(port1)) - gain1 * icopy;
        I(port2) <+ V(port2) + slow * tau2 * ddt(V(port2)) - (on2 * a2) * icopy;
        I(port3) <+ V(port3) + slow * tau3 * ddt(V(port3)) - (on3 * a3) * icopy;
        i1 = V(port1) / rs;
        i2 = V(port2) / rs;
        i3 = V(port3) / rs;
        I(vss, f) <+ i1;
        I(vss, z) <+ i2;
        I(vss, out) <+ i3;

        // f-stage: If leaves f into the x terminal, the z copy removes it from z and the zc copy from out
        vf = V(f, vss);
        ifx = vq * sinh(vf / vq) / rf + h2 * vf * vf;
        I(sensed) <+ V(sensed) + taux * ddt(V(sensed)) - rs * (ifx + q2 * ddt(vf * vf));
        I(sensed) <+ white_noise(noise_fstage * rs * rs, "fstage");
        I(f, vss) <+ V(sensed) / rs;
        I(z, vss) <+ kz * V(sensed) / rs;
        I(out, vss) <+ kzc * V(sensed) / rs;

        // transconductor: adds gm (Vz - vz) into f
        vzn = V(z, vss);
        it = gm * vs * cosh(vo / vs) * cosh(vo / vs);
        ix = it / 2 * (tanh((vzn - vo) / vs) + tanh((vzn + vo) / vs));
        I(transfer) <+ V(transfer) + taug * ddt(V(transfer)) - rs * ix;
        I(vss, f) <+ V(transfer) / rs;

        // capacitors and parasitics
        I(f, vss) <+ (c1 + cf) * ddt(vf) + gf * vf;
        I(z, vss) <+ (c2 + cz) * ddt(vzn) + gz * vzn;
        I(f, z) <+ czf * ddt(V(f, z));
        I(out, vss) <+ cout * ddt(V(out, vss)) + gout * (V(out, vss) - vout_dc);
        I(vss, out) <+ iout_dc;

        // noise into the filter nodes
        I(vss, f) <+ white_noise(noise_f, "node_f");
        I(vss, z) <+ white_noise(noise_z, "node_z");
        I(vss, out) <+ white_noise(noise_out, "output");
        I(vss, out) <+ flicker_noise(noise_flicker, 1, "output_flicker");
    end
endmodule
