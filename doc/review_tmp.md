# Design review coverage

Each finding of the design review (listed in `doc/design_review.rst`) is shown
by a test, a run or a sign-off row below. "CI run" is `signoff run
signoff/teak_buffer.toml` as `make test` runs it, on the schematic at tt,
ss_hot, ss_cold and ff_cold. "Crossing run" is `make crossings`
(notes/crossings.md), outside CI.

| id | finding | shown by | figure and run | not yet shown |
|---|---|---|---|---|
| R1 | loop polarity rested on undefined pin names | `benches/loop.sp` prints figures only when DC out is within 10 mV of in and the lowest-frequency loop phase is within 90 degrees of zero; `tests/benches/test_loop.py::test_positive_feedback_gives_no_figures` runs it on a stand-in with swapped inputs | CI run: DC out within 0.5 mV of in, low-frequency phase near 0 at all corners; the swapped stand-in gives no figures (pytest) | |
| R2 | p2 budget left out o1's capacitance; pole ratios checked at the wrong corner | rows phase_margin and unity_gain_freq at ff_cold and ss_hot | CI run: phase margin 65.0 deg at ff_cold (worst), UGF 10.6 MHz at ss_hot (worst) | extracted o1 and mirror capacitance (layouts not drawn) |
| R3 | offset share, mirror pole and slew target could not all be met | rows offset_sigma (30 seeds), phase_margin at ff_cold, settle | CI run: 1.10 mV sigma, 65.0 deg, 98.0 ns at tt | model_settle: the model, which carries the doublet, is not built |
| R4 | the step bench could not resolve its 0.2 mV band | reltol 1e-5, gear, 0.1 ns steps in `benches/step.sp`; `tests/benches/test_step.py` runs the bench's own measure lines on the RC stand-in `tests/cases/step_rc.spice` | pytest: 69.08 ns against 69.1 ns within 1%; reltol 1e-6 moved settle_ns by 0.002% at tt (notes/step_reltol.md) | |
| R5 | power-down polarities disagreed at teak_bcas | teak_bcas takes `pd` and `pdb`, teak_cs takes `pdb`; row pd_current and every normal-mode row | CI run: 0.37 nA with pd high at tt; all normal-mode rows met | |
| R6 | `pfet_01v8` left the pair in triode | every PMOS in signal path and bias is `pfet_01v8_lvt`, L at least 0.5 um; loop rows at in = 1.1 V at ss_cold | CI run: gain 74.7 dB at in = 1.1 V at ss_cold; pair 0.29 V over Vdsat there (scratch `.op`, notes/crossings.md) | |
| R7 | no bench looked at the ends of the input range | loop at 0.9, 1.0 and 1.1 V, worst printed; step gives no figure when a settled value is over 2 mV from in | CI run: worst loop figures over the three levels; `test_loop.py` checks the worst is taken in both orders, `test_step.py::test_settled_offset_gives_no_figure` the 2 mV guard | |
| R8 | start-up rows could not fail on a dead start-up | startup and wake give no figure unless out ends within 10 mV of in; i_su is the largest magnitude; planted fault startup_never_fires | CI run: fault caught by wake_ready (no figure at tt, ss_cold, ff_cold; 33 us at ss_hot); `tests/benches/test_start.py` checks the guards, the magnitude and the window | |
| R9 | power-down did not put the reference in its zero-current state | pd clamps in teak_bref; wake prints the reference current before release and gives no figure above 10 nA; planted faults startup_never_off and startup_never_fires | CI run: 4.5e-18 A (tt) to 2.0e-14 A (ss_hot) before release; both faults caught | |
| R10 | off-state leakage fast, hot and at 1.98 V was never checked | standard-Vt start-up device and clamps, L at least 1 um; crossing run at ff and sf, 125 C, 1.98 V | crossing run: start-up device at most 6.8 pA after start-up, power-down current at most 0.041 uA | |
| S1 | gain and headroom budgeted at high R, worst hot case is low R | crossing ss_rclow_hot (ss, R and C low, 125 C, 1.62 V) with the loop and step benches | crossing run: gain 71.95 dB, phase margin 67.1 deg, settling 93.8 ns; the tail keeps 0.034 V over Vdsat at in = 0.9 V, short of the 0.05 V budget (notes/crossings.md) | not a CI corner, so CI does not repeat it |
| S2 | no configuration holds gain, phase margin and UGF on the extracted core | pending row loop_extracted | | the layouts, and the loop bench on both extracted netlists |
