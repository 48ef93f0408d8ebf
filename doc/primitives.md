# Primitives

The LDO is laid out from a small set of primitive cells, each drawn by a Magic Tcl generator in `layout/primitives/` with the kit's own device generators and our own placement and routing. Each cell has a SPICE schematic in `schematic/` written apart from its layout, a structure check in `checks/structure.py` that reads its GDS, and our rule scripts for LU.b and wide-line spacing (design note "Rule checks") run on its GDS, and it is signed off on its own by `signoff run signoff/primitives.toml`. The cells that `make` builds and their parameters are listed in `layout/cells.tcl`, and `make` also draws the pictures below from the GDS (`layout/picture.py`, with the kit's KLayout colours).

Eight primitives are drawn, in fourteen cells.

## pass_array

The pass device is a row of hv PMOS segments, each one kit device of several fingers. A poly strap runs above and below the active of every segment and is contacted to a narrow Metal1 gate line on both sides, so every finger is driven from both ends. The two gate lines meet in Metal1 bars at the ends of the row. Source and drain columns rise on Metal2 to a 10 um wide source bus above the row and a drain bus below it, each Metal1 and Metal2 joined by a via array. The body is tied by 1 um wide n-well tap strips between the segments, joined to the source bus.

| port | meaning |
|---|---|
| `vin` | source and body |
| `gate` | gate |
| `vout` | drain |

| parameter | LDO instance |
|---|---|
| `segments` | 8 |
| `fingers` (per segment) | 16 |
| `w` (per finger) | 11 um |
| `l` | 0.4 um |

That is 1408 um of total width at 0.4 um. The figure of 0.90 mA per 100 um at 0.15 V in the manlo architecture (section Pass device) on the slow corner at 125 °C gives about 12.7 mA for this width, so about 118 mV at 10 mA with the gate at 0 V. The extracted cell measures 115.7 mV there (results below). The margin to 150 mV is kept for the gate drive that the amplifier cannot give at 1.4 V in, and the array is not wider, so that the fault that cuts half its fingers, which about doubles the drop, is seen by the dropout row.

![pass_array](pictures/pass_array.png)

## guard_ring_sub and guard_ring_nwell

Both rings are drawn outside a given inner box as a 0.5 um band of tap active under a 0.5 um Metal1 band, with one contact every 0.34 um (the minimum contact pitch) all the way round, corners included. The band is widened until every side holds a whole number of pitches. The substrate ring uses p+ taps. The n-well ring puts its n+ taps in a 1 um n-well band, because Magic draws n-buried layer under every tapped n-well and that layer needs 1 um width. With `isolate 1` the n-well ring also draws n-buried layer under the whole box, which cuts the p-well inside off the substrate.

| cell | port | parameters |
|---|---|---|
| `guard_ring_sub` | `vss` (Metal1 ring) | `box {x1 y1 x2 y2}`, `net` |
| `guard_ring_nwell` | `vdd` (Metal1 ring) | `box {x1 y1 x2 y2}`, `isolate 0\|1`, `net` |

## follower_iso

`follower_iso` is the test cell of the buffer in the error amplifier: an hv NMOS follower of 10 fingers of 10 um at 0.5 um whose body is tied to its source inside an isolated p-well. The kit's device generator draws the device with its own p-tap ring, which Metal1 bridges tie to the source. `guard_ring_nwell` with isolate surrounds it and is tied to the drain, and `guard_ring_sub` surrounds everything. Magic extracts the p-well inside the n-buried layer as a net of its own, so the device's body lands on `s` and LVS matches a schematic with the body on the source.

| port | meaning |
|---|---|
| `d` | drain and n-well ring |
| `g` | gate |
| `s` | source and body |
| `vss` | substrate ring |

The diodes from the p-well to the n-buried layer (`s` to `d`) and from the n-buried layer to the substrate (`d` to `vss`) are not extracted. Both are reverse biased in use.

![follower_iso](pictures/follower_iso.png)

## Matched rows

