Benches
=======

Every bench of the LDO is a plain ngspice deck in ``bench/`` with a title line. It instantiates the cell ``ldo`` by name, is fed from ``{vdd}`` as ``vin`` and prints ``name = value`` in the unit of its row. ``sense`` is tied to ``vout`` outside the block, except in ``loop``. ``vref`` is 1.000 V and ``ibias`` sinks 250 nA from a source at ``vin``. One thread per ngspice run and fixed seeds. The DC benches (``dropout``, ``iq``, ``accuracy``, ``load``, the DC sweep of ``line``) and the amplifier's own ``amp_op`` are written and run on the LDO schematic. ``loop``, ``loadstep``, ``psrr``, ``startup`` and the step of ``line`` are not written yet, and each stands in ``signoff/pending``. The rules below are what each must do.

LDO benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - bench
     - runs
     - prints
   * - ``loop``
     - Tian probe between ``vout`` and ``sense``, AC, at ``{iload}``
     - ``pm_deg``, ``ugf_hz``, ``dc_gain_db``, ``gain_margin_db``, ``follower_ua``, ``sense_ua``
   * - ``dropout``
     - DC sweep of ``vin`` down from 1.8 V at 10 mA
     - ``dropout_mv``
   * - ``line``
     - DC sweep of ``vin`` from 1.4 V to 3.3 V at 10 mA, and a 1.4 V to 3.3 V step in 1 us
     - ``line_reg_mv_per_v``, ``line_step_mv``, ``sense_ua`` at both ends
   * - ``loadstep``
     - load steps and releases with 1 us and 10 us edges, see below
     - ``undershoot_mv``, ``overshoot_mv``, ``settle_us``, ``settle_error_pct``
   * - ``load``
     - DC sweep of the load from 0 to 10 mA at 1.8 V
     - ``load_reg_mv_per_ma``
   * - ``psrr``
     - AC on ``vin`` at 10 mA
     - ``psrr_10k_db``, ``psrr_1m_db``
   * - ``iq``
     - operating point at no load
     - ``iq_ua``
   * - ``startup``
     - ``vin`` ramped from 0 to 1.4 V and 0 to 3.3 V in 100 us, at 10 mA and at no load, then run for 1 ms after the ramp
     - ``startup_overshoot_mv``, ``startup_us``, ``startup_final_pct``
   * - ``accuracy``
     - operating point at 1.4 V and 10 mA
     - ``vout_error_pct``

DC benches
----------

Every DC bench sets ``.option rshunt=1e14``, which puts 100 Tohm from every node to ground. Without it a bare operating point of the LDO does not always converge at the amplifier's nanoampere bias (at fast_cold, 1.4 V, no load ngspice falls back to a transient operating point that lands at 0.82 V), and the shunt adds 0.01 pA per volt, far below the picoamperes that matter at any node. The load is a current sink written as ``i = I * tanh(max(v(vout), 0) / 50 mV)``, which is the full current at any regulated ``vout`` and goes to zero as ``vout`` reaches ground, so no operating point can have the load pulling ``vout`` below ground.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - bench
     - how it runs
   * - ``iq``
     - An operating point at ``{vdd}`` (1.4 V in its row) and no load. ``iq_ua`` is the current of the supply, which holds the 250 nA bias source as well. It does not yet hold the transient paths, the start-up comparator or the release path, which are not drawn (``manlo:block:transient_paths``).
   * - ``accuracy``
     - An operating point at ``{vdd}`` (1.4 V) and 10 mA, printing ``vout_error_pct``. The ``output_error`` row runs it on 40 mismatch samples at each corner, and ``output_level`` on the nominal devices.
   * - ``dropout``
     - A DC sweep of ``vin`` from 0.8 V to 1.805 V at 10 mA. The value at 1.8 V is the reference, and ``dropout_mv`` is ``vin`` minus ``vout`` at the last point where ``vout`` crosses 99 % of it. The DC curve has no direction, so the sweep climbs from dropout, where it converges, instead of falling from 1.8 V.
   * - ``line``
     - A DC sweep of ``vin`` from 0.8 V to 3.3 V at 10 mA, and ``line_reg_mv_per_v`` is the peak-to-peak ``vout`` between 1.4 V and 3.3 V over 1.9 V. The step of 1.4 V to 3.3 V in 1 us and ``sense_ua`` are not written yet.
   * - ``load``
     - A DC sweep of the load from 0 to 10 mA at 1.8 V, and ``load_reg_mv_per_ma`` is the change of ``vout`` over 10 mA.
   * - ``amp_op``
     - An operating point at ``{vdd}`` and ``{iload}``, which prints the amplifier's state: ``vout1_v``, ``gate_v``, ``follower_ua``, ``sink_ua``, ``second_up_ua``, ``second_down_ua``, ``tail_ua``, ``input_error_mv`` (tap minus ``vref``) and ``sat_margin_mv``, the least drain-source voltage over saturation (``vds`` - ``vdss`` of the kit's model) among the devices meant to be saturated, with the name of that device. The devices left out of the margin are the second output's pull-down and its cascode, whose drain is the pass gate and sits within 0.3 V of ground at 10 mA and 1.4 V, where the follower drives the gate, the steering pair, one side of which is always off, the sense device, which is meant to be linear at 1.4 V, and the compensation capacitors. The bench probes devices by their schematic names, so it runs on the schematic only.

