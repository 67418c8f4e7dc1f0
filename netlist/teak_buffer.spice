* teak_buffer top

.subckt teak_buffer vdd vss in fb out pd
xref vdd vss pd pdb iref teak_bref
xbcas vdd vss pd pdb iref vbn vbpc teak_bcas
xota vdd vss in fb o1 s3 s4 vbn vbpc teak_ota
xcs vdd vss pdb o1 out vbn teak_cs
.ends teak_buffer
