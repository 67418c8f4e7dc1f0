Design review
=============

The plan was reviewed before design work by reading it against the
specification: three reviewers, each hunting one kind of failure over the
whole design. A second review of the plan and the specification followed.
Each finding below was fixed in the plan or the circuit, and no limit was
eased. The evidence for each, with the run that made it, is in
``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 34 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - tt, in = 1.0 V: with ``in`` on the diode side of the mirror the loop is positive and out latches near vdd
     - high
     - teak_ota pins ``inp``, ``inn`` named by their sense at ``out``; ``in`` drives the device whose drain is ``o1``
     - loop bench guards (DC within 10 mV, negative-feedback phase); ``test_loop.py``
   * - R2
     - ff_cold: UGF near 19 MHz with the 2 pF load fixed; with 0.3 pF on ``o1``, p2 is 1.5 x UGF and PM about 54 deg
     - high
     - p2 budget includes C1; pole ratios at ff_cold, minimum UGF at ss_hot
     - rows phase_margin and unity_gain_freq at ff_cold and ss_hot
   * - R3
     - tt: a 40 V/us slew target forced Cc under 1 pF, so the mirror's offset share put its pole at 1.2 x UGF
     - medium
     - Cc about 2.5 pF, tail 40 uA; offset split between pair and mirror; mirror pole at least 3 x UGF
     - rows offset_sigma, phase_margin at ff_cold; model_settle (pending)
   * - R4
     - default tolerances allow about 1 mV on ``out``, five times the 0.2 mV band
     - high
     - reltol at most 1e-5, gear, at most 0.1 ns steps at the edges
     - RC stand-in reads 69.08 ns (``test_step.py``); reltol 1e-6 moved settle_ns 0.002% (notes)
   * - R5
     - a PMOS pull-up on ``pd`` holds ``vbpc`` at vdd while the buffer is on
     - high
     - teak_bcas takes ``pd`` and ``pdb``, teak_cs takes ``pdb``
     - row pd_current and every normal-mode row
   * - R6
     - ss_cold, 1.62 V, in = 1.1 V: a ``pfet_01v8`` mirror needs Vsg 1.33 V and leaves the pair in triode
     - high
     - every PMOS in signal path and bias is ``pfet_01v8_lvt``, L at least 0.5 um
     - loop rows at in = 1.1 V at ss_cold
   * - R7
     - ss_cold, in = 1.1 V: a stalled output passes a loop bench run only at 1.0 V and a step measured around its own settled value
     - medium
     - loop at 0.9, 1.0 and 1.1 V; no step figure when a settled value is over 2 mV from in
     - loop and step benches; ``test_loop.py``, ``test_step.py``
   * - R8
     - a dead start-up reads t_ready = 0 on a floating out; a signed current reads below zero while microamps flow
     - high
     - no figure unless out ends within 10 mV of in; i_su is the largest magnitude; fault startup_never_fires
     - startup and wake benches; ``test_start.py``; planted fault
   * - R9
     - series switches leave the mirror gates charged, so release restarts without the start-up device
     - high
     - clamps put the reference in its zero-current state; wake prints the reference current before release
     - wake bench; planted faults startup_never_off and startup_never_fires
   * - R10
     - ff, 125 C, 1.98 V: an lvt or short start-up device leaks near 0.5 uA
     - medium
     - start-up device and clamps standard Vt, L at least 1 um; leakage crossings
     - crossing runs (notes/crossings.md)
   * - S1
     - ss, R and C low, 125 C, 1.62 V: the constant-gm reference lowers gm/ID about 26%, which was said to take the gain under 66 dB and the pair's margin at in = 1.1 V; no crossing named that temperature and supply
     - medium
     - the crossing ss_rclow_hot is named, with loop and step; it read 71.95 dB and the pair keeps 0.34 V at 1.1 V, so the circuit needed no change; the tail keeps 0.034 V at in = 0.9 V, under the 0.05 V budget
     - ``make crossings`` (notes/crossings.md)
   * - S2
     - the loop rows bind on the extracted core, but only the schematic runs the loop bench, so layout capacitance on ``o1`` and the mirror gates could cost phase margin unseen
     - high
     - once teak_ota and teak_cs are drawn, the loop bench must simulate both freshly extracted netlists at every corner and fail if either is missing
     - pending row loop_extracted until the layouts exist