The pair and the mirrors share one router, `layout/lib/rows.tcl`. Every unit is one kit device with one gate, and the units of a row are placed on a common column pitch, each centred in its column and all in the same orientation (drain left, source right), so that no unit is mirrored against another. Two rows face each other across a routing channel. Each unit drops its drain and source on Metal2 straight into Metal3 tracks of the channel and its gate pad into Metal3 tracks outside its row. A net with tracks in several places is joined by a Metal4 line beyond the row ends. Dummies have the size of their row's units, with gate, drain and source covered in Metal1 and strapped to the tap ring round their row. A row may sit in rings of its own (its own well), and one substrate ring goes round the whole cell.

## diff_pair_cc

The input pair of the error amplifier is an hv NMOS pair with its units in a common-centroid pattern. The first row is drawn ABBA and the second BAAB, so each side has two units in each row and the two sides' centroids coincide in x and in y. Both sides share the source track in the middle of the channel, and each row's two drain tracks lie between the row and that track. Their order is swapped between the rows (side 1 nearer to the first row, side 2 nearer to the second), so both sides see the same drain wiring in sum. The gate tracks are swapped the same way. With one row the pattern is ABBA and only the drain wiring differs between the sides.

| port | meaning |
|---|---|
| `g1`, `g2` | gates of side 1 and side 2 |
| `d1`, `d2` | drains |
| `s` | common source |
| `vss` | substrate ring, body and dummies |

| parameter | meaning | `diff_pair_cc` (OTA) | `diff_pair_cc_small` |
|---|---|---|---|
| `w` | unit width | 10 um | 4 um |
| `l` | unit length | 2 um | 1 um |
| `units` | units per side | 4 | 2 |
| `rows` | rows (1 or 2), each a whole number of ABBA groups | 2 | 1 |
| `dummies` | dummy columns at each row end | 1 | 1 |

The OTA instance is 40 um by 2 um per side, which keeps the pair in weak inversion at the tens of nanoamperes of the amplifier's minimum bias.

![diff_pair_cc](pictures/diff_pair_cc.png)

![diff_pair_cc_small](pictures/diff_pair_cc_small.png)

## cascode_mirror

The bias mirrors of the amplifier are wide-swing cascoded mirrors. The mirror devices take their gate from `iin`, which is the drain of the reference cascode, and both cascodes are biased from `vcas`. The cascodes sit in their own row above the mirror row, with the reference unit in the middle of each row and the output units split on both sides of it. A ratio of 1:N is drawn as one reference unit and N output units in each row.

Every cascode has its body on `out`, the inner node of the output branch, in a well of its own: for NMOS an isolated p-well inside an n-well ring on `vdd` with n-buried layer under it, for PMOS an n-well apart from the mirror devices' n-well on `vdd`. The reference cascode shares that well, because in a wide-swing mirror both inner nodes sit at the same voltage while both cascodes conduct. The cascode-row dummies are shorted on `out` inside the well. Both polarities carry both rails, so the NMOS cell has `vdd` for its isolating ring and the PMOS cell has `vss` for the substrate ring between the two n-wells.

The well is needed for the output resistance at fast_cold. With the cascode's body on the rail, its impact-ionisation current at 3.3 V and -40 °C leaves through the body, past the cascode, so it caps the output resistance near that of a simple mirror of the same units. The attempts below were run by `tclsh sizing/mirror_study.tcl` at commit 8a08ffb on the 1:1 schematics with the project's benches (the rail variants with their own `vcas` offsets). The figure is the least output resistance over the output range divided by that of the simple mirror.

