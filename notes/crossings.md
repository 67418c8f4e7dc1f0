# Crossing runs

The crossings of the specification's ranges are corners of
`crossings/teak_buffer.toml`, which includes the CI configuration and adds
seven corners. `make crossings` runs the loop, step, startup, wake and pd
benches at each of them on the whole circuit and writes
`build/crossings.log`. It is not part of CI. Because the configuration
includes `signoff/teak_buffer.toml`, teak_ota and teak_cs are simulated from
their C-only extraction, and teak_bref and teak_bcas from their schematics.

## Main figures

Run with the netlists and layouts committed with this note. Every row held.

| corner | process | vdd | temp | R, C | a0_db | ugf_mhz | pm_deg | settle_ns | startup t_ready_us (1u, 100u) | wake t_ready_us | i_su_ua, worst | pd idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rclow_hot | ss | 1.62 | 125 | low | 71.23 | 15.49 | 66.7 | 49.4 | 0.49, 0 | 0.74 | 1.6e-06 | 0.0085 |
| ff_rchigh_cold | ff | 1.98 | -40 | high | 78.26 | 12.23 | 76.3 | 74.2 | 0.55, 0 | 0.72 | 4.1e-10 | 0.00019 |
| ff_hot_lv | ff | 1.62 | 125 | nominal | 70.98 | 12.04 | 68.3 | 67.2 | 0.45, 0 | 0.69 | 4.1e-06 | 0.040 |
| ff_hot_hv | ff | 1.98 | 125 | nominal | 75.45 | 12.39 | 68.8 | 64.2 | 0.35, 0 | 0.63 | 5.1e-06 | 0.041 |
| sf_hot_hv | sf | 1.98 | 125 | nominal | 78.67 | 12.92 | 73.5 | 60.3 | 0.37, 0 | 0.63 | 6.8e-06 | 0.0089 |
| sf_tt | sf | 1.8 | 27 | nominal | 77.67 | 13.88 | 74.1 | 58.7 | 0.53, 0 | 0.69 | 7.9e-08 | 0.00028 |
| fs_tt | fs | 1.8 | 27 | nominal | 76.75 | 13.44 | 67.4 | 60.8 | 0.49, 0 | 0.65 | 9.6e-09 | 0.0042 |

The design target for the loop gain at the crossings is 70 dB. The lowest
figures are 70.98 dB at ff_hot_lv and 71.23 dB at ss_rclow_hot, both at
in = 1.1 V (74.39 and 76.26 dB at in = 0.9 V). At out = 1.1 V and 1.62 V
the CS device has 0.52 V across it, and its output conductance sets A2 there.

## Headroom

`make headroom` runs `benches/headroom.sp` at the four CI corners and at
ss_rclow_hot and ff_hot_lv, with `--schematic` because it probes devices.
For three followers (in = 0.9, 1.0 and 1.1 V) it prints |Vds| - |Vdsat| of
every device that must be saturated (pair, tail, mirror, cascodes, CS, load,
the bias branches and the reference's mirror and pair), the least of them,
and the device and level that set it. The design target is 50 mV.

| corner | least margin, mV | device, level | tail at in = 0.9 V, mV | cascode xm5 / xm6, least, mV |
|---|---|---|---|---|
| tt | 64.6 | xm4 (mirror), 1.1 V | 155 | 356 / 349 |
| ss_hot | 74.5 | xm4, 1.1 V | 127 | 224 / 222 |
| ss_cold | 69.1 | xm4, 1.1 V | 168 | 584 / 576 |
| ff_cold | 57.7 | xm4, 1.1 V | 173 | 421 / 411 |
| ss_rclow_hot | 57.4 | xm4, 1.1 V | 67 | 246 / 245 |
| ff_hot_lv | 55.3 | xm3 (mirror), 1.1 V | 150 | 58 / 62 |

Before the repairs of `notes/failures.md`, the cascode xm5 sat 12 mV under
its Vdsat at ff_hot_lv (69.0 dB) and the tail kept 34 mV at in = 0.9 V at
ss_rclow_hot.

## Leakage

At ff and sf, 125 C, 1.98 V the start-up device carries at most 6.8 pA after
start-up, and the power-down supply current is at most 0.041 uA. The wake
bench's reference current before release is at most 1.0 pA at these
corners (ff_hot_lv). Output leakage in power-down is in the datasheet
(`make pdleak`).
