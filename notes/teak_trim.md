# teak_trim: the 6-bit offset trim, its step flat in volts

`netlist/teak_trim.spice`, `.subckt teak_trim vdd vss pdb vbn t0 t1 t2 t3 t4 t5 s3 s4`,
typed out by `netlist/teak_trim.py` (the ladder units, the two mux trees and
the bit buffers are regular repeats; the sizes and their reasons are in the
script and in a comment beside each device). Schematic only: the block is not
drawn yet.

## Why not units copied from vbn

A unit current copied from `vbn` goes as the tail current, so its step at the
input, I_unit / gm1, goes as 1 / (gm/ID) of the pair: review row V2 read
0.152 mV at ss_cold against 0.247 mV at ss_hot. The step has to be a voltage
that does not move with temperature, turned into current by a
transconductance that moves as gm1 does.

## Circuit

```
            vdd                                 vdd
             │                                   │
   xmrd ─► rp ─► xmc3 ─► s3    xmc4 ─► s4     18 main units ── m11 ─┐
   xmrt (vbn unit)       ▲            ▲       (res_high_po)  unit 11 ║ sub-ladder, 56 steps:
                         │            │                      m10 ───┘ taps c0..c7, f0..f7
                    xma (ga)      xmb (gb)                      │
                         └─── at ─────┘         ga ◄─ 8:1 lvt tree (t5 t4 t3) ◄─ c0..c7
                            xmt (vbn unit)      gb ◄─ 8:1 lvt tree (t2 t1 t0) ◄─ f0..f7
                                                          xmsw (pdb) at the foot
```

- Auxiliary pair xma, xmb: nfet_01v8_lvt W=4 L=3, one seventh of teak_ota's
  pair (W=28 L=3) at its current density (0.75 uA/um), on a tail xmt that is
  one more of the tail's units (nfet_01v8 W=4.8 L=2 from `vbn`, 6 uA against
  the pair's seven). So gm_aux / gm1 = 1/7 at every corner and temperature:
  both pairs' gm/ID move together (13.1 at 27 C, 15.8 at -40 C, 11.0 at
  125 C at tt). xma draws from `s3`, xmb from `s4`; with the loop closed,
  out - in = -(i_s3 - i_s4) / gm1 = -(gm_aux / gm1) (ga - gb).
- Voltage step: one resistor ladder across vdd (res_high_po). 18 main units
  of 20.14 kOhm (w=0.35 l=19.27); across the 11th, the sub-ladder of 56 fine
  steps of RC / 8 (2.52 kOhm, w=0.69 l=4.23), 7 RC in all, so that unit and
  the sub-ladder make 7/8 RC and
  vstep = vdd (7/8) / (17 + 7/8) / 56 = vdd / 1144 = 1.573 mV at 1.8 V.
  The step is a ratio of resistors, so it does not move with temperature; it
  goes as vdd (10% low at 1.62 V), which the range allows.
- Code to gates: ga takes the coarse taps c0 .. c7 (8 vstep apart) by t5 t4
  t3, gb the fine taps f0 .. f7 (positions 32 .. 25) by t2 t1 t0, through
  two 8:1 trees of lvt transmission gates (W=0.42 L=0.5, no DC current). So
  ga - gb = (8 C + F - 32) vstep = (code - 32) vstep, and at 100000 both gates
  sit on the same tap (c4 = f0): equal currents out of `s3` and `s4` whatever
  the corner.
- LSB = 0.956 vstep / 7 = 0.215 mV at tt. The 0.956 was measured (first run at
  tt read 0.2027 mV against vstep / 7 = 0.212 mV): the pair's mean
  large-signal gain over +-45 mV and gm_aux / gm1 in the follower. At 1.62 V
  the LSB is 0.19 mV, so 31 LSB still cover 5.8 mV.
