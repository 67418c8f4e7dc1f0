# Teak-Buffer

Teak-Buffer is a unity-gain reference buffer for the column readout of an
image sensor, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It copies a
1.0 V reference from the bench onto a 2 pF column load and settles a 200 mV
step to 0.1% in under 100 ns at typical.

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
low). Every figure is from the schematic, with junction areas and estimated
wire loads; no block is drawn yet.

| row | limit | worst | where | status |
|---|---|---|---|---|
| open-loop DC gain | at least 66 dB | 73.6 dB | ss_hot | met, schematic |
| phase margin, follower into 2 pF | at least 55 deg | 65.0 deg | ff_cold | met, schematic |
| unity-gain frequency | at least 8 MHz | 10.6 MHz | ss_hot | met, schematic |
| 0.1% settling, 200 mV step, typical | at most 150 ns | 98.0 ns | tt | met, schematic |
| 0.1% settling, every corner | at most 250 ns | 127.7 ns | ss_hot | met, schematic |
| ready after a 1 us or 100 us supply ramp | at most 10 us | 0.22 us | ss_cold, 1 us ramp | met, schematic |
| start-up device current after start-up | at most 0.5 uA | 1.6 pA | ss_hot | met, schematic |
| ready after power-down is released | at most 10 us | 0.45 us | ss_cold | met, schematic |
| start-up device current after wake | at most 0.5 uA | 1.6 pA | ss_hot | met, schematic |
| input offset sigma, 30 fixed seeds | at most 2.5 mV | 1.10 mV | tt | met, schematic |
| supply current | at most 240 uA | 185 uA | tt | met, schematic |
| power-down supply current (own row) | at most 1 uA | 0.37 nA | tt | met, schematic |
| model settling against transistors | at most 15% | none | | open: the model is not built |
| input noise at 100 kHz (stretch) | at most 30 nV/rtHz | 25.8 nV/rtHz | ss_hot | met, schematic |
| supply rejection at DC (stretch) | at least 60 dB | 75.6 dB | ss_hot | met, schematic |

The datasheet, `docs/datasheet.md`, gives every corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It judges the benches' figures against the locked
limits in `signoff/teak_buffer.limits.toml`, plants the faults in
`tests/faults/` and checks that each is caught. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`: every row
that fails is listed in `signoff/pending`, with the parts not built yet (the
model, the layouts of teak_ota and teak_cs, and their faults).

## Getting started

You need ngspice, the sky130A PDK under `$PDK_ROOT`, `signoff`, GNU make and
Python 3 with numpy, pytest and matplotlib. On a fresh machine two commands
do everything:

| command | what it does |
|---|---|
| `make sim` | the follower step at typical: prints its figures and writes `build/step_tt.png` |
| `make test` | what CI runs: gm/ID tables, pytest, `signoff run` on each configuration in `signoff/`, then the pending list |

`.ci/run` installs the Python packages and calls `make test`. Other targets:
`make tables` (gm/ID tables into `build/gmid/`), `make plots` (the PNGs in
`docs/`), `make crossings` (the crossing corners, outside CI, recorded in
`notes/crossings.md`).

To look up a table entry, for example:

```
python3 -m tools.gmid.lookup nfet_01v8_lvt --corner tt --temp 27 --l 3 --gmid 12
```

## Files

| path | contents |
|---|---|
| `netlist/` | hand-written SPICE, one block a file; `teak_buffer.spice` is the top |
| `benches/` | plain ngspice decks, one a bench |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `crossings/` | the crossing corners, for `make crossings` |
| `tools/gmid/` | gm/ID table sweep and lookup |
| `tools/plots.py` | step and loop plots |
| `tests/` | pytest: gm/ID tools and the benches' measures on stand-ins (`tests/cases/`) |
| `tests/faults/` | planted faults, applied to a copy by `signoff run` |
| `docs/` | datasheet, design review coverage, plots |
| `doc/design_review.rst` | the design review's findings and their fixes |
| `notes/` | design failures, crossing runs, the step tolerance check, the reference's block runs |
