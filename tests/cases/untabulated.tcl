# Devices at sizes that no table holds, for rainlight check-prediction. Voltages of the pfet are
# magnitudes. checks names the figures held to their bounds; vgs and the rest are printed.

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

# Between the two length bins of the native model, whose thresholds differ by about 0.3 V
case nvt_l055 {
    device nfet_03v3_nvt w 2 l 0.55 id 10e-9 corner ss temp 27 vds 0.08 vsb 0.3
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

# The junction of D1 as drawn, at the dark end's reverse bias and between two tabulated biases
case d1_hot {
    device diode_pw2nd_05v5 area 1.44 perim 4.8 vr 1.1 corner sf temp 85
    checks {leak cap g}
}

case d1_warm {
    device diode_pw2nd_05v5 area 4 perim 8 vr 0.55 corner tt temp 27
    checks {leak cap g}
}