``dropout``, ``line`` and ``load`` set ``vin`` themselves, as their rows define them, and never use ``{vdd}``. signoff refuses such a deck for a row that names no supply, because each corner sets ``vdd``, and the locked rows cannot carry the reason it asks for. ``checks/supply_sweeps.tcl`` therefore runs the three benches on the schematic at the three corners and judges the ``dropout`` and ``line_regulation`` limits (``load_regulation`` is printed only), and the two rows stand in ``signoff/pending`` with a ``tool:`` reason. ``tests/suite/supply_sweeps.tcl`` also applies the ``pass_half_fingers`` fault to a copy and requires the check to fail, which stands in for signoff's fault entry.

loop
----

``pm_deg`` is taken from the unwrapped phase. The bench stops with an error instead of printing a margin in two cases:

* The loop gain crosses unity more than once. A loop without its compensation capacitor crosses near -270°, which a wrapped phase reads as +90°.
* The low-frequency phase shows positive feedback, that is, the loop gain is negative at DC and its phase starts near -180°. Positive feedback through any path at the gate (a follower sink that latches the gate low, for example) puts the probe's phase there, and a margin taken from it is 180° off.

Before the bench is used, the measure must pass its own cases in ``tests/cases/``: a two-pole network with a hand-calculated margin, a three-pole network whose margin is negative, and a network with negative DC loop gain.

The probe breaks only the divider path. The transient pull-down and pull-up are driven from ``vout`` inside the block and carry almost no small-signal gain at rest, so the AC margin cannot show an oscillation through them. The ``settling`` row of ``loadstep`` is there to catch that, which is why ``loadstep`` also runs a small step around every load of ``loop``.

loadstep
--------

``loadstep`` starts from a settled operating point and runs these sequences at each supply end:

#. 0 to 10 mA and back to 0 with 1 us edges. The full step is then repeated 1 us, 10 us and 100 us after the release. After a release the pass gate sits high and ``vout`` sags slowly at no load, so a step that arrives in that state is the hardest one.
#. Steps from no load to 10 uA, 20 uA, 100 uA and 1 mA, each with a 1 us and a 10 us edge. A slow small step lets ``vout`` fall at a rate that a coupling path sized only for the full step does not see.
#. A step of a tenth of the load around each load of ``loop``: 0, 100 uA, 1, 2, 3, 5, 7 and 10 mA.

A segment is the time from one edge to the next. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - taken as
   * - ``undershoot_mv``
     - the lowest ``vout`` of the whole run, waits included, below the settled value at the start
   * - ``overshoot_mv``
     - the highest ``vout`` after any release, above the settled value before it
   * - ``settle_error_pct``
     - the largest distance of ``vout`` from its DC value at the load of the segment, in percent, over the last 2 us of every segment at least 20 us long and of the run
   * - ``settle_us``
     - the longest time, over the same segments, from the edge until ``vout`` stays within 2 % of its DC value

