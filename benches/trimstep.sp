* trimstep bench: the trim DAC's transfer in the base follower, code 0 to 63
* The base buffer built as a follower from its blocks (as netlist/teak_buffer.spice),
* teak_ota's s3 and s4 wired to teak_trim, the code from static sources; in = 1.0 V
* through 1 kOhm, 2 pF, and the base follower beside it. A DC operating point per
* code gives out - in: LSB, range, DNL, monotonicity, out - in at code 32. Then the
* offset at code 32 against the base, the supply current the trim adds, its current
* with pdb low, the headroom at codes 0, 32, 63 and the trimming code, the loop with
* the DAC attached at codes 0, 32, 63 (in = 0.9, 1.0, 1.1 V), the capacitance on s3
* and s4, and the input noise at 100 kHz. Device probes: run with --schematic.

* the leaf blocks, of which the configuration replaces those it lists, and the base top
.include ../netlist/teak_buffer.spice
.include ../netlist/teak_bref.spice
.include ../netlist/teak_bcas.spice
.include ../netlist/teak_ota.spice
.include ../netlist/teak_cs.spice
.include ../netlist/teak_trim.spice

* column load, 2 pF unless a row sets it
.param cload=2p

* the steps are 0.2 mV and the DNL is read to 0.01 LSB, 2 uV: out to 1 ppm
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

* supplies: the trimmed follower on vdd, the base follower on vddb, the trim's
* block-level copies on vddc and vddp
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
vpd pd 0 0

* the code: a static level on vcode, its six bits at 0 or vdd (bit k of round(code))
vcode code 0 32
bt0 t0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* the trimmed follower, from its blocks
vsrc src 0 1.0
rsrc src in 1k noisy=0
xref vdd 0 pd pdb iref teak_bref
xbcas vdd 0 pd pdb iref vbn vbpc teak_bcas
xota vdd 0 in fb o1 s3 s4 vbn vbpc teak_ota
xcs vdd 0 pdb o1 out vbn teak_cs
xtrim vdd 0 pdb vbn t0 t1 t2 t3 t4 t5 s3 s4 teak_trim
cload out 0 {cload}

* the base follower beside it, untrimmed, for the offset at the mid code, the supply
* current and the headroom without the DAC
vsrcb srcb 0 1.0
rsrcb srcb inb 1k noisy=0
xbase vddb 0 inb fbb outb pd teak_buffer
cloadb outb 0 {cload}

* loops broken at fb: series voltage and shunt current injection (Middlebrook), as
* benches/loop.sp; at DC they are shorts
vinj fb out dc 0 ac 0
iinj 0 fb dc 0 ac 0
vinjb fbb outb dc 0 ac 0
iinjb 0 fbb dc 0 ac 0

* loading on s3 and s4: copies of teak_trim with s3 or s4 driven at the follower's
* level, biased by DC sources at vbn's and pdb's levels, so no signal of the loop
* reaches them
vbnc vbnc 0 dc 0.7
vpdbc pdbc 0 {vdd}
vs3c s3c 0 dc 1.5 ac 0
vs4c s4c 0 dc 1.5
xtrimc3 vddc 0 pdbc vbnc t0 t1 t2 t3 t4 t5 s3c s4c teak_trim
vs3d s3d 0 dc 1.5
vs4d s4d 0 dc 1.5 ac 0
xtrimc4 vddc 0 pdbc vbnc t0 t1 t2 t3 t4 t5 s3d s4d teak_trim

* pdb low: a copy with pdb and vbn at vss, as teak_bref and teak_bcas hold them in
* power-down, s3 and s4 at vdd
vs3p s3p 0 {vdd}
vs4p s4p 0 {vdd}
xtrimp vddp 0 0 0 t0 t1 t2 t3 t4 t5 s3p s4p teak_trim

.control
set numdgt = 7

* --- out - in at every code, a DC operating point each ------------------------
dc vcode 0 63 1
let d_mv = 1000 * (v(out) - v(in))
wrdata trimstep_codes.txt d_mv

