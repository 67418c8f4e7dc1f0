# teak_bref: bias reference

`netlist/teak_bref.spice`, `.subckt teak_bref vdd vss pd pdb iref`.

## Circuit

Beta-multiplier (constant-gm) reference, 4 uA in each core branch, with a
3:2 PMOS output sourcing 6 uA at `iref` into the NMOS diode of teak_bcas.

| group | devices | size (each) | note |
| --- | --- | --- | --- |
| PMOS mirror | xmp2a-b (diode, node `mirror`), xmp1a-b | pfet_01v8_lvt W=8 L=4 | 2 uA a unit, Vsg 0.67 V at tt |
| NMOS pair | xmn1 (diode, node `bias`), xmn2a-h | nfet_01v8_lvt W=4 L=2 | K = 8 by eight repeated units; xmn1 gm/ID 13.7 |
| resistor | xr | res_high_po W=0.35 L=27.57 | 25.4 kOhm above xrs (heads included); L=24.6 before the sense resistor |
| sense resistors | xrs (under xmn1, `ref_sense`), xrsu (under xmsu, `su_sense`) | res_high_po W=0.35 L=2 | 2.95 kOhm each; see "Currents read at nets" |
| output | xmp3a-c | pfet_01v8_lvt W=8 L=4 | three units against two: 6 uA |
| sense pull-up | xmpu, gate on pd | pfet_01v8 W=0.42 L=16 | 0.38 to 1.2 uA over the corners, off in pd |
| sense | xmsn, gate on `bias` | nfet_01v8_lvt W=4 L=2 | copy of xmn1, 3.5x the strongest pull-up |
| start-up | xmsu, `mirror` to vss, gate on node `startup` | nfet_01v8 W=0.42 L=8 | kick of 3 to 13 uA; L=8 keeps the wake overshoot down |
| pd clamps | xmcp (`mirror` to vdd), xmcn (`bias` to vss), xmcs (`startup` to vss) | W=0.42 L=1, standard Vt | |
| pdb inverter | xmip, xmin | W=0.84 / 0.42, L=1, standard Vt | |
| dummies | xmdn1a-b, xmdn2a-b (core row), xmdp1a-b, xmdp2 (mirror row) | as their rows' units | drawn ends and gaps of the rows; they carry no current |

Start-up works like this: at zero current `bias` is low, so xmsn is off and
xmpu pulls `startup` high. xmsu then pulls `mirror` down, and current flows
in both branches. Once `bias` rises, xmsn pulls `startup` to 7 to 22 mV, and
xmsu stays off for as long as the reference runs. With pd high, `mirror` is
held at vdd, `bias` and `startup` at vss, and xmpu is off, so each release
of pd starts again through xmsu.

A pull-up length of 20 um fails the BSIM parameter check at ss (Pclm < 0, bin
8-20.2 um), so L=16 is used.

## Benches

These are scratch ngspice decks in `/work/runs/bref/`, outside the repository and not kept,
written by `run.py`, `repeat.py` and `extra.py`. Each deck includes the kit's
corner files directly (`parameters_fet_*`, `parameters_res_*`,
`parameters_cap_*`, `models_global`, `models_fet`, `models_resistors`,
`models_capacitors`), sets `.temp` and runs with `set num_threads=1`. The decks
run one at a time. The block is instantiated as `xref` inside `xdut`. Unless a
row says otherwise, `iref` is loaded by a diode-connected nfet_01v8 W=4 L=2.
The decks, logs and data of the final runs are in `/work/runs/bref/final/`.

- dc (`<corner>_dc.cir`): `.op` of the running state, then `iref` forced by a
  source from 0.3 to 1.1 V. The span is the max-min of iref from 0.4 to
  1.0 V, divided by iref at 0.7 V.
- su1, su100 (`<corner>_su_1e-06.cir`, `<corner>_su_0.0001.cir`): vdd ramps
  from 0 over 1 us or 100 us, with pd = 0 and `uic`, so every node starts at
  zero. The run lasts 40 us after the ramp. t_ready is the last time the load
  current is more than 1% away from its final value (the mean of the last
  2 us), counted from the end of the ramp. i_su is the largest
  |id(xmsu)| from 10 us after the ramp to the end.
- wake (`<corner>_wake.cir`): vdd ramps over 1 us from zero charge with pd
  high, and pd falls at 20 us with a 1 ns edge. The run lasts 40 us after the
  release. Before the release it reads the load current, the xmn1 current and
  the supply current (mean of 18-20 us). After the release it reads t_ready
  and i_su as above.