| cascodes | body | `vcas` offset | NMOS typical / slow_hot / fast_cold | PMOS typical / slow_hot / fast_cold |
|---|---|---|---|---|
| 10 um by 1 um | rail | 0.25 V | 74.1 / 30.8 / 6.33 | 160 / 27.2 / 7.01 |
| 10 um by 4 um | rail | 0.25 V | 168.9 / 68.9 / 6.75 | 134.3 / 18.2 / 6.03 |
| 20 um by 4 um | rail | 0.35 V | 71.1 / 26.5 / 8.72 | 440.8 / 33.8 / 9.08 |
| 20 um by 4 um (drawn) | `out` | 0.17 V (n), 0.20 V (p) | 258.1 / 109.4 / 267.7 | 559.1 / 109.2 / 948.4 |
| 20 um by 4 um | `out` | 0.12 V (n), 0.16 V (p) | 161.8 / 70.8 / 211.8 | 287.1 / 63.0 / 692.2 |
| 20 um by 4 um | `out` | 0.22 V (n), 0.23 V (p) | 201.1 / 59.7 / 248.6 | 536.2 / 69.4 / 950.2 |

With the body on the rail the fast_cold figure stays near 6 to 9 whatever the cascode's length, width or offset, because the current that sets it never passes through the cascode. A larger offset only trades it against slow_hot, where the mirror devices then lack headroom.

| port | meaning |
|---|---|
| `iin` | reference current in (NMOS) or out (PMOS), and the mirror gates |
| `iout` | output |
| `vcas` | cascode gate bias |
| `vdd` | NMOS: isolating ring of the cascode well. PMOS: mirror devices' source, body and n-well |
| `vss` | NMOS: mirror devices' source and body, substrate ring. PMOS: substrate ring |

| parameter | meaning | `_n1` | `_n4` | `_p1` | `_p4` |
|---|---|---|---|---|---|
| `polarity` | n or p | n | n | p | p |
| `ratio` | output units per reference unit | 1 | 4 | 1 | 4 |
| `w`, `l` | mirror unit | 10 um, 2 um | 10 um, 2 um | 10 um, 2 um | 10 um, 2 um |
| `wc`, `lc` | cascode unit | 20 um, 4 um | 20 um, 4 um | 20 um, 4 um | 20 um, 4 um |
| `dummies` | dummy columns at each row end | 1 | 1 | 1 | 1 |

The benches hold `vcas` at a fixed offset beyond the reference gate voltage, 0.17 V for NMOS and 0.20 V for PMOS. The cascodes have the mirror units' W/L (20 um by 4 um against 10 um by 2 um) and their bodies on their sources, so their gate-source voltage follows the reference gate's and the mirror devices keep about the offset across them at every corner. The amplifier's bias must make `vcas` the same way, for example with the reference current through a resistor above a diode-connected mirror unit. The last two rows of the study show the slow_hot output resistance still above 50 times the simple mirror's with the offset at 0.12 V and 0.22 V (NMOS) and at 0.16 V and 0.23 V (PMOS), so the bias must hold it within that window.

![cascode_mirror_n4](pictures/cascode_mirror_n4.png)

![cascode_mirror_p4](pictures/cascode_mirror_p4.png)

The 1:1 instances are drawn the same way with one output unit (`pictures/cascode_mirror_n1.png` and `pictures/cascode_mirror_p1.png`).

## cmim_array

The output capacitor is a grid of equal `cap_cmim` units between `top` and `bot`. Each unit is one device of the kit's generator, placed as instances of a single cell, with its MIM plate, the Metal5 bottom plate 0.6 um beyond it and the TopMetal1 top plate 0.2 um inside it. Neighbouring bottom plates are 1 um apart and joined by Metal5 straps across every gap, and the top plates by TopMetal1 straps over the same gaps. A strap is a quarter of a unit wide, at most 10 um, so the 40 um units of the LDO are joined by 10 um lines on both plates. Magic's `cap_cmim` generator cuts a side down to 30 um unless it is given a larger limit, so the cell passes it 75 um, the side of the kit's largest device of 5,625 um². There is no dummy ring (review case R10), because only the array's total capacitance is used and the kit's mismatch of a 40 um unit is 0.025 % (1 % over the square root of its area in um²).

| port | meaning |
|---|---|
| `top` | top plates (TopMetal1), the LDO's `vout` |
| `bot` | bottom plates (Metal5), the LDO's `vss` |

