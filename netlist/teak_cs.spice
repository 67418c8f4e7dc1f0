* teak_cs second stage

.subckt teak_cs vdd vss pdb o1 out vbn

* common source
xm7 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9

* current-source load
xm8a out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8b out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8c out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8d out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8e out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8f out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8g out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8h out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8i out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8j out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8k out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8l out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8m out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8n out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8o out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8p out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8q out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8r out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8s out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm8t out vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* compensation
xrz o1 z vss sky130_fd_pr__res_high_po w=1.41 l=4
xcc z out sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* power-down pull-up
xmpu o1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1 o1 vss 10f
cw2 out vss 20f
cw3 z vss 5f

.ends teak_cs