- Common-mode return, xmrt, xmrd, xmc3, xmc4: the pair's 3 uA a side, drawn
  through the mirror, raised xm3's Vsg, pulled `nd` 12 mV down and shifted
  the offset by 47 uV per uA (140 uV at the mid code), and took the mirror's
  headroom under 50 mV (first attempt below). A replica of one more tail unit
  (xmrt) into a pfet_01v8_lvt diode (xmrd W=19 L=2) biases two sources (W=8.4
  L=2, 0.3 uA/um, Vdsat 0.155 V at Vsd 0.3 V) that return the pair's common
  current into `s3` and `s4`. W=8.4 comes from the run at tt (W=10 returned
  3.52 uA against 2.95 drawn).
- Bit buffers: each t line into its own inverter (xi), whose output drives a
  second (xb); the switches take tkb and tkp, never t itself.
- Power-down: the ladder's foot xmsw (nfet_01v8 W=4 L=1, gate `pdb`), the
  sources' gate pulled to vdd by xmrpu (pfet_01v8 W=1 L=1, gate `pdb`), and
  both tail units off with `vbn`, which teak_bcas clamps to vss.

Why the ladder is built this way:
- The kit's res_high_po (combined models) has a head of 345.8 ohm over
  (weff + 0.156) x 1 with no temperature coefficient and a body of 325 ohm/sq
  with +0.514e-3 per K; weff moves with the MOS corner's poly CD (+-0.011 um:
  3.4% of a 0.35 strip's width, 1.6% of a 0.69 strip's). A ratio of two
  resistors holds over temperature and corners only between units of one
  geometry. vdd / vstep = 1144 from a single string of one geometry would take
  over a thousand units; the unit in parallel with the sub-ladder divides
  the ratio by 143 / 7, and every code step is one fine unit.
- The sub-ladder against the main units (heads 16% and 4%) sets vstep at a
  sensitivity of 1/8: 0.1% from 27 to 125 C and 0.2% across the poly-CD
  corners.
- The fine units are 0.69 wide for matching: the kit's mismatch (body
  2.06%/sqrt(w l), head 6.3%/sqrt(w)) gives 1.6% a unit against 3.6% at
  0.35 x 1.56, and the step across a coarse tap rests on 15 units.
- Mid tap at 0.587 vdd: 1.06 V at 1.8 V, 0.95 V at 1.62 V, 1.16 V at 1.98 V,
  inside the pair's input range, so the replica's tail sits as xm0's.
- 5 uA at 1.8 V. A smaller current costs area as 1/I (the main units are
  most of it); drawn, the ladder is 18 strips of 0.35 x 19.3 um and 56 of
  0.69 x 4.2 um.

## The block run

