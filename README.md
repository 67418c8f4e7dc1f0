# Teak-Buffer

Teak-Buffer is a unity-gain reference buffer for the column readout of an
image sensor, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It copies a
1.0 V reference from the bench onto a 2 pF column load and settles a 200 mV
step to 0.1% in about 51 ns at typical. A second drive strength,
`teak_buffer_x4`, holds the same reference across 2 to 8 pF for column
arrays up to four times as large ("The x4 drive strength" below), and a
trimmed variant, `teak_buffer_trim`, calibrates its own offset at power-up
to 0.124 mV or less in CI's runs ("The trimmed variant" below). A Python
model, with parameters measured at nets in block runs, agrees with the
transistors' settling to within 3% at every corner, for both.

The usual five-transistor OTA with a common-source stage loses gain and phase
margin when the process is slow and hot. Teak-Buffer is a two-stage Miller
amplifier instead: an `nfet_01v8_lvt` input pair with a `pfet_01v8_lvt`
low-voltage cascode mirror load, a PMOS common-source second stage with a MIM
Miller capacitor and a poly nulling resistor, and a constant-gm
beta-multiplier reference whose start-up device switches itself off. A static
pin powers it down. Devices are sized from gm/ID and intrinsic-gain tables
that `tools/gmid/` sweeps in ngspice at -40, 27 and 125 C.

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

## Results

Figures from `make test`, which runs `signoff run signoff/teak_buffer.toml`
over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, R and C high),
ss_cold (1.62 V, -40 C, R and C high) and ff_cold (1.98 V, -40 C, R and C
low). All four blocks are drawn, and every bench simulates the fully
extracted buffer: the C-only extraction of teak_bref, teak_bcas, teak_ota
and teak_cs. signoff's own table marks each of these rows "met", and
`values.csv` names the netlist "configured" (the netlists that the
configuration lists, here the four extractions); the run folders'
`cells.spice` hold them.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| open-loop DC gain | at least 66 dB | 74.4 dB | ss_hot | fully extracted | met |
| phase margin, follower into 2 pF | at least 55 deg | 64.3 deg | ff_cold | fully extracted | met |
| unity-gain frequency | at least 8 MHz | 10.46 MHz | ss_hot | fully extracted | met |
| 0.1% settling, 200 mV step, typical | at most 150 ns | 51.1 ns | tt | fully extracted | met |
| 0.1% settling, every corner | at most 250 ns | 82.9 ns | ss_hot | fully extracted | met |
| ready after a 1 us or 100 us supply ramp | at most 10 us | 0.83 us | ss_cold, 1 us ramp | fully extracted | met |
| start-up device current after start-up | at most 0.5 uA | 1.6 pA | ss_hot | fully extracted | met |
| ready after power-down is released | at most 10 us | 1.04 us | ss_cold | fully extracted | met |
| start-up device current after wake | at most 0.5 uA | 1.6 pA | ss_hot | fully extracted | met |
| input offset sigma, 30 fixed seeds | at most 2.5 mV | 1.47 mV | tt | fully extracted | met |
| supply current | at most 240 uA | 185 uA | tt | fully extracted | met |
| power-down supply current (own row) | at most 1 uA | 0.36 nA | tt | fully extracted | met |
| model settling against transistors | at most 15% | 2.7% | ss_cold | model and fully extracted | met |
| model phase margin (own row) | at least 55 deg | 64.5 deg | ff_cold | model, fully extracted | met |
| input noise at 100 kHz (stretch) | at most 30 nV/rtHz | 22.7 nV/rtHz | ss_hot | fully extracted | met |
| supply rejection at DC (stretch) | at least 60 dB | 84.5 dB | ss_hot | fully extracted | met |

The model rows come from the command bench `model` (`model/bench.py`): it
simulates the four blocks at nets at each corner, fits the model's
parameters, and compares the model's step with the transistor step that it
runs itself. The planted faults (`tests/faults/`) were all caught in the same
run: both start-up faults, which patch the reference's schematic and its
layout script and rebuild the layout, and Cc at half its value
(model_half_cc, 33.5 deg at ff_cold).

