# Crossing runs

The crossings of the specification's ranges are corners of
`crossings/teak_buffer.toml`, which includes the CI configuration and adds
seven corners (`crossings/corners.toml`). `make crossings` runs the loop,
step, startup, wake and pd benches at each of them on the whole circuit,
and the x4 variant's loop and step (below), and writes
`build/crossings.log`. It is not part of CI. Because the configuration
includes `signoff/teak_buffer.toml`, all four blocks are simulated from
their C-only extraction.

## Main figures

Run with the netlists and layouts committed with this note, all four
blocks drawn. Every row held. These base runs came before teak_ota's `s3`
and `s4` became ports and the benches took `dut` for the x4 variant; no
device changed, and were not run again. The step bench at tt on the new
benches read 51.111 ns, as before.

| corner | process | vdd | temp | R, C | a0_db | ugf_mhz | pm_deg | settle_ns | startup t_ready_us (1u, 100u) | wake t_ready_us | i_su_ua, worst | pd idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_rclow_hot | ss | 1.62 | 125 | low | 71.24 | 15.48 | 66.6 | 49.4 | 0.51, 0 | 0.78 | 1.6e-06 | 0.0085 |
| ff_rchigh_cold | ff | 1.98 | -40 | high | 78.26 | 12.26 | 76.3 | 74.1 | 0.57, 0 | 0.72 | 3.5e-10 | 0.00019 |
| ff_hot_lv | ff | 1.62 | 125 | nominal | 70.99 | 12.00 | 68.3 | 67.4 | 0.50, 0 | 0.73 | 4.0e-06 | 0.046 |
| ff_hot_hv | ff | 1.98 | 125 | nominal | 75.46 | 12.36 | 68.8 | 64.4 | 0.37, 0 | 0.68 | 4.9e-06 | 0.048 |
| sf_hot_hv | sf | 1.98 | 125 | nominal | 78.66 | 12.92 | 73.5 | 60.3 | 0.40, 0 | 0.61 | 6.5e-06 | 0.0088 |
| sf_tt | sf | 1.8 | 27 | nominal | 77.67 | 13.89 | 74.1 | 58.7 | 0.55, 0 | 0.72 | 7.6e-08 | 0.00028 |
| fs_tt | fs | 1.8 | 27 | nominal | 76.74 | 13.45 | 67.4 | 60.7 | 0.52, 0 | 0.68 | 9.2e-09 | 0.0045 |

The design target for the loop gain at the crossings is 70 dB. The lowest
figures are 70.99 dB at ff_hot_lv and 71.24 dB at ss_rclow_hot, both at
in = 1.1 V (74.39 and 76.26 dB at in = 0.9 V). At out = 1.1 V and 1.62 V
the CS device has 0.52 V across it, and its output conductance sets A2 there.

## The x4 variant

`crossings/teak_buffer_x4.toml` includes `signoff/teak_buffer_x4.toml` and
the same seven corners (`crossings/corners.toml`); `make crossings` runs its
loop and step benches at 2 and 8 pF at each corner, all four blocks
(teak_cs_x4 among them) from their C-only extraction. Run with the
netlists and layouts committed with this note. Every locked row held.

| corner | a0_db | ugf_mhz 2 / 8 pF | pm_deg 2 / 8 pF | settle_ns 2 / 8 pF |
|---|---|---|---|---|
| ss_rclow_hot | 68.44 | 16.50 / 15.50 | 85.6 / 68.8 | 69.0 / 44.5 |
| ff_rchigh_cold | 76.30 | 13.38 / 12.70 | 95.3 / 79.8 | 108.5 / 89.9 |
| ff_hot_lv | 68.79 | 12.86 / 12.17 | 87.8 / 71.7 | 92.4 / 64.2 |
| ff_hot_hv | 73.57 | 13.34 / 12.57 | 88.5 / 72.1 | 90.9 / 64.1 |
| sf_hot_hv | 76.42 | 13.86 / 13.18 | 91.6 / 75.9 | 93.8 / 73.4 |
| sf_tt | 75.37 | 14.96 / 14.17 | 92.3 / 76.5 | 89.2 / 70.5 |
| fs_tt | 74.63 | 14.56 / 13.68 | 87.9 / 71.1 | 83.7 / 59.5 |

