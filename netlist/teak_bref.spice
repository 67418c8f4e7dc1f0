* teak_bref bias reference

.subckt teak_bref vdd vss pd pdb iref

* pmos mirror, diode on the resistor side
* pfet_01v8_lvt tt 27C L=4 gm/ID 8.7: 0.24 uA/um, gm/gds 340
xmp2a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, 2 uA: L=4 for ro, W/L=2 keeps Vsg near 0.67 V
xmp2b mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, as xmp2a
xmp1a bias mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, 1:1 with xmp2 for equal branches
xmp1b bias mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, as xmp1a

* nmos pair, K = 8
* nfet_01v8_lvt tt 27C L=2 gm/ID 14: 0.97 uA/um, gm/gds 137
xmn1 bias bias ref_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit: gm/ID 14 at 4 uA, L=2 for leakage
xmn2a mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, 8 of them for K = 8
xmn2b mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xmn2c mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xmn2d mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xmn2e mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xmn2f mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xmn2g mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xmn2h mirror bias resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of K = 8
xr resistor_top vss vss sky130_fd_pr__res_high_po w=0.35 l=27.57 ; 25.4 kOhm over xrs: 4 uA a branch at tt 27 C; lengthened by xrs's body and one head

* current sense at nets, read by the start-up and wake benches
* The drawn block is renumbered, so its two currents are read as drops across
* kit resistors at labelled nets. xrs sits under xmn1, so xr carries its value more.
xrs ref_sense vss vss sky130_fd_pr__res_high_po w=0.35 l=2 ; 2.95 kOhm: 12 mV at 4 uA

* output, 3 units of the mirror
xmp3a iref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit: 3 of 2 gives 6 uA, L=4 holds iref to 2.5% over 0.4 to 1.0 V
xmp3b iref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit of the 6 uA output
xmp3c iref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit of the 6 uA output

* start-up
xmpu startup pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sense pull-up: 0.4 to 1.2 uA over corners, off in pd; L=20 trips a model check at ss
xmsn startup bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sense, copy of xmn1: sinks up to 4 uA, 3x the strongest pull-up
xmsu mirror startup su_sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up: L=8 limits the kick to 3 to 13 uA; under 10 pA at 125 C once off
xrsu su_sense vss vss sky130_fd_pr__res_high_po w=0.35 l=2 ; 2.95 kOhm sense: 1.5 mV at the 0.5 uA limit, 40 mV at the largest kick

* power-down clamps
xmcp mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror gates to vdd; static, minimum W, L=1 for leakage
xmcn bias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos gates to vss; static, minimum W
xmcs startup pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up gate to its off level; static, minimum W

* pdb inverter
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static gate drive; 2x W for a balanced edge
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate drive, minimum W

* dummies that share a diffusion strip with a signal node, so LVS keeps them
* (gate and the other strip on the rail, or between two signal strips in the core row)
xmdn1a resistor_top vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core row, left end
xmdn1b resistor_top vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core row, right end, beside xmsn
xmdn2a resistor_top vss ref_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core row, parts xmn2d from xmn1's source
xmdn2b bias vss resistor_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; core row, parts xmn1's drain from xmn2e
xmdp1a mirror vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror row, left end, on xmp2a's drain
xmdp1b mirror vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror row, right end, on xmp2b's drain
xmdp2 iref vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror row, pairs with xmp3c on its drain

.ends teak_bref
