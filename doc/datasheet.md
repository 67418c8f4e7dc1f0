# Teak-Buffer datasheet

Teak-Buffer is a unity-gain reference buffer on SKY130 that holds a 1.0 V
reference on a 2 pF column load. It is a two-stage Miller amplifier biased by
a constant-gm reference with a self-disabling start-up.

Every figure here is from the schematic (kit devices with junction areas and
estimated wire loads, no layout extracted), from `signoff run
signoff/teak_buffer.toml` as `make test` runs it, unless a line names another
run. The buffer model is not built yet.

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
| open-loop DC gain | 75.4 | 73.6 | 74.4 | 75.8 | at least 66 | dB |
| unity-gain frequency, 2 pF | 14.1 | 10.6 | 12.7 | 19.2 | at least 8 | MHz |
| phase margin, 2 pF | 70.5 | 75.1 | 77.3 | 65.0 | at least 55 | deg |
| 0.1% settling, 200 mV step, worse edge | 98.0 | 127.7 | 111.0 | 76.5 | 150 (tt), 250 | ns |
| ready after a 1 us supply ramp | 0.09 | 0.22 | 0.22 | 0.003 | at most 10 | us |
| ready after a 100 us supply ramp | 0 | 0 | 0 | 0 | at most 10 | us |
| start-up device current after start-up | 0.03 | 1.6 | 0.0001 | 0.0003 | at most 0.5 uA | pA |
| start-up device current after wake | 0.03 | 1.6 | 0.0001 | 0.0003 | at most 0.5 uA | pA |
| ready after power-down release | 0.29 | 0.42 | 0.45 | 0.19 | at most 10 | us |
| input noise at 100 kHz | 19.5 | 25.8 | 16.7 | 15.0 | at most 30 (stretch) | nV/rtHz |
| supply rejection at DC | 79.6 | 75.6 | 79.1 | 82.2 | at least 60 (stretch) | dB |

At tt only:

| parameter | value | limit |
|---|---|---|
| supply current, pd low | 185 uA | at most 240 uA |
| supply current, pd high | 0.37 nA | at most 1 uA (the project's own row) |
| input offset, sigma of 30 fixed-seed mismatch samples | 1.10 mV | at most 2.5 mV |

The start-up device current is the largest magnitude from 10 us after the
ramp or the release to the end of the run, worst of both ramps.

"Ready" is the time from the end of the ramp, or from the release of pd,
until `out` stays within 1% of its final value. After a 100 us ramp the
buffer is ready before the ramp ends, so the figure is 0.

## Crossings

The crossings of the ranges (fast and hot at both supplies, sf hot, sf and fs,
slow MOS with low R and C, fast MOS with high R and C) were run once outside
CI with `make crossings`. Every row held; the lowest gain was 69.0 dB (ff,
1.62 V, 125 C) and the slowest settling 113 ns. See `notes/crossings.md`.

## Power-down

With `pd` high the reference is clamped into its zero-current state, `vbn`
is pulled to vss and `vbpc` to vdd, and `o1` is pulled to vdd, so `out` is
high impedance. Each release restarts the reference through its start-up
device.

## Plots

Step at tt (`make sim`; schematic):

![step](step_tt.png)

Loop gain at tt, in = 1.0 V (`make plots`; schematic):

![loop](loop_tt.png)

## Not yet shown

The layouts of teak_ota and teak_cs, the extracted loop figures, the model
and its agreement with the transistors are not built. Until the layouts
exist, the gain, phase margin and unity-gain frequency are figures of the
schematic only.
