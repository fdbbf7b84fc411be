// kotare-lna behavioural model

`include "disciplines.vams"
`include "constants.vams"

module kotare_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical u, u3, z, w, w3, lin, lout;

    // DAC current, the model's trim input, and the current that the fit is taken about
    (* type="instance" *) parameter real i3 = 1.5e-3 from (0:inf);
    parameter real i3ref = 1.5e-3 from (0:inf);

    // input admittance at the reference frequency
    // Each first-stage parameter is a quadratic in d = i3 / i3ref - 1, so
    // gin = gin_0 + gin_1 d + gin_2 d^2, and so on.
    parameter real fref = 5.2e9 from (0:inf);
    parameter real gin_0 = 0.02, gin_1 = 0.0, gin_2 = 0.0;
    parameter real bin_0 = 0.0, bin_1 = 0.0, bin_2 = 0.0;

    // first stage, source into Z
    parameter real tin_0 = 0.0, tin_1 = 0.0, tin_2 = 0.0;
    parameter real gm1_0 = 0.05, gm1_1 = 0.0, gm1_2 = 0.0;
    parameter real gm3_0 = 0.0, gm3_1 = 0.0, gm3_2 = 0.0;
    parameter real t3_0 = 0.0, t3_1 = 0.0, t3_2 = 0.0;
    parameter real gz_0 = 0.02, gz_1 = 0.0, gz_2 = 0.0;
    parameter real cz_0 = 0.0, cz_1 = 0.0, cz_2 = 0.0;

    // output stage, Z into RFOUT, which the DAC does not reach
    parameter real tout = 0.0 from [0:inf);
    parameter real gmo1 = 0.05;
    parameter real gmo3 = 0.0;
    parameter real to3 = 0.0 from [0:inf);
    parameter real gout = 1e-3 from (0:inf);
    parameter real bout = 0.0;

    real d, gin, bin, tin, gm1, gm3, t3, gz, cz;
    real omega, vu, vu3, vw, vw3;

    analog begin
        omega = 2 * `M_PI * fref;

        // first stage at the DAC current
        d = i3 / i3ref - 1;
        gin = gin_0 + gin_1 * d + gin_2 * d * d;
        bin = bin_0 + bin_1 * d + bin_2 * d * d;
        tin = max(tin_0 + tin_1 * d + tin_2 * d * d, 0);
        gm1 = gm1_0 + gm1_1 * d + gm1_2 * d * d;
        gm3 = gm3_0 + gm3_1 * d + gm3_2 * d * d;
        t3 = max(t3_0 + t3_1 * d + t3_2 * d * d, 0);
        gz = gz_0 + gz_1 * d + gz_2 * d * d;
        cz = max(cz_0 + cz_1 * d + cz_2 * d * d, 0);

        // input port: gin with a capacitance or a shunt inductance that gives bin at fref
        // The inductance's current is V(lin) in amperes. With a positive bin it
        // is made so large (1 nS at fref) that it leaves only its DC short.
        I(rfin) <+ gin * V(rfin) + max(bin, 0) / omega * ddt(V(rfin));
        I(rfin) <+ V(lin);
        I(lin) <+ -V(rfin) + ddt(V(lin)) / (max(-bin, 1e-9) * omega);

        // input pole
        I(u) <+ V(u) - V(rfin) + tin * ddt(V(u));

        // all-pass (1 - s t3) / (1 + s t3) ahead of the cubic term
        // The products lag or lead the fundamental (AM-PM), which a real
        // polynomial alone can't give.
        I(u3) <+ V(u3) - V(u) + t3 * ddt(V(u3));
        vu = V(u);
        vu3 = 2 * V(u3) - vu;

        // first-stage transconductance into the load at Z
        I(z) <+ -(gm1 * vu + gm3 * vu3 * vu3 * vu3);
        I(z) <+ gz * V(z) + cz * ddt(V(z));

        // output-stage input pole
        I(w) <+ V(w) - V(z) + tout * ddt(V(w));

        // all-pass ahead of the output stage's cubic term
        I(w3) <+ V(w3) - V(w) + to3 * ddt(V(w3));
        vw = V(w);
        vw3 = 2 * V(w3) - vw;

        // output-stage transconductance into its own admittance
        I(rfout) <+ -(gmo1 * vw + gmo3 * vw3 * vw3 * vw3);
        I(rfout) <+ gout * V(rfout) + max(bout, 0) / omega * ddt(V(rfout));
        I(rfout) <+ V(lout);
        I(lout) <+ -V(rfout) + ddt(V(lout)) / (max(-bout, 1e-9) * omega);
    end
endmodule
