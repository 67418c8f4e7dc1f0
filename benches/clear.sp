* clear bench: the logic's pdb (teak_cal's lpdb) through a supply ramp, a brown-out or a wake from pd

* the trimmed top's transistors and the leaf blocks, of which the configuration
* replaces those it lists; the logic lines held as its reset state drives them
.include ../netlist/teak_buffer_trim_analog.spice
.include ../netlist/teak_bref.spice
.include ../netlist/teak_bcas.spice
.include ../netlist/teak_ota.spice
.include ../netlist/teak_cs.spice
.include ../netlist/teak_trim.spice
.include ../netlist/teak_cal.spice

* column load, 2 pF unless a row sets it
.param cload=2p

* supply ramps from zero in tramp; with brown=1 it then falls to vlow in 1 us
* 20 us after the ramp, stays there for thold and ramps back in tramp; with
* wake=1 (and brown=0) pd is high from the start and falls in 10 ns 20 us after
* the ramp, vdd steady
.param tramp=1u
.param brown=0
.param wake=0
.param vlow=0.4
.param thold=10u
.param tdown={tramp+20u}
.param tback={tdown+1u+thold}
.param twake={wake*tdown}
.param tstop={brown*tback+twake+tramp+30u}
.param vbottom={vdd-brown*(vdd-vlow)}
vdd vdd 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+1u} {vbottom} {tback} {vbottom} {tback+tramp} {vdd})
vpd pd 0 pwl(0 {wake*vdd} {tdown} {wake*vdd} {tdown+10n} 0)

* the start of the event under test (the ramp, the fall or the fall of pd) and
* of the ramp that ends it (or of pd's fall), and brown, reach the measures as
* voltages
vtfrom tfrom 0 {brown*tdown+twake}
vtorig torig 0 {brown*tback+twake}
vbrown brownv 0 {brown}

* follower held at 1.0 V
vsrc src 0 1.0
rsrc src in 1k
cload out 0 {cload}

* the logic held as its reset state drives the lines, 50 fF of pin and wire on lpdb
xtop vdd 0 in out out pd lpdb en latch t0 t1 t2 t3 t4 t5 cmp teak_buffer_trim_analog
ven en 0 0
vlatch latch 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
clpdb lpdb 0 50f

* a copy of the reference's sense resistor under 1 uA gives its value at this corner
icsense 0 csense 1u
xrcsense csense 0 0 sky130_fd_pr__res_high_po w=0.35 l=2

* gear: trapezoidal integration rings on the sense nodes, which carry almost no capacitance
.option method=gear

.tran 10n {tstop} 0 20n uic

.control
save v(vdd) v(lpdb) v(tfrom) v(torig) v(brownv) v(csense) v(xtop.xref.ref_sense)
run
let t_from = v(tfrom)[0]
let t_orig = v(torig)[0]
let t_stop = time[length(time)-1]
let t_avg = t_stop - 1u
let browned = v(brownv)[0] gt 0.5

* reference current through xmn1, as the drop across its sense resistor
let r_sense = v(csense)[length(time)-1]/1u
let i_ref = v(xtop.xref.ref_sense)/r_sense
meas tran i_ref_end avg i_ref from=$&t_avg to=$&t_stop
meas tran v_lpdb_end avg v(lpdb) from=$&t_avg to=$&t_stop
meas tran v_vdd_end avg v(vdd) from=$&t_avg to=$&t_stop

* brown-out: the reference current over the last microsecond at vlow, as a
* share of its final value
let i_ref_low_pct = 0
if browned
  let t_low = t_orig - 1u
  meas tran i_ref_low avg i_ref from=$&t_low to=$&t_orig
  let i_ref_low_pct = 100*abs(i_ref_low)/i_ref_end
  print i_ref_low_pct
end

* the reference stopped: from the start of the event, the samples where its
* current is under half its final value; the last of them, and the last with
* lpdb under vdd/2, are where each rises for the last time
let after = time ge t_from
let stopped = (i_ref lt 0.5*i_ref_end)*after
let t_ref = vecmax(time*stopped)
let t_line = vecmax(time*(v(lpdb) lt 0.5*v(vdd))*after)

* lpdb's highest level as a share of vdd while the reference is stopped,
* where vdd is 0.3 V or more
let judged = stopped*(v(vdd) ge 0.3)
let vdd_floor = v(vdd) + (v(vdd) lt 0.3)
let line_max_rel = vecmax(judged*v(lpdb)/vdd_floor)

* report only when the reference runs at the end, lpdb ends high and, in a
* brown-out, the reference fell under 5% of its final current
let ok = (i_ref_end gt 1u) and (v_lpdb_end gt 0.9*v_vdd_end) and (t_ref gt t_orig)
if browned
  let ok = ok and (i_ref_low_pct lt 5)
end
if ok
  let t_ref_us = 1e6*(t_ref - t_orig)
  let t_line_us = 1e6*(t_line - t_orig)
  let t_margin_us = t_line_us - t_ref_us
  let i_ref_end_ua = 1e6*i_ref_end
  print t_ref_us t_line_us t_margin_us line_max_rel i_ref_end_ua
else
  echo "clear: the reference did not stop or run, or lpdb did not release, no figures"
end
.endc
.end
