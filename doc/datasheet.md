# Teak-Buffer datasheet

Teak-Buffer is a unity-gain reference buffer on SKY130 that holds a 1.0 V
reference on a 2 pF column load. It is a two-stage Miller amplifier biased by
a constant-gm reference with a self-disabling start-up.

Unless a line names another run, every figure here is from `signoff run
signoff/teak_buffer.toml` as `make test` runs it. In that run the two
amplifier stages, teak_ota and teak_cs, are simulated from the C-only
extraction of their layouts, and the bias blocks, teak_bref and teak_bcas,
from their schematics (kit devices with junction areas and estimated wire
loads). The buffer model is not built yet, so no figure here comes from a
model.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| in | input | reference, 0.9 to 1.1 V, from a source of up to 1 kOhm |
| fb | input | inverting input; tie to `out` at the load (Kelvin sense) |
| out | output | drives the column load, 2 pF |
| pd | input | power-down, static, active high, 0 or vdd |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| input | 0.9 to 1.1 V |
| load | 2 pF |

## Characteristics

Corners: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, R and C high),
ss_cold (ss, 1.62 V, -40 C, R and C high), ff_cold (ff, 1.98 V, -40 C, R and C
low). Loop figures are the worst of in = 0.9, 1.0 and 1.1 V.

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | unit |
|---|---|---|---|---|---|---|
| open-loop DC gain | 77.6 | 74.4 | 76.4 | 78.0 | at least 66 | dB |
| unity-gain frequency, 2 pF | 13.7 | 10.5 | 12.2 | 18.3 | at least 8 | MHz |
| phase margin, 2 pF | 71.3 | 76.9 | 79.8 | 64.3 | at least 55 | deg |
| 0.1% settling, 200 mV step, worse edge | 51.1 | 82.9 | 81.4 | 44.2 | 150 (tt), 250 | ns |
| ready after a 1 us supply ramp | 0.49 | 0.63 | 0.81 | 0.38 | at most 10 | us |
| ready after a 100 us supply ramp | 0 | 0 | 0 | 0 | at most 10 | us |
| start-up device current after start-up | 0.03 | 1.6 | 0.00006 | 0.0003 | at most 0.5 uA | pA |
| ready after power-down release | 0.67 | 0.88 | 1.02 | 0.56 | at most 10 | us |
| start-up device current after wake | 0.03 | 1.6 | 0.00006 | 0.0003 | at most 0.5 uA | pA |
| input noise at 100 kHz | 17.2 | 22.7 | 15.0 | 13.3 | at most 30 (stretch) | nV/rtHz |
| supply rejection at DC | 88.3 | 84.4 | 93.3 | 89.6 | at least 60 (stretch) | dB |

At tt only:

| parameter | value | limit |
|---|---|---|
| supply current, pd low | 185 uA | at most 240 uA |
| supply current, pd high | 0.35 nA | at most 1 uA (the project's own row) |
| input offset, sigma of 30 fixed-seed mismatch samples (CI) | 1.40 mV | at most 2.5 mV |
| input offset, sigma of 300 fixed-seed mismatch samples (`make offset300`) | 1.38 mV | |

The 30-sample sigma is what CI holds to the limit; a sigma from 30 samples
is good to about 13%, so the 300-sample figure is the one to design with.
Both runs use the extracted stages.

The start-up device current is the largest magnitude from 10 us after the
ramp or the release to the end of the run, worst of both ramps.

"Ready" is the time from the end of the ramp, or from the release of pd,
until `out` stays within 1% of its final value. After a 100 us ramp the
buffer is ready before the ramp ends, so the figure is 0.

## Stage gains and layout

Each drawn stage has its own configuration, with zero DRC errors in KLayout's
deck and Magic's full rules and an LVS match. Its gain is measured at 10 Hz
in the whole buffer as a follower, with the test signal in series with `fb`;
that stage is extracted and the other blocks are schematics.

| stage | area | gain | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| teak_ota | 1819 um2 | A1 = v(o1) / (v(in) - v(fb)) | 42.9 | 42.5 | 43.0 | at least 36 dB |
| teak_cs | 3078 um2 | A2 = v(out) / v(o1) | 35.1 | 34.1 | 35.0 | at least 30 dB |

Areas are bounding boxes (limits 4000 and 6000 um2). In teak_ota the pair is
drawn in two rows of common centroid (A B B A over B A A B) with end
dummies, the mirror interdigitated with end dummies, and the cascodes as two
mirrored islands with a dummy at each end. In teak_cs the Miller capacitor
is one `cap_mim_m3_1` of 38 x 38 um. Its extraction reads 4.2% high: the
device is 2.91 pF at tt, and Magic adds 123 fF between the plates. This is
a property of the extraction (its met4 to met3 overlap rate), not of the
drawing.

![teak_ota](layout_teak_ota.png)

![teak_cs](layout_teak_cs.png)

## Crossings

The crossings of the ranges (fast and hot at both supplies, sf hot, sf and fs,
slow MOS with low R and C, fast MOS with high R and C) were run outside CI
with `make crossings`, on the same netlists. Every row held. The lowest gain
was 70.98 dB (ff, 1.62 V, 125 C, in = 1.1 V) and the slowest settling 74.2 ns
(ff, 1.98 V, -40 C, R and C high). See `notes/crossings.md`.

## Power-down

With `pd` high the reference is clamped into its zero-current state, `vbn`
is pulled to vss and `vbpc` to vdd, and `o1` is pulled to vdd, so the CS
device is off and `out` is high impedance. Each release restarts the
reference through its start-up device.

The output is not a perfect open circuit when hot. With `out` forced, the
current out of the pin in power-down is (`make pdleak`, extracted stages):

| corner | out forced to 0.2 V | out forced to 1.6 V |
|---|---|---|
| tt, 1.8 V, 27 C | 0.21 nA | 2.1 nA |
| ff, 1.98 V, 125 C | 0.32 uA | 0.23 uA |

Both flow out of `out` into the forcing source, so the CS device's leakage
from vdd exceeds the load's to vss. No row binds them.

## Plots

Step at tt (`make sim`; extracted stages):

![step](step_tt.png)

Loop gain at tt, in = 1.0 V (`make plots`; extracted stages):

![loop](loop_tt.png)

## Not covered yet

The buffer model, its agreement with the transistors (row model_settle) and
the model's planted fault are not built. The bias blocks teak_bref and
teak_bcas are not drawn, so their figures carry estimated wire loads.
