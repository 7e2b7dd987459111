Second reading of the LNA stack operating point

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

* read the node voltages
let supply = v(vdd)
let node_y = v(xdut.y)
let node_s1 = v(xdut.s1)
let node_s2 = v(xdut.s2)
let node_d2 = v(xdut.d2)
let node_x = v(xdut.x)
let node_nb = v(xdut.nb)
let supply_current = i(vdd)

* read the device values
let m1_vds = @n.xdut.xm1.nsg13_lv_nmos[vds]
let m1_vdss = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let m1_ids = @n.xdut.xm1.nsg13_lv_nmos[ids]
let m2_vds = @n.xdut.xm2.nsg13_lv_nmos[vds]
let m2_vdss = @n.xdut.xm2.nsg13_lv_nmos[vdss]
let m2_vgs = @n.xdut.xm2.nsg13_lv_nmos[vgs]
let m2_ids = @n.xdut.xm2.nsg13_lv_nmos[ids]
let mb_ids = @n.xdut.xmb.nsg13_lv_nmos[ids]
let rref_ohm = @n.xdut.xrref.nr1[r_dc]

* print them raw
print supply node_y node_s1 node_s2 node_d2 node_x node_nb supply_current
print m1_vds m1_vdss m1_ids m2_vds m2_vdss m2_vgs m2_ids mb_ids rref_ohm
.endc
.end
