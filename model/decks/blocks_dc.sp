* large-signal block currents at nets: the first stage's current into o1 held
* at its operating voltage against the differential input, and the second
* stage's current into out held at its operating voltage against o1. The
* model bench puts the corner's header, the cells, first_stage and
* second_stage (the variant's stages) and ".param vin=... vout=... vo1=...
* cload=..." (from the operating point of blocks_ac.sp) in front of this file.

vdd vdd 0 {vdd}
vpd pd 0 0

* bias blocks, vbn and vbpc joined as in the buffer
xref vdd 0 pd pdb iref teak_bref
xbcas vdd 0 pd pdb iref vbn vbpc teak_bcas

* first stage: inn and o1 held, inp swept
xota vdd vdd 0 inp inn o1h vbn vbpc pdb first_stage
v_inp inp 0 {vin}
v_inn inn 0 {vout}
v_o1h o1h 0 {vo1}

* second stage: out held, o1 swept
xcs vdd 0 pdb o1s outh vbn second_stage
v_o1s o1s 0 {vo1}
v_outh outh 0 {vout}

.csparam inp_lo={vin-0.5}
.csparam inp_hi={vin+0.5}
.csparam o1_lo={vo1-0.5}
.csparam o1_hi={vo1+0.5}

.control
dc v_inp $&inp_lo $&inp_hi 5m
wrdata pair.txt -i(v_o1h)
dc v_o1s $&o1_lo $&o1_hi 5m
wrdata cs.txt -i(v_outh)
.endc
.end