Deck `benches/trimstep.sp`, configuration `blockruns/teak_trim.toml` (it
includes `signoff/teak_buffer.toml` for the CI corners and the base blocks,
`crossings/corners.toml`, and adds tt_cold and tt_hot: tt, 1.8 V, -40 and
125 C). The deck builds the follower from teak_bref, teak_bcas, teak_ota and
teak_cs as `netlist/teak_buffer.spice` does, with teak_ota's `s3` and `s4` on
teak_trim, in = 1.0 V through 1 kOhm, 2 pF, and beside it the base follower
(`teak_buffer`) untrimmed. The code is a static level on `vcode` whose six
bits drive t0 .. t5 at 0 or vdd; one DC operating point per code (`dc vcode
0 63 1`, reltol 1e-6) gives out - in. Then, at the mid code, the operating
point against the base; the headroom (the devices of `benches/headroom.sp`
and the trim's own) at codes 0, 32, 63 and the code that trims the sample,
in = 0.9, 1.0, 1.1 V; the loop as `benches/loop.sp` (Middlebrook at `fb`) at
codes 0, 32, 63 and in = 0.9, 1.0, 1.1 V, trimmed and base; the capacitance
that copies of teak_trim put on `s3` and `s4` (driven at the follower's level,
Im(Y) / w at 1 MHz); the trim's current with `pdb` and `vbn` at vss; and the
input noise at 100 kHz as `benches/noise.sp`.

Commands, from the project's root, every run schematic (device probes):

```
signoff sim blockruns/teak_trim.toml trimstep --corner C --schematic --samples 0 --out build/trim/C
    for C in tt ss_hot ss_cold ff_cold tt_cold tt_hot ss_rclow_hot ff_hot_lv
signoff sim blockruns/teak_trim.toml trimstep --corner tt --schematic --samples 20 -j 2 --out build/trim/tt_mc
```

`--samples 0` leaves out the configuration's two mismatch rows
(trim_dnl_samples, trim_monotonic_samples), which the second command runs.

## Results (schematic, all blocks)

LSB is the mean step (out at code 0 minus out at code 63, over 63); the range
is out - in at code 0 and at code 63 against code 32; DNL is the worst step
against the LSB; shift is out - in at code 32 minus the base follower's.

| corner | LSB mV | range mV (0 / 63) | worst DNL | monotonic | out - in at 32, mV | base, mV | shift uV |
|---|---|---|---|---|---|---|---|
| tt | 0.2151 | +6.864 / -6.689 | 0.050 | yes | 0.0467 | 0.0503 | -3.6 |
| ss_hot | 0.1950 | +6.224 / -6.061 | 0.043 | yes | 0.0227 | 0.0208 | +1.9 |
| ss_cold | 0.1875 | +5.975 / -5.835 | 0.071 | yes | 0.0371 | 0.0531 | -16.0 |
| ff_cold | 0.2347 | +7.481 / -7.306 | 0.080 | yes | 0.0609 | 0.0696 | -8.7 |
| tt_cold (tt 1.8 V -40 C) | 0.2109 | +6.723 / -6.565 | 0.076 | yes | 0.0483 | 0.0610 | -12.6 |
| tt_hot (tt 1.8 V 125 C) | 0.2185 | +6.975 / -6.789 | 0.038 | yes | 0.0287 | 0.0225 | +6.3 |
| ss_rclow_hot | 0.1958 | +6.246 / -6.086 | 0.050 | yes | 0.0289 | 0.0203 | +8.6 |
| ff_hot_lv | 0.1945 | +6.208 / -6.043 | 0.040 | yes | -0.0293 | -0.0351 | +5.8 |

Flatness over temperature at one process and supply: tt 1.8 V, 0.2109,
0.2151, 0.2185 mV at -40, 27, 125 C, 3.5% from end to end; ss 1.62 V (R and
C high), 0.1875 and 0.1950 mV at -40 and 125 C, 4.0%. The steps in the middle
of the range move less (mean of steps 24 to 39, tt 1.8 V: 0.2187, 0.2197,
0.2211 mV, 1.1%; ss 1.62 V: 0.1937 and 0.1972 mV, 1.8%); the rest is the
pair's compression at the ends of the range, larger cold.
The review's units copied from `vbn` moved 62% between ss_cold and ss_hot.

| corner | least margin, codes 0/32/63, mV (device) | at the trimming code, mV | base, mV | PM trimmed / base, deg | UGF MHz | A0 dB | C on s3 / s4, fF | added supply uA | ladder uA | noise 100 kHz trimmed / base, nV/rtHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 63.1 (xm4, code 63, in 1.1) | 65.1 | 64.6 | 70.9 / 71.1 | 14.3 | 76.4 | 7.2 / 7.8 | 17.1 | 4.99 | 19.4 / 17.2 |
| ss_hot | 71.9 (xm4, 63, 1.1) | 73.5 | 73.7 | 76.8 / 76.9 | 10.9 | 73.3 | 8.3 / 9.0 | 16.0 | 3.84 | 26.0 / 22.7 |
| ss_cold | 68.8 (xm4, 63, 1.1) | 70.8 | 69.2 | 79.7 / 79.8 | 12.7 | 75.3 | 10.3 / 10.7 | 12.9 | 4.19 | 18.3 / 15.0 |
| ff_cold | 57.0 (xm4, 63, 1.1) | 59.3 | 58.2 | 63.7 / 63.9 | 19.3 | 77.1 | 6.2 / 6.9 | 19.1 | 6.40 | 14.7 / 13.3 |
| tt_cold | 65.6 (xm4, 63, 1.1) | 67.7 | 66.3 | 72.7 / 72.9 | 15.6 | 76.8 | 7.3 / 8.0 | 15.5 | 5.13 | 16.1 / 14.2 |
| tt_hot | 64.1 (xm4, 63, 1.1) | 65.9 | 66.4 | 70.4 / 70.4 | 13.1 | 75.3 | 7.0 / 7.7 | 19.0 | 4.70 | 24.2 / 21.7 |
| ss_rclow_hot | 54.6 (xm4, 63, 1.1) | 56.1 | 56.8 | 66.0 / 66.1 | 16.3 | 70.7 | 9.0 / 9.6 | 22.7 | 5.12 | 24.1 / 20.8 |
| ff_hot_lv | 51.8 (xm3, 0, 1.1) | 53.4 | 53.9 | 68.0 / 68.1 | 12.6 | 70.2 | 6.8 / 7.5 | 17.6 | 4.09 | 24.2 / 21.8 |

- Phase margin with the DAC attached: 63.7 deg at ff_cold (the base's 63.9
  on the same schematic deck), worst at code 0, in = 1.1 V; within 0.17 deg
  of the base at every corner, code and input level.
- Headroom: at the mid code the least margin is within 0.7 mV of the base's
  (0.5 to 1.6 mV over it at four corners); at codes 0 and 63, where 0.9 uA a
  side moves between xm3 and xm4, the trim takes 0.4 to 2.3 mV. Every device stays 50 mV over Vdsat
  at every corner run, ff_hot_lv (51.8 mV) and ss_rclow_hot (54.6 mV)
  included. The trim's own devices are not the least at any corner.
- Loading: at most 10.7 fF on `s4` (ss_cold), 7 to 9 fF elsewhere, against
  the 20 fF budget.
- Supply current: 17.1 uA at tt (ladder 5.0, the pair's tail 5.9 through
  the returned sources, the replica about 6.2): the trimmed follower draws
  202.5 uA against the base's 185.4 uA on this deck (limit 240 for the whole
  trim variant).
