* trim bench: a power-up calibration of the trimmed buffer, its residual offset,
* the calibration time and the time back to a follower

* the trimmed top, the logic's view and the leaf blocks, of which the
* configuration replaces those it lists
.include ../netlist/teak_buffer_trim.spice
.include ../netlist/teak_buffer_trim_analog.spice
.include ../netlist/teak_sar.spice
.include ../netlist/teak_bref.spice
.include ../netlist/teak_bcas.spice
.include ../netlist/teak_ota.spice
.include ../netlist/teak_cs.spice
.include ../netlist/teak_trim.spice
.include ../netlist/teak_cal.spice

* column load, 2 pF unless a row sets it
.param cload=2p

* supplies: the buffer is up before the logic leaves reset
vdd vdd 0 {vdd}
vpd pd 0 0

* reference at 1.0 V through 1 kOhm
vsrc src 0 1.0
rsrc src in 1k

* 1 MHz calibration clock from a 1 kOhm driver with 2 ns edges into 50 fF of
* pin and wire; reset released at 2 us, cal rising at 4 us
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
cclk clk 0 50f
vrst rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vcal cal 0 pwl(0 0 4u 0 4.002u {vdd})

xdut vdd 0 in out out pd clk rst_n cal done teak_buffer_trim
cload out 0 {cload}

* the integrate phases move out by tens of mV; the residual read at the end is
* a DC value, held to 10 uV by reltol 1e-5 on the 1 V output
.option reltol=1e-5 method=gear

.control
save v(out) v(in) v(done) i(vdd)
tran 10n 56u 0 20n

* the first time done is high (a second past the run if it never is)
let high = v(done) gt 0.9
let t_done = vecmin(time + (1 - high))

* no figure unless done rose within 49 us of cal, 2 us before the reading
if t_done lt 53u
  let t_cal_us = 1e6*(t_done - 4.001u)
  print t_cal_us

  * the residual over the last microsecond, 2 us or more after done
  meas tran v_out avg v(out) from=55u to=56u
  meas tran v_in avg v(in) from=55u to=56u
  let vos_mv = 1000*(v_out - v_in)
  let vos_abs_mv = abs(vos_mv)
  print vos_mv vos_abs_mv

  * supply current with the calibration done, over the same microsecond
  meas tran i_supply avg i(vdd) from=55u to=56u
  let idd_ua = -1e6*i_supply
  print idd_ua

  * back to a follower: the last time step after done outside a band of 0.1%
  * of the final value, at most 20 ns apart (none outside: ready at done)
  let outside = (abs(v(out) - v_out) gt 1m*v_out) * (time ge t_done)
  let t_last = vecmax(outside*time)
  let t_ready_us = 1e6*(t_last - t_done)
  if t_ready_us lt 0
    let t_ready_us = 0
  end
  print t_ready_us
else
  echo "trim: done never rose, no figures"
end
.endc
.end