The start-up device's current and the reference current are read at two
labelled nets of teak_bref, `su_sense` and `ref_sense`, as the drop across a
small kit resistor in each source (`notes/teak_bref.md`), so the benches
need no device names inside a drawn block.

Each drawn block has its own configuration, run in the same `make test`.
Each ends `SIGNOFF PASS`: zero DRC errors in KLayout's deck and Magic's full
rules, an LVS match, C-only extraction, and a bench row with that block
extracted and the other blocks as schematics.

| block | area (limit) | row | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| teak_bref | 1110 um2 (2500) | ready after a 1 us supply ramp, at most 10 us | 0.51 us | 0.65 us | 0.38 us |
| teak_bcas | 1502 um2 (3000) | least margin over Vdsat, at least 50 mV | 64.6 mV | 73.9 mV | 57.9 mV |
| teak_ota | 1819 um2 (4000) | A1 = v(o1) / (v(in) - v(fb)), at least 36 dB | 42.9 dB | 42.5 dB | 43.0 dB |
| teak_cs | 3078 um2 (6000) | A2 = v(out) / v(o1), at least 30 dB | 35.1 dB | 34.1 dB | 35.0 dB |
| teak_cs_x4 | 5458 um2 (12000) | A2 = v(out) / v(o1) into 8 pF, at least 30 dB | 32.98 dB | 31.72 dB | 33.12 dB |

Both gains are taken at 10 Hz in the follower with the test signal in series
with `fb`, so the pair sees no common-mode signal (`benches/gain1.sp`,
`benches/gain2.sp`). The area is the bounding box.

## The macro

`layout/teak_buffer.py` places the four drawn blocks and joins them with
straight routes; `signoff/teak_buffer_macro.toml` checks the whole: zero DRC
errors, LVS of all 93 devices and the six ports against
`netlist/teak_buffer.spice`, C-only extraction (858 fF of wiring), and the
LEF against the layout. The step bench on the extracted macro, routes
included, settles in 50.9 ns at tt, 82.7 ns at ss_hot and 44.1 ns at
ff_cold (limits 150 and 250 ns). It ends `SIGNOFF PASS`.

| | |
|---|---|
| size | 122.12 x 100.70 um, 12297 um2 (limit 16000) |
| LEF | `build/lef/teak_buffer.lef`, written by `make layout`: CLASS BLOCK, origin at the lower left, the six pins, every layer from li1 to met4 an obstruction over the whole macro |
| vdd | met3, left edge, y 50.2 to 50.8 |
| vss | met3, bottom edge, x 92.37 to 92.87 |
| in | met3, bottom edge, x 99.42 to 99.82 |
| fb | met3, bottom edge, x 101.42 to 101.82 |
| out | met3, right edge, y 72.5 to 82.5 |
| pd | met2, bottom edge, x 2.86 to 3.86 |

`vbn`, `vbpc` and `iref` run apart from `out` and `o1`: `o1` rises straight
on met4 from teak_ota into teak_cs, where it crosses teak_cs's `vbn` gate
bar and its `out` drain buses at right angles; `vbn` reaches teak_cs on
met4 along a channel of its own.

The datasheet, `doc/datasheet.md`, gives every corner.

## The x4 drive strength

`teak_buffer_x4` (`netlist/teak_buffer_x4.spice`) has the base's pins, bias
blocks and first stage, and a second stage for 2 to 8 pF, `teak_cs_x4`:
the CS device at 288 uA (W = 170 um, L = 1 um), 48 load units from `vbn`,
five 2 pF gate capacitors that hold `vbn` against the output step's kick,
and Miller compensation with the base's Rz and Cc. Cascode compensation
into `s4` was compared with it at the same current and rang at about 45 MHz
on the falling step at 8 pF; the comparison and the reason are in
`notes/x4_compensation.md`.

