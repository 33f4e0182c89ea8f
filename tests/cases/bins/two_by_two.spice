* Two length bins by two width bins of the native device, laid out as in the kit's models_fet.spice

.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_03v3_nvt  d g s b ntvnative_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + mulvsat= 0.85
+ delvto = {0.0058/w}


.model ntvnative_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 1.9999999999999998E-6 wmin = 4E-6
+ wmax = 8E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ toxe = 7.7E-9 vth0 = -0.05

.model ntvnative_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4E-6
+ wmax = 8E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ toxe = 7.7E-9 vth0 = -0.06

.model ntvnative_model.3 nmos
+ level = 54 lmin = 1E-6 lmax = 1.9999999999999998E-6 wmin = 1E-6
+ wmax = 4E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ toxe = 7.7E-9 vth0 = -0.04

.model ntvnative_model.4 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 4E-6 version = 4.5
+ binunit = 2 mobmod = 0 capmod = 2
+ rdswmin = 0 rdw = 0 rdwmin = 0
+ toxe = 7.7E-9 vth0 = -0.05

.ends sky130_fd_pr__nfet_03v3_nvt
