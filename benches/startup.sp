* startup bench: follower from zero charge after a supply ramp
.include ../netlist/teak_buffer.spice

* supply ramps from zero in tramp; tref carries tramp to the measures
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vtref tref 0 {tramp}
vpd pd 0 0

* follower held at 1.0 V
vsrc src 0 1.0
rsrc src in 1k
xdut vdd 0 in out out pd teak_buffer
cload out 0 2p

.tran 10n {tramp+50u} 0 20n uic

.control
save v(out) v(tref) @m.xdut.xref.xmsu.msky130_fd_pr__nfet_01v8[id]
* the supply too, for the datasheet's start-up plot
save v(vdd)
run
wrdata startup_out.txt v(out) v(vdd)
let t_ramp = v(tref)[0]
let t_stop = time[length(time)-1]
let t_avg = t_stop - 1u

* final value over the last microsecond
meas tran v_final avg v(out) from=$&t_avg to=$&t_stop
let off_mv = 1000*(v_final - 1.0)
print off_mv

* last sample outside 1 % of the final value
let outside = abs(v(out) - v_final) gt 0.01*v_final
let t_last = vecmax(time*outside)
let t_ready_s = t_last - t_ramp
if t_ready_s lt 0
  let t_ready_s = 0
end

* largest start-up device current from 10 us after the ramp
let late = time ge t_ramp + 10u
let i_su_ua = 1e6*vecmax(abs(@m.xdut.xref.xmsu.msky130_fd_pr__nfet_01v8[id])*late)

* report only when out ends within 10 mV of in
if abs(off_mv) lt 10
  let t_ready_us = 1e6*t_ready_s
  print t_ready_us i_su_ua
else
  echo "startup: out ends over 10 mV from in, no figures"
end
.endc
.end