Figures from `signoff run signoff/teak_buffer_x4.toml` in `make test`, all
four blocks (teak_bref, teak_bcas, teak_ota, teak_cs_x4) from their C-only
extraction, over the same four corners; each row is taken at the loads its
locked row names.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| open-loop DC gain, 8 pF | at least 66 dB | 71.8 dB | ss_hot | fully extracted | met |
| phase margin, 2 and 8 pF | at least 55 deg | 67.0 deg | ff_cold, 8 pF | fully extracted | met |
| unity-gain frequency, 8 pF | at least 8 MHz | 10.75 MHz | ss_hot | fully extracted | met |
| 0.1% settling, typical, 2 and 8 pF | at most 150 ns | 87.0 ns (66.1 at 8 pF) | tt, 2 pF | fully extracted | met |
| 0.1% settling, every corner, 2 and 8 pF | at most 250 ns | 120.7 ns (99.8 at 8 pF) | ss_hot, 2 pF | fully extracted | met |
| ready after a 1 us or 100 us supply ramp, 8 pF | at most 10 us | 1.75 us | ss_cold, 1 us ramp | fully extracted | met |
| start-up device current after start-up, 8 pF | at most 0.5 uA | 1.6 pA | ss_hot | fully extracted | met |
| ready after power-down is released, 8 pF | at most 10 us | 2.07 us | ss_cold | fully extracted | met |
| start-up device current after wake, 8 pF | at most 0.5 uA | 1.6 pA | ss_hot | fully extracted | met |
| input offset sigma, 30 fixed seeds, 8 pF | at most 2.5 mV | 1.47 mV | tt | fully extracted | met |
| supply current, 8 pF | at most 480 uA | 358 uA | tt | fully extracted | met |
| power-down supply current (own row), 8 pF | at most 1 uA | 0.78 nA | tt | fully extracted | met |
| model settling against transistors, 8 pF | at most 15% | 0.82% | ff_cold | model and fully extracted | met |
| input noise at 100 kHz (stretch), 8 pF | at most 30 nV/rtHz | 22.7 nV/rtHz | ss_hot | fully extracted | met |
| supply rejection at DC (stretch), 8 pF | at least 60 dB | 76.0 dB | ss_hot | fully extracted | met |

The model bench runs with `--top teak_buffer_x4`: the same equations with
teak_cs_x4's parameters, measured at its nets, and the row's load.
`signoff/teak_cs_x4.toml` checks the drawn stage alone and ends `SIGNOFF
PASS`: 5458 um2 (limit 12000), A2 at 8 pF 32.98 dB at tt, 31.72 at ss_hot
and 33.12 at ff_cold (at least 30), the stage extracted and the other blocks
as schematics. The x4 variant is not assembled as a macro; its four blocks
are drawn and extracted.

Phase margin against load at ff_cold, the corner of least margin, both
variants with their blocks extracted (`make pmload`, outside CI;
`notes/load_range.md`, `doc/pm_load.png`):

| load | 2 pF | 3 pF | 4 pF | 6 pF | 8 pF | 10 pF |
|---|---|---|---|---|---|---|
| teak_buffer, PM deg | 64.3 | 58.3 | 53.4 | 46.1 | 41.0 | 37.3 |
| teak_buffer_x4, PM deg | 85.8 | 82.2 | 78.8 | 72.5 | 67.0 | 62.5 |

### Choosing the variant

- Up to about 3 pF of column load, take `teak_buffer`: 185 uA, 51 ns to
  0.1% at typical into 2 pF, a drawn macro with its LEF.
- From 3 to 8 pF, take `teak_buffer_x4`: it keeps 67 deg or more at ff_cold
  up to 8 pF, where the base falls to 41 deg, at 358 uA. Into 2 pF it is
  the slower of the two (87 ns against 51 ns at typical): its larger second
  pole leaves the loop overdamped there.
- Both have the same pins, bias, input range and offset; the x4 stage is
  5458 um2 against teak_cs's 3078 um2.

## The trimmed variant

`teak_buffer_trim` is the base buffer with a 6-bit offset trim that it finds
itself after power-up. Its pins are the base's and four more:

| pin | direction | description |
|---|---|---|
| clk | input | calibration clock, 0 / vdd, 0.5 to 2 MHz (1 MHz in CI's benches) |
| rst_n | input | logic reset from the system, active low, asynchronous; may be tied high |
| cal | input | a rising edge starts a calibration; raise it no sooner than 7.4 us after vdd reaches its final value or `pd` falls, and one clock period more (below) |
| done | output | high once the trim code is final |

Blocks (`netlist/teak_buffer_trim.spice`, its transistors in
`netlist/teak_buffer_trim_analog.spice`):

- `teak_trim` draws the code's current out of the cascode sources `s3` and
  `s4` through an auxiliary pair, a one-seventh replica of the input pair at
  its current density, whose gates take taps of one resistor ladder across
  vdd: the step is vstep / 7 with vstep a ladder ratio of vdd, so it stays
  flat over temperature (0.215 mV at tt, 3.5% from -40 to 125 C; design
  review V2; block runs on the schematic, `notes/teak_trim.md`).
  Offset-binary, mid code 100000.
- `teak_cal`: the `inn` mux, lvt transmission gates (836 Ohm worst at
  ss_cold from 0.9 to 1.1 V, at most 6 nA of leakage at ff 1.98 V 125 C),
  on `fb` whenever `en` or `pdb` is low, the `in` gate closing before the
  `fb` gate opens; a StrongARM latch with a hold latch that compares `out`
  with `in` (offset sigma 2.24 mV over 30 samples); and the logic's clear,
  `lpdb` (below). These figures from its block runs on the schematic,
  `notes/teak_cal.md`.
- `teak_sar` (`rtl/teak_sar.sv`, SystemVerilog): the calibration logic; in
  ngspice it acts through `d_cosim` (Icarus), `netlist/teak_sar.spice`.
  Its ports, bit cycle and safe states are in `rtl/README.md`. The kit's
  stock OpenROAD flow (`flow/`, sky130hd; CI's flow bench) routes it as a
  block of 146 cells on a 46.92 x 48.96 um die, its lines to teak_trim and teak_cal (`t[0]` to
  `t[5]`, `en`, `latch`, `cmp`, `pdb`) on met2 along its top edge in that
  order and `clk`, `rst_n`, `cal`, `done` along its bottom edge
  (`notes/flow.md`, `doc/layout_teak_sar.png`).

The calibration: after `cal` rises (synchronised by two flops), six bit
cycles, MSB first, seven clocks each: two clocks follow (the loop closed
through `fb`, the trial code T on the DAC), four integrate (`inn` on `in`,
so the open-loop amplifier ramps `out` at gm1 r / Cc: two clocks at T, two
at T - 1), one decide (the latch compares `out` with `in`; the logic keeps
the trial bit if `out` > `in`). The decision is thus the sign of r(T) +
r(T - 1), and the search ends on the code of least residual. `done` rises
44.5 clocks after `cal` (44.5 us at 1 MHz); the column line waits for it.
`rst_n` low or power-down clears `en` and `done` and sets the mid code at
once, with no clock; an interrupted calibration ends without `done`, and
with no clock at all the buffer comes up as a follower (design review V3).

Run the clock between 0.5 and 2 MHz, so a calibration takes 22 to 89 us.
At 2 MHz half an LSB still moves `out` by at least four latch offset sigmas
at ss_hot, and at 0.5 MHz the calibration stays within its 100 us. Eight
samples at each end, against a 100 kHz calibration of the same samples,
left every residual within 0.124 mV and every code within one of the slow
clock's (`make trimruns`: teak_bref, teak_bcas, teak_ota and teak_cs
extracted, teak_trim and teak_cal as schematics; `notes/trim.md`).

The logic needs no reset at power-up. Its flip-flops come up in any state,
so teak_cal holds the logic's `pdb` (`lpdb`) low while `pd` is high, while
vdd is under about 1.2 to 1.4 V (teak_cal's schematic over the corners,
`notes/teak_cal.md`), and until the bias reference carries its current, and
releases it a few microseconds later. The logic therefore starts from the
safe state after every supply ramp, brown-out and wake, and `rst_n` can be
tied high. Raise `cal` no sooner than 7.4 us after vdd reaches its final
value or `pd` falls, and one clock period more: the logic must see `cal` low
at a clock edge after the clear ends. An edge raised while the clear lasts
starts nothing, and `done` stays low. The 7.4 us is the longest release in
the clear bench's runs on the same netlists as CI's: after 1 us and 100 us
supply ramps at tt, ss_cold and ff_cold without mismatch (longest 6.1 us,
ss_cold, a 1 us ramp), and after `pd` falls at tt, ss_hot, ss_cold and
ff_cold and on ten fixed-seed mismatch samples at ss_cold (longest 7.39 us,
one of the samples; `notes/trim.md`).
`rst_n` remains a reset that the system can assert at any time: it clears
the logic to the safe state at once and aborts a calibration in progress.

The trimmed offset follows the supply. The trim's step is a ratio of vdd,
flat over temperature, so a code found at one supply is worth more or less
at another: the offset moves by -(code - 32) x 0.133 uV for every mV that
vdd moves from its value at the calibration (20 samples each at tt and at
ss, 125 C, `make trimsupply`, on the same netlists as `make trimruns`;
`notes/trim.md`). Calibrate again whenever vdd
has moved by more than 35 mV since the last calibration: within that every
code stays within the specification's 0.3 mV.

Figures from `signoff run signoff/teak_buffer_trim.toml` in `make test`:
teak_bref, teak_bcas, teak_ota and teak_cs from their C-only extraction,
teak_trim and teak_cal as schematics (not drawn yet). The base rows run on
the trimmed top with the logic lines as its reset state holds them; the trim
rows run whole calibrations on transistors with the logic acting.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| residual offset after a calibration, 30 samples | at most 0.3 mV | 0.114 mV | tt | four blocks extracted, trim schematic | met |
| residual offset, 5 samples at each corner | at most 0.3 mV | 0.124 mV | ss_hot | same | met |
| drift at -40 and 125 C with the code found at 27 C, 5 samples | at most 0.5 mV | 0.062 mV | tt | same | met |
| calibration time, cal to done | at most 100 us | 44.5 us | every corner | same | met |
| back to 0.1% after done | at most 2 us | 0.034 us on the part without mismatch | tt | same | met |
| logic: mismatches against its model | 0 | 0 | Icarus | RTL | met |
| logic: X or Z outputs in reset | 0 | 0 | Icarus | RTL | met |
| open-loop DC gain | at least 66 dB | 74.2 dB | ss_hot | same | met |
| phase margin | at least 55 deg | 57.8 deg | ff_cold | same | met |
| unity-gain frequency | at least 8 MHz | 10.17 MHz | ss_hot | same | met |
| 0.1% settling, typical / every corner | 150 / 250 ns | 59.2 / 74.8 ns | tt / ss_cold | same | met |
| ready after a supply ramp / a wake | at most 10 us | 1.52 / 1.65 us | ss_cold | same | met |
| start-up device current after start-up and wake | at most 0.5 uA | 1.6 pA | ss_hot | same | met |
| untrimmed offset sigma, 30 samples | at most 2.5 mV | 1.56 mV | tt | same | met |
| supply current, calibration done | at most 240 uA | 202.7 uA | tt | same | met |
| model settling against transistors | at most 15% | 1.36% | ss_cold | model and same | met |
| input noise at 100 kHz (stretch) | at most 30 nV/rtHz | 26.1 nV/rtHz | ss_hot | same | met |
| supply rejection at DC (stretch) | at least 60 dB | 83.9 dB at the mid code (reset state); a calibrated part's code lowers it, to 47 dB at codes 0 and 63 (`make trimsupply`'s coefficient, above) | ss_hot | same | met at the mid code; not met for codes more than 7 from mid |
| logic through the stock OpenROAD flow: least setup, hold, recovery or removal slack at its slow and fast corners | at least 0 ns | 0.144 ns | hold, fast | routed layout | met |
| logic through the stock OpenROAD flow: DRC and antenna violations | 0 | 0 | | routed layout | met |
| the logic's clear released after the reference runs: 1 and 100 us ramps, brown-out to 0.4 V (own row) | at least 0 us | 2.78 us | ff_cold, brown-out | four blocks extracted, trim schematic | met |
| the logic's clear held low while the reference is stopped, share of vdd (own row) | at most 0.1 | 0.018 | ss_hot, 1 us ramp | same | met |

