* teak_cs second stage

.subckt teak_cs vdd vss pdb o1 out vbn

* common source
* pfet_01v8_lvt tt 27C L=1.5 gm/ID 7.5: 1.05 uA/um, gm/gds 114, fT 0.17 GHz
xm7 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=1.5 nf=8 ad=16.82 as=21.03 pd=118.32 ps=147.9 ; 123 uA, gm 0.98 mS; L=1.5 for A2 at out = 1.1 V; W/L near xm3's density times 2 I7 / Itail, so o1 sits near nd

* current-source load, twenty units copying iref
* nfet_01v8 tt 27C L=2 gm/ID 13: 1.35 uA/um, gm/gds 200
xm8a out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit, 6 uA
xm8b out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8c out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8d out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8e out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8f out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8g out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8h out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8i out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8j out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8k out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8l out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8m out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8n out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8o out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8p out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8q out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8r out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8s out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm8t out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit

* Miller compensation, Rz on the o1 side and the MIM bottom plate on out
xrz o1 z vss sky130_fd_pr__res_high_po w=1.41 l=8 ; 2.2 kOhm, about 2 / gm7: LHP zero against p2, which the longer xm7 lowers
xcc z out sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF: gm1 / (2 pi Cc) near 15 MHz at tt; PM 64 deg at ff_cold

* power-down pull-up
xmpu o1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns xm7 off, out floats; standard Vt, L=1 for leakage

.ends teak_cs