- `pdb` low (with `vbn` at vss, as in power-down): 0.14 nA at tt, 1.1 to
  1.3 nA at 125 C.
- Noise: the trim adds 11 to 22% at 100 kHz (its pair at gm1 / 7, the two
  returned sources, the ladder's taps): 26.0 nV/rtHz at ss_hot on the
  schematic against the stretch row's 30; the base's extracted figure is
  22.7 there.

## Mismatch, 20 fixed-seed samples at tt

Over samples 1 to 20 (trimmed follower, its own draws): LSB 0.2121 to
0.2190 mV, range at least +6.78 / -6.58 mV, worst DNL 0.054 to 0.205 LSB
(sigma 0.038), monotonic in every sample; untrimmed out - in at code 32 from
-3.42 to +2.50 mV, trimming codes 16 to 44; phase margin 69.8 to 72.3 deg.

The least headroom at the trimming code spans 44.9 to 85.0 mV over these
samples (under 50 mV in samples 20 and 4, xm4 and xm3 at in = 1.1 V); the
base follower in the same runs, drawn separately, spans 51.2 to 79.6 mV.
The project's headroom rule is held on the schematic without mismatch; the
spread under mismatch is recorded here and was not traced further.

The shift and supply-current figures of these runs compare two instances with
different draws and mean nothing.

## Other runs

- Code-change settling (a transient deck kept outside the repository,
  `build/trim/scratch/settle.sp`, schematic, ss_cold and ff_cold): after
  31 -> 32 (every bit toggles) and 32 -> 48, out is within 3e-6 of its final
  step 1 us after the change; on the 31 -> 32 edge out - in peaks at 0.33 mV
  (ss_cold) and 0.38 mV (ff_cold) against 0.04 and 0.06 mV final.

Not run: the block extracted (not drawn); mismatch at the other corners; the
calibration of the whole trim buffer (teak_cal and teak_sar acting), whose
rows belong to `signoff/teak_buffer_trim.toml`.

## Attempts that failed

1. Pair's common-mode current through the mirror (no return sources): at tt
   the mid code shifted the offset by +140.5 uV and the least margin fell to
   48.8 mV (xm4, code 63, in = 1.1 V) against the base's 64.6. The extra
   3 uA a side raises xm3's Vsg and pulls `nd` down (47 uV per uA, measured
   with ideal sources on `s3` and `s4`). Fix: xmc3 and xmc4 return it from a
   replica of the tail unit.
