// Written by `rainlight views design/pixel.sizing`; `make veriloga` refreshes veriloga/rl_pixel.va
// rl_pixel as a log law fitted to the pixel predictor of rainlight-sizer at each corner:
// M1 W 9.5 L 0.25 in 2 fingers, M2 W 6 L 0.9, M3 W 1 L 0.55, D1 1.44 um2, 1300 nA a column

`include "disciplines.vams"
`include "constants.vams"

module rl_pixel(VDD, VSS, PD, SEL, COL);
    inout VDD, VSS, PD, SEL, COL;
    electrical VDD, VSS, PD, SEL, COL;

    // Process corner: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs
    parameter integer corner = 0 from [0:4];
    // The instance's offset in standard deviations of the pixel's offset
    (*type="instance"*) parameter real mismatch = 0;

    real v0_cold, v0_room, v0_hot, c1_cold, c1_room, c1_hot, c2_cold, c2_room, c2_hot, c3_cold, c3_room, c3_hot, c4_cold, c4_room, c4_hot, log_idark_cold, log_idark_room, log_idark_hot, vgs_cold, vgs_room, vgs_hot, supply_cold, supply_room, supply_hot, cpd_cold, cpd_room, cpd_hot, gout_cold, gout_room, gout_hot, sigma_cold, sigma_room, sigma_hot;
    real celsius, ut, v0, c1, c2, c3, c4, log_idark, vgs, supply, cpd, gout, sigma, idark, u, vout, selected;

    analog function real across;
        input t, cold, room, hot;
        real t, cold, room, hot;
        across = cold * (t - 27.0) * (t - 85.0) / ((-47.0) * (-105.0))
            + room * (t - (-20.0)) * (t - 85.0) / ((47.0) * (-58.0))
            + hot * (t - (-20.0)) * (t - 27.0) / ((105.0) * (58.0));
    endfunction

    analog begin
        if (corner == 0) begin
            // tt, -20 C
            v0_cold = 0.662478; c1_cold = -0.0480779; c2_cold = -0.000103476; c3_cold = -4.64793e-05;
            c4_cold = -5.86307e-05; log_idark_cold = -39.142; vgs_cold = 0.406681; supply_cold = 0.790988;
            cpd_cold = 1.26774e-14; gout_cold = 3.36432e-05; sigma_cold = 0.00419886;
            // tt, 27 C
            v0_room = 0.752781; c1_room = -0.0558412; c2_room = -0.000312321; c3_room = -6.09608e-05;
            c4_room = -4.60977e-05; log_idark_room = -32.5229; vgs_room = 0.34185; supply_room = 0.794467;
            cpd_room = 1.27293e-14; gout_room = 2.95356e-05; sigma_room = 0.00417327;
            // tt, 85 C
            v0_hot = 0.860478; c1_hot = -0.064918; c2_hot = -0.000686062; c3_hot = 1.30785e-05;
            c4_hot = -5.07213e-05; log_idark_hot = -26.3094; vgs_hot = 0.262981; supply_hot = 0.79941;
            cpd_hot = 1.27913e-14; gout_hot = 2.53511e-05; sigma_hot = 0.00413585;
        end else if (corner == 1) begin
            // ss, -20 C
            v0_cold = 0.61464; c1_cold = -0.0477533; c2_cold = -0.000104818; c3_cold = -9.95562e-05;
            c4_cold = -4.93415e-05; log_idark_cold = -39.142; vgs_cold = 0.433143; supply_cold = 0.78457;
            cpd_cold = 1.32725e-14; gout_cold = 3.3198e-05; sigma_cold = 0.00406467;
            // ss, 27 C
            v0_room = 0.704593; c1_room = -0.0557709; c2_room = -0.000300914; c3_room = -1.80258e-05;
            c4_room = -5.77639e-05; log_idark_room = -32.5229; vgs_room = 0.368899; supply_room = 0.788325;
            cpd_room = 1.33138e-14; gout_room = 2.90252e-05; sigma_room = 0.00404022;
            // ss, 85 C
            v0_hot = 0.81183; c1_hot = -0.0648445; c2_hot = -0.000579877; c3_hot = 3.73556e-05;
            c4_hot = -6.90876e-05; log_idark_hot = -26.3094; vgs_hot = 0.290211; supply_hot = 0.792281;
            cpd_hot = 1.33623e-14; gout_hot = 2.4769e-05; sigma_hot = 0.00400541;
        end else if (corner == 2) begin
            // ff, -20 C
            v0_cold = 0.710988; c1_cold = -0.0481361; c2_cold = -0.000180213; c3_cold = -3.22935e-05;
            c4_cold = -5.55852e-05; log_idark_cold = -39.142; vgs_cold = 0.379132; supply_cold = 0.798647;
            cpd_cold = 1.20431e-14; gout_cold = 3.40709e-05; sigma_cold = 0.00381852;
            // ff, 27 C
            v0_room = 0.801462; c1_room = -0.056034; c2_room = -0.000333669; c3_room = 1.71291e-05;
            c4_room = -6.32992e-05; log_idark_room = -32.5229; vgs_room = 0.314186; supply_room = 0.801391;
            cpd_room = 1.21035e-14; gout_room = 3.0039e-05; sigma_room = 0.00379264;
            // ff, 85 C
            v0_hot = 0.909322; c1_hot = -0.064739; c2_hot = -0.000810237; c3_hot = 5.03604e-06;
            c4_hot = -4.13169e-05; log_idark_hot = -26.3094; vgs_hot = 0.235307; supply_hot = 0.804584;
            cpd_hot = 1.21827e-14; gout_hot = 2.594e-05; sigma_hot = 0.00375309;
        end else if (corner == 3) begin
            // sf, -20 C
            v0_cold = 0.746907; c1_cold = -0.0478927; c2_cold = -0.000135544; c3_cold = -6.14911e-05;
            c4_cold = -5.75133e-05; log_idark_cold = -39.142; vgs_cold = 0.366737; supply_cold = 0.796908;
            cpd_cold = 1.1784e-14; gout_cold = 3.36477e-05; sigma_cold = 0.00387777;
            // sf, 27 C
            v0_room = 0.836948; c1_room = -0.0558829; c2_room = -0.000392238; c3_room = 2.21632e-05;
            c4_room = -5.94621e-05; log_idark_room = -32.5229; vgs_room = 0.302167; supply_room = 0.801567;
            cpd_room = 1.18479e-14; gout_room = 2.96254e-05; sigma_room = 0.00384924;
            // sf, 85 C
            v0_hot = 0.944102; c1_hot = -0.0643298; c2_hot = -0.000947206; c3_hot = 1.82271e-05;
            c4_hot = -3.96005e-05; log_idark_hot = -26.3094; vgs_hot = 0.223611; supply_hot = 0.801377;
            cpd_hot = 1.19363e-14; gout_hot = 2.55242e-05; sigma_hot = 0.0038069;
        end else if (corner == 4) begin
            // fs, -20 C
            v0_cold = 0.578104; c1_cold = -0.0477016; c2_cold = -0.000208895; c3_cold = -0.000158555;
            c4_cold = -2.52316e-05; log_idark_cold = -39.142; vgs_cold = 0.446246; supply_cold = 0.785601;
            cpd_cold = 1.35557e-14; gout_cold = 3.36974e-05; sigma_cold = 0.00390296;
            // fs, 27 C
            v0_room = 0.6684; c1_room = -0.0561053; c2_room = -0.000172133; c3_room = -5.89282e-06;
            c4_room = -6.70388e-05; log_idark_room = -32.5229; vgs_room = 0.381755; supply_room = 0.788216;
            cpd_room = 1.35905e-14; gout_room = 2.94937e-05; sigma_room = 0.00388194;
            // fs, 85 C
            v0_hot = 0.776569; c1_hot = -0.0652626; c2_hot = -0.000527246; c3_hot = 9.94889e-06;
            c4_hot = -5.85249e-05; log_idark_hot = -26.3094; vgs_hot = 0.302531; supply_hot = 0.792389;
            cpd_hot = 1.36343e-14; gout_hot = 2.52428e-05; sigma_hot = 0.00385176;
        end

        celsius = $temperature - `P_CELSIUS0;
        ut = $vt;
        v0 = across(celsius, v0_cold, v0_room, v0_hot);
        c1 = across(celsius, c1_cold, c1_room, c1_hot);
        c2 = across(celsius, c2_cold, c2_room, c2_hot);
        c3 = across(celsius, c3_cold, c3_room, c3_hot);
        c4 = across(celsius, c4_cold, c4_room, c4_hot);
        log_idark = across(celsius, log_idark_cold, log_idark_room, log_idark_hot);
        vgs = across(celsius, vgs_cold, vgs_room, vgs_hot);
        supply = across(celsius, supply_cold, supply_room, supply_hot);
        cpd = across(celsius, cpd_cold, cpd_room, cpd_hot);
        gout = across(celsius, gout_cold, gout_room, gout_hot);
        sigma = across(celsius, sigma_cold, sigma_room, sigma_hot);
        idark = exp(log_idark);

        // PD: the load carries the photocurrent and the dark current, with PD's capacitance
        I(VDD, PD) <+ 1e-9 * limexp((V(VDD, PD) - vgs) / ut);
        I(PD, VSS) <+ idark + ddt(cpd * V(PD, VSS));

        // Output at the fitted column current 1300 nA, through the follower's conductance
        u = (V(VDD, PD) - vgs) / (ut * ln(10.0));
        vout = v0 + supply * (V(VDD, VSS) - 1.2) + u * (c1 + u * (c2 + u * (c3 + u * c4))) + mismatch * sigma;
        selected = 1.0 / (1.0 + limexp(-(V(SEL, VSS) - 0.5 * V(VDD, VSS)) / 0.02));
        I(VDD, COL) <+ selected * (1.3e-06 + gout * (vout - V(COL, VSS)));
    end
endmodule