* a larger code moves out down: out - in = vos - (code - 32) LSB
let step_mv = d_mv[0,62] - d_mv[1,63]
let lsb_mv = (d_mv[0] - d_mv[63]) / 63
let dnl = step_mv / lsb_mv - 1
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_mv = vecmin(step_mv)
let step_max_mv = vecmax(step_mv)
let monotonic = step_min_mv gt 0
let range_lo_mv = d_mv[0] - d_mv[32]
let range_hi_mv = d_mv[32] - d_mv[63]
let vos32_mv = d_mv[32]
print lsb_mv step_min_mv step_max_mv dnl_max_lsb monotonic
print range_lo_mv range_hi_mv vos32_mv

* the code that trims this sample's offset: 32 unless mismatch is drawn
let code_trim = floor(32 + vos32_mv / lsb_mv + 0.5)
if code_trim lt 0
  let code_trim = 0
end
if code_trim gt 63
  let code_trim = 63
end
set ctrim = "$&code_trim"
print code_trim

* --- operating points: mid code, against the base follower ---------------------
alter vcode dc = 32
op
let vosb_mv = 1000 * (v(outb) - v(inb))
let shift32_uv = 1000 * (1000 * (v(out) - v(in)) - vosb_mv)
let idd_ua = -1e6 * i(vdd)
let iddb_ua = -1e6 * i(vddb)
let idd_added_ua = idd_ua - iddb_ua
let i_pd_na = 1e9 * abs(i(vddp) + i(vs3p) + i(vs4p))
let s3_v = v(s3)
let s4_v = v(s4)
let ga_v = v(xtrim.ga)
let gb_v = v(xtrim.gb)
let i_ladder_ua = 1e6 * @m.xtrim.xmsw.msky130_fd_pr__nfet_01v8[id]
let i_aux_a_ua = 1e6 * @m.xtrim.xma.msky130_fd_pr__nfet_01v8_lvt[id]
let i_ret_s3_ua = -1e6 * @m.xtrim.xmc3.msky130_fd_pr__pfet_01v8_lvt[id]
print vosb_mv shift32_uv
print idd_ua iddb_ua idd_added_ua i_ladder_ua i_pd_na
print i_aux_a_ua i_ret_s3_ua
print s3_v s4_v ga_v gb_v
set op32 = $curplot

