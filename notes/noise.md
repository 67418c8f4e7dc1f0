# Noise bench checks

`benches/noise.sp` refers the follower's output noise to its input with
`.noise`. The 1 kOhm source resistor is marked `noisy=0`, so the figure is the
buffer's own noise.

A scratch `.noise` run at tt, 100 kHz, with the per-device summary (same deck
plus `setplot noise2` and `print all`; not kept) showed:

- every `res_high_po` body and head (xrf and xrb in teak_bcas, xrz in
  teak_cs, xr in teak_bref) has a nonzero thermal contribution, so the poly
  resistors make noise in ngspice as they should;
- no contribution from the source resistor.

The CI run, with teak_ota and teak_cs extracted, reads 17.2 nV/rtHz at
100 kHz at tt and 22.7 at ss_hot, against the 30 nV/rtHz stretch row. The
first cut read 19.5 and 25.8 on the schematic. The per-device summary above
was read on the first cut and not repeated.
