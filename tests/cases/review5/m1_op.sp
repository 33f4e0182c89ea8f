* Load M1 alone, its source pulled down by the dark-end photocurrent
* corner.spi is written by run.tcl
.include corner.spi
.option gmin=1e-15

vdd vdd 0 1.2
xm1 vdd vdd pd 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2
iph pd 0 50p

.control
set num_threads=1
op
let vds = 1.2 - v(pd)
let vsb = v(pd)
let id = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gds = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gms = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs] + gds
echo result vds $&vds
echo result vsb $&vsb
echo result id $&id
echo result gds $&gds
echo result gms $&gms
.endc
.end