2. Return sources at W=10, from the table's estimate of the Vsg that 0.3 V of
   Vsd costs: 3.52 uA returned against 2.95 drawn, -25.3 uV at the mid code
   at tt (xmrt sits at 1.2 V of Vds, so the diode carries 6.3 uA). Fix: W=8.4
   from the run: 3.06 uA, -3.6 uV.
3. Coarse units as main units (w=0.35 l=19.7) with eight fine units of
   w=1.41 between c3 and c4: DNL 0.044 at tt but 0.19, 0.25 and 0.22 at
   ss_hot, ss_cold and ff_cold, the steps across coarse taps 0.75 to 0.87
   LSB at ss and 1.10 to 1.22 at ff. The poly CD of the MOS corner moves a
   0.35 strip's width 3.4% and a 1.41 strip's 0.8%, so R(0.35) / R(1.41)
   read 7.80, 8.01 and 8.20 at ss_cold, tt and ff_cold. Fix: the whole
   sub-ladder of one geometry.
4. Sub-ladder of 56 units of w=0.35 l=1.56: nominal DNL at most 0.08 at every
   corner, but 0.127 to 0.405 LSB (sigma 0.075) over the 20 samples at tt,
   a unit's mismatch being 3.6%. Fix: w=0.69 l=4.23, 1.6% a unit: 0.054 to
   0.205 over the same seeds.
5. First ladder target from vstep / 7 alone: LSB 0.2027 mV at tt, so 31 LSB
   would have covered about 5.65 mV at 1.62 V. Fix: the measured 0.956 in the
   script and the ladder's integer ratio (vdd / 1144) for 0.215 mV.
6. Deck: copies of teak_trim for the capacitance biased through E-sources
   copying `vbn` took the loop's AC injection with it and read negative
   capacitance; fixed with DC sources at `vbn`'s level. `{$plot}.vec` is not
   expanded inside an ngspice `if`, and `$&vec` text keeps six digits:
   results are carried as plot-qualified vectors, copied before each test.
   The trimmed follower's validity window of 10 mV, as the loop bench's,
   voided mismatch samples at codes 0 and 63 (offset plus 6.9 mV); it is
   20 mV for the trimmed follower, 10 mV for the base.

## Added after these runs: vbn decoupling

Four 2 pF gate capacitors on `vbn` (nfet_01v8_lvt W=20 L=12, teak_bcas's
unit) were added to teak_trim after the block runs above, for the trimmed
buffer's settling: with teak_cal on `fb` the output step's kick on `vbn`
held the step bench at ss_hot to 88.5 ns, 69.6 ns with them (`signoff sim
signoff/teak_buffer_trim.toml step --corner ss_hot`, the trim blocks as
schematics). They carry no DC current, so the DC figures above stand; the
block runs were not repeated with them.
