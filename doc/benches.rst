Benches
=======

Every bench of the LDO is a plain ngspice deck in ``bench/`` with a title line. It instantiates the cell ``ldo`` by name, is fed from ``{vdd}`` as ``vin`` and prints ``name = value`` in the unit of its row. ``sense`` is tied to ``vout`` outside the block, except in ``loop``. ``vref`` is 1.000 V and ``ibias`` sinks 250 nA from a source at ``vin``. One thread per ngspice run and fixed seeds. None of the LDO benches is written yet; each stands in ``signoff/pending``. The rules below are what each must do when it is written.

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
