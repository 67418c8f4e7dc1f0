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

vdd from the start, pd low, `in` at 1.0 V through 1 kOhm, 2 pF; a 1 MHz
clock from a 1 kOhm driver with 2 ns edges into 50 fF; `rst_n` released at
2 us, `cal` rising at 4 us; 56 us of transient, reltol 1e-5, steps of at
most 20 ns. It prints no figure unless `done` rises within 49 us of `cal`;
then the residual over the last microsecond, the supply current there, the
calibration time and the time back inside 0.1% of the final value.

`signoff run signoff/teak_buffer_trim.toml` (CI's run):

| corner | residual, nominal, mV | worst of 5 samples, mV | t_cal, us | back to 0.1%, us | supply, uA |
|---|---|---|---|---|---|
| tt | +0.047 | 0.067 (0.114 over 30) | 44.50 | 0.035 | 202.5 |
| ss_hot | +0.025 | 0.151 | 44.50 | 0.030 | 202.8 |
| ss_cold | +0.039 | 0.074 | 44.50 | 0.021 | 148.3 |
| ff_cold | +0.059 | 0.125 | 44.50 | 0.029 | 212.5 |

Thirty calibrations at tt: mean |residual| 0.051 mV, worst 0.114 mV
(limit 0.3 mV). A calibration takes about a minute of one core here; the
whole configuration ran in 7 min 18 s on this machine's 8 cores.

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
code held 100000 (t5 at 1.8 V, t0 at 0 V).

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
