* gds/ID of the load M1 against VDS at its dark-end VGS and VSB
* corner.spi is written by run.tcl
.include corner.spi
.option gmin=1e-15

* bias copy that sets VGS and VSB
vdd vdd 0 1.2
xm1 vdd vdd pd 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2
iph pd 0 50p

* swept copy, every terminal referred to the source
vsb s 0 1.09
vgs g s 0.11
vds d s 0.11
xm1s d g s 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2

.control
set num_threads=1
op
let vpd = v(pd)
let vgs0 = 1.2 - v(pd)
alter vsb dc = $&vpd
alter vgs dc = $&vgs0
echo result vgs $&vgs0
echo result vsb $&vpd

save d s @m.xm1s.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm1s.msky130_fd_pr__nfet_01v8_lvt[id]
dc vds 0.05 0.5 0.005
let ratio = @m.xm1s.msky130_fd_pr__nfet_01v8_lvt[gds] / @m.xm1s.msky130_fd_pr__nfet_01v8_lvt[id]
let id = @m.xm1s.msky130_fd_pr__nfet_01v8_lvt[id]
let n = length(ratio)
let i = 0
while i < n
  let vds_i = v(d)[i] - v(s)[i]
  let id_i = id[i]
  let ratio_i = ratio[i]
  echo result sweep $&vds_i $&id_i $&ratio_i
  let i = i + 1
end
.endc
.end