A0 does not depend on the load. The loop gain at ss_rclow_hot (68.44 dB)
and ff_hot_lv (68.79 dB) is under the base's 70 dB crossing target, though
over the locked 66 dB: the x4 CS device's L = 1 um (gm/gds 64 at tt,
against 114 at L = 1.5 um) lowers A2 where its Vsd is least, out = 1.1 V
at 1.62 V. The worst settling, 108.5 ns at ff_rchigh_cold into 2 pF, is
under the 250 ns limit and the 150 ns x4 target.

The skewed corners above are at 1.8 V and 27 C only. One loop run at fs,
1.62 V, 125 C (not in `crossings/corners.toml`) for each top, on the
netlists committed with this note:

```
signoff sim crossings/teak_buffer_x4.toml loop --corner fs_tt --at vdd=1.62 --at temp=125 --out build/x1/fs_lv_hot -j 2
signoff sim crossings/teak_buffer.toml loop --corner fs_tt --at vdd=1.62 --at temp=125 --out build/x1/base -j 2
signoff sim build/x1/trim_cross.toml loop --corner fs_tt --at vdd=1.62 --at temp=125 --out build/x1/trimfs -j 2
```

the last through a scratch configuration, not committed, whose two lines
are `include = ["signoff/teak_buffer_trim.toml", "crossings/corners.toml"]`
and `name = "teak_buffer_trim_crossings"` (teak_trim and teak_cal as
schematics, the other blocks extracted). The lowest A0, at
in = 1.1 V: x4 65.48 dB, under the locked 66 dB (at in = 0.9 and 1.0 V
69.25 and 68.07 dB; phase margin 70.1 deg at 8 pF, UGF 12.05 MHz); base
67.37 dB; trimmed top 66.82 dB. As at ss_rclow_hot and ff_hot_lv, each
lowest figure is at in = 1.1 V, where the CS device has the least Vsd. The
specification's corners do not include skewed MOS, so the x4 figure misses
no limit of the specification; the datasheet gives it in "Crossings".

## Headroom

`make headroom` runs `benches/headroom.sp` at the four CI corners and at
ss_rclow_hot and ff_hot_lv, with `--schematic` because it probes devices of
teak_ota, teak_cs and teak_bref by name (teak_bcas's three are read at its
nets, so `signoff/teak_bcas.toml` runs the same bench on its extraction).
For three followers (in = 0.9, 1.0 and 1.1 V) it prints |Vds| - |Vdsat| of
every device that must be saturated (pair, tail, mirror, cascodes, CS, load,
the bias branches and the reference's mirror and pair), the least of them,
and the device and level that set it. The design target is 50 mV.

Run with the netlists committed with this note (the bias blocks with their
dummies, the split xrb and the sense resistors), schematic:

| corner | least margin, mV | device, level | tail at in = 0.9 V, mV | cascode xm5 / xm6, least, mV |
|---|---|---|---|---|
| tt | 64.6 | xm4 (mirror), 1.1 V | 155 | 356 / 349 |
| ss_hot | 73.7 | xm4, 1.1 V | 127 | 225 / 222 |
| ss_cold | 69.2 | xm4, 1.1 V | 168 | 584 / 576 |
| ff_cold | 58.2 | xm4, 1.1 V | 173 | 420 / 410 |
| ss_rclow_hot | 56.8 | xm4, 1.1 V | 67 | 247 / 245 |
| ff_hot_lv | 53.9 | xm3 (mirror), 1.1 V | 150 | 60 / 63 |

Before the bias blocks were drawn the least margins were 64.8, 74.2, 69.2,
58.2, 57.2 and 55.1 mV in the same order. teak_bcas's schematic changed
with its layout (dummies, xrb in two strips of l = 20.5 um), and the least
margin fell by up to 1.2 mV (ff_hot_lv).

Before the repairs of `notes/failures.md`, the cascode xm5 sat 12 mV under
its Vdsat at ff_hot_lv (69.0 dB) and the tail kept 34 mV at in = 0.9 V at
ss_rclow_hot.

## Leakage

At ff and sf, 125 C, 1.98 V the start-up device carries at most 6.5 pA after
start-up, and the power-down supply current is at most 0.048 uA. The wake
bench's reference current before release is at most 1.3 pA at the
crossings (ff_hot_lv). Output leakage in power-down is in the datasheet
(`make pdleak`).
