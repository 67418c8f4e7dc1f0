"""Types out netlist/teak_trim.spice: the ladder's units, the two 8:1 mux trees
and the bit buffers are regular repeats. The sizes and their reasons are the
design; edit them here and run `python3 netlist/teak_trim.py`.

The trim is an auxiliary pair, a 1/7 replica of teak_ota's pair at its current
density, whose drains draw from s3 (xma) and s4 (xmb). Its gate difference
ga - gb = (code - 32) vstep comes from a resistor ladder across vdd, so the
offset step is about vstep / 7, flat in temperature:

  ga: coarse taps c0 .. c7, 8 vstep apart, chosen by t5 t4 t3
  gb: fine taps f0 .. f7 = positions 32 .. 25, 1 vstep apart, chosen by t2 t1 t0

so ga - gb = (8 C + F - 32) vstep = (code - 32) vstep, and at the mid code
100000 both gates sit on one tap (c4 = f0).
"""

from pathlib import Path

# --- ladder -------------------------------------------------------------------
# sky130_fd_pr__res_high_po as the kit's combined models give it: a head of
# 345.8 ohm over (weff + 0.156) x 1 with no temperature coefficient, and a body
# of 325 ohm/sq over weff x (l + 0.247) with +0.514e-3 per K from 30 C, where
# weff = w - 0.001 - 0.0672 max(0.69 - w, 0) moves with the poly CD of the MOS
# corner (+-0.011 um: 3.4% of a 0.35 strip's width, 1.6% of a 0.69 strip's).
# A ratio of two resistors holds over temperature and corners only between
# units of one geometry; every ratio that sets a step below is one.
RSH_HEAD, RSH_BODY, TNOM = 345.8312, 325.0, 30.0
W_MAIN = 0.35          # main units: the narrowest strip, the least area for their resistance
W_FINE = 0.69          # fine units: a unit's mismatch (kit: body 2.06%/sqrt(w l), head 6.3%/sqrt(w))
                       # is 1.6% at 0.69 x 4.2 against 3.6% at 0.35 x 1.6; a step across a
                       # coarse tap rests on 15 units, so 0.06 LSB sigma of DNL against 0.14
                       # (20 samples at tt: worst DNL 0.205 against 0.405)


def weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def head(w):
    return RSH_HEAD / (weff(w) + 0.1558)


def length_for(w, r, temp=27.0):
    """Body length (um, to 0.01) of a res_high_po of width w whose resistance at temp is r."""
    body = (r - head(w)) / (1 + 0.514e-3 * (temp - TNOM))
    return round(body * weff(w) / RSH_BODY - 0.247, 2)


# The ladder: N_BELOW + N_ABOVE + 1 main units of RC in series across vdd, and
# across the unit between the two groups the sub-ladder of 56 fine units of RC / 8
# (7 RC). That unit and the sub-ladder make Req = RC 7 RC / (8 RC) = 7/8 RC, so
#   vseg  = vdd (7/8) / (N_BELOW + N_ABOVE + 7/8) = 7 vdd / 143   (c0 to c7)
#   vstep = vseg / 56 = vdd / 1144                                 (one fine unit)
# The fine units are one geometry, so every code step is one of them: the DNL does
# not move with temperature or corner. vstep against vdd rests on the fine units
# against the main ones through Req, at a sensitivity of 1/8: their heads take 16%
# and 4%, so vstep moves 0.1% from 27 to 125 C, and the poly CD of the corners,
# 1.8% more on the main units' width than on the fine ones', 0.2%.
N_BELOW, N_ABOVE = 10, 7
I_LADDER = 5e-6        # at 1.8 V: 0.36 MOhm in all
GM_RATIO = 7           # gm1 / gm_aux: seven tail units against one
GAIN = 0.956           # LSB / (vstep / 7) in the follower, benches/trimstep.sp at tt: the pair's
                       # mean large-signal gain over +-45 mV and gm_aux / gm1 there
