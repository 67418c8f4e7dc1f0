# Design failures

Each entry names what failed, the cause and the fix. Figures are from
`signoff sim` runs on the schematic unless a line says otherwise.

## Tail and load currents 37% above their ratio

The first cut drew the tail (40 uA planned) and the second-stage load (120 uA
planned) as single `nf=20` and `nf=60` devices against an `nf=3` diode of the
same finger width. At tt the tail carried 52 uA and the load 164 uA, and the
supply current read 228 uA with an ideal 6 uA reference.

Cause: the kit's threshold corrections use the instance's total W, so devices
of equal finger width but different `nf` get different thresholds.

Fix: every current-source device is a repeated instance of one unit
(`nfet_01v8` W=4.8 L=2, 6 uA): one unit in the bias diode, seven in the tail,
twenty in the load. The load then read 122.5 uA and the tail 40.8 uA.

## First-stage cascode out of saturation at ss_hot

With `vbpc` from a lone `pfet_01v8_lvt` diode (W=1 L=4), the mirror sat at
Vsd 0.58 V at tt and the cascode xm5 was 0.08 V short of its Vdsat at ss_hot.

Cause: the long diode's Vsg tracks neither the cascode's Vsg nor the
mirror's Vdsat over temperature.

Fix (first step): a wider diode (W=4 L=4) and wider cascodes (W=16). This
held both devices at least 0.087 V above Vdsat at the four CI corners, but
see the next entry.

## Gain of 60 dB fast and hot

The crossing runs (make crossings) read a0_db 60.0 at ff, 1.62 V, 125 C and
65.5 at ff, 1.98 V, 125 C, against the 66 dB limit. The cascodes had gm/gds
near 2.

Cause: the low-voltage cascode needs Vsg3 above Vdsat3 + Vdsat5. With lvt
PMOS fast and hot Vsg3 is 0.51 V, while the mirror's Vdsat was 0.31 V and the
cascode's 0.26 V, so no `vbpc` could hold both in saturation.

Fix: the mirror was widened to W=56 L=2 (gm/ID 10, lower Vdsat) and the
cascodes to W=112 L=0.5 (weak inversion, Vdsat under 0.1 V). `vbpc` now comes
from a replica of the cascode at the same current density, under a 40 kOhm
`res_high_po` from vdd, so the mirror's Vsd is iref times R. With the
constant-gm reference, iref R goes as 1/R, like the mirror's overdrive.
Fast and hot then read 69.0 dB (1.62 V) and 71.5 dB (1.98 V), and the
offset sigma fell from 1.75 to 1.10 mV because the mirror has twice the area.

## Phase margin 60 degrees at ff_cold

After the widening above, the phase margin at ff_cold was 59.7 degrees,
under the 60 degree design target (the limit is 55).

Cause: the wider mirror adds capacitance on `nd`, which lowers the mirror
pole, while Rz at 1.4 / gm7 did not cancel enough of p2.

Fix: Rz from l=4 to l=6 (about 1.9 / gm7, inside the planned 1.2 to 2 / gm7).
ff_cold then read 65.0 degrees, and settling was unchanged within 2 ns.

## Reference: start-up device models

In the reference, a sense pull-up of L=20 failed the model's parameter check
at ss (Pclm below zero in the 8 to 20.2 um bin), so it is L=16. The start-up
device at L=2 kicked the reference to 230% of its final current at tt on
wake, and L=8 brought that to 36%. Details are in notes/teak_bref.md.

## Start-up fault at 125 C

With the start-up device's gate tied off, the reference still started from
junction leakage at 125 C: after 33 us at ss_hot and 3.8 us at ff, 1.98 V.
This is not a design failure of the product, but it limits where the planted
fault shows: at the four CI corners the wake bench either reads no figure
(tt, ss_cold, ff_cold) or a restart well past 10 us (ss_hot).
