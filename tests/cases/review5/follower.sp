* Load M1 and follower M2 on the dc grid, ideal column sink on FS
* corner.spi and params.spi are written by run.tcl
.include corner.spi
.include params.spi
.option gmin=1e-15

vdd vdd 0 1.2
* M1's inner source stripe taken as W/2 by 0.29 um, with the gate edges in ps
xm1 vdd vdd pd 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l=0.35 nf=2 as={junctions*0.145*w1} ps={junctions*(w1+0.58)}
xm2 vdd pd fs 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9
ifs fs 0 300n
iph pd 0 50p

* D1 as drawn, or a vanishing one in the bare variant. The kit's subcircuit takes perim
* and drops a pj= without a warning.
xd1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={max(junctions*1.44, 1e-6)} perim={max(junctions*4.8, 1e-6)}

.control
set num_threads=1
foreach k -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let current = 50e-12 * 10^($k/4)
  alter iph dc = $&current
  op
  let vds1 = 1.2 - v(pd)
  let vds2 = 1.2 - v(fs)
  let gm2 = @m.xm2.msky130_fd_pr__nfet_03v3_nvt[gm]
  let gmb2 = @m.xm2.msky130_fd_pr__nfet_03v3_nvt[gmbs]
  let gds2 = @m.xm2.msky130_fd_pr__nfet_03v3_nvt[gds]
  let id1 = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  echo result grid $k $&current $&v(pd) $&v(fs) $&vds1 $&vds2 $&gm2 $&gmb2 $&gds2 $&id1
  destroy all
end
.endc
.end
