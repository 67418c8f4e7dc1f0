# Step bench tolerance check

The step bench resolves a 0.2 mV band on a 1.1 V output, so its solver
settings (reltol 1e-5, gear, at most 0.1 ns a step) were checked against a
run with reltol ten times tighter (1e-6), everything else equal. Each run was
the deck that `signoff sim signoff/teak_buffer.toml step` wrote, with
teak_ota and teak_cs extracted, rerun in ngspice with the one `.option` line
changed. The changed decks are not kept.

| corner | settle_ns at reltol 1e-5 | settle_ns at reltol 1e-6 | change |
|---|---|---|---|
| tt | 51.087 | 51.080 | 0.014% |
| ss_hot | 82.878 | 82.877 | 0.001% |

Both are well under the 2% allowed. The first cut, on the schematic, moved
by 0.002% at tt (97.996 against 97.998 ns).

The measure lines themselves are checked by `tests/benches/test_step.py`: an
RC stand-in of 10 ns (`tests/cases/step_rc.spice`) run through the step
bench reads 69.08 ns, against 10 ns times ln(1000) = 69.08 ns.
