# Crossing runs

The crossings of the specification's ranges are corners of
`crossings/teak_buffer.toml`, which includes the CI configuration and adds
seven corners. `make crossings` runs the loop, step, startup, wake and pd
benches at each of them on the whole circuit (schematic, estimated wire
loads) and writes `build/crossings.log`. It is not part of CI.

Run on the netlists committed with this note. Every row held.

| corner | process | vdd | temp | R, C | a0_db | ugf_mhz | pm_deg | settle_ns | startup t_ready_us (1u, 100u) | wake t_ready_us | i_su_ua, worst | pd idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rclow_hot | ss | 1.62 | 125 | low | 71.95 | 15.65 | 67.1 | 93.8 | 0.20, 0 | 0.41 | 1.6e-06 | 0.012 |
| ff_rchigh_cold | ff | 1.98 | -40 | high | 75.94 | 12.76 | 74.7 | 113.3 | 0, 0 | 0.20 | 4.1e-10 | 0.00015 |
| ff_hot_lv | ff | 1.62 | 125 | nominal | 69.00 | 12.30 | 68.2 | 110.3 | 0.12, 0 | 0.35 | 4.1e-06 | 0.040 |
| ff_hot_hv | ff | 1.98 | 125 | nominal | 71.48 | 12.59 | 68.5 | 108.3 | 0.006, 0 | 0.28 | 5.1e-06 | 0.041 |
| sf_hot_hv | sf | 1.98 | 125 | nominal | 76.49 | 13.10 | 72.4 | 104.0 | 0.04, 0 | 0.26 | 6.8e-06 | 0.0090 |
| sf_tt | sf | 1.8 | 27 | nominal | 75.50 | 14.28 | 72.7 | 96.3 | 0.11, 0 | 0.32 | 7.8e-08 | 0.00021 |
| fs_tt | fs | 1.8 | 27 | nominal | 74.64 | 13.84 | 67.4 | 101.5 | 0.08, 0 | 0.27 | 9.6e-09 | 0.0090 |

ss_rclow_hot is MOS slow with R and C low at 125 C and 1.62 V. The
constant-gm reference raises its current as 1/R^2 there (270 uA from the
supply against 185 uA at tt), so gm/ID is lowest and the mirror's
overdrive widest. The worst loop gain is at in = 1.1 V (71.95 dB against
74.34 dB at 0.9 V), which is where the pair's drain headroom is smallest.

Headroom was read from operating points (a scratch `.op` deck printing each
device's Vds minus the model's Vdsat; not kept) at in = 0.9, 1.0 and 1.1 V.
At the four CI corners every saturated device keeps at least 0.08 V. At
ss_rclow_hot the tail keeps only 0.034 V at in = 0.9 V, short of the 0.05 V
design budget (the loop gain there is still 74.3 dB); the pair keeps 0.34 V
at in = 1.1 V. At ff_hot_lv the cascode xm5 sits 0.01 V under the model's
Vdsat at every input level, in weak inversion, and the loop gain is 69.0 dB.

ff_hot_lv set the present sizes of the mirror, the cascodes and the `vbpc`
branch: before them it read 60.0 dB (notes/failures.md).

Leakage (ff and sf at 125 C and 1.98 V): the start-up device carries at most
6.8 pA after start-up, and the power-down supply current is at most 0.041 uA.
The reference's own bench (notes/teak_bref.md) saw 19.8 nA leave `iref` in
power-down at ff, 125 C, 1.98 V; teak_bcas clamps `vbn` there, and the wake
bench's reference current before release read 0.8 pA at ff_hot_hv.
