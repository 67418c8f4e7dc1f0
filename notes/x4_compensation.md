# x4 second stage: cascode against Miller compensation

`teak_cs_x4` drives 2 to 8 pF. The plan preferred cascode (indirect)
compensation, Cc from `out` into `s4`, the source of the `o1`-side cascode
xm6. One cut of each was run at the same second-stage current through the
same benches, and Miller compensation was chosen: this note gives the
figures and the reason.

## The two cuts

Both: xm7 pfet_01v8_lvt W = 170 um, L = 1 um, nf = 10 (288 uA at tt), 48
load units from `vbn`, five 2 pF `vbn` decoupling units, Cc = 2.9 pF (MIM
38 x 38 um).

- cascode: Cc from `out` into `s4` (top plate on `s4`), no Rz.
- Miller: Rz = 2.2 kOhm (res_high_po 1.41 x 8 um) from `o1` to Cc, Cc onto
  `out`; the netlist committed as `netlist/teak_cs_x4.spice`.

Runs: `signoff sim signoff/teak_buffer_x4.toml loop|step --corner C --at
cload=2p,8p`, teak_cs_x4 as a schematic and teak_bref, teak_bcas and
teak_ota from their C-only extraction (their layout keys in the
configuration). Loop: worst of in = 0.9, 1.0 and 1.1 V. Step: 0.1% of the
200 mV step, rise and fall.

| corner, load | cascode: A0 dB, UGF MHz, PM deg | Miller: A0 dB, UGF MHz, PM deg |
|---|---|---|
| tt, 2 pF | 75.4, 14.9, 90.7 | 75.4, 15.5, 89.7 |
| tt, 8 pF | 75.4, 15.7, 84.2 | 75.4, 14.6, 72.7 |
| ff_cold, 2 pF | 76.0, 20.5, 87.9 | 76.0, 21.1, 84.7 |
| ff_cold, 8 pF | 76.0, 21.9, 78.5 | 76.0, 19.3, 65.2 |
| ss_hot, 8 pF | 71.8, 11.6, 87.2 | 71.8, 11.1, 78.9 |

| corner, load | cascode: settle rise, fall ns | Miller: settle rise, fall ns |
|---|---|---|
| tt, 2 pF | 73.7, 90.1 | 80.2, 82.6 |
| tt, 8 pF | 73.3, **115.1** | 60.9, 58.3 |
| ff_cold, 2 pF | 47.0, 73.6 | 54.1, 56.4 |
| ff_cold, 8 pF | 49.4, **100.3** | 37.3, 41.4 |

The cascode cut has the larger phase margin at the loop's crossing, as the
plan expected, but its falling edge rings at about 45 MHz (at tt and 8 pF:
+64, -10, +19 mV at 25, 40 and 45 ns after the edge) and settles in 115 ns
against the 100 ns target; the Miller cut settles in 61 ns there. An AC run
of the closed follower at tt, 8 pF (cascode cut) dips to -4.7 dB at 30 MHz
and rises again to -2.2 dB at 50 MHz: a lightly damped pole pair above the
crossing, which the phase margin at the crossing does not show.

## Why the cascode cut rings

With `s4` at 1/gm6 and the pair's current into `o1`, the output per unit
first-stage current is

    vo / i1 = -(gm7 / (s C1)) (gm6 + s (Cs + Cc)) / (s^2 X + s gm6 (CL + Cc) + gm7 gm6 Cc / C1)
    X = CL Cs + Cs Cc + CL Cc

(Cs the capacitance of `s4`, C1 of `o1`). At low frequency this is
-1 / (s Cc), as with Miller compensation; above it, a zero at
gm6 / (Cs + Cc) and a pole pair with

    wn^2 = gm7 gm6 Cc / (C1 X),    2 zeta wn = gm6 (CL + Cc) / X  ~  gm6 / (Cs + Cc)

With estimates of gm7 2.2 mS, gm6 0.58 mS, C1 1.6 pF and Cs 0.5 pF (hand
figures from the sizes, not measured) and 8 pF: wn = 2 pi 45 MHz and
zeta = 0.39, close to the ring seen. The damping term is set by gm6 / Cc,
and the UGF by gm1 / Cc, so 2 zeta wn is about (gm6 / gm1) times the UGF:
about twice it, because the cascode carries half the tail current (21 uA)
at a gm/ID near twice the pair's. A pole pair well above the UGF is then
lightly damped, and a damped one sits near the UGF. The plan's check on the
`s4` pole, gm6 / Cs at least 5 x UGF, holds by the same estimates (about 185
MHz against 14.6 MHz at tt), but Cc loads `s4` in the stage's own loop, which that check
leaves out. Raising gm6 would change the first stage, which the x4 variant
shares with the base.

Cascode cuts tried before the comparison, all at 288 uA, tt, 8 pF unless
given (runs as above):

| cut | PM ff_cold 8 pF, deg | settle tt 8 pF, ns | what happened |
|---|---|---|---|
| xm7 L = 1.5 um, W = 272 um | 55.0 | 161 | C1 larger: p2 lower (55 deg), and the fall still rings |
| L = 1.5 um, Cc = 3.5 pF | 69.9 | 173 | UGF 9.9 MHz at ss_hot 8 pF; the fall still rings |
| L = 1.25 um | 68.7 | 142 | between the two |
| L = 1 um, Rc = 1 kOhm between Cc and `s4` | 26.0 | 379 | the branch pole 1 / (Rc Cc) in the stage's own loop |
| L = 1 um, Rc = 2.2 kOhm | -1.2 | 892 | unstable |
| L = 1 um, 1.5 pF more on `o1` | 56.6 | 157 | more C1 damps the pair but lowers p2 |
| L = 1 um, half of Cc into `s4`, half Miller with Rz | 57.4 | 77 | under the 60 deg target at ff_cold |

## Miller cuts and the choice of Rz

| cut | PM ff_cold 2 / 8 pF, deg | A0 ss_hot, dB | settle tt 2 / 8 pF, ns |
|---|---|---|---|
| xm7 L = 1.5 um, W = 272 um, Rz 2.2 kOhm | 77.7 / 54.1 | 74.3 | 78.7 / 65.1 |
| L = 1.25 um, W = 212 um, Rz 2.2 kOhm | 81.6 / 59.9 | 73.0 | 80.7 / 58.0 |
| **L = 1 um, W = 170 um, Rz 2.2 kOhm** | 84.7 / 65.2 | 71.8 | 82.6 / 60.9 |
| L = 1 um, Rz 2.75 kOhm | 90.0 / 68.7 | 71.8 | 91.8 / 75.1 |
| L = 1 um, Rz 3.4 kOhm | 95.4 / 71.1 | 71.8 | 102.6 / 88.7 |

L = 1 um halves C1 against L = 1.5 um and lifts p2; it costs 2.5 dB of A0
at ss_hot (71.8 dB against the base's 72 dB target; the locked limit is
66 dB) and leaves A2 at 31.7 dB at ss_hot and 8 pF (target 30 dB). A
larger Rz buys phase margin with a slower doublet, so Rz stays at the
base's 2.2 kOhm.

Choice: Miller compensation. `teak_cs_x4` has no `s4` port; teak_ota keeps
`s3` and `s4` as ports, labelled in its layout, for the trim's current.