| parameter | meaning | `cmim_array` (LDO) | `cmim_array_small` |
|---|---|---|---|
| `rows`, `columns` | grid | 6 by 7 | 2 by 2 |
| `size` | unit side (2 um to 75 um) | 40 um | 10 um |
| `gap` | space between bottom plates | 1 um | 1 um |

By hand, 42 units of 40 um by 40 um at the kit's 1.5 fF/um² and 0.04 fF/um of perimeter give 42 × 2.4064 pF = 101.07 pF, and the schematic on the `cap` bench gives the same figure (`tclsh checks/cap_compare.tcl` at commit 1178206). The extracted cell adds 0.25 pF of wiring between the plates, so it reads 101.32 pF at typical (`signoff run signoff/primitives.toml` at commit fb6aa51).

![cmim_array](pictures/cmim_array.png)

## rppd_ladder

The feedback divider is a chain of equal `rppd` units in series. Each unit is one resistor of the kit's generator with its contacts in a row (`bar 0`) and no ring of its own. The units stand upright in rows at a 2 um pitch, and neighbouring heads are joined by Metal1, so the chain runs up one unit and down the next. Every row holds an even number of units and starts at its bottom head, so the chain leaves a row at its bottom head and climbs to the first head of the next row on a Metal2 strap over the last unit. The rows run in turn from left to right and from right to left. Each row has a dummy unit at both ends, whose two heads are tied by Metal1 to the substrate ring on `vss`. The chain counts from the `vss` end, so the tap between the fifth and sixth groups of 38 units sits after unit 190, on the strap from the fifth row to the sixth, and gives 190/228 of `top` (1.000 V at 1.2 V).

Magic writes the resistor without EXTBlock, which the kit's rppd carries around its body and heads. `layout/extblock.py` runs after Magic for every cell and draws EXTBlock over the pSD and salicide block of every rppd, as the kit's own cell has it.

| port | meaning |
|---|---|
| `top` | top of the chain, the LDO's `sense` |
| `tap` | tap (`tap1`, `tap2` and so on for more than one) |
| `vss` | bottom of the chain, dummies, substrate ring and body |

| parameter | meaning | `rppd_ladder` (LDO) | `rppd_ladder_small` |
|---|---|---|---|
| `units` | units in the chain | 228 | 12 |
| `rows` | rows, each an even number of units | 6 | 2 |
| `w`, `l` | unit | 1 um, 20 um | 1 um, 4 um |
| `taps` | units below each tap | 190 | 10 |

The divider's own capacitance puts a pole near the tap (review cases R9 and R27). Driven at `top` with the bottom on ground, a uniform line follows sinh(a θ) / sinh(θ) at the tap, with θ = sqrt(s R C) and a = 190/228. By hand, R = 228 × (260 Ω × 20 / 1.006 + 35 Ω) = 1.18651 MΩ and C = 228 × 2.970 fF = 0.677 pF put the -3 dB frequency at 3.975 MHz, and the schematic on the `ladder_pole` bench gives 3.982 MHz. The sizing script's six RC sections give 3.826 MHz at typical, 3.9 % lower (`tclsh checks/ladder_compare.tcl` at commit 1178206). With resistance extraction the kit's model leaves the head capacitance to the extracted wiring (`postsim=1`), and the extracted ladder reads 4.113 MHz (`signoff run signoff/primitives.toml` at commit fb6aa51), so the sizing model is on the safe side.

![rppd_ladder](pictures/rppd_ladder.png)

![rppd_ladder_small](pictures/rppd_ladder_small.png)

## Results

Figures from `signoff run signoff/primitives.toml -v` at commit f34fefc, on the extracted netlists (`pass_array` with resistance and capacitance, the others with capacitance), and for the capacitor arrays and ladders at commit fb6aa51, extracted with resistance and capacitance.