- repeat (`repeat.py`): the block runs, pd goes high from 30 to 40 us, then
  is released again. It reads the clamped node levels and the xmsu kick on
  the second release.
- extra (`extra.py`, tt only): dc sweeps of vdd (1.5 to 2.0 V) and
  temperature (-40 to 125 C), and 30 mismatch seeds (`MC_MM_SWITCH=1`,
  `.options seed=1..30`) of an `.op`.
- whole buffer (`/work/runs/bref/top/`): the project's `benches/wake.sp`,
  `startup.sp` and `pd.sp`, unchanged except for the corner includes and
  `set num_threads=1`. They run on the netlists of all four cells as found
  in the work tree.

Corners: tt (tt, 1.8 V, 27 C, res/cap nom); ss_hot (ss, 1.62 V, 125 C,
res/cap high); ss_cold (ss, 1.62 V, -40 C, res/cap high); ff_cold (ff,
1.98 V, -40 C, res/cap low); ff_hot and sf_hot (1.98 V, 125 C, res/cap nom)
as the leakage crossings.

## Figures, block bench

| corner | branch (xmn1) | iref at 0.7 V | iref span 0.4-1.0 V | gm xmn1 | vdd current | `startup` node |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 4.04 uA | 6.03 uA | 1.7% | 55.4 uS | 14.7 uA | 12 mV |
| ss_hot | 4.09 uA | 6.11 uA | 1.6% | 46.5 uS | 14.6 uA | 8 mV |
| ss_cold | 2.96 uA | 4.42 uA | 2.4% | 52.5 uS | 10.7 uA | 7 mV |
| ff_cold | 4.19 uA | 6.26 uA | 1.8% | 67.4 uS | 15.7 uA | 18 mV |
| ff_hot | 4.66 uA | 6.96 uA | 1.2% | 51.3 uS | 17.2 uA | 22 mV |
| sf_hot | 4.77 uA | 7.12 uA | 1.4% | 51.7 uS | 17.4 uA | 17 mV |

The vdd current includes the 6 uA sourced at iref. The block's own current
at tt is 8.0 uA in the core and 0.6 uA in the sense path.

Start-up and wake. t_ready is in us. i_su is |id(xmsu)| from 10 us on. The
kick is the peak |id(xmsu)|.

| corner | su1 t_ready | su1 i_su | su1 kick | su100 t_ready | su100 i_su | wake t_ready | wake i_su | wake kick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.075 | 27 fA | 4.9 uA | 0 | 27 fA | 0.33 | 28 fA | 6.7 uA |
| ss_hot | 0.27 | 1.6 pA | 3.0 uA | 0 | 1.6 pA | 0.47 | 1.6 pA | 3.4 uA |
| ss_cold | 0.28 | <0.1 fA | 5.4 uA | 0 | <0.1 fA | 0.54 | <0.1 fA | 5.5 uA |
| ff_cold | 0.047 | 0.3 fA | 7.2 uA | 0 | 0.3 fA | 0.29 | 0.3 fA | 13.4 uA |
| ff_hot | 0.014 | 5.1 pA | 2.9 uA | 0 | 5.1 pA | 0.36 | 5.1 pA | 7.1 uA |
| sf_hot | 0.030 | 6.8 pA | 3.8 uA | 0 | 6.8 pA | 0.42 | 6.8 pA | 6.5 uA |

With the 100 us ramp, iref has settled by the end of the ramp. The kick is
0.5 to 0.9 uA at tt and cold. At 125 C, leakage starts the reference during
the ramp, before xmsu conducts.

On wake, iref overshoots: the peak is 36% over at tt, 70% at ss_cold, 113% at
ff_cold, 29% at ff_hot, 26% at sf_hot and none at ss_hot. It stays more than
10% over for 0.11 us at most.

Power-down, read in the wake deck just before the release:

| corner | iref (into load) | xmn1 branch | vdd current |
| --- | --- | --- | --- |
| tt | 0.069 nA | <0.001 pA | 0.077 nA |
| ss_hot | 0.78 nA | 0.02 pA | 2.4 nA |
| ss_cold | 0.050 nA | <0.001 pA | 0.040 nA |
| ff_cold | 0.047 nA | <0.001 pA | 0.046 nA |
| ff_hot | 19.8 nA | 0.8 pA | 35.7 nA |
| sf_hot | 0.28 nA | 0.02 pA | 3.1 nA |

