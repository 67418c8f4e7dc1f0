Design review
=============

The plan was reviewed before design work by reading it against the
specification: three reviewers, each hunting one kind of failure over the
whole design (R1 to R10). A second review of the plan and the specification
followed (S1, S2). A third review was held on the landed first cut (every row
met on the schematic) and on the plan's layout and model sections, by reading
the netlists, the benches and the committed step waveform and by short
diagnostic runs (R11 to R18). Each finding was fixed in the plan or the
circuit, or its reason for no fix is given. No limit was eased.

The last column names the test or run that covers each finding and what it
read. "CI run" is ``make test`` as ``.ci/run`` calls it: ``signoff run`` on
each configuration in ``signoff/``. In ``signoff/teak_buffer.toml`` the
benches simulate all four blocks, teak_bref, teak_bcas, teak_ota and
teak_cs, from the C-only extraction of their layouts, at tt, ss_hot, ss_cold
and ff_cold. "Crossing run" is ``make crossings`` (``notes/crossings.md``),
outside CI, with the same netlists.

A fourth review (V1 to V5) read the plan of the two variants and of the
drawn bias blocks. V4 concerns the drawn reference and is covered by the CI
run; V1, V2, V3 and V5 concern teak_buffer_trim, whose calibration
logic, trim DAC and input switches are now built on the schematic and run
on transistors in ``signoff/teak_buffer_trim.toml`` (teak_trim and teak_cal
not drawn yet, ``signoff/pending``).

