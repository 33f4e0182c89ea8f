* A card of the native device with a length limit that is not a number

.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1

Msky130_fd_pr__nfet_03v3_nvt  d g s b ntvnative_model l = {l} w = {w} nf = {nf}

.model ntvnative_model.1 nmos
+ level = 54 lmin = 6E-7 lmax = 9.079999999999999E-7 wmin = 4E-6
+ wmax = 1.01E-4 version = 4.5

.model ntvnative_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7x wmin = 4E-6
+ wmax = 1.01E-4 version = 4.5

.ends sky130_fd_pr__nfet_03v3_nvt