| cell | size (um) | area (um²) | wiring (fF) | DRC | LVS |
|---|---|---|---|---|---|
| `pass_array` | 124.3 by 33.6 | 4176.5 | 510.6 | clean | 8 devices, 3 ports match |
| `guard_ring_sub` | 21.3 by 21.3 | 453.7 | 0 | clean | not run, see below |
| `guard_ring_nwell` | 22.1 by 22.1 | 487.5 | 5.9 | clean | not run, see below |
| `follower_iso` | 21.0 by 22.3 | 467.8 | 39.7 | clean | 1 device, 4 ports match |
| `diff_pair_cc` | 27.4 by 32.9 | 901.0 | 60.9 | clean | 12 devices, 6 ports match |
| `diff_pair_cc_small` | 17.2 by 12.5 | 214.6 | 11.4 | clean | 6 devices, 6 ports match |
| `cascode_mirror_n1` | 34.2 by 52.6 | 1799.3 | 54.3 | clean | 8 devices, 5 ports match |
| `cascode_mirror_n4` | 50.5 by 52.6 | 2657.4 | 116.9 | clean | 14 devices, 5 ports match |
| `cascode_mirror_p1` | 30.8 by 53.6 | 1652.0 | 48.2 | clean | 8 devices, 5 ports match |
| `cascode_mirror_p4` | 47.5 by 53.6 | 2544.9 | 111.7 | clean | 14 devices, 5 ports match |
| `cmim_array` | 294.4 by 252.2 | 74248 | 814.2 | clean | 42 devices, 2 ports match |
| `cmim_array_small` | 23.4 by 23.4 | 547.6 | 14.3 | clean | 4 devices, 2 ports match |
| `rppd_ladder` | 82.5 by 138.3 | 11406 | 882.7 | clean | 240 devices, 3 ports match |
| `rppd_ladder_small` | 18.6 by 14.8 | 275.7 | 16.8 | clean | 16 devices, 3 ports match |

| row | limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| `pass.dropout_mv` at 1.4 V, 10 mA, gate at 0 V | at most 150 mV | 87.3 | 115.7 | 66.6 |
| `follower.vgs_mv` at 3.3 V, 2 uA, source at 2.3 V | at most 700 mV | 523.3 | 468.2 | 524.8 |
| `pair.offset_mv`, mean ± 3 sigma of 40 samples | within ±5 mV | -4.04 to 3.83 | -4.03 to 3.81 | -4.05 to 3.84 |
| `mirror_n1.ratio_error_pct` | within ±2 % | +0.017 | +0.013 | +0.050 |
| `mirror_n1.rout_ratio` | at least 50 | 258.1 | 109.4 | 267.7 |
| `mirror_n4.ratio_error_pct` | within ±2 % | +0.017 | +0.013 | +0.050 |
| `mirror_n4.rout_ratio` | at least 50 | 258.1 | 109.4 | 267.7 |
| `mirror_p1.ratio_error_pct` | within ±2 % | +0.001 | -0.020 | +0.001 |
| `mirror_p1.rout_ratio` | at least 50 | 559.1 | 109.2 | 947.9 |
| `mirror_p4.ratio_error_pct` | within ±2 % | +0.001 | -0.013 | +0.001 |
| `mirror_p4.rout_ratio` | at least 50 | 559.1 | 110.0 | 948.5 |
| `cap.capacitance_pf` | 85 pF to 115 pF, and 97 pF to 103 pF at typical | 101.32 | 111.45 | 91.22 |
| `ladder.ratio_error_pct`, mean ± 3 sigma of 40 samples | within ±0.3 % | -0.027 to 0.030 | -0.027 to 0.030 | -0.027 to 0.030 |
| `ladder.total_mohm` | 0.9 Mohm to 1.5 Mohm | 1.1881 | 1.3304 | 1.0617 |
| `ladder_pole.tap_f3db_mhz` | printed only | 4.113 | 3.676 | 4.601 |