A fifth review (W1 to W8) was held on the landed x4 and trimmed variants:
their netlists, logic and waveforms were read, stress runs that the design's
own benches do not make were run, a fresh clone was tried as a new user
would, and the plan's sections on the trim's drawing, the flow and the
macros were read. W1 to W4 and W6 are mended or recorded here; W5 is
covered up to the logic's pins (the join is checked once the trim macro is
assembled), and W7 and W8 belong to the x4 macro and its datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - tt, in = 1.0 V: with ``in`` on the diode side of the mirror the loop is positive and out latches near vdd
     - high
     - teak_ota pins ``inp``, ``inn`` named by their sense at ``out``; ``in`` drives the device whose drain is ``o1``
     - ``benches/loop.sp`` prints figures only when DC out is within 10 mV of in and the lowest-frequency loop phase is within 90 deg of zero; ``tests/benches/test_loop.py`` runs it on a stand-in with swapped inputs, which gives no figures. CI run: DC out within 0.07 mV of in at every corner
   * - R2
     - ff_cold: UGF near 19 MHz with the 2 pF load fixed; with 0.3 pF on ``o1``, p2 is 1.5 x UGF and PM about 54 deg
     - high
     - p2 budget includes C1; pole ratios at ff_cold, minimum UGF at ss_hot
     - rows phase_margin and unity_gain_freq, extracted stages. CI run: 64.3 deg at ff_cold, 10.46 MHz at ss_hot (the worst of each)
   * - R3
     - tt: a 40 V/us slew target forced Cc under 1 pF, so the mirror's offset share put its pole at 1.2 x UGF
     - medium
     - Cc 2.9 pF, tail 40 uA; offset split between pair and mirror; mirror pole at least 3 x UGF
     - rows offset_sigma, phase_margin and model_settle. CI run: 1.47 mV sigma of 30 samples, 64.3 deg at ff_cold; the model, which carries the mirror's pole, zero and delay, within 2.7% of the transistors' settling at every corner
   * - R4
     - default tolerances allow about 1 mV on ``out``, five times the 0.2 mV band
     - high
     - reltol at most 1e-5, gear, at most 0.1 ns steps at the edges
     - ``tests/benches/test_step.py``: the RC stand-in reads 69.08 ns. Reltol 1e-6 moved settle_ns by 0.014% at tt and 0.001% at ss_hot, extracted stages (``notes/step_reltol.md``)
   * - R5
     - a PMOS pull-up on ``pd`` holds ``vbpc`` at vdd while the buffer is on
     - high
     - teak_bcas takes ``pd`` and ``pdb``, teak_cs takes ``pdb``
     - row pd_current and every normal-mode row. CI run: 0.36 nA with pd high at tt; every normal-mode row met
   * - R6
     - ss_cold, 1.62 V, in = 1.1 V: a ``pfet_01v8`` mirror needs Vsg 1.33 V and leaves the pair in triode
     - high
     - every PMOS in signal path and bias is ``pfet_01v8_lvt``, L at least 0.5 um
     - loop rows at in = 1.1 V at ss_cold (CI run: 76.4 dB worst level); ``make headroom``: the pair keeps over 0.2 V at in = 1.1 V at every headroom corner
   * - R7
     - ss_cold, in = 1.1 V: a stalled output passes a loop bench run only at 1.0 V and a step measured around its own settled value
     - medium
     - loop at 0.9, 1.0 and 1.1 V; no step figure when a settled value is over 2 mV from in
     - loop and step benches; ``test_loop.py`` checks the worst is taken in both orders, ``test_step.py`` the 2 mV guard
   * - R8
     - a dead start-up reads t_ready = 0 on a floating out; a signed current reads below zero while microamps flow
     - high
     - no figure unless out ends within 10 mV of in; i_su is the largest magnitude; fault startup_never_fires
     - startup and wake benches; ``tests/benches/test_start.py``. CI run: fault startup_never_fires caught by wake_ready (no figure at any of the four corners)
   * - R9
     - series switches leave the mirror gates charged, so release restarts without the start-up device
     - high
     - clamps put the reference in its zero-current state; wake prints the reference current before release
     - wake bench (no figure above 10 nA before release); CI run: both start-up faults caught, startup_never_off by wake_device_off at 3.3 to 12.6 uA
   * - R10
     - ff, 125 C, 1.98 V: an lvt or short start-up device leaks near 0.5 uA
     - medium
     - start-up device and clamps standard Vt, L at least 1 um; leakage crossings
     - crossing run: start-up device at most 6.5 pA after start-up, power-down supply current at most 0.048 uA
   * - S1
     - ss, R and C low, 125 C, 1.62 V: the constant-gm reference lowers gm/ID about 26%, said to take the gain under 66 dB and the pair's margin at in = 1.1 V; no crossing named that temperature and supply
     - medium
     - the crossing ss_rclow_hot is named, with every bench of ``make crossings``
     - crossing run: 71.24 dB, 66.6 deg, 49.4 ns; ``make headroom``: tail 67 mV at in = 0.9 V
   * - S2
     - the loop rows bind on the extracted core, but only the schematic ran the loop bench, so layout capacitance on ``o1`` and the mirror gates could cost phase margin unseen
     - high
     - every block carries ``layout`` and ``parasitics = "c"`` in ``signoff/teak_buffer.toml``, so every bench simulates its extraction; a missing GDS fails ``spec``
     - CI run: loop rows met with all four blocks extracted, 74.4 dB, 64.3 deg, 10.46 MHz worst
   * - R11
     - tt step: after one overshoot the error falls with tau about 36 ns against the loop's 11 ns, so the first cut read 98 ns; ``vbn`` is kicked from ``out`` through the load units' Cgd and recovers through its 10 kOhm filter and the diode's 1/gm
     - high
     - three ``nfet_01v8_lvt`` gate capacitors (6 pF) on ``vbn`` in teak_bcas, sized with the drawn ``out``-to-``vbn`` coupling doubled; a 2.9 pF MIM was enough on the schematic but not once teak_cs was extracted (``notes/failures.md``)
     - rows settle_typ and settle, all four blocks extracted. CI run: 51.1 ns at tt, 82.9 ns at ss_hot (targets 75 and 110 ns); the step at tt in ``doc/step_tt.png``. The assembled macro (``signoff/teak_buffer_macro.toml``, its routes extracted too): 50.9 ns at tt, 82.7 ns at ss_hot
   * - R12
     - a simple-mirror 5T+CS baseline read 1.7 to 2.2 dB more gain at equal currents; the first cut's pair at W=40 L=6 read +2.5 dB but 51.7 deg at ff_cold, the ``fb`` gate loading ``out``
     - medium
     - no gain from a longer pair; A2 from xm7 at L=1.5 with Cc and Rz retuned; targets A0 72 dB at the CI corners and 70 dB at the crossings, PM 60 deg
     - loop rows, all four blocks extracted. CI run: 74.4 dB (ss_hot), 64.3 deg (ff_cold). Crossing run: 70.99 dB (ff_hot_lv) lowest. The baseline is not rebuilt here
   * - R13
     - ff_hot_lv: cascode xm5 0.01 V under Vdsat, loop gain 69.0 dB; ss_rclow_hot: tail 0.034 V over Vdsat at in = 0.9 V
     - medium
     - mirror W=28 L=2 (larger Vsg3 - Vdsat3), cascodes W=224 L=0.5, xm7 at the mirror's current density so ``o1`` sits near ``nd``, pair W=28
     - ``benches/headroom.sp`` by ``make headroom`` (schematic: it probes devices of teak_ota, teak_cs and teak_bref), at the CI corners, ss_rclow_hot and ff_hot_lv: least margin 53.9 mV (xm3, ff_hot_lv, in = 1.1 V); recorded in ``notes/crossings.md``. CI run of ``signoff/teak_bcas.toml`` (teak_bcas extracted, read at its nets): least margin 57.9 mV at ff_cold
   * - R14
     - a Cc patch to the schematic alone either fails LVS (a crash, no catch) or changes nothing once teak_cs is drawn; a layout patch without a rebuild leaves the old GDS
     - medium
     - faults that touch a drawn block patch its layout script too and carry ``build = "make layout"``
     - CI run: pair_drains_swapped (``signoff/teak_ota.toml``, ``build = "make layout"``) caught by lvs; model_half_cc (``tests/faults/model_half_cc.patch``: xcc and ``CC_SIDE`` both 26.9 um, ``build = "make layout"``) caught by model_phase_margin, 33.5 to 53.0 deg over the four corners. LVS of teak_cs with that patch applied matched (``signoff run signoff/teak_cs.toml --only lvs`` on a patched copy)
   * - R15
     - the cascodes xm5 (s3 to nd) and xm6 (s4 to o1) share no node, so A B B A in one diffusion shorts them; teak_cs had no p-tap, so its NMOS and resistor bodies land on an unlabelled net
     - high
     - cascodes as separate diffusion islands with a dummy at each end; a p-tap ring labelled ``vss`` in teak_cs
     - CI run: lvs matches in ``signoff/teak_ota.toml`` and ``signoff/teak_cs.toml``, zero DRC errors in KLayout's deck and Magic's full rules
   * - R16
     - the transistor 0.1% time was 19 to 25% above 6.91 / (2 pi UGF) at every corner (the R11 tail), which a two-pole model with a doublet cannot give; device probes void runs in drawn, renumbered blocks
     - high
     - the model's parameters are measured at nets; T(s) carries the bias node's pole and its coupling from ``out``, the mirror's pole and delay, and the input node behind the bench's 1 kOhm (``notes/failures.md``)
     - CI run: the command bench ``model`` (``model/bench.py``) reads every parameter at nets in block runs through the corner's header and netlists, stages extracted; row model_settle met, 0.5 to 2.7% over the four corners, all four blocks extracted. ``tests/model/``: tau ln 1000, slew dV / SR, a two-pole margin against a direct evaluation, garbled and missing ngspice output. Every CI bench reads a drawn block at its nets only: the startup and wake benches read the reference's currents at ``ref_sense`` and ``su_sense`` (V4); ``benches/headroom.sp`` reads teak_bcas at its nets and probes by name only blocks that its runs simulate as schematics (``make headroom`` with ``--schematic``; ``signoff/teak_bcas.toml``, where the other three blocks are schematics)
   * - R17
     - seeds 1 to 30 gave 1.10 mV, the lowest of ten blocks of 30 (1.10 to 1.60 mV); 600 samples gave 1.46 mV
     - low
     - the datasheet quotes a sigma from at least 300 samples beside the 30-sample row
     - ``make offset300``: 1.25 mV over 300 samples, all four blocks extracted; CI run: 1.47 mV over 30 (``doc/datasheet.md``)
   * - R18
     - ff, 1.98 V, 125 C, out forced through 100 kOhm: the CS device leaks 0.41 to 0.64 uA into ``out`` in power-down
     - low
     - the datasheet gives the power-down output leakage with out forced to 0.2 and 1.6 V; no row binds it
     - ``make pdleak`` (``benches/pdleak.sp``): 0.32 uA at 0.2 V and 0.23 uA at 1.6 V at ff_hot_hv, under 2.2 nA at tt (``doc/datasheet.md``)
   * - V1
     - teak_buffer_trim, tt, 5 us a bit, offset +0.5 mV: the open-loop amplifier used as a comparator stays on the rail of its last decision, so a small residual of the other sign takes about 49 us to cross the inverter's trip; the code ends 0.40 mV off
     - high
     - (plan) every bit cycle starts in follower mode, integrates for a fixed time with ``inn`` on ``in``, and a clocked latch compares ``out`` with ``in``; its output is registered before use
     - ``rtl/teak_sar.sv`` runs that cycle (two clocks follow, four integrate, one decide; the last two integrate clocks at the trial code less one, so the search ends on the code of least residual); its Icarus bench (``benches/logic.sh``, rows logic_failures and logic_reset, 0 and 0) models the integrator with its rails and memory and a latch with an offset and a decision time, offsets from -7 to +7 mV in 0.05 mV steps; CI run of ``signoff/teak_buffer_trim.toml``: trim_offset 0.114 mV worst of 30 calibrations on transistors at tt, trim_offset_corners 0.151 mV worst over the corners; the seed near +0.5 mV (sample 16, +0.579 mV untrimmed) ends at -0.081 mV (``notes/trim.md``)
   * - V2
     - teak_buffer_trim: a trim step copied from ``vbn`` goes as the tail current over gm1, 0.152 to 0.247 mV over the corners, so the range misses +-5.5 mV cold and a part calibrated at -40 C is 1.9 mV off at 125 C
     - high
     - (plan) a trim step flat in volts over temperature, range at least +-5.5 mV at every corner, a locked row on the drift
     - ``netlist/teak_trim.spice``: an auxiliary pair, a one-seventh replica of the input pair, driven by taps of one resistor ladder; block runs (``notes/teak_trim.md``): LSB 0.215 mV at tt, 0.188 to 0.235 mV over the CI corners, 3.5% from -40 to 125 C at tt 1.8 V, range at least +-5.84 mV at every corner, monotonic; CI run: trim_drift 0.062 mV worst of five samples (calibrated at 27 C, read at -40 and 125 C), trim_offset_corners met at every corner
   * - V3
     - teak_buffer_trim: the logic ignores power-down and resets only on a clock edge; ``cal`` with ``pd`` high ends at code 0 or 63 with ``done`` high, and with no clock after a ramp ``en`` can hold ``out`` at a rail
     - high
     - (plan) ``pdb`` into the logic; ``rst_n`` low or ``pd`` high clears ``en`` and ``done`` and sets the mid code without a clock
     - ``rtl/teak_sar.sv`` clears to the safe state asynchronously on ``rst_n`` low or ``pdb`` low; teak_cal holds ``inn`` on ``fb`` whenever ``en`` or ``pdb`` is low; the logic bench drops ``pdb`` and ``rst_n`` in every state with the clock running and stopped (704 cases) and reads every output in reset with no clock edge (rows logic_failures and logic_reset, 0 and 0 in the CI run); ``benches/trim_noclk.sp`` (``make trimruns``, outside CI): with ``clk`` held low and ``rst_n`` on the supply the trimmed buffer came up as a follower 1.02 us after the ramp on the present netlists (0.54 us in the first run, before the power-up clear and the new control; 1.019 us with the clear bypassed), ``en`` and ``done`` never high, code 100000 (``notes/trim.md``)
   * - V4
     - drawing teak_bref renumbers its devices, so the startup and wake benches, which read the start-up device's and xmn1's current by name, lose startup_device_off, wake_device_off and wake_ready, and the start-up faults no longer reach the simulated netlist
     - high
     - both currents read as the drop across a kit resistor (res_high_po W=0.35 L=2) at the labelled nets ``su_sense`` and ``ref_sense``, divided by a copy of the resistor in the bench; xr lengthened so that R(xr) - R(xrs) is unchanged; gear integration in both benches; both start-up faults patch ``layout/teak_bref.py`` too, with ``build = "make layout"``
     - schematic runs at tt before and after (``notes/teak_bref.md``): i_su 2.64e-8 uA from the nets against 2.64e-8 uA from the device probe in the same run; wake t_ready 0.640 us before, 0.664 us after. CI run, teak_bref extracted: startup_device_off and wake_device_off at most 1.6 pA (ss_hot), wake_ready 1.04 us at worst (ss_cold); fault startup_never_off caught by wake_device_off (3.3 to 12.6 uA), startup_never_fires by wake_ready (no figure at any corner)
   * - V5
     - teak_buffer_trim, ss_cold, in = 0.9 V: standard-Vt transmission gates on ``inn`` do not conduct (PMOS Vsg 0.9 V against a threshold near 1.3 V); about 20 kOhm against the pair's 0.3 pF spends the loop's margin
     - high
     - (plan) lvt gates sized for at most 1 kOhm from 0.9 to 1.1 V at ss_cold; open-gate leakage at ff 125 C at most 30 nA
     - ``netlist/teak_cal.spice``: each gate two lvt PMOS W=80 L=0.5 in series, their middle clamped while open, beside an lvt NMOS W=40; block runs (``notes/teak_cal.md``): 836 Ohm worst at ss_cold from 0.9 to 1.1 V, at most 6 nA into ``in`` at ff 1.98 V 125 C; CI run of ``signoff/teak_buffer_trim.toml``, loop rows with the fb gate in the loop: phase margin 57.8 deg at ff_cold, gain and UGF met at every corner (teak_cal as a schematic)
   * - W1
     - ``make sim``, the README's first command, on a clean clone with an empty HOME: "there is no file build/rtl/teak_sar.vvp", because every bench, the base's step too, included the logic's view
     - medium
     - the shared decks include the trimmed top's transistors only; the logic's view, which needs the compiled logic, is included only by the benches where the logic acts (trim, trim_noclk, the drift and supply benches)
     - ``.ci/run`` runs ``make sim`` on its clean clone before ``make test``: the step at tt, 51.1 ns
   * - W2
     - teak_buffer_trim: flip-flops power up in any state, and with ``rst_n`` tied high and ``pd`` low nothing cleared them; a state with ``en`` high holds ``out`` at a rail with the clock stopped, one with ``busy`` high ends with ``done`` on a code no search chose (up to 6.9 mV off). Icarus starts at X, which the bridge drives as 0, so ngspice hid it
     - high
     - teak_cal drives the logic's ``pdb`` as ``lpdb``: low while ``pd`` is high, while vdd is under about 1.2 to 1.4 V (``vok``) and until the reference carries its current (``det``, a copy on ``vbn``), and released a few microseconds later (``notes/teak_cal.md``); a copy on ``vbn`` alone missed a brown-out (``notes/failures.md``)
     - CI run: ``benches/clear.sp``, rows clear_after_reference and clear_held_low (the project's own) at every CI corner after 1 us and 100 us ramps and a brown-out to 0.4 V with either ramp back; fault clear_from_pdb (the clear taken from ``pdb`` alone) is caught by clear_after_reference. Recorded at tt, ss_cold and ff_cold (``notes/trim.md``): least margin 2.78 us, ``lpdb`` at most 1.4% of vdd while the reference is stopped. Logic bench: all-ones and 64 seeded random flip-flop states with ``rst_n`` high, clock running and stopped, each cleared to the safe state and followed by a correct calibration (row logic_failures)
   * - W3
     - teak_buffer_trim, ss_hot, 8 seeds: the calibration leans toward lower codes as its clock speeds up (5 MHz: 7 of 8 one or two codes below the 100 kHz code, worst 0.331 mV); ``out`` stepped by about -12 mV at every rising edge of ``en`` while ``inn`` floated between the two gates, and the latch decided on that step plus the ramp
     - high
     - teak_cal's control: the ``in`` gate closes on ``sel`` directly and the ``fb`` gate follows it, so ``inn`` is always driven as an integration starts; as ``en`` falls the ``in`` gate still opens first. The step at ss_hot went from -11.8 to -1.5 mV. The calibration clock's range is 0.5 to 2 MHz: 2 MHz leaves half an LSB at least four latch sigmas of integrated swing at ss_hot, and 0.5 MHz takes 89 us
     - ``make trimruns``, 8 samples each against a 100 kHz calibration of the same samples (``notes/trim.md``): ss_hot 2 MHz worst 0.124 mV, codes within one of the reference, 22.25 us; ss_cold 0.5 MHz every code equal, worst 0.074 mV, 89.00 us; before and after the change at ss_hot, 5 MHz went from 8 of 8 codes low (worst 0.349 mV) to 3 low (0.151 mV)
   * - W4
     - teak_buffer_trim: the ladder spans vdd, so a code far from mid is worth 10% less at 1.62 V and 10% more at 1.98 V; calibrated at 1.8 V, tt, 20 seeds read up to 0.38 mV at 1.98 V
     - medium
     - no mend: a step that does not follow vdd needs a voltage that holds over temperature, which the buffer does not have (the bias current times a resistor moves about 2x from -40 to 125 C, and a ladder on ``in`` loads the bench's reference); the datasheet gives the supply coefficient and when to calibrate again
     - ``make trimsupply`` (``tools/trim/supply.py``, ``notes/trim.md``), 20 samples each: calibrated at 1.8 V, worst 0.389 mV at 1.62 V and 0.328 mV at 1.98 V (tt), 0.371 and 0.290 mV (ss, 125 C); calibrated at 1.62 V, 0.673 mV (tt) and 0.739 mV (ss_hot) at 1.98 V; the shift is -(code - 32) x 0.133 uV per mV of supply moved, so calibrate again once vdd has moved 35 mV since the last calibration
   * - W5
     - the stock flow spreads the logic's pins over four edges and two layers unless told, so the lines to teak_cal and teak_trim cannot run straight and ``t[5:0]`` reversed at the join would pass every check
     - medium
     - ``flow/io.tcl`` puts ``t[0]`` to ``t[5]``, ``en``, ``latch``, ``cmp`` and ``pdb`` on the top edge in that order and ``clk``, ``rst_n``, ``cal``, ``done`` on the bottom edge, all on met2 at a 4.6 um pitch (``notes/flow.md``)
     - CI run: the flow bench places them so; the join itself is checked by DRC and LVS of the assembled trim macro, which is not built yet
   * - W6
     - nothing checked that the routed netlist is the RTL that ngspice runs: synthesis or a repair step could change behaviour that the RTL bench never sees
     - medium
     - the logic bench runs once more on the flow's routed netlist with the kit's functional cell models in Icarus
     - ``make gatesim`` (``notes/flow.md``): failures 0, unknown outputs 0, the cases that set the RTL's own registers left out; a copy of the netlist with ``t[0]`` and ``t[1]`` swapped gave 524 failures
   * - X1
     - trim documents: supply rejection met at every code, ``cal`` wait missing then ramps-only, settling after ``done`` and skewed crossings overstated
     - low
     - documents narrowed
     - ``make trimsupply``'s coefficient; clear ``t_line_us`` on ramps, ``pd`` wakes, ss_cold samples; fs 1.62 V 125 C loops
