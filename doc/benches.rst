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
     - ``undershoot_mv``, ``overshoot_mv``, ``settle_us``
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
     - ``vin`` ramped from 0 to 1.4 V and 0 to 3.3 V in 100 us, at 10 mA and at no load
     - ``startup_overshoot_mv``, ``startup_us``
   * - ``accuracy``
     - operating point at 1.4 V and 10 mA
     - ``vout_error_pct``

loop
----

``pm_deg`` is taken from the unwrapped phase. More than one unity-gain crossing is an error, not a margin, because a loop without its compensation capacitor crosses near -270°, which a wrapped phase reads as +90°. The measure is tested on a two-pole network with a hand-calculated margin and on a three-pole network whose margin is negative.

The probe breaks only the divider path. The transient pull-down and pull-up are driven from ``vout`` inside the block and carry almost no small-signal gain at rest, so the AC margin cannot show an oscillation through them. That is covered by the settling rule of ``loadstep``, which also runs a small step around every load of ``loop``.

loadstep
--------

``loadstep`` starts from a settled operating point and runs these sequences at each supply end:

#. 0 to 10 mA and back to 0, 1 us edges. After the release the 0 to 10 mA step is repeated at delays of 1 us, 3 us, 10 us, 30 us and 100 us, because the pull-up leaves the pass gate near ``vin`` and ``vout`` sags slowly at no load. A step that arrives in that state needs the gate to fall about 0.8 V.
#. Small steps from no load to 10 uA, 20 uA, 100 uA and 1 mA, each with a 1 us and a 10 us edge. A slow small step lets ``vout`` fall at a rate that a coupling path sized only for the full step does not see.
#. A small step (10 % of the load) around each load of ``loop``: 0, 100 uA, 1, 2, 3, 5, 7 and 10 mA.

``undershoot_mv`` is the lowest ``vout`` of the whole run, no-load waits included, below the settled value at the start, taken as the worst of all sequences. ``overshoot_mv`` is the highest ``vout`` above the settled value after any release. The bench fails (prints no figure and stops with an error) unless ``vout`` has settled within 2 % of its DC value before each edge and at the end of each sequence, and has no ringing there: after settling, ``vout`` must not cross its settled value more than once in the last 10 us before an edge. ``settle_us`` is the longest time from an edge to settling. The coupling time constant of the transient paths is sized for the small steps as well as for the full one.

startup
-------

``startup`` ramps ``vin`` from 0 in 100 us to 1.4 V and to 3.3 V, each at 10 mA and at no load. The run lasts long enough for the divider alone to discharge the largest overshoot (1.2 Mohm and 100 pF discharge at about 10 mV/us, so 2 V of excess needs about 200 us after the ramp), and at least 500 us. The bench fails unless ``vout`` ends settled within 2 % of 1.2 V in every case. ``startup_overshoot_mv`` is the highest ``vout`` above that settled value, and ``startup_us`` the time from the start of the ramp to settling.

Follower sink
-------------

The follower's sink is derived from the sensed pass current only, so it is nearly zero while the follower is off. A fixed sink of 0.25 uA would have to be balanced by the second output, which at 0.3 uS needs about 0.8 V of input error. The sizing script computes the amplifier's transconductance from the real branch currents of the second output, not as a free value.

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