VDD = 1.8
REQ = 7 / 8
N_MAIN = N_BELOW + N_ABOVE + 1
VSTEP_RATIO = REQ / (N_BELOW + N_ABOVE + REQ) / 56
LSB = GAIN * VDD * VSTEP_RATIO / GM_RATIO   # 0.215 mV at 1.8 V, 0.193 at 1.62: 31 LSB cover 6.0 mV
RC = VDD / I_LADDER / (N_BELOW + N_ABOVE + REQ)
R_FINE = RC / 8
L_MAIN = length_for(W_MAIN, RC)
L_FINE = length_for(W_FINE, R_FINE)
TAP_MID = (N_BELOW + REQ * 32 / 56) / (N_BELOW + N_ABOVE + REQ)   # c4 = f0, as a share of vdd


# --- devices ------------------------------------------------------------------
def mos(name, d, g, s, b, model, w, l, note):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} nf=1 "
            f"ad={a:g} as={a:g} pd={p:g} ps={p:g} ; {note}")


def mos2(name, d, g, s, b, model, w, l, note):
    """Two fingers sharing the drain: one drain strip, two source strips."""
    f = w / 2
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} nf=2 "
            f"ad={round(f * 0.29, 4):g} as={round(2 * f * 0.29, 4):g} "
            f"pd={round(2 * (f + 0.29), 4):g} ps={round(4 * (f + 0.29), 4):g} ; {note}")


def res(name, a, b, w, l, note):
    return f"{name} {a} {b} vss sky130_fd_pr__res_high_po w={w:g} l={l:g} ; {note}"


def tg(name, x, y, on_n, on_p, note):
    """Transmission gate from x to y, on when on_n is high and on_p low."""
    return [mos(f"xn{name}", y, on_n, x, "vss", "nfet_01v8_lvt", 0.42, 0.5, note),
            mos(f"xp{name}", y, on_p, x, "vdd", "pfet_01v8_lvt", 0.42, 0.5, "its p half")]


def tree(side, leaves, out, bits, note):
    """8:1 binary tree, bits LSB first: leaves[k] reaches out for select k."""
    lines = []
    level = leaves
    for depth, bit in enumerate(bits):
        pairs = len(level) // 2
        nxt = [out] if pairs == 1 else [f"{side}{depth + 1}_{k}" for k in range(pairs)]
        for k in range(pairs):
            first = f"{note}" if (depth, k) == (0, 0) else f"level {depth + 1}, t{bit}"
            lines += tg(f"{side}{depth + 1}_{k}a", level[2 * k], nxt[k], f"t{bit}b", f"t{bit}p", first)
            lines += tg(f"{side}{depth + 1}_{k}b", level[2 * k + 1], nxt[k], f"t{bit}p", f"t{bit}b", "other throw")
        level = nxt
    return lines