* --- headroom: least margin over Vdsat, in = 0.9, 1.0, 1.1 V -------------------
* at codes 0, 32 and 63, and at the code that trims this sample's offset: the base bench's devices (benches/headroom.sp) in both
* followers, the trim's pair, tail, replica and returned sources, and teak_bcas at
* its nets as there
setplot new
set acc = $curplot
let margin_min_mv = 1e6
let margin_trim_mv = 1e6
let base_margin_min_mv = 1e6
set worst = none
set worst_trim = none
set base_worst = none
set basedevs = ( xota.xm1.msky130_fd_pr__nfet_01v8_lvt xota.xm2.msky130_fd_pr__nfet_01v8_lvt xota.xm0a.msky130_fd_pr__nfet_01v8 xota.xm3.msky130_fd_pr__pfet_01v8_lvt xota.xm4.msky130_fd_pr__pfet_01v8_lvt xota.xm5.msky130_fd_pr__pfet_01v8_lvt xota.xm6.msky130_fd_pr__pfet_01v8_lvt xcs.xm7.msky130_fd_pr__pfet_01v8_lvt xcs.xm8a.msky130_fd_pr__nfet_01v8 xref.xmp1a.msky130_fd_pr__pfet_01v8_lvt xref.xmp2a.msky130_fd_pr__pfet_01v8_lvt xref.xmn1.msky130_fd_pr__nfet_01v8_lvt xref.xmn2a.msky130_fd_pr__nfet_01v8_lvt xref.xmp3a.msky130_fd_pr__pfet_01v8_lvt )
set trimdevs = ( xtrim.xma.msky130_fd_pr__nfet_01v8_lvt xtrim.xmb.msky130_fd_pr__nfet_01v8_lvt xtrim.xmt.msky130_fd_pr__nfet_01v8 xtrim.xmrt.msky130_fd_pr__nfet_01v8 xtrim.xmc3.msky130_fd_pr__pfet_01v8_lvt xtrim.xmc4.msky130_fd_pr__pfet_01v8_lvt )
foreach code 0 32 63 $ctrim
  foreach level 0.9 1.0 1.1
    alter vcode dc = $code
    alter vsrc dc = $level
    alter vsrcb dc = $level
    op
    set pl = $curplot
    let opok = abs(v(out) - v(in)) lt 20m and abs(v(outb) - v(inb)) lt 10m
    * teak_bcas at its nets
    let vdsat_unit = @m.xota.xm0a.msky130_fd_pr__nfet_01v8[vdsat]
    let vdsat_cascode = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mbcas1 = 1000*(v(iref) - vdsat_unit)
    let mbcas2 = 1000*(v(vbpc) - vdsat_unit)
    let mbcas3 = 1000*(v(xbcas.rb) - v(vbpc) - vdsat_cascode)
    setplot $acc
    let okm = {$pl}.opok
    let m_op = 1e6
    set w_op = none
    foreach b 1 2 3
      let m = {$pl}.mbcas{$b}
      if m lt m_op
        let m_op = m
        set w_op = "xbcas.xmb$b"
      end
    end
    setplot $pl
    foreach dev $basedevs $trimdevs
      let m = 1000*(abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat]))
      setplot $acc
      let m = {$pl}.m
      if m lt m_op
        let m_op = m
        set w_op = $dev
      end
      setplot $pl
    end
    foreach dev $basedevs
      let mb = 1000*(abs(@m.xbase.{$dev}[vds]) - abs(@m.xbase.{$dev}[vdsat]))
      setplot $acc
      let mb = {$pl}.mb
      if mb lt base_margin_min_mv
        let base_margin_min_mv = mb
        set base_worst = "in $level $dev"
      end
      setplot $pl
    end
    setplot $acc
    if not okm
      let m_op = -1e6
      set w_op = "out over 20 mV from in, no margins"
    end
    if m_op lt margin_min_mv
      let margin_min_mv = m_op
      set worst = "code $code in $level $w_op"
    end
    if $code eq $ctrim and m_op lt margin_trim_mv
      let margin_trim_mv = m_op
      set worst_trim = "code $code in $level $w_op"
    end
    destroy $pl
  end
end
echo "least margin, trimmed, codes 0, 32, 63 and $ctrim: $worst"
echo "least margin, trimmed, at the trimming code: $worst_trim"
echo "least margin, base: $base_worst"
print margin_min_mv margin_trim_mv base_margin_min_mv

