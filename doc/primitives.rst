Primitives
==========

The LDO is laid out from a small set of primitive cells, each drawn by a Magic Tcl generator in ``layout/primitives/`` with the kit's own device generators and our own routing. Each cell has a SPICE schematic in ``schematic/`` written apart from its layout, a structure check in ``checks/structure.py`` that reads its GDS, and it is signed off on its own by ``signoff run signoff/primitives.toml``. The cells that ``make`` builds and their parameters are listed in ``layout/cells.tcl``.

Four cells are drawn so far. The common-centroid pair, the cascoded mirror, the capacitor array and the divider ladder are not drawn yet and stand in ``signoff/pending``.

pass_array
----------

The pass device is a row of hv PMOS segments, each one kit device of several fingers. A poly strap runs above and below the active of every segment and is contacted to a narrow Metal1 gate line on both sides, so every finger is driven from both ends. The two gate lines meet in Metal1 bars at the ends of the row. Source and drain columns rise on Metal2 to a 10 um wide source bus above the row and a drain bus below it, each Metal1 and Metal2 joined by a via array. The body is tied by 1 um wide n-well tap strips between the segments, joined to the source bus.

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - ``vin``
     - source and body
   * - ``gate``
     - gate
   * - ``vout``
     - drain

.. list-table::
   :header-rows: 1

   * - parameter
     - LDO instance
   * - ``segments``
     - 8
   * - ``fingers`` (per segment)
     - 16
   * - ``w`` (per finger)
     - 11 um
   * - ``l``
     - 0.4 um

That is 1408 um of total width at 0.4 um. The figure of 0.90 mA per 100 um at 0.15 V in the manlo architecture (section Pass device) on the slow corner at 125 °C gives about 12.7 mA for this width, so about 118 mV at 10 mA with the gate at 0 V. The extracted cell measures 115.7 mV there (table below). The margin to 150 mV is kept for the gate drive that the amplifier cannot give at 1.4 V in, and the array is not wider, so that the fault that cuts half its fingers, which about doubles the drop, is seen by the dropout row.

guard_ring_sub and guard_ring_nwell
-----------------------------------

Both rings are drawn outside a given inner box as a 0.5 um band of tap active under a 0.5 um Metal1 band, with one contact every 0.34 um (the minimum contact pitch) all the way round, corners included. The band is widened until every side holds a whole number of pitches. The substrate ring uses p+ taps. The n-well ring puts its n+ taps in a 1 um n-well band, because Magic draws n-buried layer under every tapped n-well and that layer needs 1 um width. With ``isolate 1`` the n-well ring also draws n-buried layer under the whole box, which cuts the p-well inside off the substrate.

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - parameters
   * - ``guard_ring_sub``
     - ``vss`` (Metal1 ring)
     - ``box {x1 y1 x2 y2}``, ``net``
   * - ``guard_ring_nwell``
     - ``vdd`` (Metal1 ring)
     - ``box {x1 y1 x2 y2}``, ``isolate 0|1``, ``net``

follower_iso
------------

``follower_iso`` is the test cell of the buffer in the error amplifier: an hv NMOS follower of 10 fingers of 10 um at 0.5 um whose body is tied to its source inside an isolated p-well. The kit's device generator draws the device with its own p-tap ring, which Metal1 bridges tie to the source. ``guard_ring_nwell`` with isolate surrounds it and is tied to the drain, and ``guard_ring_sub`` surrounds everything. Magic extracts the p-well inside the n-buried layer as a net of its own, so the device's body lands on ``s`` and LVS matches a schematic with the body on the source.

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - ``d``
     - drain and n-well ring
   * - ``g``
     - gate
   * - ``s``
     - source and body
   * - ``vss``
     - substrate ring

The diodes from the p-well to the n-buried layer (``s`` to ``d``) and from the n-buried layer to the substrate (``d`` to ``vss``) are not extracted. Both are reverse biased in use.

Results
-------

