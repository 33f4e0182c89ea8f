* Stand-in for rl_tile: pixel RrCc gives tile_level - tile_slope * gain_rrcc * log10(I / 1 nA) + offset_rrcc
* on column c while SEL r is above 0.6 V; the cases give every gain and offset
.func pixel(current, gain, offset) {tile_level - tile_slope * gain * log10(current / 1n) + offset}

.subckt rl_tile VDD VSS IBIAS SEL0 SEL1 SEL2 SEL3 COL0 COL1 COL2 COL3
+ PD_R0C0 PD_R0C1 PD_R0C2 PD_R0C3 PD_R1C0 PD_R1C1 PD_R1C2 PD_R1C3
+ PD_R2C0 PD_R2C1 PD_R2C2 PD_R2C3 PD_R3C0 PD_R3C1 PD_R3C2 PD_R3C3
Vr0c0 PD_R0C0 VSS 0
Vr0c1 PD_R0C1 VSS 0
Vr0c2 PD_R0C2 VSS 0
Vr0c3 PD_R0C3 VSS 0
Vr1c0 PD_R1C0 VSS 0
Vr1c1 PD_R1C1 VSS 0
Vr1c2 PD_R1C2 VSS 0
Vr1c3 PD_R1C3 VSS 0
Vr2c0 PD_R2C0 VSS 0
Vr2c1 PD_R2C1 VSS 0
Vr2c2 PD_R2C2 VSS 0
Vr2c3 PD_R2C3 VSS 0
Vr3c0 PD_R3C0 VSS 0
Vr3c1 PD_R3C1 VSS 0
Vr3c2 PD_R3C2 VSS 0
Vr3c3 PD_R3C3 VSS 0
Rbias IBIAS VSS 1meg
Bcol0 COL0 VSS V = (v(SEL0) > 0.6) * pixel(-i(vr0c0), gain_r0c0, offset_r0c0)
+ + (v(SEL1) > 0.6) * pixel(-i(vr1c0), gain_r1c0, offset_r1c0)
+ + (v(SEL2) > 0.6) * pixel(-i(vr2c0), gain_r2c0, offset_r2c0)
+ + (v(SEL3) > 0.6) * pixel(-i(vr3c0), gain_r3c0, offset_r3c0)
Bcol1 COL1 VSS V = (v(SEL0) > 0.6) * pixel(-i(vr0c1), gain_r0c1, offset_r0c1)
+ + (v(SEL1) > 0.6) * pixel(-i(vr1c1), gain_r1c1, offset_r1c1)
+ + (v(SEL2) > 0.6) * pixel(-i(vr2c1), gain_r2c1, offset_r2c1)
+ + (v(SEL3) > 0.6) * pixel(-i(vr3c1), gain_r3c1, offset_r3c1)
Bcol2 COL2 VSS V = (v(SEL0) > 0.6) * pixel(-i(vr0c2), gain_r0c2, offset_r0c2)
+ + (v(SEL1) > 0.6) * pixel(-i(vr1c2), gain_r1c2, offset_r1c2)
+ + (v(SEL2) > 0.6) * pixel(-i(vr2c2), gain_r2c2, offset_r2c2)
+ + (v(SEL3) > 0.6) * pixel(-i(vr3c2), gain_r3c2, offset_r3c2)
Bcol3 COL3 VSS V = (v(SEL0) > 0.6) * pixel(-i(vr0c3), gain_r0c3, offset_r0c3)
+ + (v(SEL1) > 0.6) * pixel(-i(vr1c3), gain_r1c3, offset_r1c3)
+ + (v(SEL2) > 0.6) * pixel(-i(vr2c3), gain_r2c3, offset_r2c3)
+ + (v(SEL3) > 0.6) * pixel(-i(vr3c3), gain_r3c3, offset_r3c3)
.ends rl_tile
