# Phase margin against load, both variants

`make pmload` runs the loop bench at ff_cold (1.98 V, -40 C, R and C low),
the corner of least phase margin, for 2 to 10 pF in 1 pF steps:
`signoff sim signoff/teak_buffer.toml loop --corner ff_cold --at
cload=2p,...,10p`, and the same with `signoff/teak_buffer_x4.toml`. It is
not part of CI. Each figure is the worst of in = 0.9, 1.0 and 1.1 V. Every
block is simulated from its C-only extraction (the configurations' layout
keys): teak_bref, teak_bcas, teak_ota, and teak_cs or teak_cs_x4.

Run with the netlists and layouts committed with this note:

| load, pF | teak_buffer: UGF MHz, PM deg | teak_buffer_x4: UGF MHz, PM deg |
|---|---|---|
| 2 | 18.39, 64.3 | 20.07, 85.8 |
| 3 | 17.72, 58.3 | 19.95, 82.2 |
| 4 | 17.02, 53.4 | 19.77, 78.8 |
| 5 | 16.31, 49.4 | 19.53, 75.5 |
| 6 | 15.64, 46.1 | 19.24, 72.5 |
| 7 | 15.04, 43.4 | 18.92, 69.6 |
| 8 | 14.47, 41.0 | 18.57, 67.0 |
| 9 | 13.96, 39.0 | 18.21, 64.7 |
| 10 | 13.49, 37.3 | 17.84, 62.5 |

A0 does not depend on the load: 77.97 dB (base) and 75.97 dB (x4) at
ff_cold. The base keeps the locked 55 deg up to about 3.7 pF at this
corner; it is specified at 2 pF. The x4 variant keeps its 60 deg design
target over the whole 2 to 10 pF span and is specified from 2 to 8 pF.
