Design review
=============

The plan of the LDO was reviewed before any design work, and a second set of cases (R11 to R15) was found later by reading the plan and the specification. The plan as changed by those two was then reviewed once more by hand calculation, a two-node model of the pass gate and ``vout``, and operating points of the hv devices at tt, which gave R16 to R19. R20 was found by the sizing script, and R21 by the benches of the cascoded mirror. R22 to R27 came from a review of the sized plan, which used the script's own device sweeps, six cross-corner sweeps, a three-node step model and a second simulation of three loop points. R28 to R30 were found by the sizing script's step model while the transient paths were chosen, and R38 to R41 by a probe of the landed sizing work, run on clones of commit 184819f. R42 and R43 came from the comparison of our rule scripts with the kit's DRC deck on planted cases. Every case below held for the plan as it stood at the time. The table gives the case that fails, how bad it is, the fix taken into the design, and the test or run that covers it. "Not built yet" names the issue that builds the covering test, and the item stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 0 to 10 mA step in 1 us from no load. The 100 pF holds 15 pC within 150 mV, which a 10 mA/us ramp uses up in about 55 ns. The pass gate must fall about 0.3 V by then, which needs 15 uA to 20 uA on 2 pF to 3.5 pF, but the follower only sources current and the amplifier's pull-down is about 2 uA.
     - critical (undershoot)
     - A capacitively coupled pull-down on the pass gate, a detector stage with gain at 4 uA driving six legs on the gate and two on ``vout1`` (doc/sizing.md, "Transient paths and start-up"), nanoamperes in the legs at rest.
     - The sizing script's step model, every undershoot of the 66 ``step`` lines within 150 mV, worst 147.49 mV at slow_hot, 1.4 V, the full step (``make sizing`` at commit cbd205c). ``tests/cases/sizing/step_hand.tcl`` holds its integrator to k tau^2 / (2 C_out) by hand, and ``tests/cases/sizing/step_sim.tcl`` holds the model to an ngspice transient at slow_hot, 1.4 V (``tests/suite/sizing_step.tcl``). Not built yet: the ``loadstep`` bench (LDO top schematic and benches).
   * - R2
     - 3.3 V in and 10 mA. The pass gate sits near 2.29 V, and a follower with its body at ``vss`` reaches only 2.14 V from a ``vout1`` of 3.05 V, so it is off at heavy load above about 1.9 V in.
     - critical (phase margin, line regulation)
     - The follower sits in its own isolated p-well with its body tied to its source, drawn inside ``guard_ring_nwell`` with isolate. The fallback, if the well cannot be extracted as its own net, is an added PMOS follower above about 2 V.
     - ``follower_iso`` through ``signoff run signoff/primitives.toml`` (DRC, LVS with the body on the source net, row ``follower_vgs``) and ``tests/suite/follower.tcl`` (body tied against body at ``vss``). The ``amp_op`` bench on the LDO schematic prints ``follower_ua`` at 3.3 V and 10 mA at every corner (0.159 uA at typical, 1.863 uA at slow_hot, 0.011 uA at fast_cold, with the gate at 2.28 V to 2.35 V, ``tclsh checks/amp_op_compare.tcl`` at commit d75fa5f, doc/amplifier.md). Not built yet: ``follower_ua`` of ``loop`` and ``line``.
   * - R3
     - 100 uA and 1 mA with a fixed gate-side pole. The loop bandwidth grows with the pass transconductance while the pole stays near 300 kHz, which leaves 6° to 33° of margin, and the 150 kohm that sets the pole costs about 15 uA.
     - critical (phase margin, quiescent current)
     - Miller compensation across the pass device at every load (``cc`` and ``cc2``), with the amplifier's transconductance following the pass current through the adaptive bias.
     - The sizing script's 60 points and their mode boundaries, worst 65.44° at commit ead69ba (``make sizing``, the case ``sizing_report``). Not built yet: the ``loop`` bench at 100 uA and 1 mA.
   * - R4
     - The follower takes over between 1 mA and 10 mA, where its 1/gm is close to the second output's impedance and the gate pole falls inside the crossover. No locked load looked there.
     - major (phase margin)
     - The locked row ``phase_margin_handover`` at 2, 3, 5 and 7 mA at both supply ends.
     - Not built yet: the ``loop`` bench under ``signoff run signoff/ldo.toml``; the row is pending.
   * - R5
     - A 10 mA release and the end of start-up. The gate cannot be pulled up fast and the LDO cannot sink, so only the 1.2 Mohm divider discharges ``vout``.
     - major (load sees it)
     - A capacitively coupled PMOS pull-up on the gate. Stretch rows ``overshoot`` and ``startup_overshoot`` at 150 mV.
     - Not built yet: the ``loadstep`` and ``startup`` benches at both supply ends and every corner.
   * - R6
     - The planted half-width input-pair fault. The gm-boost pair on the same inputs halves the shift of ``vout`` to about 1.0 % to 1.7 %, so mean plus 3 sigma leaves ±2 % only at slow_hot.
     - major (a planted fault may pass)
     - The patch halves every unit of one side of the main pair, and the sizing script predicts the faulted mean and 3 sigma. A fault that stays inside ±2 % is listed as a miss, and the design is not weakened to catch it.
     - The sizing script's prediction (``fault`` lines of ``make sizing``, its gate step checked by a second simulation): the faulted band is +1.29 % to +2.17 % at typical, +1.77 % to +2.68 % at slow_hot and +1.02 % to +1.89 % at fast_cold, so fast_cold is a listed miss (row ``manlo:sizing:fault:fast_cold``, which the sizing verdict reads). The fault entry ``input_pair_half_width`` of ``signoff/ldo.toml`` with 40 samples at each corner on the schematic: +0.709 % to +2.332 % at typical, +1.157 % to +2.777 % at slow_hot and +0.445 % to +2.073 % at fast_cold, so ``spec:output_error`` catches it at every corner, at fast_cold by 0.07 % (``signoff run signoff/ldo.toml`` in ``bash .ci/run`` at commit d75fa5f, doc/amplifier.md).
   * - R7
     - Compensation capacitor removed. The loop crosses unity near -270°, which a wrapped phase reads as +90°, so a margin taken from it passes.
     - major (a planted fault may pass)
     - ``pm_deg`` from the unwrapped phase, and more than one unity-gain crossing is an error.
     - Not built yet: the ``loop`` measure on a two-pole network and a three-pole network with a negative margin, in ``tests/cases/``.
   * - R8
     - The sense device's drain on a diode while the pass device is linear at 1.4 V gives a copy 1.5 times too large in regulation and 2.5 times at dropout, and a ratio of 1000 to 5000 leaves it too weak at 100 uA.
     - minor (bias moves over the line sweep)
     - The sense drain is held at ``vout`` by a cascode, with a ratio of about 200 to 500.
     - At typical, 1.4 V and 10 mA the sense device of the schematic carries 40.3 uA against 10 mA / 250 = 40.0 uA, its drain held at ``vout`` while it is in its linear region (``tclsh doc/amp_table.tcl`` at commit d75fa5f, doc/amplifier.md). Not built yet: ``sense_ua`` printed by ``loop`` and ``line`` against the pass current over N at 1.4 V and 3.3 V.
   * - R9
     - 1.2 Mohm of ``rppd`` at 1 um width carries about 0.65 pF, a pole near 1 MHz to 3 MHz at the tap that the thesis's loop equations leave out.
     - minor (phase margin near a MHz crossover)
     - The divider's RC in the sizing model, and a feed-forward capacitor where needed.
     - The ladder of six RC sections in the sizing model, lowest pole 1.5 MHz to 2.0 MHz over the corners, so no feed-forward capacitor is drawn. The ``ladder_pole`` bench runs the AC from the ladder's top (the LDO's ``sense``) to the tap, and ``tclsh checks/ladder_compare.tcl`` holds its -3 dB frequency on the schematic (3.982 MHz at typical) to a distributed line by hand (3.975 MHz, within 3 %) and to the sizing model's six sections (3.826 MHz, within 10 %) at commit 1178206, with planted units of twice the length and a sizing capacitance of half the ladder's failing (``tests/suite/primitives.tcl``). The extracted ladder reads 3.676 MHz to 4.601 MHz over the corners (``signoff run signoff/primitives.toml`` at commit fb6aa51, stretch row ``ladder_tap_pole``).
   * - R10
     - CI on 2 cores runs about 320 simulations and five extractions, none timed, and a dummy ring around 13 by 13 capacitor units alone costs about 12 minutes of extraction and 101,000 um² of area.
     - major (60-minute CI, area row)
     - About 42 capacitor units of about 40 um and no dummy ring. One extracted ``loadstep`` run and one Monte Carlo sample are timed and scaled by the run count before more is added.
     - The times of the two ``signoff run`` commands are recorded in ``doc/ci_times.rst``. ``cmim_array`` is drawn as 6 by 7 units of 40 um with no dummy ring, 74,248 um² in all. Extraction of all fourteen primitives, this array with resistance, took 25.6 s in ``signoff run signoff/primitives.toml`` on two cores at commit fb6aa51. The timing run is not built yet (LDO layout).
   * - R11
     - A 10 mA release leaves the pass gate near ``vin``. With no load, ``vout`` then sags at about 10 mV/us, too slowly for the pull-down, and the amplifier lowers the gate only about 10 mV/us, so ``vout`` can fall by up to about 400 mV. A 10 mA step in that state needs the gate to fall 0.8 V, not 0.3 V. A single step from a settled state does not see this.
     - critical (undershoot)
     - The pull-up stops near the edge of conduction of the pass device (for example by pulling through a 1:N diode copy of it), and the gate must be back within about 0.1 V of its no-load level a few microseconds after a release.
     - Not built yet: the ``loadstep`` bench with the full step repeated 1 us, 10 us and 100 us after the release and ``undershoot_mv`` from the lowest ``vout`` of the whole run (LDO top schematic and benches).
   * - R12
     - A small step from no load (to 20 uA in 1 us) lets ``vout`` fall at about 0.2 V/us, which a coupling path sized for the full step hardly sees, while ``cc2`` and the slow amplifier raise the pass current only to about 9 uA. ``vout`` can fall 200 mV or more.
     - critical (undershoot at light load)
     - ``loadstep`` also steps from no load to 10 uA, 20 uA, 100 uA and 1 mA with 1 us and 10 us edges, and reports the worst as ``undershoot_mv``. The coupling time constant is sized for these steps.
     - The sizing script's small steps, with a detector held by 2 nA: every step fires and the worst is 108.8 mV (``small_step`` lines of ``make sizing``). Not built yet: the ``loadstep`` bench.
   * - R13
     - At no load a fixed 0.25 uA follower sink must be balanced by the second output. With 0.3 uS that needs 0.8 V of input error, and an output sized to carry it gives about 3.7 uS and only about 24° of margin with 2 pF of ``cc2``.
     - critical (regulation or phase margin at no load)
     - The follower sink is derived from the sensed current only, so it is nearly zero while the follower is off, and the sizing script computes the amplifier's transconductance from the real branch currents of the second output.
     - The sizing script takes every transconductance from the branch currents of the device sweeps (``make sizing``). The sink copies the main output's pull-down, see R20. At no load the schematic's sink carries 0.02 nA to 0.13 nA at every corner and supply, balanced by the second output with at most 0.42 mV of input error (rows ``amp_input_error`` of ``signoff run signoff/ldo.toml`` and ``tclsh checks/amp_op_compare.tcl`` at commit d75fa5f). Not built yet: the ``loop`` bench at no load (``manlo:case:follower_sink``).
   * - R14
     - The pull-down and pull-up are driven from ``vout`` inside the block, so the probe between ``vout`` and ``sense`` does not break them, and at rest the AC analysis sees almost none of their gain. A lasting oscillation through them can pass every row.
     - critical (stability not seen)
     - The project's own row ``settling`` limits ``loadstep.settle_error_pct`` to 2 %, taken over the last 2 us of every segment at least 20 us long and of the run (as narrowed by R18). ``loadstep`` also runs a small step around every load of the ``loop`` bench.
     - Not built yet: the ``loadstep`` bench with its ``settling`` row at every corner and both supply ends (LDO top schematic and benches).
   * - R15
     - ``startup_overshoot`` is taken above the last value of the run, which neither the run length nor any check ties to 1.2 V. A run that ends while the divider still discharges an overshoot, or an LDO that never starts, passes.
     - major (start-up not seen)
     - ``startup`` runs for 1 ms after the ramp and takes ``startup_overshoot_mv`` above 1.2 V. The error of the last 50 us must lie within ±2 % at both loads and both ramps, in the project's own row ``startup_final``.
     - Not built yet: the ``startup`` bench (LDO top schematic and benches).
   * - R16
     - A full step 1 us after a 10 mA release. The overshoot of the release parks the pull-down's detection node below conduction, and a nanoampere bias brings it back at only 18 mV/us to 36 mV/us, so the pull-down stays blind until ``vout`` has fallen 90 mV to 110 mV. The droop then grows as (sqrt(V_r) + sqrt(0.15 V))^2 to 320 mV to 380 mV.
     - critical (undershoot)
     - The detection node is held by a p-type source follower at 50 nA, which conducts exponentially when the node rises and so clamps its swing away from firing to a few n Vt.
     - The step model's repeats 1 us and 10 us after a release at every corner and supply: 59.04 mV to 93.70 mV, and in the 1 us repeat the lowest ``vout`` comes 60 ns to 83 ns after the second edge starts (``make sizing`` at commit cbd205c). Not built yet: the 1 us repeat of ``loadstep`` after the release at every corner (``manlo:case:pulldown_parked``).
   * - R17
     - A follower sink of 1/100 of the pass current. The sink grows as the gate falls, so at no load it acts as about -0.28 uS at the gate against 0.03 uS of the second output, which leaves 36° at tt and 34° at ff -40 °C. At 100 uA it needs 0.5 uA to 1 uA that the second output cannot give, and the gate latches low. At 10 mA a 100 uA sink leaves the follower only 55 mV to 66 mV of headroom at 3.3 V.
     - critical (phase margin, regulation)
     - The sink ratio is at most 1/500. The sizing model carries the sink as a negative conductance at the gate, the second output's range must exceed the sink at every load below the hand-over, and the follower headroom is checked with the sink at its full-load current.
     - The sizing script's study lines, which show the sensed sink at 1/500 failing as well (R20), and the follower headroom at 3.3 V and 10 mA with the sink at its full-load current: 235 mV to 249 mV at commit ead69ba, where the steering pair passes 0.67 uA to 1.9 uA to the sink (R24). On the schematic the sink at 100 uA is 0.43 nA to 1.22 nA and the gate balances with at most 0.40 mV of input error, and the follower at 3.3 V and 10 mA carries 0.011 uA to 1.863 uA with its sink, the least saturation margin there being 44.5 mV (the main output's cascode at slow_hot), from ``amp_op`` (rows ``amp_input_error`` and ``amp_sat_margin`` of ``signoff run signoff/ldo.toml`` at commit d75fa5f). Not built yet: ``loop`` at no load and 100 uA (``manlo:case:sink_conductance``).
   * - R18
     - The ``settling`` row taken over the last 2 us before the 1 us and 10 us repeats. At no load ``vout`` falls only about 10 mV/us, so the row could only be met with an overshoot under about 24 mV, which no pull-up of the planned speed gives. A row that is never met does not gate, and ringing would go unseen.
     - major (the check of R14 lost)
     - ``settle_error_pct`` is taken only over the last 2 us of segments at least 20 us long and of the run. The 1 us and 10 us repeats count for undershoot only.
     - Not built yet: the ``settling`` row of the ``loadstep`` bench (LDO top schematic and benches).
   * - R19
     - Positive feedback through any path at the gate (the latched gate of R17, for example) starts the probe's phase near -180°, and a margin taken from it is 180° off.
     - major (a margin may pass wrongly)
     - ``loop`` fails when its low-frequency phase shows positive feedback.
     - Not built yet: the ``loop`` measure on a network with negative DC loop gain, in ``tests/cases/``.
   * - R20
     - A follower sink copied from the sensed pass current at 1/500. It is a conductance of -gm_pass/500 at the gate, and while the follower is off only the second output's few nanosiemens stand against it. The net gate conductance is negative at every light load (-0.047 uS at no load, -3.8 uS at 100 uA, typical), so the loop's DC gain turns negative (L(0) = -118 at no load). Holding it positive would take a second-output bias of about a fifth of the load current.
     - critical (regulation, phase margin)
     - The sink copies the main output's class-AB pull-down, as M20 copies M18 in the reference thesis. It is nearly zero while the main output sits at its rail, and its signal adds transconductance at the gate instead of a negative conductance.
     - The ``study`` lines of ``make sizing``, and the 60 points with the new sink, starved on the rail by the steering pair of R24. The drawn sink is the steering pair's own side at 25 times the pull-down, and ``amp_op`` shows it below 0.13 nA at no load at every corner and supply on the schematic (``tclsh checks/amp_op_compare.tcl`` at commit d75fa5f). Not built yet: ``loop`` at no load and 100 uA.
   * - R21
     - A cascoded bias mirror with its cascodes' bodies on the rail, at ff, -40 °C and 3.3 V with the output at the far end of its range. The cascode's impact-ionisation current leaves through the body, past the cascode, so the least output resistance is only 6.3 (NMOS) and 7.0 (PMOS) times that of a simple mirror of the same units. Longer (4 um) and wider (20 um) cascodes and a larger ``vcas`` offset (0.35 V) change it by less than 1.5 times (``tclsh sizing/mirror_study.tcl`` at commit 8a08ffb).
     - major (bias current follows the output)
     - Every cascode sits in a well of its own on the output branch's inner node (an isolated p-well for NMOS, an n-well for PMOS), so that current returns through the mirror device. The cascodes are 20 um by 4 um, with ``vcas`` 0.17 V (NMOS) and 0.20 V (PMOS) beyond the reference gate.
     - Rows ``mirror_n1_rout_ratio`` to ``mirror_p4_rout_ratio`` of ``signoff run signoff/primitives.toml`` at three corners, and the attempts in the primitives notes (section cascode_mirror).
   * - R22
     - A 0 to 10 mA step in 1 us at 1.4 V. At no load ``vout1`` sits on its rail (1.13 V to 1.24 V), so while the gate falls to 0.26 V to 0.39 V the follower sources 0.57 mA to 1.0 mA into it, and an 80 uA pull-down on the gate alone holds it where the pass device carries only 3.3 mA to 5.4 mA. A three-node model gives 117 mV to 180 mV of undershoot, against 95 mV without the follower.
     - critical (undershoot)
     - The pull-down gets two legs on ``vout1`` beside its six on the gate, so that the follower stays near its bias while the gate falls, and the step model carries the follower current over the whole run.
     - The step model: in the full step at 1.4 V the follower peaks at 3.0 uA to 7.3 uA and ``vout1`` falls to 0.61 V to 0.80 V (``make sizing`` at commit cbd205c). ``tests/cases/sizing/step_sim.tcl`` holds the undershoot, the time of the lowest ``vout`` and the fall of ``vout1`` at slow_hot, 1.4 V to an ngspice transient with the real pass array and follower within 10 %, and a planted copy of the model without the ``vout1`` leg (``tests/faults/sizing_step_no_vout1_leg.patch``) must miss. Not built yet: the amplifier bench that pulls the gate with ``vout1`` on its rail, and ``loadstep`` at slow_hot and 1.4 V printing the follower current and ``vout1`` (``manlo:case:follower_during_step``).
   * - R23
     - The pull-down's detector as one weak-inversion device at a 5 nA rest into a 1:49 mirror. Its gate must rise 168 mV to 295 mV over the corners before the mirror gives 80 uA, so ``vout`` has fallen that far first, 59 ns to 78 ns into the ramp. The script assumed full current 20 ns after a 3.5 mV fall.
     - critical (undershoot, small steps too)
     - A common-source detector stage at 4 uA whose input's replica sets it to 1.3 times its load. It fires once ``vout`` has fallen n Vt ln 1.3 (10.3 mV to 16.0 mV, ``paths`` lines), and then its whole bias charges the legs' gates. The step model takes its currents from grids of the stage's own devices.
     - The step model's full steps and the small steps (10 uA to 1 mA, 1 us and 10 us edges) at every corner and supply, worst small step 100.64 mV at slow_hot, 1.4 V, 10 uA in 10 us (``make sizing`` at commit cbd205c), and the second simulation above, whose detector devices are the kit's. Not built yet: the bench that forces ``vout`` along the 10 mA/us droop at slow_hot, and the small steps of ``loadstep`` (``manlo:case:detector_gain``).
   * - R24
     - No load, 1.4 V, with the sink copied from a pull-down fed by a plain mirror. The pull-down is not starved on the rail, so the sink pulls 76.5 nA against 10.2 nA from the second output, and the gate balances only with 57 mV to 107 mV of input error, ``vout`` 5.6 % to 10.7 % high. The sizing script with the steering pair moved aside gives 78.5 mV at typical.
     - critical (output level, ``startup_final``, load regulation)
     - A steering pair, its tail a copy of the pull-down, passes the tail to the sink only when ``vout1`` falls 0.35 V below the top of its range. The second output's pull-down is cascoded, because its drain-voltage error alone needed over 10 mV at 3.3 V, and its devices are ten fingers of the loads' 1 um by 2 um finger, so that its ratio is a finger count. Floating class-AB control was rejected, because its bias stack needs up to 1.636 V at ss, -40 °C and 1.437 V at typical at 10 mA (``classab`` lines at commit c14b9bb). The script solves the DC balance of the gate and ``vout1`` at every point and judges the input error against 1 mV.
     - The ``offset_mv`` of every point and boundary of ``make sizing`` (worst 0.1585 mV at commit bd31e1d) and of ``make crossings`` (three listed misses at commit bd31e1d: 1.5798 mV twice at ff, 125 °C, 3.3 V, and 1.0560 mV at sf, 125 °C, 3.3 V, no load), the hand-worked no-load point of ``tests/cases/sizing/hand_point.tcl`` with its ten-times sink copy, and the 1 mV cases of ``tests/suite/sizing.tcl``. The amplifier's operating points of ``amp_op`` at 0, 100 uA, 1 mA and 10 mA at every corner and both supplies give input errors of -0.019 mV to +0.421 mV (row ``amp_input_error``), and ``accuracy`` gives +0.004 % to +0.009 % (row ``output_level``), both on the schematic under ``signoff run signoff/ldo.toml`` at commit d75fa5f. The schematic needed cascoded diodes in every mirror and a narrow cascode on the mirror that turns the pull-down's half (doc/amplifier.md). Not built yet: ``startup_final`` (``manlo:case:gate_balance``).
   * - R25
     - Fixed loads miss the worst hand-over margin. At slow_hot, 3.3 V the margin was 47.2° at 3.21 mA against the reported 50.25° at 3 mA, and at the cross corners and 3.3 V 37.6° at sf, 125 °C, 6.9 mA, 41.2° at sf, -40 °C, 3.32 mA and 44.5° at ff, 125 °C, 3.86 mA.
     - major (phase margin at the cross corners, ``phase_margin_handover``)
     - The script bisects to every mode boundary at every corner and supply down to 1 uA, and ``make crossings`` runs eight cross corners. With the steering pair the hand-over in which the railed output's sink drove the gate is gone.
     - The ``at=boundary`` lines of ``make sizing`` and ``make crossings`` (worst 65.44° locked at commit ead69ba, 64.73° at sf, -40 °C, 3.3 V, 7 mA at commit bc285ce), which the judge requires wherever neighbouring fixed loads differ in mode, and the bisection cases of ``tests/suite/sizing.tcl``. Not built yet: ``loop`` at sf 125 °C, 3.3 V, 6.5 mA to 7.0 mA and at slow_hot, 3.3 V, 3.1 mA to 3.3 mA (``manlo:case:mode_boundaries``).
   * - R26
     - ``vin`` ramped 0 to 3.3 V in 100 us at no load. Once ``vout`` reaches 1.2 V the gate must rise with ``vin`` at 33 mV/us, which takes about 110 nA into its 3.3 pF, while the second output at minimum bias gives about 20 nA, so ``vout`` climbs toward 2.9 V.
     - major (``startup_overshoot``, the load's own rating)
     - A comparator on the tap at 1 uA, tripping 1.14 % to 1.80 % high (``paths`` lines). It lifts the gate (four times its output), ``vout1`` (once) and holds the pull-down off (eight times). A class-AB second output was not taken, because its floating stack is the one R24 rejected.
     - The step model's start-up at both ramps and every corner: overshoot 24.22 mV to 58.42 mV, final error +0.623 % to +1.818 % (``make sizing`` at commit cbd205c). ``tests/cases/sizing/startup_hand.tcl`` holds the gate's mean current during the 3.3 V ramp at slow_hot to its charge balance by hand (110.6 nA against 108.3 nA), and a planted copy that drives the capacitances to ``vin`` in the wrong sense must miss. Not built yet: ``startup`` at both ramps and every corner, printing the gate's distance from ``vin`` (``manlo:case:startup_tracking``).
   * - R27
     - The script measured one rppd unit with one end grounded, which reads only the half of its capacitance at the driven end (1.485 fF against 2.970 fF), so the ladder's lowest pole was modelled near 3.1 MHz instead of 1.5 MHz. The intrinsic gate-drain capacitance was also taken as a magnitude, where the model gives -7.6 fF for the pass array at slow_hot, 3.3 V.
     - major (phase margin)
     - The unit is measured with both ends driven together against its body, and every capacitance keeps its sign.
     - ``tests/suite/sizing_devices.tcl``: the unit's 2.970 fF (at commit 67c34d7) against a second ngspice run and the model card within 5 %, with the one-end patch failing. The AC run of the drawn ladder from its top to the tap against the sizing model and a hand figure (R9): ``tclsh checks/ladder_compare.tcl`` in ``tests/suite/primitives.tcl``, where a sizing capacitance of half the ladder's (the one-end reading) fails.

   * - R28
     - A start-up ramp, or the ``line`` bench's 1.9 V/us step, with the pull-down's detector a p-type stage referred to ``vin``. A rising ``vin`` looks to it like a falling ``vout``, so it fires and pulls the gate down while ``vout`` should stay still.
     - major (``startup_overshoot``, line step)
     - The detector's input is n-type with its source at ground, and only its load refers to ``vin``.
     - The step model's start-up lines, in which the pull-down stays off during the ramps (``make sizing`` at commit cbd205c). Not built yet: the ``line`` step with the drawn detector (``manlo:case:vin_rise_detector``).
   * - R29
     - No load after any overshoot, with the detection node held at 10 nA. The hold follower turns off only gradually, so the pull-down fires on any fall faster than 10 nA (1 - 1/1.3) / 0.5 pF = 4.6 mV/us, below the 9 mV/us at which the divider alone discharges ``vout``. In the start-up model the pull-down then fired again and again, each time lifting ``vout``, and at 3.3 V ``vout`` climbed in steps by several hundred millivolts (exploratory runs of the model, not kept).
     - critical (``startup_overshoot``, overshoot)
     - A 50 nA hold (23 mV/us), and a third output of the start-up comparator that holds the pull-down off while ``vout`` is more than about 1.5 % high.
     - The step model's start-up lines and its load steps (``make sizing`` at commit cbd205c). Not built yet: ``startup`` and ``loadstep`` at no load with the drawn detector (``manlo:case:hold_rate``).
   * - R30
     - Releases and full steps at 3.3 V. The pull-down's legs see up to 3.3 V of gate drive and overdrive the gate, and after a release the 1:512 copy of the pass array lifts the gate only slowly, so ``vout`` overshoots 290 mV to 330 mV after the full step and 450 mV to 580 mV in the repeats after a release (157 mV to 203 mV at 1.4 V).
     - major (``overshoot``, the load's own rating)
     - None yet. Three tries in exploratory runs of the model failed (doc/sizing.md, "Load steps"): a stronger copy with the comparator routed through it fought the pull-down and took slow_hot, 1.4 V past 150 mV of undershoot, a copy of 1:64 did not settle at 3.3 V, and the comparator through the copy raised the start-up overshoot several times. The amplifier's schematic must limit the legs' drive at 3.3 V and speed the pull-up.
     - The ``overshoot_mv`` of every ``step`` line (``make sizing`` at commit cbd205c). Not built yet: the ``overshoot`` row of ``loadstep`` (``manlo:case:release_overshoot``).
   * - R38
     - The step model's start-up at no load and 3.3 V, run long. ``vout`` holds 1.22181 V (+1.818 %) from 700 us to 5 ms at slow_hot, on the start-up comparator's threshold (1.798 %), not at the level of the DC balance, so ``startup_final`` passes with 0.18 % to spare before the comparator's own mismatch. The model scales every amplifier output by the DC balance's drain factor and again by the rail table of an uncascoded unit device, which gives the second output's pull-down 2.24 times its current at the gate's 3.07 V, and the amplifier then balances only about 4 % high.
     - major (``startup_final``, a model error)
     - None in the model yet. The cause is written in doc/sizing.md ("Start-up"), and the row stays until the ``startup`` bench shows ``vout`` settling at its regulated level.
     - ``tests/suite/sizing_startup.tcl``: the long start-up at slow_hot, 3.3 V, a listed miss, and the same with the rail tables left out, which settles. Not built yet: the ``startup`` bench (``manlo:case:startup_holds_high``).
   * - R39
     - The full step at slow_hot, 1.4 V. The second simulation gives 160.5 mV of undershoot where the model gives 147.5 mV, and the case passed because the two agree within 10 %, although the ngspice figure carries the kit devices' own capacitances and lies past 150 mV. It also took the step, its edge and the output capacitance from the model, so a model with a 2 us edge (120.4 mV against 128.8 mV) or twice the output capacitance (121.3 mV against 130.9 mV) still agreed.
     - critical (undershoot)
     - The second simulation sets the step of the ``undershoot`` row and the 42 ``cap_cmim`` units of ``sizing/design.tcl`` itself, and judges its own figure against 150 mV. The design is not changed until the drawn transient paths are sized against ``loadstep``.
     - ``tests/suite/sizing_step.tcl``: ``step_sim`` with its verdict at 149.9 mV, 150 mV and 150.1 mV, listed and unlisted, and the planted 2 us edge and doubled capacitance, which must miss. Open: ``manlo:sizing:second_sim_undershoot``.
   * - R40
     - The sizing judge read ``1e999`` as a number (Tcl makes it Inf), so a margin or a fault band of ``1e999`` ended OPEN. It had no range check, so an undershoot of -147.49 mV or a margin of 412.5° passed. It did not read the far side of a mode boundary, so ``other_pm_deg=44.9`` passed with no miss, and the far side's input error was not printed.
     - major (a miss may pass)
     - Every figure must be finite, margins within ±180°, currents, undershoots, overshoots and budgets not negative, fault bands the right way up, and both sides of every boundary are judged on margin and input error.
     - ``tests/suite/sizing.tcl``: the ``sizing_judge_*_infinite``, ``pm_412_5``, ``pm_180_1``, ``*_negative``, ``fault_band_upside_down`` and ``far_*`` cases.
   * - R41
     - ngspice 45 runs two OpenMP threads for every run unless the deck sets ``num_threads``, and it does not read ``OMP_NUM_THREADS``. Two runs side by side on two cores then fight for them: a sizing device deck that takes about a minute alone took about 17 minutes while the test suite and its own two-thread ngspice runs shared the same two cores. Build and own tests took 1135 s of CI at a3ac407, past their 15-minute share, mostly in whole sizing runs of planted designs.
     - major (60-minute CI)
     - ``set num_threads=1`` in every deck and generated deck, and in ``[spice] init`` of both sign-off configurations. A planted design runs only the corner and the part of the sizing script that its test needs, and the tests share the build's device data and report.
     - ``tests/suite/threads.tcl`` (every committed and generated deck, a planted copy without the line), and the CI times in doc/ci_times.rst.
   * - R42
     - An N+ area of which only a part lies more than 20 um from every substrate tie. The kit's deck flags an N+ area under LU.b only when no part of it is in reach, and grows the ties as octagons that reach up to 21.65 um between the axes, so a strip from 5 um to 30 um beside a tie, or a corner 21.0 um off at about 22.5°, passes its DRC.
     - minor (latch-up, in no drawn cell: the farthest N+ is 13.69 um from a tie, ``tclsh checks/run_rules.tcl`` at commit fb6aa51)
     - Our own LU.b script grows the ties as circles and fails every part of an N+ area beyond 20 um, on every primitive in ``make check``.
     - ``tests/suite/rules.tcl``: ``lu_long``, ``lu_outside`` and ``lu_diagonal`` fail our script, and ``kit_lu_long_unmarked`` records that the kit's deck leaves ``lu_long`` unmarked.
   * - R43
     - Two Metal1 lines that are both wider than 0.3 um, 0.215 um apart over 5 um. The kit's deck measures M1.e between a layer and its own wide part, so a space between two wide lines is not marked by M1.e, and only M1.b (0.18 um) catches it once it is smaller still.
     - minor (metal spacing, in no drawn cell: the least space beside a wide line is 0.4 um, ``tclsh checks/run_rules.tcl`` at commit fb6aa51)
     - Our own wide-line spacing script judges every space beside a wide part, on every primitive in ``make check``. Mn.e and Mn.f are built the same way in the deck and were not probed.
     - ``tests/suite/rules.tcl``: ``m1_both_wide`` fails our script, and ``kit_m1_both_wide_unmarked`` records that the kit's deck leaves it unmarked.
   * - R44
     - fast_cold, 3.3 V, 10 mA on the schematic. The crossover nears the gate, follower and divider-tap poles, and the margin falls below 45°.
     - critical (phase margin)
     - None yet, the row stays open.
     - Not built yet: the ``loop`` bench (``ldo:spec:phase_margin``).
