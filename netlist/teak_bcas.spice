* teak_bcas cascode bias

.subckt teak_bcas vdd vss pd pdb iref vbn vbpc

* vbn: iref into one unit of the tail and load devices
* nfet_01v8 tt 27C L=2 gm/ID 13: 1.35 uA/um, gm/gds 200
xmb1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit, 6 uA
xrf iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kOhm: with the diode's 1/gm against the vbn capacitors, a pole near 1 MHz on the diode's noise

* vbn decoupling, three 2 pF gate capacitors
* The output step kicks vbn through the units' Cgd and the drawn out wiring. 6 pF keeps
* that kick under the 0.2 mV settling band with twice the extracted out-to-vbn coupling.
xcba vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt: inversion at vbn's level over corners
xcbb vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; unit
xcbc vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; unit

* vbpc: unit sink into a replica of xm5 below a poly resistor
* the mirror's Vsd is iref R, which goes as 1/R like the mirror's overdrive
xmb2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit, 6 uA
xrba vdd rbm vss sky130_fd_pr__res_high_po w=0.35 l=20.5 ; 40 kOhm: mirror Vsd 0.26 V at tt, sized between the mirror's and the cascode's Vdsat
xrbb rbm rb vss sky130_fd_pr__res_high_po w=0.35 l=20.5 ; in two strips, so both ends lie beside the well; l=20.5 each for the second head, as one l=42 strip
xmb3 vbpc vbpc rb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 ; xm5's current density and body bias, so Vsg equals Vsg(xm5)

* power-down clamps, standard Vt
xmc1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vbn to vss
xmc2 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vbpc to vdd

* end dummies of the unit row that share a diffusion strip with a signal node, so LVS keeps them
xmd1 iref vss vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; left end, beside xmb1's drain
xmd2 vbpc vss vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; right end, beside xmb2's drain

.ends teak_bcas
