* transconductance of one mirror device (xm3 of teak_ota, its sizes put in
* front of this file by the model bench as w3, l3, nf3) at the corner's
* header: source at vdd, drain 0.3 V below (the low-voltage cascode keeps
* xm3 near there), gate swept. The bench reads gm where the drain current is
* half the tail current. Only the offset sigma uses it (gm3 / gm1 weighs the
* mirror's mismatch); the block figures never read a device.

vs s 0 {vdd}
vd d 0 {vdd-0.3}
vg g 0 {vdd-0.6}
xm3 d g s s sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} nf={nf3}

.csparam vg_lo={vdd-1.2}
.csparam vg_hi={vdd-0.2}

.control
dc vg $&vg_lo $&vg_hi 2m
wrdata mirror.txt i(vd)
.endc
.end
