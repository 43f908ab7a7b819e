// pucbandgap behavioural model

`include "constants.vams"
`include "disciplines.vams"

module pucbandgap_model(vdd, vss, vref, iptat1, iptat2, trim4, trim3, trim2, trim1, trim0, en);
    inout vdd, vss, vref, iptat1, iptat2;
    input trim4, trim3, trim2, trim1, trim0, en;
    electrical vdd, vss, vref, iptat1, iptat2, trim4, trim3, trim2, trim1, trim0, en;

    // Q2 base-emitter voltage
    parameter real vbe_vg0 = 1.12;
    parameter real vbe_ref = 0.68;
    parameter real vbe_xti = 3.0;
    parameter real vbe_c2 = 0.0;

    // Q2 to Q1 difference, in units of VT
    parameter real dvbe_a0 = 1.386294361;
    parameter real dvbe_a1 = 0.0;
    parameter real dvbe_a2 = 0.0;
    parameter real dvbe_a3 = 0.0;

    // node A to node B offset
    parameter real vos_a0 = 0.0;
    parameter real vos_a1 = 0.0;
    parameter real vos_a2 = 0.0;

    // output to R1 current ratio
    parameter real k3_a0 = 0.5;
    parameter real k3_a1 = 0.0;
    parameter real k3_a2 = 0.0;
    parameter real k3_rho = 0.0;
    parameter real rho_ref = 29.0;

    // R2 to R1 ratio, fixed part and trim steps
    parameter real rho_base_a0 = 27.0;
    parameter real rho_base_a1 = 0.0;
    parameter real rho_base_a2 = 0.0;
    parameter real rho_b4_a0 = 2.0;
    parameter real rho_b4_a1 = 0.0;
    parameter real rho_b4_a2 = 0.0;
    parameter real rho_b3_a0 = 1.0;
    parameter real rho_b3_a1 = 0.0;
    parameter real rho_b3_a2 = 0.0;
    parameter real rho_b2_a0 = 0.5;
    parameter real rho_b2_a1 = 0.0;
    parameter real rho_b2_a2 = 0.0;
    parameter real rho_b1_a0 = 0.25;
    parameter real rho_b1_a1 = 0.0;
    parameter real rho_b1_a2 = 0.0;
    parameter real rho_b0_a0 = 0.125;
    parameter real rho_b0_a1 = 0.0;
    parameter real rho_b0_a2 = 0.0;

    // R1 and its temperature coefficients
    parameter real r1_a0 = 36e3 from (0:inf);
    parameter real r1_a1 = 0.0;
    parameter real r1_a2 = 0.0;

    // PTAT output mirror ratios
    parameter real kp1_a0 = 1.0;
    parameter real kp1_a1 = 0.0;
    parameter real kp1_a2 = 0.0;
    parameter real kp2_a0 = 1.0;
    parameter real kp2_a1 = 0.0;
    parameter real kp2_a2 = 0.0;

    // supply
    parameter real lr = 0.0;
    parameter real vdd_fit = 3.3;
    parameter real iq_a0 = 3.5e-6;
    parameter real iq_a1 = 0.0;
    parameter real iq_a2 = 0.0;
    parameter real iq_off = 0.0 from [0:inf);

    // output and pins
    parameter real cout = 7.7e-12 from [0:inf);
    parameter real vcomp = 0.4 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    // mismatch offsets
    parameter real mm_vos = 0.0;
    parameter real mm_k3 = 0.0;
    parameter real mm_ratio = 0.0 from (-1:inf);
    parameter real mm_is = 0.0 from (-1:inf);
    parameter real mm_rho = 0.0;
    parameter real mm_kp1 = 0.0;
    parameter real mm_kp2 = 0.0;

    real T, tref, dT, VT, supply, on;
    real bit4, bit3, bit2, bit1, bit0;
    real VBE2, dVBE, Vos, rho, k3, R1, x, loop, I1, vref_target;
    real kp1, kp2, iq;

    analog begin
        tref = 300.15;
        T = $temperature;
        dT = T - tref;
        VT = `P_K * T / `P_Q;
        supply = V(vdd, vss);

        // Read the trim pins
        // Each bit is a smooth step at half the supply, so the Jacobian stays continuous.
        bit4 = 0.5 * (1 + tanh((V(trim4, vss) - supply / 2) / vlogic));
        bit3 = 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / vlogic));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / vlogic));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / vlogic));
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / vlogic));

        // Read the enable pin
        // The IP runs in proportion to this smooth step, with no timer or event.
        on = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / vlogic));

        // Bipolar voltages
        VBE2 = vbe_vg0 - (vbe_vg0 - vbe_ref) * T / tref - vbe_xti * VT * ln(T / tref) + vbe_c2 * dT * dT;
        dVBE = VT * (dvbe_a0 + dvbe_a1 * dT + dvbe_a2 * dT * dT + dvbe_a3 * dT * dT * dT);
        x = VT * (ln(1 + mm_ratio) - ln(1 + mm_is));

        // Loop offset and ratios
        Vos = vos_a0 + vos_a1 * dT + vos_a2 * dT * dT;
        rho = rho_base_a0 + rho_base_a1 * dT + rho_base_a2 * dT * dT
            + bit4 * (rho_b4_a0 + rho_b4_a1 * dT + rho_b4_a2 * dT * dT)
            + bit3 * (rho_b3_a0 + rho_b3_a1 * dT + rho_b3_a2 * dT * dT)
            + bit2 * (rho_b2_a0 + rho_b2_a1 * dT + rho_b2_a2 * dT * dT)
            + bit1 * (rho_b1_a0 + rho_b1_a1 * dT + rho_b1_a2 * dT * dT)
            + bit0 * (rho_b0_a0 + rho_b0_a1 * dT + rho_b0_a2 * dT * dT);
        k3 = k3_a0 + k3_a1 * dT + k3_a2 * dT * dT + k3_rho * (rho - rho_ref);
        R1 = r1_a0 * (1 + r1_a1 * dT + r1_a2 * dT * dT);

        // Loop current and output voltage
        loop = dVBE + x + Vos + mm_vos;
        I1 = loop / R1;
        // A pair offset scales I1 and Q2's current with it, which moves VBE2 by VT ln of the ratio.
        vref_target = VBE2 + x + VT * ln(loop / (loop - mm_vos))
            + k3 * (1 + mm_k3) * rho * (1 + mm_rho) * loop + lr * (supply - vdd_fit);

        // Drive vref through R2, toward vss in power-down
        I(vref, vss) <+ (V(vref, vss) - on * vref_target) / (rho * R1);
        I(vref, vss) <+ cout * ddt(V(vref, vss));

        // Source the PTAT outputs
        // tanh(3 v / vcomp) holds 99.5 % of the current at vcomp of headroom.
        kp1 = (kp1_a0 + kp1_a1 * dT + kp1_a2 * dT * dT) * (1 + mm_kp1);
        kp2 = (kp2_a0 + kp2_a1 * dT + kp2_a2 * dT * dT) * (1 + mm_kp2);
        I(vdd, iptat1) <+ on * I1 * kp1 * tanh(3 * V(vdd, iptat1) / vcomp);
        I(vdd, iptat2) <+ on * I1 * kp2 * tanh(3 * V(vdd, iptat2) / vcomp);

        // Draw the bias current
        iq = iq_a0 + iq_a1 * dT + iq_a2 * dT * dT;
        I(vdd, vss) <+ on * iq + (1 - on) * iq_off;
    end
endmodule
