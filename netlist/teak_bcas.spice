* teak_bcas cascode bias

.subckt teak_bcas vdd vss pd pdb iref vbn vbpc

* vbn diode
xmb1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xrf iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=10

* vbpc branch
xmb2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmb3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
xmc1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1 vbn vss 20f
cw2 vbpc vss 10f

.ends teak_bcas