Figures from ``signoff run signoff/primitives.toml -v`` at commit 646aa50, on the extracted netlists (``pass_array`` with resistance and capacitance, the others with capacitance).

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um²)
     - wiring (fF)
     - DRC
     - LVS
   * - ``pass_array``
     - 124.3 by 33.6
     - 4176.5
     - 510.6
     - clean
     - 8 devices, 3 ports match
   * - ``guard_ring_sub``
     - 21.3 by 21.3
     - 453.7
     - 0
     - clean
     - not run, see below
   * - ``guard_ring_nwell``
     - 22.1 by 22.1
     - 487.5
     - 5.9
     - clean
     - not run, see below
   * - ``follower_iso``
     - 21.0 by 22.3
     - 467.8
     - 39.7
     - clean
     - 1 device, 4 ports match

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_hot
     - fast_cold
   * - ``pass.dropout_mv`` at 1.4 V, 10 mA, gate at 0 V
     - at most 150 mV
     - 87.3
     - 115.7
     - 66.6
   * - ``follower.vgs_mv`` at 3.3 V, 2 uA, source at 2.3 V
     - at most 700 mV
     - 523.3
     - 468.2
     - 524.8

Sign-off's LVS refuses an analog cell whose schematic holds no device, and a guard ring has none, so the two rings stand in ``signoff/pending`` with a 'tool:' reason. The LVS of ``follower_iso`` does not stand in for them. Its schematic has no well or substrate net, so ``signoff run signoff/primitives.toml --only lvs,pex`` on a copy of commit a7b2f22 with each fault patch applied still reports 1 device and 4 ports matching when the via1 array under the drain pad is deleted, which leaves the isolating ring, its n-well and its n-buried layer floating (``Rfloat0 ... 1e15`` in the extracted netlist), and when the ``vss`` pad is drawn clear of the substrate ring. What stands in for the rings' LVS is the structure check below.

Structure checks
----------------

``checks/structure.py`` reads each GDS with KLayout. Besides counting fingers and ring contacts, it traces nets with KLayout's netlist extractor on a flat copy of the cell, so that two placements of one ring cell are two nets, and only labels in the top cell count as ports. A ring cell carries a label of its own, which says nothing about whether the cell that places it joins the ring to anything.

For the rings, nets run from the metal stack down through contacts into the taps, from n+ taps into their n-well and from the n-well into n-buried layer. The substrate is not a conductor here, so a substrate ring reaches ``vss`` through its own metal or not at all. A ring passes when its taps are on the port it is drawn for (``vss`` for ``guard_ring_sub``, ``vdd`` for ``guard_ring_nwell``, ``d`` and ``vss`` in ``follower_iso``), when every piece of n-buried layer under an isolating ring is on the ring's net, and when every n-well and n-buried layer net of the cell reaches some port. Two planted faults in ``signoff/primitives.toml`` apply this to the real ``follower_iso``: ``well_tie_deleted`` removes the via1 array of the drain pad and ``substrate_tie_cut`` moves the ``vss`` pad clear of the substrate ring.

For ``pass_array`` the nets run through the metal stack only, because the gate poly joins both straps of every finger and would hide a cut gate line. A gate end counts as strapped when its poly strap carries a contact under Metal1 that the metal joins to the ``gate`` port. A strap that also carries a contact off that net fails, since that is a gate line cut partway.

Comparisons
-----------

``tclsh checks/pass_compare.tcl`` runs one finger of the schematic device at 10 mA / 128 and the extracted array at 10 mA, both at tt, 27 °C and 1.4 V, and fails when they differ by more than 5 %. At commit 646aa50 routing adds 3.2 % (array 87.31 mV against one finger 84.64 mV). One finger fewer in every segment raises the drop by 6.7 % (128 / 120) on top of the routing, so it fails, but one finger too many lowers it by 5.9 % (128 / 136), which the routing brings back to -2.9 %, so it passes. That case is kept in the tests as a listed miss, and the structure check's finger count catches it.

``tclsh checks/follower_compare.tcl`` runs the extracted cell and the schematic device with its body on the source and on ``vss`` at tt, 27 °C and 3.3 V. The cell must agree with the body-tied device within 2 mV and lie at least 20 mV from the body-at-``vss`` one. At commit 646aa50 it gives 523.26 mV for the cell and the body-tied device, and 927.54 mV with the body at ``vss``.

``make structure`` at commit a7b2f22 counts on the built cells: 128 fingers in ``pass_array``, all under thick oxide, with all 256 poly contacts joined to ``gate`` through Metal1, so every finger is strapped at both ends; 244 contacts on ``guard_ring_sub`` with a worst gap of 0.18 um, which is the hand count of 61 pitches of 0.34 um on each side of the 20.74 um centre line, and its taps on ``vss``; 248 contacts on ``guard_ring_nwell`` with no part of the box outside n-buried layer and its taps on ``vdd``; and in ``follower_iso`` one isolating n-well ring of 176 contacts with its taps on ``d`` inside one substrate ring of 248 contacts on ``vss``. No cell has a floating well net.
