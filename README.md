# Teak-Buffer

Teak-Buffer is a unity-gain reference buffer for the column readout of an
image sensor, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It copies a
1.0 V reference from the bench onto a 2 pF column load and settles a 200 mV
step to 0.1% in about 51 ns at typical. A Python model, with parameters
measured at nets in block runs, agrees with the transistors' settling to
within 3% at every corner.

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
low). The two amplifier stages, teak_ota and teak_cs, are drawn, and every
bench simulates their C-only extraction; the bias blocks, teak_bref and
teak_bcas, are schematics with junction areas and estimated wire loads. The
"netlist" column says which. signoff's own table marks every row "met on the
schematic" and names the netlist "schematic" in `values.csv`, because two of
the four blocks are schematics; the run folders' `cells.spice` hold the
extracted stages.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| open-loop DC gain | at least 66 dB | 74.4 dB | ss_hot | stages extracted | met |
| phase margin, follower into 2 pF | at least 55 deg | 64.3 deg | ff_cold | stages extracted | met |
| unity-gain frequency | at least 8 MHz | 10.48 MHz | ss_hot | stages extracted | met |
| 0.1% settling, 200 mV step, typical | at most 150 ns | 51.1 ns | tt | stages extracted | met |
| 0.1% settling, every corner | at most 250 ns | 82.9 ns | ss_hot | stages extracted | met |
| ready after a 1 us or 100 us supply ramp | at most 10 us | 0.81 us | ss_cold, 1 us ramp | stages extracted | met |
| start-up device current after start-up | at most 0.5 uA | 1.6 pA | ss_hot | stages extracted | met |
| ready after power-down is released | at most 10 us | 1.02 us | ss_cold | stages extracted | met |
| start-up device current after wake | at most 0.5 uA | 1.6 pA | ss_hot | stages extracted | met |
| input offset sigma, 30 fixed seeds | at most 2.5 mV | 1.40 mV | tt | stages extracted | met |
| supply current | at most 240 uA | 185 uA | tt | stages extracted | met |
| power-down supply current (own row) | at most 1 uA | 0.35 nA | tt | stages extracted | met |
| model settling against transistors | at most 15% | 2.7% | ss_cold | model and stages extracted | met |
| model phase margin (own row) | at least 55 deg | 64.5 deg | ff_cold | model, stages extracted | met |
| input noise at 100 kHz (stretch) | at most 30 nV/rtHz | 22.7 nV/rtHz | ss_hot | stages extracted | met |
| supply rejection at DC (stretch) | at least 60 dB | 84.4 dB | ss_hot | stages extracted | met |

The model rows come from the command bench `model` (`model/bench.py`): it
simulates the four blocks at nets at each corner, fits the model's
parameters, and compares the model's step with the transistor step that it
runs itself. The planted faults (`tests/faults/`) were all caught in the same
run: both start-up faults, and Cc at half its value (model_half_cc, 33.5 deg
at ff_cold).

The drawn stages have their own configurations, run in the same `make test`.
Both end `SIGNOFF PASS`: zero DRC errors in KLayout's deck and Magic's full
rules, an LVS match, C-only extraction, and a bench row each with the other
blocks as schematics.

| block | area (limit) | gain row | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| teak_ota | 1819 um2 (4000) | A1 = v(o1) / (v(in) - v(fb)), at least 36 dB | 42.9 dB | 42.5 dB | 43.0 dB |
| teak_cs | 3078 um2 (6000) | A2 = v(out) / v(o1), at least 30 dB | 35.1 dB | 34.1 dB | 35.0 dB |

Both gains are taken at 10 Hz in the follower with the test signal in series
with `fb`, so the pair sees no common-mode signal (`benches/gain1.sp`,
`benches/gain2.sp`). The area is the bounding box.

The datasheet, `doc/datasheet.md`, gives every corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It judges the benches' figures against the locked
limits in `signoff/teak_buffer.limits.toml`, plants the faults in
`tests/faults/` and checks that each is caught. Only a run whose last line is
`SIGNOFF PASS` is signed off. All three configurations,
`signoff/teak_buffer.toml`, `signoff/teak_ota.toml` and
`signoff/teak_cs.toml`, end `SIGNOFF PASS`, and `signoff/pending`, which
`make test` prints, is empty. The datasheet records the last line of
`signoff run --release` on each.

## Getting started

You need ngspice, the sky130A PDK under `$PDK_ROOT`, `signoff`, Magic,
netgen, KLayout, GNU make and Python 3 with numpy, pytest, matplotlib and
gdstk. On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make sim` | draws the stages, then the follower step at typical: prints its figures and writes `build/step_tt.png` |
| `make test` | what CI runs: gm/ID tables, layouts, pytest, `signoff run` on each configuration in `signoff/`, then the pending list |

`.ci/run` installs the tools and Python packages it needs and calls `make
test`. Other targets:

| command | what it does |
|---|---|
| `make tables` | gm/ID tables into `build/gmid/` |
| `make layout` | `layout/teak_ota.py` and `layout/teak_cs.py` into `build/gds/` |
| `make plots` | the PNGs in `doc/`: step at tt and ss_hot with the model's, loop at three corners with the model's, start-up and wake, noise and offset with the model's, both layouts |
| `make records` | the model's records outside CI: settling against step size, noise spectrum and its integral |
| `make crossings` | every bench of the whole circuit at the crossing corners, outside CI (`notes/crossings.md`) |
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
| `netlist/` | hand-written SPICE, one block a file; `teak_buffer.spice` is the top |
| `benches/` | plain ngspice decks, one a bench |
| `signoff/` | the sign-off configurations (the whole buffer, and each drawn stage), the locked limits and `pending` |
| `crossings/` | the crossing corners, for `make crossings` |
| `tools/gmid/` | gm/ID table sweep and lookup |
| `layout/` | gdstk scripts of the drawn stages and `sky130.py`, their layers and shared shapes |
| `model/` | the buffer model: its equations (`buffer.py`), the fits from block runs (`extract.py`), signoff's command bench (`bench.py`), its block decks (`decks/`) and the records (`records.py`) |
| `tools/plots.py` | the datasheet's plots |
| `tests/` | pytest: gm/ID tools, the benches' measures on stand-ins (`tests/cases/`), and the model's equations and readers (`tests/model/`) |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `doc/` | datasheet, plots, and `design_review.rst`: the design review's findings, their fixes and the tests or runs that cover them |
| `notes/` | design failures, crossing runs, the step tolerance check, the reference's block runs |