``settle_error_pct`` gates as the project's own row ``settling`` at 2 %, and a lasting ringing through the transient paths fails that row. The waits of 1 us and 10 us before the repeats are shorter than 20 us, so they count for undershoot only. We leave them out on purpose. At no load ``vout`` falls only about 10 mV/us on the divider current, so a settling window before the 1 us repeat could only be met with an overshoot under about 24 mV, which no pull-up of the planned speed gives. A row that is never met does not gate, and ringing would then go unseen.

startup
-------

The 1 ms after the ramp is long enough for the 1.2 Mohm divider alone to discharge any overshoot at about 10 mV/us. ``startup_overshoot_mv`` is the highest ``vout`` above 1.2 V, not above the last value of the run, because a run that ends while the divider still discharges, or a block that never starts, would read small against its last value. ``startup_final_pct`` is the error of ``vout`` over the last 50 us of the run, the sample farthest from 1.2 V with its sign. It must lie within ±2 % in every case, as the project's own row ``startup_final``. ``startup_us`` is the time from the start of the ramp until ``vout`` stays within 2 % of 1.2 V.

Sizing rules
------------

The pull-down's detection node is held only by a nanoampere bias, so its time constant is microseconds and a fall of 0.1 V/us turns the pull-down on. Its swing away from conduction is clamped by its hold, a source follower that conducts exponentially as the node rises. Without the clamp, the overshoot of a release parks the node far below conduction and the bias needs microseconds to bring it back, so a full step 1 us after the release finds the pull-down blind. The sizing script's step model integrates every step that ``loadstep`` runs from no load or after a release, with the detectors, the legs, the follower and the pull-up taken from sweeps of their own devices (doc/sizing.md, "Transient paths and start-up"). Its hold is sized so that a fall faster than about 23 mV/us fires the pull-down, which the small steps with 10 us edges reach within 3 us.

The follower's sink copies the main output's pull-down through a steering pair, which passes the copy to the sink only once ``vout1`` has fallen 0.35 V below the top of its range, so the sink starves while the main output sits at its rail (R24). A sink copied from the sensed pass current would grow as the gate falls, a conductance of -(I_sink / I_pass) * gm_pass at the gate, and at 1/500 that already turns the loop's DC gain negative at every light load (doc/sizing.md, R20). The sizing script solves the DC balance of the gate and ``vout1`` at every point from the device data, and it checks the follower headroom at 3.3 V and 10 mA with the sink at its full-load current (0.67 uA to 1.9 uA over the locked corners, ``make sizing`` at commit ead69ba). ``follower_ua`` of ``loop`` at 3.3 V and 10 mA must show the same at every corner.

The sizing script takes the amplifier's transconductance from the real branch currents of the second output, not as a free value. A fixed sink of 0.25 uA would have to be balanced by the second output, which at 0.3 uS needs about 0.8 V of input error.

Primitive benches
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - bench
     - cell
     - measures
   * - ``pass``
     - ``pass_array``
     - ``dropout_mv``, the source-drain drop of the whole array at 10 mA, source at ``{vdd}`` (1.4 V in its row), gate at 0 V
   * - ``follower``
     - ``follower_iso``
     - ``vgs_mv`` at 2 uA with the drain at ``{vdd}`` (3.3 V in its row) and the source near 2.3 V
   * - ``pair``
     - ``diff_pair_cc``
     - ``offset_mv``, the differential input at which both drain currents are equal, at a 40 nA tail with the common mode at 1.0 V and the drains at ``{vdd}`` - 0.6 V
   * - ``mirror_n1``, ``mirror_n4``, ``mirror_p1``, ``mirror_p4``
     - ``cascode_mirror_*``
     - ``ratio_error_pct`` and ``rout_ratio`` at 250 nA in, over the output range
   * - ``cap``
     - ``cmim_array``
     - ``capacitance_pf`` between ``top`` and ``bot`` at 1 MHz, ``bot`` on ground
   * - ``ladder``
     - ``rppd_ladder``
     - ``total_mohm`` and ``ratio_error_pct`` (the tap against 190/228) with 1.2 V on ``top`` and the bottom on ground
   * - ``ladder_pole``
     - ``rppd_ladder``
     - ``tap_f3db_mhz``, the -3 dB frequency of the tap over ``top``, driven at ``top``
