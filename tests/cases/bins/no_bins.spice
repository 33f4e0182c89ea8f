* One card of the native device's model without a bin suffix

.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1

Msky130_fd_pr__nfet_03v3_nvt  d g s b ntvnative_model l = {l} w = {w} nf = {nf}

.model ntvnative_model nmos
+ level = 54 lmin = 5E-7 lmax = 9.079999999999999E-7 wmin = 4.2E-7
+ wmax = 1.01E-4 version = 4.5

.ends sky130_fd_pr__nfet_03v3_nvt