Repeat: at every corner, pd high gives `mirror` = vdd, `bias` = 0 and
`startup` = 0. The second release kicks xmsu again (3.4 to 13.4 uA) and
settles in 0.30 to 0.54 us. `pdb` reads 0 in pd and vdd when running.

tt extras:

- iref against vdd is 5.88, 6.03 and 6.17 uA at 1.62, 1.8 and 1.98 V, so it
  moves 4.8% over the supply range.
- iref against temperature is 5.18, 6.00 and 7.08 uA at -40, 25 and 125 C.
  Over the same range, gm(xmn1) is 58.9, 55.5 and 51.4 uS.
- With mismatch (30 seeds), iref is 6.02 uA mean with a sigma of 0.18 uA
  (3.0%), and ranges from 5.66 to 6.36 uA.

## Planted faults (scratch copies, `/work/runs/bref/final/fault_*.spice`)

(a) Sense stuck: xmsn's gate is moved from `bias` to vss. After wake,
|id(xmsu)| is 6.8 uA (tt), 3.3 (ss_hot), 5.4 (ss_cold), 13.3 (ff_cold),
7.3 (ff_hot) and 6.6 (sf_hot). The limit is 0.5 uA, so the fault shows at
every corner. iref runs at 14 to 33 uA.

(b) Start-up gate tied: xmsu's gate is moved from `startup` to vss.

- At tt, ss_cold and ff_cold, the reference stays at zero for the 40 us
  after the release (iref about 20 pA), so the wake fails.
- At 125 C, leakage in the lvt devices starts the loop by itself. The wake
  t_ready is 33 us at ss_hot and 28 us at sf_hot, both still failing the
  10 us limit. At ff_hot it is 3.8 us, so the fault would not show at that
  corner.
- With the 100 us supply ramp, the reference self-starts even at tt, 27 us
  after the ramp ends.

## Whole buffer, project benches (scratch, `/work/runs/bref/top/`)

These ran with the first-cut teak_bcas, teak_ota and teak_cs, before the
cascode change in notes/failures.md. The CI run (README) supersedes them.

| corner | wake t_ready | wake i_su | startup 1 us t_ready | startup 100 us t_ready | pd idd |
| --- | --- | --- | --- | --- | --- |
| tt | 0.27 us | 28 fA | 0.072 us | 0 | 0.37 nA |
| ss_hot | 0.42 us | 1.6 pA | 0.20 us | 0 | 11 nA |
| ss_cold | 0.43 us | <0.1 fA | 0.20 us | 0 | 0.16 nA |
| ff_cold | 0.20 us | 0.3 fA | 0.002 us | 0 | 0.20 nA |
| ff_hot | 0.28 us | 5.1 pA | 0.006 us | 0 | 41 nA |
| sf_hot | 0.27 us | 6.8 pA | 0.030 us | 0 | 9.0 nA |

The same fault copies were run in the whole-buffer wake bench:

- Fault (a) reads i_su of 3.3 to 13.3 uA at every corner.
- Fault (b) gives no figure at tt, ss_cold and ff_cold: the output is 146 to
  353 mV off.
- Fault (b) reads t_ready of 33 us at ss_hot, 28 us at sf_hot and 3.7 us at
  ff_hot.

## Not run

- The fs corner.
- ff_hot and sf_hot with res/cap high or low.
- Temperature and supply sweeps at corners other than tt.
- Mismatch at corners other than tt, and mismatch of the start-up.
- Supply ramps other than 1 and 100 us.
- Supply dips and brown-out.
- pd pulses shorter than 10 us.
- An AC check of the reference loop (only transients were run).
- Noise.
- Loads on iref other than the W=4 L=2 diode, the teak_bcas diode (whole
  buffer) and the forced-voltage sweep.

## Weak points

- The zero-current state is not held against leakage at 125 C: with the
  start-up gate tied off, the loop starts by itself in 3.8 us at ff_hot and
  in about 30 us at ss_hot and sf_hot. Planted fault (b) therefore shows at
  tt and cold, shows at ss_hot with about 3x margin on the 10 us limit, and
  does not show at ff_hot.
- Power-down leakage of the lvt output mirror at ff 125 C is 19.8 nA out of
  iref (35.7 nA from vdd), above 10 nA. At tt and cold it is 0.05 to 0.07 nA.
- There are no cascodes, so iref moves 4.8% over the 1.62 to 1.98 V supply.
  An L=4 core NMOS was tried and gave 3.7%; it was not kept, to save area.