* --- loop with the DAC attached, in = 0.9, 1.0, 1.1 V, codes 0, 32, 63 ---------
* phase margin and unity-gain frequency of the trimmed follower, and of the base
let pm_min_deg = 1e6
let ugf_min_mhz = 1e6
let a0_min_db = 1e6
let base_pm_min_deg = 1e6
let c_s3_ff = 0
let c_s4_ff = 0
set pm_worst = none
foreach code 0 32 63
  foreach level 0.9 1.0 1.1
    alter vcode dc = $code
    alter vsrc dc = $level
    alter vsrcb dc = $level
    op
    * the trim moves out by up to 7 mV from the untrimmed offset: 20 mV for the trimmed
    let opok = abs(v(out) - v(in)) lt 20m and abs(v(outb) - v(inb)) lt 10m
    let s3lvl = v(s3)
    let s4lvl = v(s4)
    let vbnlvl = v(vbn)
    alter vbnc dc = $&vbnlvl
    alter vs3c dc = $&s3lvl
    alter vs4c dc = $&s4lvl
    alter vs3d dc = $&s3lvl
    alter vs4d dc = $&s4lvl
    set plop = $curplot
    alter @vinj[acmag] = 1
    alter @vinjb[acmag] = 1
    alter @iinj[acmag] = 0
    alter @iinjb[acmag] = 0
    alter @vs3c[acmag] = 1
    alter @vs4d[acmag] = 1
    ac dec 20 1k 1g
    set plv = $curplot
    let tv = -v(out)/v(fb)
    let tvb = -v(outb)/v(fbb)
    * the copies' admittance at s3 and s4: C = Im(Y) / w, read at 1 MHz
    let cs3 = imag(-i(vs3c)) / (2*pi*frequency)
    let cs4 = imag(-i(vs4d)) / (2*pi*frequency)
    meas ac cs3_1m find cs3 at=1e6
    meas ac cs4_1m find cs4 at=1e6
    alter @vinj[acmag] = 0
    alter @vinjb[acmag] = 0
    alter @iinj[acmag] = 1
    alter @iinjb[acmag] = 1
    alter @vs3c[acmag] = 0
    alter @vs4d[acmag] = 0
    ac dec 20 1k 1g
    set pli = $curplot
    let ti = i(vinj)/(1 - i(vinj))
    let tib = i(vinjb)/(1 - i(vinjb))
    let t = ({$plv}.tv*ti - 1)/({$plv}.tv + ti + 2)
    let tb = ({$plv}.tvb*tib - 1)/({$plv}.tvb + tib + 2)
    let db_t = db(t)
    let ph_t = 180/pi*cph(t)
    let db_tb = db(tb)
    let ph_tb = 180/pi*cph(tb)
    meas ac ugf when db_t=0 fall=1
    meas ac phu find ph_t at=ugf
    meas ac ugfb when db_tb=0 fall=1
    meas ac phub find ph_tb at=ugfb
    let pm = 180 + phu
    let pmb = 180 + phub
    let ugf_mhz = 1e-6*ugf
    let negfb = abs(ph_t[0]) lt 90 and abs(ph_tb[0]) lt 90
    let a0_db = db_t[0]
    echo "loop code $code in $level: pm $&pm deg, ugf $&ugf_mhz MHz, a0 $&a0_db dB; base pm $&pmb deg"
    setplot $acc
    let ok = {$plop}.opok and {$pli}.negfb
    let pm = {$pli}.pm
    let pmb = {$pli}.pmb
    let ugf = {$pli}.ugf_mhz
    let a0 = {$pli}.a0_db
    let c3 = 1e15*{$plv}.cs3_1m
    let c4 = 1e15*{$plv}.cs4_1m
    if ok
      if pm lt pm_min_deg
        let pm_min_deg = pm
        set pm_worst = "code $code in $level"
      end
      if ugf lt ugf_min_mhz
        let ugf_min_mhz = ugf
      end
      if a0 lt a0_min_db
        let a0_min_db = a0
      end
      if pmb lt base_pm_min_deg
        let base_pm_min_deg = pmb
      end
    else
      let pm_min_deg = -1e6
      set pm_worst = "code $code in $level: out over 20 mV from in (the base 10 mV) or positive feedback"
    end
    if c3 gt c_s3_ff
      let c_s3_ff = c3
    end
    if c4 gt c_s4_ff
      let c_s4_ff = c4
    end
    destroy $plop $plv $pli
  end
end
echo "least phase margin, trimmed: $pm_worst"
print pm_min_deg ugf_min_mhz a0_min_db base_pm_min_deg c_s3_ff c_s4_ff

* --- input-referred noise at 100 kHz, as benches/noise.sp, code 32 and in = 1.0 V ---
* the 1 kOhm sources are noiseless; the trim's pair, returned sources and ladder
* add to the base's
alter vcode dc = 32
alter vsrc dc = 1.0
alter vsrcb dc = 1.0
alter @vinj[acmag] = 0
alter @vinjb[acmag] = 0
alter @iinj[acmag] = 0
alter @iinjb[acmag] = 0
alter @vsrc[acmag] = 1
noise v(out) vsrc lin 1 100k 100k
let en = 1e9*inoise_spectrum
set pln = $curplot
alter @vsrc[acmag] = 0
alter @vsrcb[acmag] = 1
noise v(outb) vsrcb lin 1 100k 100k
let enb = 1e9*inoise_spectrum
set plnb = $curplot
setplot $acc
let en_100k_nv = {$pln}.en
let base_en_100k_nv = {$plnb}.enb
print en_100k_nv base_en_100k_nv
.endc
.end
