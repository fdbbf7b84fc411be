// kotare-lna behavioural model

`include "disciplines.vams"
`include "constants.vams"

module kotare_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical u, u3, z, w, w3, lin, lout;

    // input admittance at the reference frequency
    parameter real fref = 5.2e9 from (0:inf);
    parameter real gin = 0.02 from [0:inf);
    parameter real bin = 0.0;

    // first stage, source into Z
    parameter real tin = 0.0 from [0:inf);
    parameter real gm1 = 0.05;
    parameter real gm3 = 0.0;
    parameter real t3 = 0.0 from [0:inf);
    parameter real gz = 0.02 from (0:inf);
    parameter real cz = 0.0 from [0:inf);

    // output stage, Z into RFOUT
    parameter real tout = 0.0 from [0:inf);
    parameter real gmo1 = 0.05;
    parameter real gmo3 = 0.0;
    parameter real to3 = 0.0 from [0:inf);
    parameter real gout = 1e-3 from (0:inf);
    parameter real bout = 0.0;

    // DAC current at the code, for the record
    parameter real i3 = 0.0;

    real omega, vu, vu3, vw, vw3;

    analog begin
        omega = 2 * `M_PI * fref;

        // input port: gin with a capacitance or an inductance that gives bin at fref
        I(rfin) <+ gin * V(rfin);
        // A negative susceptance is a shunt inductance, whose current is V(lin) in amperes.
        if (bin >= 0) begin
            I(rfin) <+ bin / omega * ddt(V(rfin));
            I(lin) <+ V(lin);
        end else begin
            I(rfin) <+ V(lin);
            I(lin) <+ -V(rfin) + ddt(V(lin)) / (-bin * omega);
        end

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
        I(rfout) <+ gout * V(rfout);
        if (bout >= 0) begin
            I(rfout) <+ bout / omega * ddt(V(rfout));
            I(lout) <+ V(lout);
        end else begin
            I(rfout) <+ V(lout);
            I(lout) <+ -V(rfout) + ddt(V(lout)) / (-bout * omega);
        end
    end
endmodule
