# Devices at sizes that no table holds, for rainlight check-prediction. Voltages of the pfet are
# magnitudes. checks names the figures held to their bounds besides VGS, which every transistor
# case is held to; the rest are printed.

# Load M1 at its dark, hot point: VDS equals VGS, and PD sits 1.10 V above the body
case m1_dark {
    device nfet_01v8_lvt w 16 l 0.35 nf 2 id 50e-12 corner sf temp 85 vds 0.10 vsb 1.10
    checks {gm sigma gds}
}

# Row switch M3 selected, in deep triode, with COL at 0.82 V (1 nA at tt_27 on the first tile)
case m3_triode {
    device nfet_03v3_nvt w 1 l 0.5 id 300e-9 corner tt temp 27 vds 0.0013 vsb 0.82
    checks {gm sigma gm_gds}
}

# The load at two fingers of W 6 (the 5 to 7 um bin), a grid step either side of the lvt's L
# edge at 0.25 um, and at 30 mV of VDS, below the common VDS axis
case m1_fingers {
    device nfet_01v8_lvt w 12 l 0.35 nf 2 id 200e-12 corner ff temp 85 vds 0.15 vsb 1.0
    checks {gm sigma gds}
}

case lvt_l0245 {
    device nfet_01v8_lvt w 8 l 0.245 id 1e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case lvt_l0255 {
    device nfet_01v8_lvt w 8 l 0.255 id 1e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case lvt_low_vds {
    device nfet_01v8_lvt w 30 l 0.3 nf 2 id 50e-12 corner sf temp 85 vds 0.032 vsb 1.15
    checks {gm sigma gds}
}

case lvt_l030 {
    device nfet_01v8_lvt w 12 l 0.3 nf 2 id 5e-9 corner tt temp 27 vds 0.3 vsb 0.85
}

case lvt_vsb060 {
    device nfet_01v8_lvt w 3 l 0.6 id 100e-9 corner ss temp -20 vds 0.6 vsb 0.6
}

case lvt_long {
    device nfet_01v8_lvt w 20 l 1.5 id 1e-6 corner ff temp 85 vds 0.2 vsb 0
}

case lvt_bright {
    device nfet_01v8_lvt w 5 l 0.45 id 500e-9 corner fs temp 27 vds 0.12 vsb 0.5
}

# The kit widens the native device's spread at small W (0.26/W + 0.974)
case nvt_w042 {
    device nfet_03v3_nvt w 0.42 l 0.9 id 100e-9 corner tt temp 27 vds 0.4 vsb 0.4
}

case nvt_w8 {
    device nfet_03v3_nvt w 8 l 0.9 id 1.3e-6 corner sf temp 85 vds 0.25 vsb 0.9
}

case nvt_l075 {
    device nfet_03v3_nvt w 6 l 0.75 id 300e-9 corner fs temp -20 vds 0.3 vsb 0.6
}

# Inside the native model's short length bin (L 0.5 to 0.6), whose threshold differs from the
# long bin's by about 0.3 V
case nvt_l055 {
    device nfet_03v3_nvt w 2 l 0.55 id 10e-9 corner ss temp 27 vds 0.08 vsb 0.3
}

# One case inside each of the native model's eight bins: W from 0.42, 0.7, 1 and 4 um, each
# with L from 0.5 and from 0.6 um
case nvt_bin_narrow_short {
    device nfet_03v3_nvt w 0.55 l 0.55 id 30e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_bin_narrow_long {
    device nfet_03v3_nvt w 0.6 l 0.65 id 100e-9 corner ff temp 85 vds 0.2 vsb 0.7
}

case nvt_bin_mid_short {
    device nfet_03v3_nvt w 0.85 l 0.58 id 200e-9 corner sf temp -20 vds 0.4 vsb 0.3
}

# The issue's second probe, which read 57.1 mV against 45.5 mV across the W edges
case nvt_bin_mid_long {
    device nfet_03v3_nvt w 0.8 l 0.9 id 100e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_bin_wide_short {
    device nfet_03v3_nvt w 2.5 l 0.52 id 1e-6 corner fs temp 85 vds 0.15 vsb 0.9
}

case nvt_bin_wide_long {
    device nfet_03v3_nvt w 3 l 0.85 id 3e-9 corner ss temp -20 vds 0.5 vsb 0.4
}

# The issue's first probe, which read -0.3 mV against -63.8 mV across the L edges
case nvt_bin_widest_short {
    device nfet_03v3_nvt w 4 l 0.58 id 1e-6 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_bin_widest_long {
    device nfet_03v3_nvt w 5.5 l 0.62 id 500e-9 corner sf temp 85 vds 0.25 vsb 0.8
}

# A grid step either side of the native model's width edges at 0.7, 1 and 4 um
case nvt_w069 {
    device nfet_03v3_nvt w 0.69 l 0.75 id 50e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_w071 {
    device nfet_03v3_nvt w 0.71 l 0.75 id 50e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_w099 {
    device nfet_03v3_nvt w 0.99 l 0.75 id 50e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_w101 {
    device nfet_03v3_nvt w 1.01 l 0.75 id 50e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_w399 {
    device nfet_03v3_nvt w 3.99 l 0.75 id 300e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

case nvt_w401 {
    device nfet_03v3_nvt w 4.01 l 0.75 id 300e-9 corner tt temp 27 vds 0.3 vsb 0.5
}

# Sizes exactly on the edges that the pixel uses: the follower M2 at W 4 (the wide bin starts
# there) and the row switch M3 at W 1, L 0.5 (in saturation here; m3_triode is the selected one)
case m2_follower {
    device nfet_03v3_nvt w 4 l 0.9 id 1.3e-6 corner sf temp 85 vds 0.3 vsb 0.8
}

case m3_edges {
    device nfet_03v3_nvt w 1 l 0.5 id 100e-9 corner tt temp 27 vds 0.5 vsb 0.3
}

# The pfet load of the plan's option, diode connected at the dark end
case pfet_option {
    device pfet_01v8_lvt w 1 l 2 id 50e-12 corner tt temp 27 vds 0.15 vsb 0
}

case pfet_mid {
    device pfet_01v8_lvt w 3 l 0.75 id 10e-9 corner ss temp 85 vds 0.5 vsb 0.2
}

case pfet_strong {
    device pfet_01v8_lvt w 0.8 l 3 id 200e-9 corner ff temp -20 vds 0.8 vsb 0
}

# A column source M4 of another size
case m4_source {
    device nfet_01v8 w 6 l 6 id 300e-9 corner ss temp -20 vds 0.3 vsb 0
}

# M1's source stripe from the lvt card, one finger of W 6 as Magic extracts it (as 0.84 um2,
# ps 6.28 um), at the dark end's bias, and a finger of W 10
case m1_stripe_hot {
    device nfet_01v8_lvt as 0.84 ps 6.28 w 6 vr 0.95 corner sf temp 85
    checks {leak cap}
}

case m1_stripe_wide {
    device nfet_01v8_lvt as 1.4 ps 10.28 w 10 vr 0.65 corner tt temp 27
    checks {leak cap}
}

# The junction of D1 as drawn, at the dark end's reverse bias and between two tabulated biases
case d1_hot {
    device diode_pw2nd_05v5 area 1.44 perim 4.8 vr 1.1 corner sf temp 85
    checks {leak cap g}
}

case d1_warm {
    device diode_pw2nd_05v5 area 4 perim 8 vr 0.55 corner tt temp 27
    checks {leak cap g}
}