def netlist() -> str:
    ohm = lambda r: f"{r / 1e3:.2f} kOhm"
    out = []
    out.append("""\
* teak_trim 6-bit offset trim of the buffer, its step flat in volts
* generated by netlist/teak_trim.py, which types out the ladder units, the mux trees
* and the bit buffers; edit that file

.subckt teak_trim vdd vss pdb vbn t0 t1 t2 t3 t4 t5 s3 s4

* An auxiliary pair, one seventh of teak_ota's pair at its current density, draws
* its drain currents out of the cascode sources: xma out of s3 (diode side), xmb
* out of s4. With the follower's loop closed, out - in = -(i_s3 - i_s4) / gm1
* = -(gm_aux / gm1) (ga - gb), about -(ga - gb) / 7. The gates take taps of one
* resistor ladder across vdd: ga - gb = (code - 32) vstep, so the step at the input
* is fixed in volts over temperature (the ladder's ratios do not move, and
* gm_aux / gm1 is fixed by the replica) and goes as vdd. At the mid code both gates
* sit on one tap: equal currents out of s3 and s4.
""")
    out.append("* auxiliary pair and its tail")
    out.append("* nfet_01v8_lvt tt 27C L=3 at 0.75 uA/um (teak_ota's pair): gm/ID 13.1; 15.8 at -40 C, 11.0 at 125 C, as the pair's")
    out.append(mos("xma", "s3", "ga", "at", "vss", "nfet_01v8_lvt", 4, 3,
                   "3 uA: W/L as xm1's over 7 at 1/7 of its current, so gm_aux = gm1 / 7 at every corner and temperature"))
    out.append(mos("xmb", "s4", "gb", "at", "vss", "nfet_01v8_lvt", 4, 3, "matches xma"))
    out.append("* nfet_01v8 tt 27C L=2 gm/ID 13: 1.35 uA/um, as teak_ota's tail units")
    out.append(mos("xmt", "at", "vbn", "vss", "vss", "nfet_01v8", 4.8, 2,
                   "one tail unit, 6 uA against the pair's seven; off when teak_bcas clamps vbn in power-down"))
    out.append("")
    out.append("""\
* vbn decoupling, four 2 pF gate capacitors
* The trimmed buffer's output step kicks vbn through the load units as in the base, and
* with teak_cal on fb its offset carries that kick longer: 0.1% settling at ss_hot took
* 88.5 ns with teak_bcas's 6 pF alone and 69.6 ns with these four (step bench, the trim
* blocks as schematics). nfet_01v8_lvt W=20 L=12, teak_bcas's unit: inversion at vbn's level.""")
    for k in range(1, 5):
        out.append(mos(f"xcb{k}", "vss", "vbn", "vss", "vss", "nfet_01v8_lvt", 20, 12,
                       "2 pF on vbn" if k == 1 else "unit"))
    out.append("""\
* the pair's common-mode current, returned into s3 and s4
* Drawn through the mirror, 3 uA a side would raise xm3's Vsg, pull nd 12 mV down and
* shift the follower's offset by 47 uV per uA (140 uV at the mid code), and take
* 16 mV of the mirror's headroom. Two sources copied from a replica of one more tail
* unit put it back, so the mirror carries its own current at the mid code.
* pfet_01v8_lvt tt 27C L=2 at 0.3 uA/um: gm/ID 10.1, Vdsat 0.155 V, gm/gds 36 at Vsd 0.3 V""")
    out.append(mos("xmrt", "rp", "vbn", "vss", "vss", "nfet_01v8", 4.8, 2,
                   "replica of xmt: the sources follow the pair's tail over corners and temperature"))
    out.append(mos2("xmrd", "rp", "rp", "vdd", "vdd", "pfet_01v8_lvt", 19, 2,
                    "diode, 0.33 uA/um at Vsd 0.6 V"))
    out.append(mos2("xmc3", "s3", "rp", "vdd", "vdd", "pfet_01v8_lvt", 8.4, 2,
                    "2.95 uA into s3, xma's share at the mid code: W from the run at tt, as xmrt's 1.2 V of Vds "
                    "gives the diode 6.3 uA and W=10 gave 3.52 uA; Vdsat 0.155 V at Vsd 0.3 V leaves 0.14 V; "
                    "nf=2 shares its drain"))
    out.append(mos2("xmc4", "s4", "rp", "vdd", "vdd", "pfet_01v8_lvt", 8.4, 2, "matches xmc3, into s4"))
    out.append(mos("xmrpu", "rp", "pdb", "vdd", "vdd", "pfet_01v8", 1, 1,
                   "power-down: the sources' gate to vdd; standard Vt, L=1 for leakage, as teak_cs's pull-up"))
    out.append("")

    out.append(f"""\
* ladder across vdd, res_high_po
* {N_MAIN} main units of {ohm(RC)} from m0 to vdd; across unit {N_BELOW + 1}, m{N_BELOW} to m{N_BELOW + 1}, the sub-ladder of 56
* fine units of RC / 8 ({ohm(R_FINE)}), p0 = m{N_BELOW} to p56 = m{N_BELOW + 1}. Req = 7/8 RC, so vseg = 7 vdd / 143
* and vstep = vdd / 1144: {VDD * VSTEP_RATIO * 1e3:.3f} mV at 1.8 V; LSB = {GAIN} vstep / 7 = {LSB * 1e3:.3f} mV ({GAIN} the pair's
* large-signal gain and gm_aux / gm1 in the follower). Every step is one fine unit, so
* the DNL does not move with temperature or corner; the fine units' heads take {100 * head(W_FINE) / R_FINE:.0f}% of
* them and the main units' {100 * head(W_MAIN) / RC:.0f}%, which moves vstep 0.1% from 27 to 125 C. Mid tap at
* {TAP_MID:.3f} vdd: {TAP_MID * 1.8:.2f} V at 1.8 V, {TAP_MID * 1.62:.2f} V at 1.62 V, inside the pair's input range, so
* the replica's tail sits as xm0's. {VDD / (RC * (N_BELOW + N_ABOVE + REQ)) * 1e6:.1f} uA at 1.8 V.""")
    out.append(mos("xmsw", "m0", "pdb", "vss", "vss", "nfet_01v8", 4, 1,
                   "power-down: no ladder current with pdb low; standard Vt, L=1 for leakage hot; "
                   "about 1 kOhm, 0.3% of the ladder"))
    for k in range(N_MAIN):
        a = f"m{k}"
        b = "vdd" if k == N_MAIN - 1 else f"m{k + 1}"
        if k == 0:
            note = (f"main unit, {ohm(RC)}: l={L_MAIN}, its head {100 * head(W_MAIN) / RC:.0f}% of it; "
                    f"{ohm(RC)} sets {I_LADDER * 1e6:.0f} uA")
        elif k == N_BELOW:
            note = "main unit that the sub-ladder spans"
        else:
            note = "main unit"
        out.append(res(f"xrm{k + 1}", a, b, W_MAIN, L_MAIN, note))
    out.append("")

    out.append("""\
* sub-ladder, 56 fine units, p0 .. p56: coarse taps c0 .. c7 at p0, p8 .. p56,
* fine taps f0 .. f7 at p32, p31 .. p25""")
    p = [f"m{N_BELOW}"] + [f"p{k}" for k in range(1, 56)] + [f"m{N_BELOW + 1}"]
    for k in range(56):
        note = (f"fine unit RC / 8 = {ohm(R_FINE)}: w={W_FINE} l={L_FINE}, one vstep; one geometry with every "
                f"other step; w={W_FINE} for the matching of the coarse steps" if k == 0 else "fine unit")
        out.append(res(f"xrs{k + 1}", p[k], p[k + 1], W_FINE, L_FINE, note))
    out.append("")

    out.append("""\
* bit buffers: each t line into its own inverter, whose output drives a second one;
* the switches take tkb (inverted) and tkp (buffered), never t itself
* nfet_01v8 and pfet_01v8, static gate drive; L=0.5 keeps their leakage off the supply hot""")
    for k in range(6):
        first = "static logic: 2x W for a balanced edge" if k == 0 else f"t{k}"
        out.append(mos(f"xi{k}p", f"t{k}b", f"t{k}", "vdd", "vdd", "pfet_01v8", 0.84, 0.5, first))
        out.append(mos(f"xi{k}n", f"t{k}b", f"t{k}", "vss", "vss", "nfet_01v8", 0.42, 0.5, "minimum W"))
        out.append(mos(f"xb{k}p", f"t{k}p", f"t{k}b", "vdd", "vdd", "pfet_01v8", 0.84, 0.5, "buffered, as the inverter"))
        out.append(mos(f"xb{k}n", f"t{k}p", f"t{k}b", "vss", "vss", "nfet_01v8", 0.42, 0.5, "minimum W"))
    out.append("")

    coarse = [p[8 * k] for k in range(8)]
    fine = [p[32 - k] for k in range(8)]
    out.append("""\
* ga: coarse taps c0 .. c7 by t5 t4 t3 (8:1 tree, t3 nearest the taps)
* lvt transmission gates: the taps lie at 0.91 to 1.2 V over supplies, where standard Vt
* does not conduct at ss_cold (V5). They carry no DC current, only the gate's charge:
* tens of kOhm against 0.1 pF settle in ns, so minimum size; an open gate's leakage hot
* reaches the gate across a few kOhm of tap, microvolts""")
    out += tree("ca", coarse, "ga", [3, 4, 5],
                "minimum size: no DC current; lvt, L=0.5 for the signal-path PMOS rule")
    out.append("")
    out.append("* gb: fine taps f0 .. f7 (p32 .. p25) by t2 t1 t0 (8:1 tree, t0 nearest the taps)")
    out += tree("fa", fine, "gb", [0, 1, 2], "as the coarse tree")
    out.append("")
    out.append(".ends teak_trim")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
