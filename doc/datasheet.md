# Teak-Buffer datasheet

Teak-Buffer is a unity-gain reference buffer for the column readout of an
image sensor, on SKY130 at 1.8 V. It copies a 0.9 to 1.1 V reference onto a
2 pF column load and settles a 200 mV step to 0.1% in 51 ns at typical. It
is a two-stage Miller amplifier (an `nfet_01v8_lvt` pair with a
`pfet_01v8_lvt` low-voltage cascode mirror load, a PMOS common-source second
stage with a MIM Miller capacitor and a poly nulling resistor), biased by a
constant-gm reference whose start-up device switches itself off, with a
static power-down pin. A second drive strength, `teak_buffer_x4`, holds the
same reference across 2 to 8 pF ("The x4 drive strength" below).

```
 pd ─►┌──────────────┐ iref  ┌──────────────┐ vbn ──────────────┬───────────┐
      │ teak_bref    ├──────►│ teak_bcas    ├─ vbpc ─┐          │           │
      │ beta mult.   │ pdb   │ cascode bias │        ▼          ▼           │
      │ + self-off   ├──────►│ vbn, vbpc    │  ┌───────────┐ o1 ┌─────────┐ │
      │ start-up, pd │       └──────────────┘  │ teak_ota  ├───►│ teak_cs ├─┴─► out ─┬─ 2 pF
      └──────────────┘                   in ──►│ lvt pair, │    │ PMOS CS │        │
                                         fb ──►│ LV-casc.  │◄Cc─┤ Rz + Cc │        │
                                               │ PMOS load │    │ N load  │        │
                                               └───────────┘    └─────────┘   fb ◄─┘
```

## Where the figures come from

Unless a line names another run, every figure is from `signoff run
signoff/teak_buffer.toml`, the run that `make test` (CI) makes. In it all
four blocks, teak_bref, teak_bcas, teak_ota and teak_cs, are simulated from
the C-only extraction of their layouts: the fully extracted buffer. signoff
marks those rows "met", and names their netlist "configured" in its
`values.csv`. The routes between the blocks are extracted only in the
macro's run (`signoff run signoff/teak_buffer_macro.toml`, "The macro"
below). Each figure is marked:

- **extracted**: the whole buffer on transistors, all four blocks extracted;
- **macro**: the assembled macro extracted, routes included;
- **model**: the Python model of `model/`, whose parameters come from block
  runs at nets at the same corner, all four blocks extracted (see "The
  model").

Corners: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, R and C high),
ss_cold (ss, 1.62 V, -40 C, R and C high), ff_cold (ff, 1.98 V, -40 C, R and
C low). The crossings are in "Crossings" below. The x4 variant's figures
are from `signoff run signoff/teak_buffer_x4.toml` in the same CI run, its
four blocks (teak_cs_x4 in place of teak_cs) extracted in the same way.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| in | input | reference, 0.9 to 1.1 V, from a source of up to 1 kOhm |
| fb | input | inverting input; tie to `out` at the load (Kelvin sense) |
| out | output | drives the column load, 2 pF (teak_buffer_x4: 2 to 8 pF) |
| pd | input | power-down, static, active high, 0 or vdd |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| input | 0.9 to 1.1 V |
| load | 2 pF; teak_buffer_x4: 2 to 8 pF |
| source resistance into `in` | up to 1 kOhm (every bench uses 1 kOhm) |

## Characteristics

