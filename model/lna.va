// arbtunedlna behavioural model

`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical d1, d2;

    // stage 1, source EMF to d1
    parameter real k1 = 1.0 from (0:inf);
    parameter real f01 = 2.44e9 from (0:inf);
    parameter real q1 = 2.0 from [1:100];
    parameter real c31 = 0.0;

    // stage 1 in low gain, with the shunt on d1
    parameter real k1_lg = 1.0 from (0:inf);
    parameter real f01_lg = 2.44e9 from (0:inf);
    parameter real q1_lg = 1.0 from [0.5:100];
    parameter real c31_lg = 0.0;

    // stage 2, d1 to RFOUT into 50 ohm
    parameter real k2 = 1.0 from (0:inf);
    parameter real q2 = 4.0 from [1:100];
    parameter real k2_tilt = 0.0;
    parameter real q2_tilt = 0.0;
    parameter real c32 = 0.0;
    parameter real f02_0 = 2.44e9 from (0:inf);
    parameter real f02_1 = 2.44e9 from (0:inf);
    parameter real f02_2 = 2.44e9 from (0:inf);
    parameter real f02_3 = 2.44e9 from (0:inf);
    parameter real f02_4 = 2.44e9 from (0:inf);
    parameter real f02_5 = 2.44e9 from (0:inf);
    parameter real f02_6 = 2.44e9 from (0:inf);
    parameter real f02_7 = 2.44e9 from (0:inf);
    parameter real f02_8 = 2.44e9 from (0:inf);
    parameter real f02_9 = 2.44e9 from (0:inf);
    parameter real f02_10 = 2.44e9 from (0:inf);
    parameter real f02_11 = 2.44e9 from (0:inf);
    parameter real f02_12 = 2.44e9 from (0:inf);
    parameter real f02_13 = 2.44e9 from (0:inf);
    parameter real f02_14 = 2.44e9 from (0:inf);
    parameter real f02_15 = 2.44e9 from (0:inf);

    // trim code, and gain mode (1 for low gain)
    parameter integer code = 0 from [0:15];
    parameter integer mode = 0 from [0:1];

    // The tank resistance only normalises the internal nodes, so its value
    // never shows at the ports.
    localparam real r_tank = 1.0e3;
    localparam real r_port = 50.0;
    localparam real f_ref = 2.44e9;

    real k1_mode, f01_mode, q1_mode, c31_mode;
    real f02, k2_code, q2_code, gm1, c1, l1, gm2, c2, l2, emf, v1;

    analog begin
        // pick the trim code's centre
        case (code)
            0: f02 = f02_0;
            1: f02 = f02_1;
            2: f02 = f02_2;
            3: f02 = f02_3;
            4: f02 = f02_4;
            5: f02 = f02_5;
            6: f02 = f02_6;
            7: f02 = f02_7;
            8: f02 = f02_8;
            9: f02 = f02_9;
            10: f02 = f02_10;
            11: f02 = f02_11;
            12: f02 = f02_12;
            13: f02 = f02_13;
            14: f02 = f02_14;
            default: f02 = f02_15;
        endcase

        // pick the gain mode's stage 1
        if (mode == 1) begin
            k1_mode = k1_lg;
            f01_mode = f01_lg;
            q1_mode = q1_lg;
            c31_mode = c31_lg;
        end else begin
            k1_mode = k1;
            f01_mode = f01;
            q1_mode = q1;
            c31_mode = c31;
        end

        // size the tanks
        gm1 = k1_mode / r_tank;
        c1 = q1_mode / (2 * `M_PI * f01_mode * r_tank);
        l1 = 1 / (pow(2 * `M_PI * f01_mode, 2) * c1);
        // Gain and Q at each code follow the code's centre by a power law, because
        // the trim changes C2 alone while the Cc divider and the output match
        // change with frequency. k2 and q2 hold at 2.44 GHz.
        k2_code = k2 * pow(f02 / f_ref, k2_tilt);
        q2_code = q2 * pow(f02 / f_ref, q2_tilt);
        gm2 = k2_code / r_tank;
        c2 = q2_code / (2 * `M_PI * f02 * r_tank);
        l2 = 1 / (pow(2 * `M_PI * f02, 2) * c2);

        // load the input with 50 ohm
        I(rfin) <+ V(rfin) / r_port;
        emf = 2 * V(rfin);

        // drive the d1 tank from the EMF
        I(d1) <+ -gm1 * (emf + c31_mode * pow(emf, 3));
        I(d1) <+ V(d1) / r_tank + c1 * ddt(V(d1)) + idt(V(d1)) / l1;

        // drive the d2 tank from d1
        v1 = V(d1);
        I(d2) <+ -gm2 * (v1 + c32 * pow(v1, 3));
        I(d2) <+ V(d2) / r_tank + c2 * ddt(V(d2)) + idt(V(d2)) / l2;

        // source twice the d2 voltage behind 50 ohm
        I(rfout) <+ (V(rfout) - 2 * V(d2)) / r_port;
    end
endmodule
