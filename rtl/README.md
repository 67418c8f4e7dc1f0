# teak_sar: the calibration logic of teak_buffer_trim

`teak_sar.sv` is synthesisable SystemVerilog: one clock domain, an
asynchronous clear, no latch, every output straight from a flip-flop.
`tb/teak_sar_tb.sv` is its self-checking Icarus bench around a model of the
analog; `benches/logic.sh` runs it.

## Ports

| port | dir | |
|---|---|---|
| `clk` | in | calibration clock, 0.5 to 2 MHz (1 MHz in CI's benches) |
| `rst_n` | in | logic reset from the system, active low, asynchronous; may be tied high |
| `pdb` | in | power-down or reference not running (teak_cal's `lpdb`), active low, asynchronous: the same clear as `rst_n` |
| `cal` | in | a rising edge starts a calibration; two synchroniser flops, then an edge detector; in the trimmed top raise it no sooner than 7.4 us after vdd reaches its final value or `pd` falls, and one clock period more (Safe states) |
| `cmp` | in | teak_cal's latch, 1 when `out` > `in`; registered at the edge that ends the decide clock |
| `en` | out | high: integrate and decide (teak_cal puts `inn` on `in`) |
| `latch` | out | high: the decide clock |
| `t[5:0]` | out | trim code, offset-binary, mid code 100000, `t[0]` the LSB |
| `done` | out | high once the code is final |

In ngspice the module acts through `d_cosim` (`netlist/teak_sar.spice`), which
lists the ports in this order, `t` as declared, `t[5]` first.

## The bit cycle

Six bits, MSB first, 7 clocks a bit:

| clock of the bit | phase | `en` | `latch` | `t` |
|---|---|---|---|---|
| 0, 1 | follow: the loop closed through `fb`, `out` settles to `in` + r(T) | 0 | 0 | T |
| 2, 3 | integrate | 1 | 0 | T |
| 4, 5 | integrate | 1 | 0 | T - 1 |
| 6 | decide: the latch compares `out` with `in` | 1 | 1 | T - 1 |

T is the bits decided so far with the trial bit set and the lower bits clear,
so T - 1 is the adjacent DAC code below it. At the edge that ends the decide
clock, `cmp` = 1 keeps the trial bit and `cmp` = 0 clears it; the next bit's
follow starts on that edge. The first trial is the mid code, 100000.

Why T - 1 for half the integration: with the residual r(code) = vos - (code -
32) LSB, `out` - `in` at the decision is about 182 (r(T) + r(T - 1)) for
91 mV/us per mV over two 2 us halves. The decision is the sign of the
residual half an LSB below T, so the search ends on the code of least
|residual|, within the latch's error (a 2 mV latch offset is 0.03 LSB there).
Integrating at T alone ends on the last code whose residual is still
positive, up to a whole LSB off; the bench's check of the best code fails
for 541 of 1306 calibrations with that variant.

Timing: the first clock edge that sees `cal` high is edge 1; the search
starts at edge 3 (two synchroniser flops, one edge detector), runs 6 x 7 =
42 clocks, and `done` rises at edge 45: 44 to 45 clocks after `cal`, 44.5 us
at 1 MHz and 22 to 89 us over the clock's range.
After the sixth decision `en` stays low, `done` stays high and `t` holds
until the next `cal` edge, a reset or power-down. A rising edge of `cal`
during a calibration is ignored and the calibration runs on. A `cal` edge
in `done` starts a new calibration from the mid code and drops `done`.

## Safe states

`rst_n` low or `pdb` low clears `en`, `latch` and `done` and sets `t` to
100000 at once, with no clock edge. A calibration that either interrupts
ends without `done`. The `cal` synchroniser is set to 1 in that state, so a
`cal` held high through it, or raised while it lasts, starts nothing: after
the release `cal` must be seen low at a clock edge before its rising edge
counts. At the first edge after the release only the first synchroniser
flop can change, so the release needs no reset synchroniser.

The flip-flops power up in any state. You do not need `rst_n` for that:
teak_cal holds `pdb` low while `pd` is high, while vdd is under about 1.2 to
1.4 V, and until the bias reference carries its current, and releases it a
few microseconds later, so the logic always starts from the safe state and
`rst_n` can be tied high. In the trimmed top, raise `cal` no sooner than 7.4
us after vdd reaches its final value or `pd` falls, and one clock period
more for the synchroniser rule above; an edge that breaks it starts nothing,
and `done` stays low. The 7.4 us is the longest release in the clear bench's
runs: after supply ramps at tt, ss_cold and ff_cold without mismatch (6.1
us, ss_cold), and after `pd` falls at tt, ss_hot, ss_cold and ff_cold and on
ten fixed-seed mismatch samples at ss_cold (7.39 us, one of the samples).
`rst_n` stays as a reset that the system can assert at any time. The
circuit and its runs are in `notes/teak_cal.md` and `notes/trim.md`.

## Synthesis

```
yosys -p "read_verilog -sv rtl/teak_sar.sv; synth -top teak_sar; check -assert"
```

passes `check -assert` with no problem and no latch (`select -assert-none
t:$*latch*` passes too): 130 generic cells, 28 of them flip-flops (23 with
asynchronous reset, 5 with asynchronous set: the three `cal` flops, `sar[5]`
and `t[5]`). With `read_slang` in place of `read_verilog -sv`: the same, 133
cells, 28 flip-flops, slang's "0 errors, 0 warnings". The only warning in
either log is ABC's "The network is combinational" from its own script.
Mapped to sky130_fd_sc_hd (tt 1.8 V liberty, `dfflegalize` to `$_DFF_PN0_`
and `$_DFF_PN1_`, `dfflibmap`, `abc -liberty`): 98 cells, 23 `dfrtp_1` and
5 `dfstp_1`, 1114 um2 of cells. The kit's stock OpenROAD flow (`flow/`,
`notes/flow.md`) takes it to a routed block of 146 cells on a 46.92 x 48.96
um die, with no DRC or antenna violation and 0.144 ns of least slack at a
20 ns clock over its slow and fast corners; `make gatesim` runs the bench
below on its routed netlist.

## The bench

```
sh benches/logic.sh [FOLDER]
```

compiles `teak_sar.sv` and `tb/teak_sar_tb.sv` with `iverilog -g2012` and
runs `vvp` in FOLDER, else `$SIGNOFF_DIR`, else `build/logic/` (logs
`iverilog.log` and `logic.log` there), and prints `failures = N` and
`unknown_outputs = N`. It exits non-zero when the compile or the run fails
or either line is missing; the bench ends with `$fatal` if it does not
finish.

The analog model: out - in = vos - (code - 32) x 0.2 mV; with `en` low the
follower slews at 14.5 V/us to `in` + r; with `en` high `out` moves at 91
mV/us per mV of the code's residual from the value it has, clipped at 0 and
1.8 V, and keeps its value between phases (the memory of design review V1);
the latch decides 5 ns after `latch` rises, `cmp` = (out - in > its offset),
and holds; with `pdb` low `out` floats and `cmp` is low.

Cases:

| case | count | checked |
|---|---|---|
| reset | 3 readings | `rst_n` low from the start with no clock edge; released, 1 ns after the first clock edge and mid-clock after it: every output bit 0 or 1 (`unknown_outputs`), and the safe state |
| offsets | 562 | -7 to +7 mV in 0.05 mV steps, latch offset +2 and -2 mV, one calibration each after the last one's `done`: the code of least \|residual\| (either of the 126 ties; 0 or 63 past the ends) |
| `cal` again | 40 | a second rising edge of `cal` at every clock from the 3rd to the 42nd after the first: `done` on time, the best code |
| `rst_n`, `pdb` dropped | 704 | idle 16, follow 192, integrate 384, decide 96, done 16: both signals, clock running and stopped, in the clock's high and low halves, `cal` held or raised again during the drop; safe within 1 ns with no clock edge, safe while low, no search or `done` in the 60 clocks after the release, then a new `cal` calibrates correctly |
| power-up | 130 | every flip-flop at one, then 64 states drawn with `$urandom` from seed 20260412, `rst_n` high, the clock running and stopped: `pdb` dropped 10 ns after the state is set and released five clocks (or 5 us) later, as teak_cal's clear does; safe within 1 ns, safe while low, no search or `done` in the 60 clocks after the release, then a new `cal` calibrates correctly. RTL only: the bench sets the registers by name, so `GATE_LEVEL` leaves these cases out |

Every calibration (1436 in all) is also checked against the bit cycle:
`done` at edge 45, the first trial 100000, the `en` and `latch` pattern of
every bit, `done` with `en` low and the code held for 5 clocks after; and at
every clock no output bit is X or Z, `latch` only with `en`, `done` only
with `en` low.

Run here: `sh benches/logic.sh` (Icarus 13.0) printed

```
failures = 0
unknown_outputs = 0
```

The largest |residual| found for offsets within -6.3 to +6.3 mV is 0.100 mV,
half an LSB. The same bench on the sky130_fd_sc_hd netlist above (the
kit's functional cell models, 0.1 ns unit delays), before the power-up
cases were added, printed the same two lines. Planted faults, each on a
copy of `teak_sar.sv` outside the project (none is kept), counted on the
bench before the power-up cases: the trial bit kept when `cmp` says clear
it (1207 failures), kept so for one bit only (599), `cmp` inverted (1306),
`pdb` left out of the asynchronous clear (1012), the `cal` synchroniser cleared to 0
(696: a `cal` held through a reset restarts the search), a `cal` edge
restarting a running calibration (592), a 1-clock follow (8008), reset code
000000 (1761), `en` left out of the reset (1201 and 1 unknown output), no
asynchronous clear (1599 and 23 unknown outputs), `done` not cleared when a
calibration starts (53544), and no T - 1 half (541): each caught. With
the power-up cases, the trial bit kept (`tests/faults/teak_sar_keeps_bit.patch`)
gives 1333 failures, `pdb` left out of the clear 2318, and `busy` left out
of the clear 746.

In `d_cosim` (ngspice-45, `netlist/teak_sar.spice`'s bridges, the clock,
reset and `cal` of `benches/trim.sp`): with `rst_n` low and no clock edge
`t` reads 100000; with `cmp` tied high or low the search ends at 63 or 0,
`en` first rises at 8.5 us and `done` at 48.5 us, 44.5 us after `cal`.
