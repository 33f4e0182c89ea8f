* Stand-in for rl_tile: each column follows row 0's log law through a resistor into the bench's column
* capacitance, a first-order response with a time constant of tile_resistance times that capacitance
.func tile_law(current) {tile_level - tile_slope * (log10(current / 1n) +
+ (low_ratio - 1) * min(log10(current / low_knee), 0))}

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
Btarget0 T0 VSS V = tile_law(-i(vr0c0))
Btarget1 T1 VSS V = tile_law(-i(vr0c1))
Btarget2 T2 VSS V = tile_law(-i(vr0c2))
Btarget3 T3 VSS V = tile_law(-i(vr0c3))
Rout0 T0 COL0 {tile_resistance}
Rout1 T1 COL1 {tile_resistance}
Rout2 T2 COL2 {tile_resistance}
Rout3 T3 COL3 {tile_resistance}
.ends rl_tile