The pair bench (`bench/pair.sp`) runs a 40 nA tail, the common mode at 1.0 V and both drains at `vdd` - 0.6 V, where the PMOS diode loads will hold them, and sweeps the differential input for equal drain currents. The seeds are fixed, so the three corners draw the same 40 samples. The mirror benches put 250 nA into the reference and sweep the output from 0.4 V to `vdd` - 0.2 V (NMOS) or from 0.2 V to `vdd` - 0.4 V (PMOS). They print the ratio error of largest magnitude and the least output resistance from an AC run every 50 mV, divided by that of a simple mirror of the same units at the same point. The ratio error row is nominal. Over 40 mismatch samples at typical on the extracted cells, `signoff sim signoff/primitives.toml mirror_n4 --corner typical --samples 40` at commit f34fefc gives a sigma of 3.69 % for the 1:4 NMOS mirror and 1.88 % for the 1:4 PMOS one. That spread is set by the 10 um by 2 um mirror units in weak inversion, and the amplifier's bias must allow for it.

The `cap` bench drives `top` with a 1 MHz source and reads the capacitance from the imaginary part of its current, with `bot` on ground. The `ladder` bench puts 1.2 V on `top`, the LDO's output, with the bottom on ground, and prints the total resistance and the tap's error against 190/228 in percent. The `ladder_pole` bench is its AC twin and prints the tap's -3 dB frequency. Over 40 mismatch samples the tap ratio has a sigma of 0.0095 % at every corner (`signoff sim signoff/primitives.toml ladder --corner CORNER --samples 40` at commit fb6aa51), so the ±0.3 % row holds ten times over. The kit's capacitor corners move the array by ±10 %, and the extracted cell reads 91.22 pF at fast_cold and 111.45 pF at slow_hot.

The well diodes of the mirrors (the NMOS cascode well to its ring, the PMOS cascode well to the substrate) are not extracted, as for `follower_iso`.

Sign-off's LVS refuses an analog cell whose schematic holds no device, and a guard ring has none, so the two rings stand in `signoff/pending` with a 'tool:' reason. The LVS of `follower_iso` does not stand in for them. Its schematic has no well or substrate net, so `signoff run signoff/primitives.toml --only lvs,pex` on a copy of commit a7b2f22 with each fault patch applied still reports 1 device and 4 ports matching when the via1 array under the drain pad is deleted, which leaves the isolating ring, its n-well and its n-buried layer floating (`Rfloat0 ... 1e15` in the extracted netlist), and when the `vss` pad is drawn clear of the substrate ring. What stands in for the rings' LVS is the structure check below.

## Structure checks

`checks/structure.py` reads each GDS with KLayout, with the checks of each cell family in a file of its own under `checks/families/`. Besides counting fingers and ring contacts, it traces nets with KLayout's netlist extractor on a flat copy of the cell, so that two placements of one ring cell are two nets, and only labels in the top cell count as ports. A ring cell carries a label of its own, which says nothing about whether the cell that places it joins the ring to anything.

For the rings, nets run from the metal stack down through contacts into the taps, from n+ taps into their n-well and from the n-well into n-buried layer. The substrate is not a conductor here, so a substrate ring reaches `vss` through its own metal or not at all. A ring passes when its taps are on the port it is drawn for (`vss` for `guard_ring_sub`, `vdd` for `guard_ring_nwell`, `d` and `vss` in `follower_iso`), when every piece of n-buried layer under an isolating ring is on the ring's net, and when every n-well and n-buried layer net of the cell reaches some port. Two planted faults in `signoff/primitives.toml` apply this to the real `follower_iso`: `well_tie_deleted` removes the via1 array of the drain pad and `substrate_tie_cut` moves the `vss` pad clear of the substrate ring.

For `pass_array` the nets run through the metal stack only, because the gate poly joins both straps of every finger and would hide a cut gate line. A gate end counts as strapped when its poly strap carries a contact under Metal1 that the metal joins to the `gate` port. A strap that also carries a contact off that net fails, since that is a gate line cut partway.

