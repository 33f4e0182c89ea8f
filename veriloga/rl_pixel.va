// Written by `rainlight views design/pixel.sizing`; `make veriloga` refreshes veriloga/rl_pixel.va
// rl_pixel as a log law fitted to the pixel predictor of rainlight-sizer at each corner:
// M1 W 10.5 L 0.25 in 2 fingers, M2 W 6 L 0.9, M3 W 1 L 0.5, D1 1.44 um2, 1400 nA a column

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
            v0_cold = 0.663291; c1_cold = -0.0482076; c2_cold = -8.98037e-05; c3_cold = -3.15369e-05;
            c4_cold = -5.94866e-05; log_idark_cold = -39.115; vgs_cold = 0.403608; supply_cold = 0.790791;
            cpd_cold = 1.3378e-14; gout_cold = 3.6549e-05; sigma_cold = 0.00413713;
            // tt, 27 C
            v0_room = 0.754218; c1_room = -0.0560582; c2_room = -0.000234298; c3_room = -6.30676e-05;
            c4_room = -4.60864e-05; log_idark_room = -32.4881; vgs_room = 0.338008; supply_room = 0.794487;
            cpd_room = 1.34263e-14; gout_room = 3.23198e-05; sigma_room = 0.00412063;
            // tt, 85 C
            v0_hot = 0.863052; c1_hot = -0.0655339; c2_hot = -0.000495969; c3_hot = -3.09826e-06;
            c4_hot = -5.06557e-05; log_idark_hot = -26.2786; vgs_hot = 0.258322; supply_hot = 0.798676;
            cpd_hot = 1.34836e-14; gout_hot = 2.81126e-05; sigma_hot = 0.00409323;
        end else if (corner == 1) begin
            // ss, -20 C
            v0_cold = 0.615569; c1_cold = -0.0478293; c2_cold = -9.53708e-05; c3_cold = -9.45308e-05;
            c4_cold = -4.79834e-05; log_idark_cold = -39.115; vgs_cold = 0.429916; supply_cold = 0.784534;
            cpd_cold = 1.40091e-14; gout_cold = 3.60639e-05; sigma_cold = 0.00400099;
            // ss, 27 C
            v0_room = 0.706146; c1_room = -0.0560064; c2_room = -0.000212486; c3_room = -1.46508e-05;
            c4_room = -5.96938e-05; log_idark_room = -32.4881; vgs_room = 0.364916; supply_room = 0.788401;
            cpd_room = 1.40463e-14; gout_room = 3.1757e-05; sigma_room = 0.00398433;
            // ss, 85 C
            v0_hot = 0.814543; c1_hot = -0.0654529; c2_hot = -0.000407206; c3_hot = 1.36405e-05;
            c4_hot = -6.45078e-05; log_idark_hot = -26.2786; vgs_hot = 0.285423; supply_hot = 0.791685;
            cpd_hot = 1.40896e-14; gout_hot = 2.74713e-05; sigma_hot = 0.00396131;
        end else if (corner == 2) begin
            // ff, -20 C
            v0_cold = 0.711713; c1_cold = -0.0482572; c2_cold = -0.000165168; c3_cold = -2.67513e-05;
            c4_cold = -5.39756e-05; log_idark_cold = -39.115; vgs_cold = 0.376092; supply_cold = 0.798828;
            cpd_cold = 1.27049e-14; gout_cold = 3.70131e-05; sigma_cold = 0.00375602;
            // ff, 27 C
            v0_room = 0.802818; c1_room = -0.0562009; c2_room = -0.00025727; c3_room = 8.73432e-07;
            c4_room = -6.05472e-05; log_idark_room = -32.4881; vgs_room = 0.310433; supply_room = 0.801104;
            cpd_room = 1.27625e-14; gout_room = 3.2867e-05; sigma_room = 0.00373812;
            // ff, 85 C
            v0_hot = 0.911811; c1_hot = -0.0653088; c2_hot = -0.000633625; c3_hot = -1.09017e-05;
            c4_hot = -4.15959e-05; log_idark_hot = -26.2786; vgs_hot = 0.230717; supply_hot = 0.803961;
            cpd_hot = 1.28376e-14; gout_hot = 2.87633e-05; sigma_hot = 0.00370702;
        end else if (corner == 3) begin
            // sf, -20 C
            v0_cold = 0.747553; c1_cold = -0.0480315; c2_cold = -0.000120853; c3_cold = -5.6656e-05;
            c4_cold = -5.50289e-05; log_idark_cold = -39.115; vgs_cold = 0.363815; supply_cold = 0.796976;
            cpd_cold = 1.24297e-14; gout_cold = 3.66017e-05; sigma_cold = 0.00381981;
            // sf, 27 C
            v0_room = 0.838354; c1_room = -0.0560279; c2_room = -0.000355272; c3_room = -9.95382e-06;
            c4_room = -4.98086e-05; log_idark_room = -32.4881; vgs_room = 0.298538; supply_room = 0.801666;
            cpd_room = 1.24917e-14; gout_room = 3.24954e-05; sigma_room = 0.00380047;
            // sf, 85 C
            v0_hot = 0.946625; c1_hot = -0.0649704; c2_hot = -0.000744716; c3_hot = 1.43379e-06;
            c4_hot = -4.13182e-05; log_idark_hot = -26.2786; vgs_hot = 0.219178; supply_hot = 0.800517;
            cpd_hot = 1.2576e-14; gout_hot = 2.83914e-05; sigma_hot = 0.00376774;
        end else if (corner == 4) begin
            // fs, -20 C
            v0_cold = 0.57895; c1_cold = -0.0477483; c2_cold = -0.000174284; c3_cold = -0.00016102;
            c4_cold = -2.42374e-05; log_idark_cold = -39.115; vgs_cold = 0.442973; supply_cold = 0.785088;
            cpd_cold = 1.43084e-14; gout_cold = 3.65522e-05; sigma_cold = 0.00382462;
            // fs, 27 C
            v0_room = 0.669958; c1_room = -0.0563707; c2_room = -0.000105957; c3_room = 6.59519e-06;
            c4_room = -6.88354e-05; log_idark_room = -32.4881; vgs_room = 0.377696; supply_room = 0.788378;
            cpd_room = 1.43394e-14; gout_room = 3.22152e-05; sigma_room = 0.00381086;
            // fs, 85 C
            v0_hot = 0.779242; c1_hot = -0.0658054; c2_hot = -0.000399113; c3_hot = -8.78743e-06;
            c4_hot = -5.3451e-05; log_idark_hot = -26.2786; vgs_hot = 0.297643; supply_hot = 0.792198;
            cpd_hot = 1.43776e-14; gout_hot = 2.79139e-05; sigma_hot = 0.003789;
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

        // Output at the fitted column current 1400 nA, through the follower's conductance
        u = (V(VDD, PD) - vgs) / (ut * ln(10.0));
        vout = v0 + supply * (V(VDD, VSS) - 1.2) + u * (c1 + u * (c2 + u * (c3 + u * c4))) + mismatch * sigma;
        selected = 1.0 / (1.0 + limexp(-(V(SEL, VSS) - 0.5 * V(VDD, VSS)) / 0.02));
        I(VDD, COL) <+ selected * (1.4e-06 + gout * (vout - V(COL, VSS)));
    end
endmodule