Loop figures are the worst of in = 0.9, 1.0 and 1.1 V, the loop broken at
`fb` (voltage and current injection). Settling is the 0.1% (0.2 mV) time of
a 200 mV step, 0.9 to 1.1 V and back, the worse edge, timed from the edge's
midpoint. All rows below are extracted, but for the macro's settling
(macro, run at tt, ss_hot and ff_cold, the stages' corners).

| parameter | tt | ss_hot | ss_cold | ff_cold | limit | unit |
|---|---|---|---|---|---|---|
| open-loop DC gain | 77.6 | 74.4 | 76.4 | 78.0 | at least 66 | dB |
| unity-gain frequency, 2 pF | 13.7 | 10.5 | 12.2 | 18.3 | at least 8 | MHz |
| phase margin, 2 pF | 71.3 | 76.9 | 79.8 | 64.3 | at least 55 | deg |
| 0.1% settling, 200 mV step | 51.1 | 82.9 | 81.4 | 44.0 | 150 (tt), 250 | ns |
| 0.1% settling, 200 mV step, macro | 50.9 | 82.7 | | 44.1 | 150 (tt), 250 | ns |
| ready after a 1 us supply ramp | 0.51 | 0.65 | 0.83 | 0.39 | at most 10 | us |
| ready after a 100 us supply ramp | 0 | 0 | 0 | 0 | at most 10 | us |
| start-up device current after start-up | 0.03 | 1.6 | 0.00006 | 0.0003 | at most 0.5 uA | pA |
| ready after power-down release | 0.70 | 0.91 | 1.04 | 0.56 | at most 10 | us |
| start-up device current after wake | 0.03 | 1.6 | 0.00006 | 0.0003 | at most 0.5 uA | pA |
| input noise at 100 kHz | 17.2 | 22.7 | 15.0 | 13.3 | at most 30 (stretch) | nV/rtHz |
| supply rejection at DC | 88.4 | 84.5 | 93.4 | 89.7 | at least 60 (stretch) | dB |

At tt only (extracted):

| parameter | value | limit |
|---|---|---|
| supply current, pd low | 185 uA | at most 240 uA |
| supply current, pd high | 0.36 nA | at most 1 uA (the project's own row) |
| input offset, sigma of 30 fixed-seed mismatch samples (CI) | 1.47 mV | at most 2.5 mV |
| input offset, sigma of 300 fixed-seed mismatch samples (`make offset300`) | 1.25 mV | |
| input offset, sigma from the kit's mismatch coefficients (model) | 1.44 mV | |
| systematic offset, out - in at 1.0 V (model's block run) | 0.05 mV | |

A sigma from 30 samples is good to about 13%, and one from 300 samples to
about 4%. The model's figure, from the kit's threshold mismatch slopes
against the pair's and mirror's gate areas, lies 15% above this 300-sample
figure. Before the bias blocks were drawn, the same command on the
buffer with its stages extracted gave 1.38 mV; the draws that each seed
gives follow the netlist's devices, which the extracted bias blocks
changed. The two sets differ by 10%, more than the spread expected of 300
samples; the cause is not traced, so design with the model's 1.44 mV. The start-up device current is the largest magnitude from 10 us after
the ramp or the release to the end of the run, worst of both ramps.
"Ready" is the time from the end of the ramp, or from the release of pd,
until `out` stays within 1% of its final value; after a 100 us ramp the
buffer is ready before the ramp ends, so the figure is 0.

![step at tt](step_tt.png)

![step at ss_hot](step_ss_hot.png)

The follower step at tt and at ss_hot, the slowest corner: transistors
(all four blocks extracted) with the model's step over them; each edge zoomed onto
its 0.2 mV band (`make plots`, from `signoff sim ... model` at each corner).

![loop gain at three corners](loop_corners.png)

Loop gain and phase at in = 1.0 V at tt, ss_hot and ff_cold (loop bench,
extracted, from `make plots`), with the model's loop dashed over each. The model's mirror path
is fitted up to 300 MHz; above about 200 MHz, where |T| is under -35 dB, its
delay term makes it depart from the transistors.

![start-up](startup_tt.png)

Start-up at tt after 1 us and 100 us supply ramps, and after the release of
power-down at 20 us (startup and wake benches, extracted, from `make
plots`). In power-down
`out` floats on the load.

## The model

`model/buffer.py` holds the buffer's equations; `model/extract.py` fits
their parameters; `model/bench.py` is signoff's command bench `model`. At
each corner the bench simulates the four blocks through the corner's header
and the same netlists as every other bench (all four blocks extracted), and reads
every parameter at nets, never from a device:

- AC admittances of the blocks joined at DC through 1 MH and driven port by
  port through 1 F, at in = 0.9, 1.0 and 1.1 V: the pair's transadmittance
  into an AC-shorted `o1` (gm1, and the mirror's path as a pole pm and a
  delay td, the cascode nodes, fitted from 100 kHz to 300 MHz), the
  conductance and capacitance at `o1`, `z`, `out`, `in` and `fb`, Rz and Cc
  from the Miller branch, gm7, the second stage's feed-forward, and the bias
  node `vbn`: its conductance, its capacitance, the tail's and the sink's
  transconductance from it, and its coupling from `out`;
- DC currents: the pair's current into `o1` against the differential input
  (its tail bounds the slew) and the second stage's current into `out`
  against `o1`, at 0.9 and 1.1 V;
- `.noise` of each block at its shorted ports (the first stage referred to
  its input, the second stage's and the bias block's noise currents);
- one mirror device's gm at half the tail current, for the offset.

The loop gain T(s) is the node equations of `in` (behind the bench's
1 kOhm), `o1`, `z`, `out` and `vbn`, broken at `fb`; it carries the Miller
pole, p2, the Rz zero, the mirror's pole, zero and delay, and the `vbn` pole
with its coupling from `out`. The step is the same network in the time
domain with the pair's and the second stage's DC currents in place of their
transconductances, the mirror's pole following the square root of its
current. Noise is the first stage's input noise plus the other blocks'
currents through the closed loop, referred to the input. Static error is
1 / (1 + A0); offset sigma is sqrt(2 s_pair^2 + 2 (gm3 / gm1)^2 s_mirror^2)
with s = slope / sqrt(W L) from the kit's `models_global.spice`.

### Equations

These are the equations of `model/buffer.py`. The unknowns x = [vi, v1, vz,
vo, vb] are the deviations at `in` (behind the bench's 1 kOhm RS), `o1`, `z`
(between Rz and Cc), `out` and `vbn` from the operating point at one input
level. The currents into each node sum to zero, with `fb` open and driven by
vfb:

```
in:  (1/RS + s Cii) vi + s Cif vfb = vs/RS
o1:  Yp vi + (g1 + s C1 + 1/Rz) v1 - vz/Rz + Yvb vb = -Yn vfb
z:   -v1/Rz + (1/Rz + s Cc) vz - s Cc vo = 0
out: s Cfi vi + (gm7 - s Cff) v1 - s Cc vz + (g2 + s Ct) vo + (gm8 - s C23) vb = 0
vbn: -s Cob vo + (gb + s (Cb + Cob)) vb = 0,      Ct = C2 + Cin + CL + Cc + Cob
```

The pair's second half reaches `o1` through the mirror's pole pm and delay td:

```
Gd  = gm1/2 (1 + M),  M = exp(-s td) / (1 + s/pm),  less s Cx
Yp  = Gd + s Ccm,     Yn = -Gd + s Ccm
Yvb = gbt + gmt/2 (1 - M)
```

The loop gain is T = -vo/vfb at vs = 0, the loop broken at `fb` with `fb`'s
own capacitance left on `out`, as the loop bench takes it. The step is the
same network in the time domain, with the pair's and the second stage's DC
currents in place of gm1 vid and gm7 v1, so that the tail current and the
sink bound the slew:

```
i1 = (gmt vb + Ip(vi - vo)) / 2,   i2 = (gmt vb - Ip(vi - vo)) / 2
dm/dt = pm sqrt(Im / Im0) (i2(t - td) - m)            the mirror's output
Cii dvi/dt + Cif dvo/dt = (vs - vi)/RS
C1 dv1/dt + (Ccm - Cx) dvi/dt + (Ccm + Cx) dvo/dt = -(i1 - m) - g1 v1 - gbt vb - (v1 - vz)/Rz
Cc d(vz - vo)/dt = (v1 - vz)/Rz
Ct dvo/dt + Cfi dvi/dt - Cff dv1/dt - Cc dvz/dt - C23 dvb/dt = -Ics(v1) - g2 vo - gm8 vb
(Cb + Cob) dvb/dt - Cob dvo/dt = -gb vb
```

The mirror's pole follows its device's gm, which goes as the square root of
its current Im = It/2 + m in strong inversion (Im0 = It/2 at rest). It is
faster when the whole tail runs through xm2 (the fall) and slower as xm2
turns off.

### The trimmed top's teak_cal

On `teak_buffer_trim` the pair's inn is not `fb` but teak_cal's `inn`,
behind the closed fb gate, and teak_cal's latch hangs a 100 kOhm input
branch on `in` and on `out`. The first stage is measured with teak_trim
at the mid code on `s3` and `s4`; teak_cal is measured on its own
(`model/decks/cal_ac.sp`: its pins `in`, `fb`, `inn` and `out` joined at DC
to the level's voltage and driven one by one through 1 F, the logic lines as
the reset holds them) and fitted to elements, each entry of its admittance
matrix checked against the fit to 2% from 10 kHz to 100 MHz:

```
fb - inn:  Gon + s Cfn      the closed gate (Cfn < 0: a distributed RC line's -1/R + s C/6)
fb, inn:   s Cfb, s Cnn     to ground, each side of the gate
in:        s Ci0 + 1/Rbi to gi,  gi: s Cbi     the latch input on in
out:       s Co0 + 1/Rbo to go,  go: s Cbo     the latch input on out
```

The unknowns add `inn`, `gi` and `go` (x = [vi, v1, vz, vo, vb, vn, vgi,
vgo]); the pair's inn terms (Yn, Cif, and its own Cin and Cfi) move from
`out` to `inn`, and the step's pair current is Ip(vi - vn). The loop is
broken at the pair's inn gate, its own load kept on `inn`: T = -vn/vdrive.
For the base and x4 tops that node is `out` and the equations are those
above. teak_cal's resistors add no noise in the model. At tt and in =
1.1 V: Gon 3.69 mS (4.96 mS at 1.0 V, 6.68 mS at 0.9 V), Cfb 0.49 pF, Cnn
0.53 pF, Cfn -0.13 pF, Rbi and Rbo 108 kOhm, Cbi and Cbo 0.22 pF (fitted
from the schematic of teak_cal; `signoff sim signoff/teak_buffer_trim.toml
model --corner tt`, `model.json`).

### Agreement with the transistors

Model against transistors at every CI corner (both from the CI run; the
model bench runs the step bench's own deck for its reference):

| corner | settling, transistors / model (error) | DC gain, dB | UGF, MHz | phase margin, deg | noise at 100 kHz, nV/rtHz |
|---|---|---|---|---|---|
| tt | 51.1 / 52.2 ns (2.2%) | 77.58 / 77.58 | 13.72 / 13.72 | 71.3 / 71.4 | 17.25 / 17.24 |
| ss_hot | 82.9 / 84.8 ns (2.3%) | 74.41 / 74.41 | 10.46 / 10.44 | 76.9 / 77.0 | 22.68 / 22.67 |
| ss_cold | 81.4 / 83.5 ns (2.7%) | 76.44 / 76.44 | 12.23 / 12.21 | 79.8 / 79.9 | 14.99 / 14.99 |
| ff_cold | 44.0 / 43.8 ns (0.5%) | 77.97 / 77.97 | 18.39 / 18.44 | 64.3 / 64.5 | 13.32 / 13.32 |

The model's static gain error, 1 / (1 + A0), is 132, 190, 151 and 126 ppm
at tt, ss_hot, ss_cold and ff_cold (`gain_error_ppm` of the model bench):
0.13 to 0.19 mV on a 1.0 V reference.

The locked row model_settle holds the settling error to 15% at every
corner; the project's row model_phase_margin holds the model's own margin
to 55 deg. With Cc at half its value (planted fault model_half_cc), the
model read 33.5 to 53.0 deg over the four corners, and the fault was caught.
`notes/failures.md` records the model's two earlier cuts (39% and 16% off).

### Records from the model

`make records` (model, tt, from a `signoff sim ... model --corner tt` run,
all four blocks extracted),
0.1% settling against step size about 1.0 V, the band 0.1% of the step
(the rise at the parameters of 1.1 V, the fall at those of 0.9 V):

| step | 50 mV | 100 mV | 200 mV | 300 mV | 400 mV |
|---|---|---|---|---|---|
| rise, ns | 46.8 | 49.0 | 52.2 | 56.9 | 62.8 |
| fall, ns | 46.9 | 44.0 | 37.0 | 55.7 | 65.1 |

Small steps settle linearly (the loop's own time, about 47 ns); from
300 mV the first stage slews longer (its tail current into Cc) and the time
grows. The 200 mV fall is the fastest: its undershoot after the slew, about
0.1 mV, stays inside the 0.2 mV band, so the first entry is the last.

Input-referred noise density (model, tt): 926 nV/rtHz at 10 Hz (flicker),
65.6 at 1 kHz, 17.2 at 100 kHz, 19.1 at 10 MHz. Integrated from 10 Hz to
100 MHz: 136 uV rms at `out` (the density times |vo / vin|); referred to
the input, 818 uV rms, most of it from above the loop's bandwidth, where the
input-referred density rises (plot below), so the output figure is the one
to use.

![noise](noise_tt.png)

Input noise density at tt from `.noise` of the whole follower (noise
bench, extracted, from `make plots`) and the model's; they part only near 100 MHz.

![offset](offset_tt.png)

Offset of 300 fixed-seed samples at tt (`make offset300`, extracted) with
the model's Gaussian.

## Power-down

With `pd` high the reference is clamped into its zero-current state, `vbn`
is pulled to vss and `vbpc` to vdd, and `o1` is pulled to vdd, so the CS
device is off and `out` is high impedance. Each release restarts the
reference through its start-up device.

The output is not a perfect open circuit when hot. With `out` forced, the
current out of the pin in power-down is (`make pdleak`, all four blocks
extracted):

| corner | out forced to 0.2 V | out forced to 1.6 V |
|---|---|---|
| tt, 1.8 V, 27 C | 0.21 nA | 2.1 nA |
| ff, 1.98 V, 125 C | 0.32 uA | 0.23 uA |

Both flow out of `out` into the forcing source, so the CS device's leakage
from vdd exceeds the load's to vss. No row binds them.

## Layout

Each drawn block has its own configuration, with zero DRC errors in
KLayout's deck and Magic's full rules and an LVS match, and one bench row
run with that block extracted and the other blocks as schematics. All four
end `SIGNOFF PASS`. The gains are measured at 10 Hz in the whole buffer as a
follower, with the test signal in series with `fb`.

| block | area (limit) | row | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| teak_bref | 1110 um2 (2500) | ready after a 1 us supply ramp | 0.51 | 0.65 | 0.38 | at most 10 us |
| teak_bcas | 1502 um2 (3000) | least margin over Vdsat (`benches/headroom.sp`) | 64.6 | 73.9 | 57.9 | at least 50 mV |
| teak_ota | 1819 um2 (4000) | A1 = v(o1) / (v(in) - v(fb)) | 42.9 | 42.5 | 43.0 | at least 36 dB |
| teak_cs | 3078 um2 (6000) | A2 = v(out) / v(o1) | 35.1 | 34.1 | 35.0 | at least 30 dB |
| teak_cs_x4 | 5458 um2 (12000) | A2 = v(out) / v(o1), 8 pF | 32.98 | 31.72 | 33.12 | at least 30 dB |

Areas are bounding boxes.

- teak_bref (46.6 x 23.8 um): the K = 8 units in one common-centroid row
  about the diode xmn1, a dummy on each side of it and at each end; the
  PMOS mirror and output units interdigitated between end dummies; the
  resistor as one poly strip, with the two sense resistors (`ref_sense`,
  `su_sense`, both labelled) in line; start-up, pull-up and pd clamps apart
  from both rows.
- teak_bcas (32.6 x 46.2 um): the bias diode and the sink as units of the
  tail's row pattern between two dummies, the `vbn` gate capacitors stacked
  above that row, the bias resistor in two poly strips beside the n-well;
  `vbn` and `vbpc` leave on met2 tracks of their own at the right edge.
- teak_ota: the pair in two rows of common centroid (A B B A over B A A B)
  with end dummies, the mirror interdigitated with end dummies, and the
  cascodes as two mirrored islands with a dummy at each end.
- teak_cs: the Miller capacitor is one `cap_mim_m3_1` of 38 x 38 um.
- teak_cs_x4 (69.9 x 78.1 um): the five `vbn` gate capacitors in one row in
  a p-tap ring at the bottom; above them, sharing that ring's side, the 48
  load units in two rows of 24 on shared poly with `vbn`'s bar between the
  rows and an all-`vss` dummy at each row's end; xm7's ten fingers and the
  pull-up in an n-tap ring at the top left, Rz above them, and the 38 x 38
  um MIM to the right. `out` runs down the left edge and `vbn` down the
  right, so they do not run side by side; the extraction gives 22.8 fF
  between them, mostly the units' own drain contacts beside their gates.

![teak_bref](layout_teak_bref.png)

![teak_bcas](layout_teak_bcas.png)

![teak_ota](layout_teak_ota.png)

![teak_cs](layout_teak_cs.png)

![teak_cs_x4](layout_teak_cs_x4.png)

## The macro

`layout/teak_buffer.py` places the four blocks and draws straight routes
between them: teak_bref turned half round at the lower left, teak_bcas
beside it, teak_ota to the right, and teak_cs mirrored above teak_ota, its
Miller capacitor at the top, above teak_bcas. `signoff run
signoff/teak_buffer_macro.toml` (stages' corners tt, ss_hot, ff_cold) ended
`SIGNOFF PASS`: zero DRC errors, LVS of 93 devices and 6 ports against
`netlist/teak_buffer.spice` and its blocks, C-only extraction (858 fF of
wiring over the whole macro), the LEF checked against the layout (every
piece of metal under a pin or an obstruction, six pins, the size), and:

| row | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| area | 12297 um2 | | | at most 16000 um2 |
| 0.1% settling, 200 mV step, macro extracted | 50.9 ns | 82.7 ns | 44.1 ns | 150 ns (tt), 250 ns |

Size 122.12 x 100.70 um. The LEF, `build/lef/teak_buffer.lef`, is written
by the same script (`make layout`): CLASS BLOCK, origin at the lower left,
every layer from li1 to met4 an obstruction over the whole macro, so a
router reaches the pins only at the edges and passes over on met5.

| pin | layer | edge | span, um |
|---|---|---|---|
| vdd | met3 | left | y 50.2 to 50.8 |
| vss | met3 | bottom | x 92.37 to 92.87 |
| in | met3 | bottom | x 99.42 to 99.82 |
| fb | met3 | bottom | x 101.42 to 101.82 |
| out | met3 | right | y 72.5 to 82.5 |
| pd | met2 | bottom | x 2.86 to 3.86 |

Routes: `o1` rises straight on met4 from teak_ota into teak_cs and crosses
teak_cs's `vbn` gate bar and its `out` drain buses at right angles; `vbn`
runs on met4 down to the tail's gate bar and up a channel of its own into
teak_cs; `vbpc` runs on met3 from teak_bcas into teak_ota's cascode gates,
and `iref` on met2 from teak_bref to teak_bcas, both away from `out` and
`o1`. `in` and `fb` are the pair's met3 trunks
carried on to the bottom edge. vss joins the p-rings in met1 across the
gaps and teak_cs's on met4; vdd joins the n-rings on met3.

![macro](layout_teak_buffer.png)

## The x4 drive strength

`teak_buffer_x4` shares the pins, teak_bref, teak_bcas and teak_ota with
the base; its second stage `teak_cs_x4` runs the CS device at 288 uA
(pfet_01v8_lvt W = 170 um, L = 1 um, gm/ID 7.5), copies it in 48 load units
from `vbn`, holds `vbn` with five more 2 pF gate capacitors, and is Miller
compensated with the base's Rz (2.2 kOhm) and Cc (2.9 pF). L = 1 um halves
the CS gate's capacitance on `o1` against teak_cs's 1.5 um, which lifts the
second pole (65.2 against 54.1 deg at ff_cold and 8 pF, schematic). Cascode
compensation into `s4` was run against it at the same current and its
falling step rang at about 45 MHz at 8 pF; the figures and the reason are
in `notes/x4_compensation.md`.

Figures marked as above, all four blocks extracted:

| parameter | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| open-loop DC gain, 8 pF, dB | 75.39 | 71.78 | 74.11 | 75.97 | at least 66 |
| phase margin, 2 pF, deg | 90.5 | 94.2 | 96.9 | 85.8 | at least 55 |
| phase margin, 8 pF, deg | 74.2 | 80.0 | 82.5 | 67.0 | at least 55 |
| unity-gain frequency, 8 pF, MHz | 13.98 | 10.75 | 12.63 | 18.57 | at least 8 |
| 0.1% settling, 2 pF, ns | 87.0 | 120.7 | 111.7 | 60.2 | 150 (tt), 250 |
| 0.1% settling, 8 pF, ns | 66.1 | 99.8 | 95.3 | 42.3 | 150 (tt), 250 |
| ready after a 1 us supply ramp, 8 pF, us | 1.16 | 1.27 | 1.75 | 1.06 | at most 10 |
| ready after power-down is released, 8 pF, us | 1.42 | 1.45 | 2.07 | 1.29 | at most 10 |
| supply current, 8 pF, uA | 358 | | | | at most 480 |
| input offset sigma, 30 seeds, 8 pF, mV | 1.47 | | | | at most 2.5 |
| model settling against transistors, 8 pF, % | 0.73 | 0.62 | 0.00 | 0.82 | at most 15 |

Every row that `signoff/teak_buffer_x4.limits.toml` locks was met, 13 of 13
with the two stretch rows (input noise 22.7 nV/rtHz at 100 kHz and DC supply
rejection 76.0 dB, worst at ss_hot, 8 pF), and the power-down current row
of the configuration, 0.78 nA at tt. The start-up device's current after
start-up and after wake is at most 1.6 pA (ss_hot). At 2 pF the x4 variant
settles more slowly than the base (87.0 against 51.1 ns at tt): with its
second pole four times higher the loop is overdamped there.

Phase margin against load at ff_cold, both variants, all blocks extracted
(`make pmload`, outside CI, `notes/load_range.md`):

| load, pF | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| teak_buffer, deg | 64.3 | 58.3 | 53.4 | 49.4 | 46.1 | 43.4 | 41.0 | 39.0 | 37.3 |
| teak_buffer_x4, deg | 85.8 | 82.2 | 78.8 | 75.5 | 72.5 | 69.6 | 67.0 | 64.7 | 62.5 |

![phase margin against load](pm_load.png)

Choosing the variant: up to about 3 pF take `teak_buffer` (185 uA, the
faster step into 2 pF, a drawn macro with its LEF); from 3 to 8 pF take
`teak_buffer_x4` (358 uA). The x4 variant is not assembled as a macro: its
blocks are drawn and extracted, the routes between them are not.

## The trimmed variant

`teak_buffer_trim` adds a power-up offset calibration. Its blocks,
calibration sequence and CI figures are in the README ("The trimmed
variant"), the logic in `rtl/README.md` and `notes/flow.md`, the block runs
in `notes/teak_trim.md` and `notes/teak_cal.md`, and the whole-circuit runs
in `notes/trim.md`. Unless a line names another run, the figures here are
from `signoff run signoff/teak_buffer_trim.toml` in CI, with teak_bref,
teak_bcas, teak_ota and teak_cs extracted and teak_trim and teak_cal as
schematics (they are not drawn yet).

| pin | direction | description |
|---|---|---|
| clk | input | calibration clock, 0 or vdd, 0.5 to 2 MHz |
| rst_n | input | logic reset from the system, active low, asynchronous; may be tied high |
| cal | input | a rising edge starts a calibration; raise it no sooner than 7.4 us after vdd reaches its final value or `pd` falls, and one clock period more ("Power-up and `rst_n`") |
| done | output | high once the trim code is final |

| parameter | value | run |
|---|---|---|
| residual offset after a calibration | at most 0.114 mV over 30 samples at tt, 0.124 mV over five at every corner (limit 0.3 mV) | CI |
| drift at -40 and 125 C, code found at 27 C | at most 0.062 mV (limit 0.5 mV) | CI |
| calibration time | 44.5 clocks: 44.5 us at 1 MHz, 22.25 us at 2 MHz, 89.0 us at 0.5 MHz (limit 100 us) | CI; `make trimruns` (same netlists) |
| back to 0.1% after `done` | 0.034 us on the part without mismatch (limit 2 us) | CI |
| supply current, calibration done | 202.7 uA at tt (limit 240 uA) | CI |
| trimmed offset against the supply | -(code - 32) x 0.133 uV per mV of vdd moved since the calibration | `make trimsupply`, 80 samples (same netlists) |
| the logic's clear after a ramp or brown-out | released 2.78 us or more after the reference current reaches half; at most 1.8% of vdd before | CI |
| the model's settling against the transistors | within 1.36% at every CI corner | CI, model against the same netlists |

**Calibration clock.** Run `clk` between 0.5 and 2 MHz. At 2 MHz half an
LSB still moves `out` by at least four of the latch's offset sigmas at
ss_hot; at 0.5 MHz a calibration takes 89 us of its 100 us. On 8 samples at
each end, against a 100 kHz calibration of the same samples, every residual
was within 0.124 mV (ss_hot, 2 MHz) and 0.074 mV (ss_cold, 0.5 MHz), and
every code within one of the slow clock's (`make trimruns`, same netlists,
`notes/trim.md`). The flow's 20 ns clock is margin on the logic, not a
calibration clock.

**Power-up and `rst_n`.** The logic needs no reset at power-up. teak_cal
holds the logic's `pdb` low while `pd` is high, while vdd is under about 1.2
to 1.4 V, and until the bias reference carries its current, and releases it
a few microseconds later. So every supply ramp, brown-out and wake leaves
the logic in its safe state (mid code 100000, the loop closed through `fb`,
`done` low), and a calibration starts only on a rising edge of `cal`. Raise
`cal` no sooner than 7.4 us after vdd reaches its final value or `pd` falls,
and one clock period more: the logic must see `cal` low at a clock edge
after the clear ends. An edge raised while the clear lasts starts nothing,
and `done` stays low. The 7.4 us is the longest release in the clear bench's
runs on the same netlists: after 1 us and 100 us supply ramps at tt, ss_cold
and ff_cold without mismatch (longest 6.1 us, ss_cold, a 1 us ramp), and
after `pd` falls at tt, ss_hot, ss_cold and ff_cold and on ten fixed-seed
mismatch samples at ss_cold (longest 7.39 us, one of the samples;
`notes/trim.md`). `rst_n` can be tied high.
Driven low, it clears the logic to the same safe state at once with no clock
edge, and a calibration that it interrupts ends without `done`. CI checks
the clear after 1 us and 100 us ramps and a brown-out to 0.4 V at its four
corners; the logic bench starts the logic from all ones and from 64 random
states.

**Supply after a calibration.** The trim's step is a ratio of vdd, which
keeps it flat over temperature, so a code's worth follows vdd while the
offset it cancels does not. The trimmed offset moves by
-(code - 32) x 0.133 uV for every mV that vdd moves from its value at the
calibration. After a calibration at 1.8 V, 20 samples read up to 0.389 mV at
1.62 V and 0.328 mV at 1.98 V at tt, and 0.371 and 0.290 mV at ss, 125 C;
after one at 1.62 V, up to 0.673 and 0.739 mV at 1.98 V. Calibrate again
whenever vdd has moved by more than 35 mV since the last calibration:
within that, a code at either end of the range stays within the
specification's 0.3 mV. These supply figures are from `make trimsupply`,
on the same netlists. As DC supply rejection this is 47 dB at codes 0 and
63, under the specification's 60 dB stretch row for every code more than 7
from mid (20 log10 of 1 / (|code - 32| x 0.133e-3)). CI's 83.9 dB is the
mid code's figure.

**The logic's flow.** From CI's flow bench (`flow/run.py`), on the routed
layout with the flow's own extraction: `teak_sar` through the kit's stock
OpenROAD flow (sky130hd) is a 46.92 x 48.96 um block of 146 cells with no
DRC or antenna violation after routing, and 0.144 ns of least slack (hold,
fast corner) at a 20 ns clock with a 5% derate, over setup, hold, recovery
and removal at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty. The kit's Liberty stops at 100 C and 1.95 V, so the logic is not
timed at 125 C or at 1.98 V. The logic bench on the routed netlist with
the kit's cell models (`make gatesim`) read 0 failures and 0 unknown
outputs.

## Crossings

The crossings of the ranges (fast and hot at both supplies, sf hot, sf and fs
at 1.8 V and 27 C, slow MOS with low R and C, fast MOS with high R and C)
were run outside CI with `make crossings`, on the same netlists, all four
blocks extracted. Every row held. The lowest gain
was 70.99 dB (ff, 1.62 V, 125 C, in = 1.1 V) and the slowest settling 74.1 ns
(ff, 1.98 V, -40 C, R and C high). See `notes/crossings.md`. The x4 variant's loop and step at 2 and 8 pF
were run at the same corners (`make crossings`): every locked row held;
its lowest gain was 68.44 dB (ss_rclow_hot) and its slowest settling
108.5 ns (ff_rchigh_cold, 2 pF). At fs, 1.62 V, 125 C the x4 variant's
open-loop gain falls under 66 dB: 65.48 dB at in = 1.1 V, against 67.37 dB
for the base and 66.82 dB for the trimmed top (one loop run each, outside
the crossing set, `notes/crossings.md`; the trimmed top with teak_trim and
teak_cal as schematics, the other blocks extracted).

## Sign-off

`signoff run` was run on each configuration with the sources of this
datasheet (signoff 1.6c), as `make test` runs it, by `.ci/run` on a clean
clone with an empty HOME. Its last lines:

```
SIGNOFF PASS teak_bcas: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
SIGNOFF PASS teak_bref: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
SIGNOFF PASS teak_buffer: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS teak_buffer_macro: 5 passed; not applicable: lock, rebuilt, goals, faults
SIGNOFF PASS teak_buffer_trim: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS teak_buffer_x4: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS teak_cs: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
SIGNOFF PASS teak_cs_x4: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
SIGNOFF PASS teak_ota: 5 passed; not applicable: lock, lef, rebuilt, goals
```

The clone lay where no locked limits sit beside it, so its `lock` check had
nothing to compare; `signoff lock` in the working checkout compared all
three locked files and found none missing or changed. The whole run,
`make sim` first, took 13 min 58 s on this machine's 8 cores, about 9
minutes of them in the trimmed variant's configuration (its rows 505 s,
its two faults 47 s).

Every configuration ends `SIGNOFF PASS`. In `signoff/teak_buffer_trim.toml`
all 23 judged rows are met (21 locked binding rows, the two flow rows among
them, and the clear's two rows of the project's own; the two stretch rows
printed met too), model_settle within 1.36% at every
corner (0.04% at tt, 0.42% at ss_hot, 1.36% at ss_cold, 0.37% at ff_cold),
and both planted faults are caught: the logic's (every trial bit kept,
1333 failures) and the clear's (`lpdb` from `pdb` alone, margins down to
-166 us). teak_trim and teak_cal are still schematics in that run:
`signoff/pending` lists their layouts, under keys that signoff leaves to the
project, and no release is cut while it does.

In the run of `signoff/teak_buffer.toml`, all 14 judged rows were met, its
two stretch rows printed met, and the three planted faults were caught.
teak_ota's configuration also catches its own planted layout fault,
pair_drains_swapped, by LVS. `signoff run --release`, which allows nothing
open, was not run on this revision: `signoff/pending` still lists the two
trim blocks' layouts. In the run of `signoff/teak_buffer_x4.toml`, all 13 judged
rows (12 locked binding rows and the configuration's power-down row) were
met and its two stretch rows printed met; it lists no planted fault of its
own.

## Not covered

- The extracted Cc reads high: the device is 2.91 pF at tt and Magic's
  C-only extraction adds 123 fF between the plates (4.2% here; a 35 x 35 um
  probe read 4.5% high). Every extracted figure carries that excess, which
  lowers the UGF by about as much; the schematic's Cc is the drawn one.
- ngspice has no periodic steady-state or periodic noise analysis, so no
  figure covers noise folded by the column readout's sampling; the noise
  figures are the stationary `.noise` of the follower.
- The base buffer and the x4 variant have no logic, so they have no logic
  bench, digital flow or logic fault; the trimmed variant has all three.
- The routes between the blocks are extracted only in the macro's run,
  which runs the step bench at the stages' three corners; every other
  figure is from the four blocks extracted without the routes between
  them.
- The trimmed variant `teak_buffer_trim` runs on its schematic trim blocks;
  their layouts are open (`signoff/pending`). Its logic is timed only to
  the kit's Liberty limits, 100 C and 1.95 V, and its routed block is not
  yet placed in a macro beside the analog, so the join of the logic lines
  is not checked.
- `teak_buffer_x4` has no macro layout or LEF: its figures are from its
  four blocks extracted, without the routes between them.
- The model's settling records use the parameters of the nearest measured
  level (0.9 or 1.1 V) for steps that end beyond it.