For the matched rows every gate is a unit, with the nets of its gate and of the diffusions on either side. Units are grouped into rows by their height. In `diff_pair_cc` a unit belongs to side 1 or side 2 by its gate net (`g1` or `g2`), and a gate on `vss` is a dummy. Each side must hold the given number of units, every row must end in a dummy at both ends, and the area-weighted centroids of the two sides' gates must lie within one grid step (0.005 um) of each other in x and in y. In `cascode_mirror` the row whose gates are on `iin` is the mirror row and the row on `vcas` the cascode row. A cascode with a diffusion on `iout` is an output unit and one on `iin` the reference, and a mirror unit belongs to the branch whose cascode its drain feeds. Each row must hold one reference unit and as many output units as the ratio, and end in a dummy at both ends, which is a gate on the rail or a unit shorted on one net (the cascode-row dummies inside their well). For the built cells `make structure` also traces the rings and wells of the matched cells, as for `follower_iso`: a closed substrate ring round every gate and n-well with its taps on `vss`, in the NMOS mirrors an isolating n-well ring round the cascode row with its taps and n-buried layer on `vdd`, and no n-well or n-buried layer on a floating net (a well on a mirror's inner node counts as tied). LVS cannot see these ties, because `vdd` of the NMOS mirror and `vss` of the PMOS mirror meet no device in the schematics. The planted fault `pair_centroid_split` draws the pair AABB in both rows. On a copy of commit b752675 with that patch, `signoff run signoff/primitives.toml --only drc,lvs` still passed the pair (12 devices and 6 ports match), and on a copy of commit 86870b3 the centroid check (`checks/structure.py build/gds/diff_pair_cc.gds diff_pair --units 4`) reports the sides 6.96 um apart in x.

For `cmim_array` each MIM shape is a unit. Its top plate is the TopMetal1 that its Vmim cuts reach, and its bottom plate the Metal5 under it. The MIM is joined to TopMetal1 only through Vmim, never to Metal5. The cell passes when it holds rows times columns units of exactly the asked size, on that grid, with every top plate on `top` and every bottom plate on `bot`, so a unit whose straps are cut (a floating plate) or whose plates are joined (a short) fails. For `rppd_ladder` each PolyRes body with its two GatPoly heads is a unit. The check walks from `vss` through the heads' nets to `top`, counting units, and fails where the chain stops, branches or passes a unit twice. Every unit must have the asked W and L, every row (found by its height) must end in a unit with both heads on `vss` at both ends, no other unit may lie outside the chain, and each tap port must sit on the joint after the asked unit. A tap one unit off is reported where it sits. LVS cannot stand in for these checks, because it drops shorted dummies, merges parallel capacitors and series resistors, and does not see where along a merged chain a tap lies. With `--rings`, which `make structure` gives it for the built cells, the ladder check also asks for a closed substrate ring round every unit with its taps on `vss`, because the resistors' bodies sit on the substrate.

The planted copies of the built cells are cut by `tests/cases/structure/cut.py` at test time. One unit of `cmim_array_small` with its TopMetal1 straps cut reads as a floating top plate, and the right dummy of row 1 of `rppd_ladder_small` erased reads "no dummy at the right end, it holds unit 7". The tap label moved to the joint after unit 9 or 11 reads "tap sits after unit 9, asked 10" (or 11). On the built cells the hand count of `cmim_array_small` is 2 by 2 units of 10 um on a 12.2 um pitch (the 10 um plate, 0.6 um of Metal5 rim on both sides and the 1 um gap), 400 um² of MIM, and that of `rppd_ladder_small` is 2 rows of 6 units with a dummy at each end on a 2 um pitch, rows 6.86 um apart, units 1 to 6 in row 0 from left to right, units 7 to 12 back in row 1, and the tap on the Metal1 link between units 10 and 11 at (5, 4.58) um. `tclsh checks/run_structure.tcl` at commit 59e15f3 gives these figures and, for the LDO's instances, 42 units of 40 um (67,200 um² of MIM) with all plates on their ports and 228 units in six rows of 38 with the tap after unit 190.

