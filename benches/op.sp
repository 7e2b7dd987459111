Operating point of the LNA stack

* place the cell
Xdut rfin rfout vdd vss lna

* supply the cell and terminate its ports
Vdd vdd 0 {vdd}
Vss vss 0 0
Rin rfin 0 50
Rout rfout 0 50

.control
set num_threads=1
op

* take VDS from the nodes, because PSP swaps drain and source and reports vds >= 0
let vds1_v = v(xdut.y) - v(xdut.s1)
let vds2_v = v(xdut.d2) - v(xdut.s2)
let vgs2_v = v(xdut.x) - v(xdut.s2)

* subtract the PSP vdss of each device
* Device probes name schematic instances, so signoff runs this bench with --schematic.
let m1_headroom_mv = 1000 * (vds1_v - @n.xdut.xm1.nsg13_lv_nmos[vdss])
let m2_headroom_mv = 1000 * (vds2_v - @n.xdut.xm2.nsg13_lv_nmos[vdss])

* read the mirror and supply currents
let mirror_ua = 1e6 * @n.xdut.xmb.nsg13_lv_nmos[ids]
let idd_ma = -1000 * i(vdd)

* print the figures
print m1_headroom_mv
print m2_headroom_mv
print vds1_v
print vgs2_v
print mirror_ua
print idd_ma
.endc
.end