The two rows marked "own row" are the project's, not the specification's.
The same run plants two faults: one in the logic
(`tests/faults/teak_sar_keeps_bit.patch`: every trial bit kept), which the
logic bench catches (row logic_failures, 1333 failures), and one in the
clear (`tests/faults/clear_from_pdb.patch`: `lpdb` follows `pdb` alone),
which the clear bench catches (row clear_after_reference, down to -166 us).
The configuration ends `SIGNOFF PASS`, with teak_trim and teak_cal still
schematics: their layouts are the two open items in `signoff/pending`,
under keys that signoff leaves to the project, so every trim row above is
met on the schematic of those two blocks. The flow's figures are from its
own routed layout at the kit's slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty. The kit's Liberty stops at 100 C and 1.95 V, so the
logic is not timed at 125 C or at 1.98 V (`notes/flow.md`).
The model measures teak_cal on its own and carries its fb gate and its
latch's two input branches as elements of their own (datasheet, "The
trimmed top's teak_cal"; four earlier attempts in `notes/failures.md`). The
trim's block runs (step, range, DNL over the corners; the mux's
on-resistance and leakage; the latch) are in `notes/teak_trim.md` and
`notes/teak_cal.md`; the whole-circuit runs of design review V1 and V3 in
`notes/trim.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It judges the benches' figures against the locked
limits in `signoff/teak_buffer.limits.toml`, plants the faults in
`tests/faults/` and checks that each is caught. Only a run whose last line is
`SIGNOFF PASS` is signed off. Eight configurations,
`signoff/teak_buffer.toml`, `signoff/teak_buffer_macro.toml`,
`signoff/teak_buffer_x4.toml`, `signoff/teak_bref.toml`,
`signoff/teak_bcas.toml`, `signoff/teak_ota.toml`, `signoff/teak_cs.toml`
and `signoff/teak_cs_x4.toml`, end `SIGNOFF PASS`;
`signoff/teak_buffer_trim.toml` ends `SIGNOFF PASS` too, with teak_trim
and teak_cal simulated as schematics: `signoff/pending` (which `make test`
prints) lists their layouts, not drawn yet.

Each bench instantiates `dut`. `benches/top/teak_buffer.spice` defines it
as the base top and comes first in every deck; the x4 and trim
configurations include `benches/top/teak_buffer_x4.spice` or
`benches/top/teak_buffer_trim.spice` ahead of the deck (`[spice]
include`), and ngspice keeps the first definition, so there `dut` is their
top (with a warning that the others are ignored). Each bench
takes its load as `{cload}`, 2 pF by default; the x4 rows set it.

## Getting started

You need ngspice, the sky130A PDK under `$PDK_ROOT`, `signoff`, Magic,
netgen, KLayout, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`
with OpenROAD and Yosys, GNU make and Python 3 with numpy, pytest,
matplotlib and gdstk. On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make sim` | draws the blocks and the macro, then the follower step at typical: prints its figures and writes `build/step_tt.png` |
| `make test` | what CI runs: gm/ID tables, layouts, pytest, `signoff run` on each configuration in `signoff/`, then the pending list |

`.ci/run` installs the tools and Python packages it needs (the flow's tools
must already be on the machine), runs `make sim` on its clean clone, then
calls `make test`. Other targets:

| command | what it does |
|---|---|
| `make tables` | gm/ID tables into `build/gmid/` |
| `make layout` | the five blocks (teak_cs_x4 among them) and the macro into `build/gds/`, the macro's LEF into `build/lef/` |
| `make plots` | the PNGs in `doc/`: step at tt and ss_hot with the model's, loop at three corners with the model's, start-up and wake, noise and offset with the model's, the five blocks' layouts and the macro's |
| `make records` | the model's records outside CI: settling against step size, noise spectrum and its integral |
| `make crossings` | every bench of the whole circuit at the crossing corners, and the x4 variant's loop and step at 2 and 8 pF, outside CI (`notes/crossings.md`) |
| `make trimruns` | the trim's block runs (teak_trim's step at six corners, teak_cal's mux and latch), the trimmed buffer's start-up with the clock held low, and the calibration clock's range (2 MHz at ss_hot, 0.5 MHz at ss_cold, each against 100 kHz), outside CI |
| `make trimsupply` | the trimmed offset against the supply: calibrations at 1.8 and 1.62 V read at 1.62, 1.8 and 1.98 V, 20 samples each at tt and ss 125 C, outside CI (`notes/trim.md`) |
| `make flow` | the calibration logic through the kit's stock OpenROAD flow (`flow/run.py`): routed GDS, netlists and abstract LEF into `build/flow/teak_sar/`, and `doc/layout_teak_sar.png` |
| `make gatesim` | the logic bench on the flow's routed netlist with the kit's cell models, in Icarus (`notes/flow.md`) |
| `make rtl` | the calibration logic compiled for Icarus into `build/rtl/`, which the trim benches load |
| `make pmload` | phase margin against load, 2 to 10 pF, both variants at ff_cold, outside CI (`notes/load_range.md`, `doc/pm_load.png`) |
| `make headroom` | the least margin over Vdsat and the device that sets it, at six corners, schematic, outside CI |
| `make offset300` | the offset sigma from 300 fixed-seed samples, outside CI |
| `make pdleak` | power-down output leakage with out forced to 0.2 and 1.6 V, at tt and ff 1.98 V 125 C, outside CI |

To look up a table entry, for example:

```
python3 -m tools.gmid.lookup nfet_01v8_lvt --corner tt --temp 27 --l 3 --gmid 12
```

## Files

| path | contents |
|---|---|
| `netlist/` | SPICE, one block a file; `teak_buffer.spice`, `teak_buffer_x4.spice` and `teak_buffer_trim.spice` (with `teak_buffer_trim_analog.spice`) are the tops; `teak_sar.spice` is the logic's view for ngspice; every file is hand-written but `teak_cs_x4.spice` and `teak_trim.spice`, typed out by the scripts of the same name beside them |
| `rtl/` | the calibration logic in SystemVerilog and its Icarus bench (`tb/`) |
| `benches/` | plain ngspice decks, one a bench, and `logic.sh`, the logic bench; `top/`, the three definitions of `dut` |
| `blockruns/` | configurations of the trim's block runs and its supply runs, for `make trimruns` and `make trimsupply`, and of its wake runs (`trim_wake.toml`, commands in `notes/trim.md`) |
| `flow/` | the logic through the stock OpenROAD flow: its config, SDC, pin constraints, timing hooks, `run.py` (the flow bench) and `gatesim.sh` |
| `signoff/` | the sign-off configurations (the whole buffer, the x4 variant, the macro, and each drawn block), the locked limits of the buffer and its two variants, and `pending` |
| `crossings/` | the crossing corners (`corners.toml`) and the two variants' crossing configurations, for `make crossings` |
| `tools/gmid/` | gm/ID table sweep and lookup |
| `layout/` | gdstk scripts of the five blocks and the macro (which also writes the LEF), and `sky130.py`, their layers and shared shapes |
| `model/` | the buffer model: its equations (`buffer.py`), the fits from block runs (`extract.py`), signoff's command bench (`bench.py`), its block decks (`decks/`) and the records (`records.py`) |
| `tools/plots.py` | the datasheet's plots |
| `tools/trim/` | the drift and supply command benches, and the reader that compares calibrations at two clocks |
| `tests/` | pytest: gm/ID tools, the benches' measures on stand-ins (`tests/cases/`), and the model's equations and readers (`tests/model/`) |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `doc/` | datasheet, plots, and `design_review.rst`: the design review's findings, their fixes and the tests or runs that cover them |
| `notes/` | design failures, crossing runs, the step tolerance check, the reference's block runs, the x4 compensation comparison, phase margin against load, the trim's blocks and whole-circuit runs (power-up clear, clock range, supply), the logic's flow |
