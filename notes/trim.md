# The trimmed buffer on transistors

`netlist/teak_buffer_trim.spice` joins the transistors
(`teak_buffer_trim_analog`: the base's four blocks, teak_trim on `s3` and
`s4`, teak_cal between `fb`, `in` and the pair's `inn`) and the logic's view
(`teak_sar`: `rtl/teak_sar.sv` through `d_cosim` with Icarus, bridges at
vdd levels). The block runs of teak_trim and teak_cal are in
`notes/teak_trim.md` and `notes/teak_cal.md`; this note holds the runs of
the whole circuit. All of them: teak_bref, teak_bcas, teak_ota and teak_cs
from their C-only extraction, teak_trim and teak_cal as schematics.

## Where the logic acts

d_cosim serves one instance of the compiled logic and one analysis a run
(`notes/failures.md`). The trim bench (`benches/trim.sp`), the drift bench
(`tools/trim/drift.py`) and `benches/trim_noclk.sp` each run one follower
through one transient with the logic acting. The base benches (three
followers in the loop bench; op then ac or noise) run the trimmed
transistors with the logic lines held as its reset state drives them: `en`
and `latch` low, code 100000 (`benches/top/teak_buffer_trim.spice`). The
logic bench checks that state: with `rst_n` low and no clock edge every
output is 0 or 1 and the code is 100000.

## A calibration (benches/trim.sp)

vdd from the start, pd low, `in` at 1.0 V through 1 kOhm, 2 pF; a clock of
period `tclk` (1 us unless a run sets it, `--at tclk=500n`) from a 1 kOhm
driver with 2 ns edges into 50 fF; `rst_n` released after 2 clocks, `cal`
rising after 4; 56 clocks of transient, reltol 1e-5, steps of at most 20 ns
or tclk / 50, whichever is less. It prints no figure unless `done` rises
within 49 clocks of `cal`; then the residual over the last clock, the supply
current there, the code found (`code`, with the six lines `t0_v` to `t5_v`;
no code unless each line sits within 10% of a rail), the calibration time
and the time back inside 0.1% of the final value. At 1 MHz the deck runs
exactly the steps it ran before `tclk` existed, so its figures are the same
to the last digit.

`signoff run signoff/teak_buffer_trim.toml` (CI's run, `.ci/run` on a
clean clone, with the power-up clear and teak_cal's new control):

| corner | residual, nominal, mV | worst of 5 samples, mV | t_cal, us | back to 0.1%, us | supply, uA |
|---|---|---|---|---|---|
| tt | +0.047 | 0.067 (0.114 over 30) | 44.50 | 0.034 | 202.7 |
| ss_hot | +0.025 | 0.124 | 44.50 | 0.022 | 203.0 |
| ss_cold | +0.039 | 0.074 | 44.50 | 0.018 | 148.5 |
| ff_cold | +0.059 | 0.123 | 44.50 | 0.030 | 212.8 |

Before the control's change the same run read 0.151 mV at ss_hot and
0.125 mV at ff_cold, and 202.5 uA at tt before the clear was added.

Thirty calibrations at tt: mean |residual| 0.051 mV, worst 0.114 mV
(limit 0.3 mV). A calibration takes about a minute of one core here; the
configuration's rows ran in 505 s and its two faults in 47 s on this
machine's 8 cores.

## Design review V1: a seed near +0.5 mV

Sample 16 of the offset bench at tt reads +0.464 mV untrimmed (the logic in
reset, code 100000). The trim bench's sample 16 at tt, the same seed and
the same transistors in the same order, calibrates it to +0.034 mV in
44.50 us (CI's run). The review's failure was a comparator that kept the
rail of its last decision: here every bit starts from the follower, the
open loop integrates for four clocks and a clocked latch decides, so the
last decision leaves nothing behind. Sample 29 (+0.797 mV) ends at -0.078
mV. That the two benches draw the same mismatch is checked in the drift
bench, whose held run at 27 C agrees with its calibration within 20 uV in
every sample.

## Design review V3: start-up with the clock held low

`benches/trim_noclk.sp`, `signoff sim signoff/teak_buffer_trim.toml
trim_noclk --corner tt`: vdd ramps from 0 in 1 us, `rst_n` follows vdd
through 1 kOhm, `clk` and `cal` stay low, the logic acting. The buffer came
up as a follower: within 1% of its final value 0.54 us after the ramp,
0.047 mV from `in`; `en` and `done` never rose (0 V after the ramp); the
code held 100000 (t5 at 1.8 V, t0 at 0 V). That was the first run. On the
netlists with the power-up clear the same command reads 1.024 us, and 1.019
us with the clear bypassed in a scratch copy (`lpdb` tied to `pdb`), so
the clear is not what moved it; `en` and `done` still stay at 0 V and the
code at 100000 (the runs under "Power-up clear" below).

## Power-up clear (design review W2)

The flip-flops of teak_sar power up in any state, and with `rst_n` tied
high nothing cleared them. teak_cal now drives the logic's `pdb` as `lpdb`:
low while `pd` is high, while vdd is under 1.2 to 1.4 V, and until the
reference carries its current, then high a few microseconds later (circuit in
`notes/teak_cal.md`). The logic bench sets every flip-flop to all ones and to
64 seeded random states and checks that this clear gives the safe state at
once and that a calibration follows (`rtl/README.md`).

`benches/clear.sp` runs the trimmed top's transistors with the logic lines
held as its reset state drives them and 50 fF on `lpdb`, a follower at
1.0 V into 2 pF. vdd ramps from 0 in `{tramp}`. With `brown=1` it then falls
from vdd to 0.4 V in 1 us, 20 us after the ramp, stays there for 10 us and
ramps back in `{tramp}`. With `wake=1` it holds `pd` high and drops it
later ("After a wake from `pd`", below). The reference current is read as in
the wake bench, across xmn1's sense resistor at `ref_sense`. The bench
prints, from the start of the ramp (or, in a brown-out, of the ramp back;
after a wake, of the fall of `pd`):

| figure | meaning |
|---|---|
| `t_ref_us` | the last time the reference current rises through half its final value |
| `t_line_us` | the last time `lpdb` rises through vdd/2 |
| `t_margin_us` | `t_line_us` - `t_ref_us`, positive when the line waits for the reference |
| `line_max_rel` | the highest `lpdb` / vdd while the reference current is under half its final value (from the fall in a brown-out), where vdd is 0.3 V or more |
| `i_ref_low_pct` | brown-out only: the reference current over the last microsecond at 0.4 V, as a share of its final value |

It prints no figure unless the reference current ends above 1 uA, `lpdb`
ends above 0.9 vdd, and in a brown-out the reference fell under 5% of its
final current. At 0.4 V the reference does not reach its zero-current state:
it keeps 1.4% of its current at tt and recovers as vdd comes back.

```
signoff sim signoff/teak_buffer_trim.toml clear --corner tt,ss_cold,ff_cold --at tramp=1u,100u --at brown=0,1 --out build/w2/final -j 2
```

teak_bref, teak_bcas, teak_ota and teak_cs from their C-only extraction,
teak_trim and teak_cal as schematics. Run time is each run's own, from its
deck to the end of its log, on one thread (the 12 took 67 s on two cores):

| corner | event | t_ref_us | t_line_us | t_margin_us | line_max_rel | i_ref_low_pct | run time |
|---|---|---|---|---|---|---|---|
| tt | 1 us ramp | 0.947 | 4.758 | 3.811 | 0.0140 | | 3.6 s |
| tt | 100 us ramp | 52.03 | 74.53 | 22.50 | 0.0118 | | 10.8 s |
| tt | brown-out, 1 us back | 0.293 | 3.686 | 3.393 | 0.0038 | 1.38 | 6.3 s |
| tt | brown-out, 100 us back | 21.09 | 66.46 | 45.37 | 0.0004 | 1.38 | 17.5 s |
| ss_cold | 1 us ramp | 1.072 | 7.107 | 6.034 | 0.0129 | | 3.0 s |
| ss_cold | 100 us ramp | 62.46 | 84.98 | 22.52 | 0.0110 | | 9.4 s |
| ss_cold | brown-out, 1 us back | 0.959 | 6.254 | 5.296 | 0.0020 | 0.04 | 4.9 s |
| ss_cold | brown-out, 100 us back | 35.23 | 78.39 | 43.16 | 0.0004 | 0.04 | 18.4 s |
| ff_cold | 1 us ramp | 0.858 | 4.192 | 3.334 | 0.0125 | | 3.1 s |
| ff_cold | 100 us ramp | 52.75 | 70.72 | 17.97 | 0.0107 | | 9.2 s |
| ff_cold | brown-out, 1 us back | 0.382 | 3.160 | 2.778 | 0.0038 | 0.42 | 6.1 s |
| ff_cold | brown-out, 100 us back | 20.05 | 62.76 | 42.71 | 0.0007 | 0.42 | 17.5 s |

The least margin is 2.78 us (ff_cold, brown-out with a 1 us ramp back), and
`lpdb` stays at 1.4% of vdd or less while the reference is stopped. The same runs
at the hot corners, outside the bench's three:

```
signoff sim signoff/teak_buffer_trim.toml clear --corner ss_hot --at tramp=1u,100u --at brown=0,1 --out build/w2/c8_sshot -j 2
signoff sim signoff/teak_buffer_trim.toml clear --corner ff_cold --at temp=125 --at tramp=1u,100u --at brown=0,1 --out build/w2/c8_ffhot -j 2
```

ss_hot: margins 4.41 and 36.94 us on the ramps, 3.88 and 47.99 us on the
brown-outs, `line_max_rel` at most 0.018, the reference at 4.6% at 0.4 V.
ff, 1.98 V, 125 C: margins 2.69 and 34.42 us on the ramps, `line_max_rel`
at most 0.017. Its brown-outs printed no figures, because the reference
keeps 7.9% of its current at 0.4 V and 125 C, over the bench's 5%.

CI runs the same bench at its four corners, both ramps and both events,
under two rows of the project's own in `signoff/teak_buffer_trim.toml`:
clear_after_reference (the margin, at least 0) and clear_held_low
(`line_max_rel`, at most 0.1). CI's run read 2.78 us at least (ff_cold,
brown-out, 1 us back) and 0.018 at most (ss_hot, 1 us ramp), the figures
above. The planted fault clear_from_pdb (`tests/faults/clear_from_pdb.patch`,
the delay node left off `lpdb`'s gate, so `lpdb` follows `pdb` alone) is
caught there: every one of the 16 runs reads a negative margin, down to
-166 us.

The clear's cost at tt, from the same deck of `signoff sim
signoff/teak_buffer_trim.toml trim --corner tt` run with and without the
clear in a scratch copy (`lpdb` tied to `pdb`): supply current 202.732
against 202.509 uA (+0.223 uA), residual +0.047 mV in both, calibration
time 44.5028 against 44.5029 us, back to 0.1% in 0.0342 against 0.0340 us.
The same command's 30 samples read 0.114 mV at worst and its first five
0.067 mV. `signoff sim signoff/teak_buffer_trim.toml step --corner tt` read
59.169 ns, `... model --corner tt` 0.041%, and `... trim_noclk --corner tt`
came up as a follower 0.047 mV from `in`, 1.024 us after the ramp (1.019 us
with `lpdb` tied to `pdb`), `en` and `done` at 0 V, the code 100000.

### After a wake from `pd`

With `wake=1` the same deck holds `pd` high from the start, ramps vdd in
1 us and drops `pd` (10 ns edge) 20 us after the ramp, vdd steady; its
figures then count from the fall of `pd`. CI does not run this case. The
four corners without mismatch, and ten fixed-seed mismatch samples (seeds 1
to 10) at ss_cold under the one row of `blockruns/trim_wake.toml`, on the
same netlists as the ramp table above:

```
signoff sim signoff/teak_buffer_trim.toml clear --corner tt,ss_hot,ss_cold,ff_cold --at tramp=1u --at brown=0 --at wake=1 --out build/wake/nominal -j 2
signoff sim blockruns/trim_wake.toml clear --corner ss_cold --samples 10 --at tramp=1u --at brown=0 --at wake=1 --out build/wake/ss_cold_mc -j 2
```

| corner | t_ref_us | t_line_us | t_margin_us | line_max_rel |
|---|---|---|---|---|
| tt | 0.176 | 4.441 | 4.265 | 0.0001 |
| ss_hot | 0.297 | 5.096 | 4.800 | 0.0001 |
| ss_cold | 0.252 | 6.833 | 6.581 | 0.0001 |
| ff_cold | 0.109 | 3.718 | 3.609 | 0.0001 |
| ss_cold, 10 samples | 0.250 to 0.255 | 6.438 to 7.393 (sigma 0.31) | 6.185 to 7.142 | 0.0001 at most |

The longest release is 7.393 us, sample 6 (seed 6) at ss_cold, and the
mismatch spreads it by 0.96 us over the ten. That is longer than any ramp
above, whose longest is 6.107 us after the end of the ramp (ss_cold, 1 us
ramp, no mismatch). The documents' wait before `cal`, 7.4 us after vdd
reaches its final value or `pd` falls and one clock period more, is this
longest release; the ramps ran without mismatch samples, and the wake's only
hot corner is ss_hot (ff at 125 C was not run). `lpdb` stayed under 4 nV
while `pd` was high (3.4 nV at most from 0.5 us after the ramp to the fall
of `pd`, tt, read from the tt run's deck with one measure added).

## Calibration clock (design review W3)

Run the calibration clock between 0.5 and 2 MHz. Below 0.5 MHz a
calibration takes more than 89 us (44.5 clocks from `cal` to `done`), and
the limit is 100 us. Above 2 MHz the integration grows too short against the
latch. At ss_hot `out` moves about 63 mV/us for each mV of residual, so half
an LSB (0.1 mV) moves it by 0.1 x 63 x 4 tclk over the four integrate
clocks, 12.6 mV at 2 MHz. That is at least four times the latch's offset
sigma (2.2 to 3.0 mV), which the integrate time must give. At 5 MHz it would
be 5 mV. Note that the flow's 20 ns clock is margin on the logic, not a
calibration clock.

### The lean toward lower codes

Before teak_cal's control was changed, a faster clock left codes low at
ss_hot. `out` stepped by
about -12 mV at each rising edge of `en`, because `inn` floated while the
gates changed over (see `notes/teak_cal.md`, "The step at the start of an
integration"). The in gate now closes before the fb gate opens. Eight
samples at ss_hot, each code against a 100 kHz calibration of the same
sample, are shown below. The columns "old" and "new" are the control before
and after the change, with the same devices in the same order, so every
sample draws the same mismatch in both. They come from scratch decks with
the corner headers of signoff's own runs and the netlists as they stood
before the power-up clear was added. In them the new control rewires the old nor2
gates (each with its two inputs tied) instead of replacing them with
inverters, which keeps the device order.

| sample | 100 kHz code | 1 MHz, old | 1 MHz, new | 5 MHz, old | 5 MHz, new |
|---|---|---|---|---|---|
| 1 | 31 | 30 | 31 | 29 | 30 |
| 2 | 26 | 25 | 26 | 24 | 25 |
| 3 | 26 | 25 | 26 | 24 | 25 |
| 4 | 26 | 26 | 26 | 25 | 26 |
| 5 | 42 | 42 | 42 | 41 | 42 |
| 6 | 27 | 27 | 27 | 26 | 27 |
| 7 | 18 | 18 | 18 | 17 | 18 |
| 8 | 27 | 27 | 27 | 26 | 27 |
| codes below / above | | 3 / 0 | 0 / 0 | 8 / 0 | 3 / 0 |
| worst residual, mV | 0.087 | 0.151 | 0.087 | 0.349 | 0.151 |

At 5 MHz with the old control, samples 1, 2 and 3 ended two codes low and
over the limit (0.318, 0.322 and 0.349 mV). The 100 kHz codes come from the
project's netlists (the next table), whose latch draws differ. At
100 kHz the latch's offset counts a tenth as much as at 1 MHz.

### Runs at the range's ends

On the project's netlists (inverters in teak_cal's control, the power-up
clear in place), with teak_bref, teak_bcas, teak_ota and teak_cs from their
C-only extraction and teak_trim and teak_cal as schematics. With four fewer
devices in teak_cal's control, its latch moved in the netlist's order, so
each sample draws a new latch offset there. The amplifier's draws are
unchanged, and samples 4, 5, 6 and 8 at 1 MHz read the same codes and
residuals to the microvolt before and after.

ss_hot (t_cal 445.00 us at 100 kHz, 44.50 at 1 MHz, 22.25 at 2 MHz, 8.90
at 5 MHz):

| sample | 100 kHz | 1 MHz, before | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|
| nominal | 32, +0.025 | 32, +0.025 | 32, +0.025 | 32, +0.025 | 32, +0.025 |
| 1 | 31, -0.066 | 30, +0.124 | 30, +0.124 | 30, +0.124 | 30, +0.124 |
| 2 | 26, -0.074 | 25, +0.124 | 26, -0.074 | 25, +0.124 | 25, +0.124 |
| 3 | 26, -0.048 | 25, +0.151 | 26, -0.048 | 26, -0.048 | 26, -0.048 |
| 4 | 26, -0.017 | 26, -0.017 | 26, -0.017 | 26, -0.017 | 26, -0.017 |
| 5 | 42, -0.017 | 42, -0.017 | 42, -0.017 | 42, -0.017 | 42, -0.017 |
| 6 | 27, +0.014 | 27, +0.014 | 27, +0.014 | 27, +0.014 | 27, +0.014 |
| 7 | 18, +0.087 | 18, +0.087 | 19, -0.114 | 19, -0.114 | 19, -0.114 |
| 8 | 27, +0.078 | 27, +0.078 | 27, +0.078 | 27, +0.078 | 28, -0.117 |
| codes below / above | | 3 / 0 | 1 / 1 | 2 / 1 | 2 / 2 |
| worst residual, mV | 0.087 | 0.151 | 0.124 | 0.124 | 0.124 |

Each cell holds the code, then the residual in mV. "1 MHz, before" is the
old control with the power-up clear. Sample 7 sits near the boundary
between two codes (+0.087 mV at code 18, -0.114 mV at 19), so its new latch
draw moves it. 5 MHz passed on these eight samples, but it is outside the
range for the latch margin above.

ss_cold (t_cal 445.00 us at 100 kHz, 89.00 us at 0.5 MHz):

| sample | 100 kHz | 0.5 MHz |
|---|---|---|
| nominal | 32, +0.039 | 32, +0.039 |
| 1 | 31, -0.012 | 31, -0.012 |
| 2 | 26, -0.020 | 26, -0.020 |
| 3 | 26, -0.057 | 26, -0.057 |
| 4 | 26, -0.074 | 26, -0.074 |
| 5 | 42, +0.004 | 42, +0.004 |
| 6 | 27, -0.006 | 27, -0.006 |
| 7 | 19, -0.055 | 19, -0.055 |
| 8 | 28, -0.042 | 28, -0.042 |

Every 0.5 MHz code equals the 100 kHz code. The worst residual is 0.074 mV.

The 1 MHz table under "A calibration" is CI's run with the new control: at
ss_hot its samples 1 to 5 read 0.124 mV at worst, against 0.151 before.

### Commands

`make trimruns` runs the range. It starts with `make rtl`, then runs

```
signoff sim signoff/teak_buffer_trim.toml trim --corner ss_hot --samples 8 --at tclk=10u --out build/trim/clock_ss_hot_100k -j 2
signoff sim signoff/teak_buffer_trim.toml trim --corner ss_hot --samples 8 --at tclk=1u --out build/trim/clock_ss_hot_1m -j 2
signoff sim signoff/teak_buffer_trim.toml trim --corner ss_hot --samples 8 --at tclk=500n --out build/trim/clock_ss_hot_2m -j 2
signoff sim signoff/teak_buffer_trim.toml trim --corner ss_cold --samples 8 --at tclk=10u --out build/trim/clock_ss_cold_100k -j 2
signoff sim signoff/teak_buffer_trim.toml trim --corner ss_cold --samples 8 --at tclk=2u --out build/trim/clock_ss_cold_500k -j 2
python3 -m tools.trim.clockrange build/trim/clock_ss_hot_100k build/trim/clock_ss_hot_2m
```

and the same comparison for `ss_hot_1m` and `ss_cold_500k`. `tools/trim/clockrange.py`
prints each sample's two codes and residuals, the counts of codes below and
above the reference, and the worst residual. It exits non-zero if a
residual exceeds 0.3 mV, t_cal exceeds 100 us, a code lies more than one
code from the reference's, or a run is missing or unreadable. The tables
above came from the same commands with `--out` under `build/w3/` and `-j 3`
(the 1 MHz runs without `--at`, "1 MHz, before" ahead of the control's
change; 5 MHz with `--at tclk=200n`). The
samples' residuals are read to 1 uV, as ngspice's `meas` prints seven
digits.

Not run: the range at tt and ff_cold, 0.5 MHz at ss_hot, 2 MHz at ss_cold,
and more than eight samples.

## Trimmed offset against the supply (design review W4)

teak_trim's step is a ratio of one resistor ladder across vdd, so a code's
worth in volts follows vdd, while the offset that the code cancels does not.
A code found at one supply therefore leaves a residual that grows with the
code's distance from mid and with the supply's move since the calibration.

`tools/trim/supply.py` (the bench `supply` of `blockruns/trim_supply.toml`)
calibrates with `benches/trim.sp` at the corner's supply, reads the code, and
holds it, as the drift bench does, in one more run of the same sample, which
reads the follower's offset at 1.62, 1.8 and 1.98 V at the corner's
temperature (the held read at the calibration's own supply agrees with the
calibration within 0.5 uV in every sample). `make trimsupply` runs

```
signoff sim blockruns/trim_supply.toml supply --corner tt,tt_1v62,ss_hot,ss_hot_1v8 --samples 20 -j 6 --out build/supply/all
```

tt_1v62 is tt at 27 C and 1.62 V, ss_hot_1v8 is ss at 125 C and 1.8 V with
R and C high. teak_bref, teak_bcas, teak_ota and teak_cs from their C-only
extraction, teak_trim and teak_cal as schematics (the power-up clear and the
new control in place), 20 samples each, 1 MHz clock; 11 min 56 s with 7
runs at a time. Largest offset magnitude over the 20 samples, mV:

| calibrated at | corner | read at 1.62 V | read at 1.8 V | read at 1.98 V |
|---|---|---|---|---|
| 1.8 V | tt | 0.389 | 0.114 | 0.328 |
| 1.8 V | ss_hot_1v8 | 0.371 | 0.104 | 0.290 |
| 1.62 V | tt_1v62 | 0.102 | 0.354 | 0.673 |
| 1.62 V | ss_hot | 0.124 | 0.379 | 0.739 |

The shift from the calibration's own reading is the code's distance from mid
times a fixed amount per volt. A least-squares fit of each shift against
(code - 32) gives -24.3 uV a code from 1.8 to 1.98 V and +24.0 uV from 1.8
to 1.62 V at tt (-24.0 and +23.9 at ss_hot_1v8), and -48.4 and -47.9 uV a
code from 1.62 to 1.98 V at tt_1v62 and ss_hot, the rest at most 16 uV rms.
That is

    shift = -(code - 32) x 0.133 uV x (vdd - vdd at calibration) / mV

at both corners and both calibration supplies. Samples 9 at tt (code 20,
+2.6 mV of correction) and 12 (code 44) set the worst figures: -0.389 mV at
1.62 V and -0.328 mV at 1.98 V after a calibration at 1.8 V.

With a calibration residual of 0.151 mV (the worst that CI's runs have
read, before teak_cal's control was changed; 0.124 mV since), a part at
either end of the range (32 codes from mid) stays within the
specification's 0.3 mV while vdd stays within 35 mV (2%) of its value at
calibration. Calibrate again whenever vdd has moved by more than that; a
part within 15 codes of mid (every one of these 80 samples) has 75 mV.

A step that does not follow vdd would need a voltage that holds over
temperature, and the buffer has none. The constant-gm reference's current
times a resistor goes as 1 / (mu Cox R), about a factor of 2 from -40 to
125 C (the same failure as a step copied from `vbn`, design review V2), and a
ladder across `in` would draw about 3 uA from the bench's reference, 3 mV
across its source's 1 kOhm. The step stays a ratio of vdd, flat over temperature, and the
datasheet gives the rule above. This was analysis from the circuits'
equations; no such step was simulated.

## Drift (tools/trim/drift.py)

Calibrates at 27 C with the trim bench, reads the code from the six lines
(each must sit near 0 or vdd), then holds that code with the logic's view
replaced by static lines and reads the follower at -40, 27 and 125 C in one
more run of the same sample. Five samples at tt, CI's run: worst 0.062 mV
(limit 0.5 mV), codes from 26 to 41.

## Not run

No calibration on extracted trim blocks (not drawn); no calibration at the
crossing corners; no calibration with `pd` raised during it on transistors
(the logic bench covers power-down and reset in every state, in Icarus).
The power-up clear had no mismatch samples and no crossing corners; its
brown-out was run with a 1 us fall only, and it never ran with the logic
acting through `d_cosim` from a random flip-flop state (Icarus covers that).
