* block admittances at nets: the follower's four blocks joined at DC through
* 1 MH inductors (open in AC) and each port driven through 1 F (a short in AC)
* from its own source, so that one AC run per source gives one column of the
* blocks' admittance matrix. The model bench puts the corner's header, the
* cells, first_stage and second_stage (the variant's stages) and ".param
* vin=... cload=..." in front of this file.

* supplies: the first stage has its own, for its tail current
vdd vdd 0 {vdd}
vdd_o vdd_o 0 {vdd}
vpd pd 0 0

* input at the operating point
v_inp in 0 dc {vin} ac 0

* the blocks, each port on a node of its own
xref vdd 0 pd pdb iref teak_bref
xbcas vdd 0 pd pdb iref vbn_b vbpc teak_bcas
xota vdd_o vdd 0 in fb_o o1_o vbn_o vbpc pdb first_stage
xcs vdd 0 pdb o1_c out_c vbn_c second_stage
cload out 0 {cload}

* DC joins
l_o1 o1_o o1_c 1e6
l_out out_c out 1e6
l_fb out fb_o 1e6
l_vbo vbn_o vbn 1e6
l_vbc vbn_c vbn 1e6
l_vbb vbn_b vbn 1e6

* AC drives
v_inn d_inn 0 dc 0 ac 0
c_inn d_inn fb_o 1
v_o1o d_o1o 0 dc 0 ac 0
c_o1o d_o1o o1_o 1
v_o1c d_o1c 0 dc 0 ac 0
c_o1c d_o1c o1_c 1
v_outc d_outc 0 dc 0 ac 0
c_outc d_outc out_c 1
v_vbo d_vbo 0 dc 0 ac 0
c_vbo d_vbo vbn_o 1
v_vbc d_vbc 0 dc 0 ac 0
c_vbc d_vbc vbn_c 1
v_vbb d_vbb 0 dc 0 ac 0
c_vbb d_vbb vbn_b 1

.control
op
let op_vin = v(in)
let op_vout = v(out)
let op_vo1 = v(o1_o)
let op_vbn = v(vbn)
let op_itail = -i(vdd_o)
print op_vin op_vout op_vo1 op_vbn op_itail
foreach src v_inp v_inn v_o1o v_o1c v_outc v_vbo v_vbc v_vbb
  alter $src acmag=1
  ac dec 20 1k 1g
  wrdata y_{$src}.txt i(v_inp) i(v_inn) i(v_o1o) i(v_o1c) i(v_outc) i(v_vbo) i(v_vbc) i(v_vbb) i(vdd_o)
  alter $src acmag=0
end
.endc
.end
