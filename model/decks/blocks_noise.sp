* block noise at nets, joined at DC as in blocks_ac.sp, each port shorted in
* AC through 1 F: the first stage's noise referred to its input (its current
* into o1 across a noiseless 1 Ohm, over its transconductance from inp, with
* vbpc and iref noise as they reach it), the second stage's noise current into
* out, and the bias block's noise current into vbn. The model bench puts the
* corner's header, the cells, first_stage and second_stage (the variant's
* stages) and ".param vin=... cload=..." in front of this file.

vdd vdd 0 {vdd} ac 0
vpd pd 0 0
v_inp in 0 dc {vin} ac 1

xref vdd 0 pd pdb iref teak_bref
xbcas vdd 0 pd pdb iref vbn_b vbpc teak_bcas
xota vdd vdd 0 in fb_o o1_o vbn_o vbpc pdb first_stage
xcs vdd 0 pdb o1_c out_c vbn_c second_stage
cload out 0 {cload}

l_o1 o1_o o1_c 1e6
l_out out_c out 1e6
l_fb out fb_o 1e6
l_vbo vbn_o vbn 1e6
l_vbc vbn_c vbn 1e6
l_vbb vbn_b vbn 1e6

* shorted ports whose noise current is read across 1 Ohm
c_o1o o1_o n_o1o 1
r_o1o n_o1o 0 1 noisy=0
c_outc out_c n_outc 1
r_outc n_outc 0 1 noisy=0
c_vbb vbn_b n_vbb 1
r_vbb n_vbb 0 1 noisy=0

* shorted ports, no reading
v_inn d_inn 0 dc 0 ac 0
c_inn d_inn fb_o 1
v_o1c d_o1c 0 dc 0 ac 1
c_o1c d_o1c o1_c 1
v_vbo d_vbo 0 dc 0 ac 0
c_vbo d_vbo vbn_o 1
v_vbc d_vbc 0 dc 0 ac 0
c_vbc d_vbc vbn_c 1

.control
noise v(n_o1o) v_inp dec 10 10 100meg
setplot noise1
wrdata noise_ota.txt inoise_spectrum
noise v(n_outc) v_o1c dec 10 10 100meg
setplot noise3
wrdata noise_cs.txt onoise_spectrum
noise v(n_vbb) vdd dec 10 10 100meg
setplot noise5
wrdata noise_bias.txt onoise_spectrum
.endc
.end