`make structure` at commit f34fefc counts on the built cells: 128 fingers in `pass_array`, all under thick oxide, with all 256 poly contacts joined to `gate` through Metal1, so every finger is strapped at both ends; 244 contacts on `guard_ring_sub` with a worst gap of 0.18 um, which is the hand count of 61 pitches of 0.34 um on each side of the 20.74 um centre line, and its taps on `vss`; 248 contacts on `guard_ring_nwell` with no part of the box outside n-buried layer and its taps on `vdd`; and in `follower_iso` one isolating n-well ring of 176 contacts with its taps on `d` inside one substrate ring of 248 contacts on `vss`. No cell has a floating well net. In `diff_pair_cc` it finds `dummy 1 2 2 1 dummy` over `dummy 2 1 1 2 dummy`, four units a side and both centroids at (10.040, -2.550) um. That is the hand count of the layout: columns 3.48 um apart, each gate 1.34 um into its active, side 1 in columns 1 and 4 of the first row and 2 and 3 of the second, so x = 1.34 + 3.48 × (1 + 4 + 2 + 3) / 4 = 10.04 um and y = (5 + 5 - 10.1 - 10.1) / 4 = -2.55 um. Each mirror has one reference and one or four output units in both rows and a dummy at every row end. At commit 76ca791 it finds the substrate rings of `diff_pair_cc`, `cascode_mirror_n4` and `cascode_mirror_p4` closed with 348, 600 and 588 contacts, a worst gap of 0.18 um and their taps on `vss`, the isolating ring of `cascode_mirror_n4` with 458 contacts on `vdd` and n-buried layer under its whole inside, and no floating well net in any of them.

## Comparisons

`tclsh checks/pass_compare.tcl` runs one finger of the schematic device at 10 mA / 128 and the extracted array at 10 mA, both at tt, 27 °C and 1.4 V, and fails when they differ by more than 5 %. At commit 646aa50 routing adds 3.2 % (array 87.31 mV against one finger 84.64 mV). One finger fewer in every segment raises the drop by 6.7 % (128 / 120) on top of the routing, so it fails, but one finger too many lowers it by 5.9 % (128 / 136), which the routing brings back to -2.9 %, so it passes. That case is kept in the tests as a listed miss, and the structure check's finger count catches it.

`tclsh checks/follower_compare.tcl` runs the extracted cell and the schematic device with its body on the source and on `vss` at tt, 27 °C and 3.3 V. The cell must agree with the body-tied device within 2 mV and lie at least 20 mV from the body-at-`vss` one. At commit 646aa50 it gives 523.26 mV for the cell and the body-tied device, and 927.54 mV with the body at `vss`.

`tclsh tests/cases/pair/pelgrom.tcl` works the pair's offset sigma by hand from the kit's hv NMOS mismatch coefficients and compares it with the pair bench's 40 samples on the extracted cell at typical, within 30 % (40 samples give a sigma to about 11 %). Each unit of 10 um by 2 um has 7 mV um / sqrt(20 um²) = 1.565 mV of threshold spread, a side of four units 0.783 mV and the difference of the two sides 1.107 mV. The current-factor, width and length terms add 0.045 mV in weak inversion, so the hand figure is 1.108 mV. At commit f34fefc the extracted cell gives 1.312 mV (ratio 1.18), and `signoff sim signoff/primitives.toml pair --schematic --corner typical --samples 40` gives 1.03 mV on the schematic. The two netlists list the devices in a different order, so the same seeds draw different samples.

`tclsh checks/mirror_compare.tcl -extract signoff/primitives.toml` runs `bench/mirror_n4_point.sp` at typical with the output at 1.0 V on the schematic and on the extracted `cascode_mirror_n4`, and fails when the current ratios differ by more than 2 %. At commit f34fefc both give 4.0003. At commit 86870b3, with `-netlist tests/cases/mirror/half_units.spice` (two output units of four) it reads -50.00 %, and with `-netlist tests/cases/mirror/swapped.spice` (`iin` and `iout` exchanged) -93.63 %.
