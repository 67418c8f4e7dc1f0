# Step bench tolerance check

The step bench resolves a 0.2 mV band on a 1.1 V output, so its solver
settings (reltol 1e-5, gear, at most 0.1 ns a step) were checked once against
a run with reltol ten times tighter (1e-6), everything else equal, with
`signoff sim` on the schematic:

| corner | settle_ns at reltol 1e-5 | settle_ns at reltol 1e-6 | change |
|---|---|---|---|
| tt | 97.996 | 97.998 | 0.002% |
| ss_hot | 127.73 | 127.73 | under 0.01% |

Both are well under the 2% allowed. The reltol 1e-6 deck was a scratch copy
of `benches/step.sp` with the one `.option` line changed; it is not kept.

The measure lines themselves are checked by `tests/benches/test_step.py`: an
RC stand-in of 10 ns (`tests/cases/step_rc.spice`) run through the step
bench reads 69.08 ns, against 10 ns times ln(1000) = 69.08 ns.