- Over the corners, iref spans 4.4 to 7.1 uA and gm(xmn1) spans 46 to 67 uS,
  mostly from the resistor corner (±14%) and mobility.
- On wake, the start-up kick overshoots iref by up to 2.1x (ff_cold), for
  0.11 us at most.
- The core plus sense path draws 8.6 uA at tt, below the 12 uA allowed. The
  4 uA branches were chosen so that the output is a 3:2 ratio of unit
  devices.

## Layout

`layout/teak_bref.py` draws the block in 46.63 x 23.80 um (1110 um2). The
core row is common-centroid about the diode xmn1: four K units on each
side, a dummy on each side of xmn1 (xmdn2a-b) and at each end (xmdn1a-b),
the sense device xmsn beyond the right end. The mirror row interdigitates
the units, P2 P3 P3 P1 P1 P3 D P2, between end dummies. xr is one poly
strip, with xrs in line with it and xrsu above; the start-up device, the
pull-up and the pd clamps sit apart from both rows. A p-tap ring holds the NMOS and resistors, an n-tap
ring the PMOS. The sense nets `ref_sense` and `su_sense` are labelled.

`signoff run signoff/teak_bref.toml` (teak_bref extracted, the other blocks
schematics) ended SIGNOFF PASS: ready 0.508 us at tt, 0.650 us at ss_hot
and 0.385 us at ff_cold after a 1 us supply ramp (limit 10 us). The cw1-cw4
wire-load estimates left the schematic with it; the block runs above were
made before, on the schematic with those estimates.

## Currents read at nets

Once teak_bref is drawn, its extracted devices are renumbered, so the startup
and wake benches can no longer probe xmsu and xmn1 by name. Both currents are
now read as drops across kit resistors at labelled nets:

- `su_sense`: xrsu (res_high_po W=0.35 L=2, 2.95 kOhm at tt) under the
  start-up device xmsu. The largest kick, 13 uA, drops 40 mV across it.
- `ref_sense`: xrs, the same size, under the reference diode xmn1. It adds
  I R to xmn1's side of the loop, so xr is lengthened from 24.6 to 27.57 um,
  which keeps R(xr) - R(xrs) at 25.44 kOhm (25.44 kOhm before).

Each bench divides the drop by the value of a copy of the same resistor under
1 uA in the bench itself, so the corner and temperature of the resistor drop
out. The benches run with gear integration: with the default trapezoidal
rule, `su_sense`, which carries almost no capacitance, rang at +-2.35 mV from
one step to the next, and the wake bench read 0.80 uA at tt in place of a few
femtoamps.

Schematic runs of all four blocks (`signoff sim ... --schematic`), with a
scratch copy of each bench that printed the old device probe beside the new
reading:

| bench, corner | before: device probe, trap | gear alone | sense at nets, gear | device probe in that run |
|---|---|---|---|---|
| startup 1 us, tt: t_ready | 0.490 us | 0.495 us | 0.505 us | |
| startup 1 us, tt: i_su | 2.74e-8 uA | 2.74e-8 uA | 2.64e-8 uA | 2.64e-8 uA |
| wake, tt: t_ready | 0.640 us | 0.661 us | 0.664 us | |
| wake, tt: i_su | 2.77e-8 uA | 2.74e-8 uA | 2.64e-8 uA | 2.64e-8 uA |
| wake, tt: reference before release | 4.5e-9 nA | 4.5e-9 nA | 4.5e-9 nA | |
| startup 1 us, ss_hot: i_su | 1.64e-6 uA | 1.63e-6 uA | 1.60e-6 uA | 1.60e-6 uA |
| wake, ss_hot: t_ready | 0.861 us | 0.862 us | 0.872 us | |
| wake, ss_hot: reference before release | 2.0e-5 nA | 2.0e-5 nA | 2.0e-5 nA | |

At ss_cold and ff_cold the net reading equalled the device probe to five
digits as well. The remaining change is the sense elements' own effect:
xrs raises `bias` by 12 mV against xmn1's source, so the sense device xmsn
holds the start-up gate a little lower and the start-up device leaks 2 to 4%
less; the start-up kick is degenerated by at most 40 mV.

Both planted faults, applied to the new schematic, are still caught in the
wake bench at tt: with the sense device's gate on vss the start-up device
reads 6.57 uA after wake (limit 0.5 uA); with the start-up gate on vss the
output ends 294 mV from in and the bench prints no figure.
