# Error amplifier

The error amplifier is the OTA of the reference thesis (chapter 3.1.1), rebuilt stage for stage on the kit's 3.3 V devices and closed at DC around the pass array in the LDO top. It is entered in xschem as `schematic/error_amp.sch`, and `make netlists` writes its netlist and the LDO's into `build/schematic/`. Every device size comes from `sizing/design.tcl`, which `checks/amp_sizes.tcl` holds the schematic to. The transient paths (the coupled pull-down and pull-up, the start-up comparator and the release path) are not drawn yet, so this amplifier carries the DC and small-signal part of the design only.

![error_amp](pictures/error_amp_sch.png)

| port | meaning |
|---|---|
| `vin` | supply, the harvested rail |
| `vss` | ground and substrate |
| `vref` | reference, the non-inverting input |
| `fb` | divider tap, the inverting input |
| `ibias` | 250 nA bias current, sunk by the amplifier from a source at `vin` |
| `vout` | the LDO output, for the sense device's drain |
| `gate` | the pass gate |

The LDO top (`schematic/ldo.sch`) joins the amplifier, `pass_array`, the `rppd_ladder` divider from `sense` to `vss` with its tap on `fb`, and the `cmim_array` from `vout` to `vss`.

![ldo](pictures/ldo_sch.png)

## How it works

**Input stage.** The input pair is NMOS, four units of 10 um by 2 um a side, the units of `diff_pair_cc`. M1a to M1d take `vref` and M2a to M2d take the tap. The gm-boost pair M11 and M12 is the same size, has a tail of its own and drains into the same first-stage loads, so each side of the first stage carries the current of both pairs. The thesis mirrors its boost pair through separate diodes (M13, M14) and mirrors (M9, M10) that take current away from the loads. We add it instead, because the sizing script models the first-stage current as `tail (1 + boost) / 2` a side, and a separate diode beside each load would only repeat the load. The boost pair still halves the effect of a fault on one side of the main pair.

**Loads and mirrors.** The loads M3 and M4 are PMOS diodes of 20 fingers of 1 um by 2 um. Every copy is a count of the same fingers: the main output takes 3 fingers (0.15), the second output 10 (0.5). M7 copies M3 into the NMOS mirror M5, which feeds the pull-downs with the same finger counts. Every diode and every copy is cascoded, the diodes as low-voltage cascoded diodes, so that each mirror's input and output see nearly the same drain voltage. With plain diodes against cascoded copies the drain voltages differ by 0.3 V, and the amplifier settled with 1 mV to 4 mV of input error. M7's cascode M7c is short and narrow (20 um by 0.5 um). Its drain sits 3 V below its n-well at 3.3 V, and at 125 °C the junction leakage of the first 80 um cascode added 0.5 nA to the pull-down reference, which needed 1.2 mV of input error at slow_hot, 3.3 V, no load.

**Cascode biases.** `vcp` and `vcn` come from diodes of 1 um by 2 um, fed with 20 nA from `ibias` plus about 1/27 of the sensed current (1.5 um against the 40 um of the sense diode Mn1). At no load the diodes run at about twenty times the density of the output devices, which gives those about 0.12 V of drain-source voltage in weak inversion. Fed with a tenth of the sensed current, as the tails are, the diode pushed the main output's cascode M16 well into triode at slow_hot, 3.3 V and 10 mA, so the sensed part is scaled down, and M16 keeps 44.5 mV above saturation there. Both biases are fed from `ibias` and the sense diode only, never from one side of the first stage, which would leave the amplifier unable to pull the gate down while all the tail flows in the other side.

**Main output.** M15 to M18 form a cascoded push-pull output at `vout1`, which drives the follower and `cc`. At light load it sits near its top rail.

**Second output.** M6 and M8 drive the pass gate directly. The pull-down is cascoded (M8c), the pull-up is not, because at no load in the hot corners the pass device needs only 0.1 V to 0.25 V of source-gate voltage, which is all the room the pull-up has.

**Steering pair and sink.** Msa and Msb are 25 units of the sizing script's 4 um by 1 um steering device, with a tail Mst that copies the main output's pull-down 25 times. Msa takes `vout1` and drains to `vin`. Msb takes `vsteer` and is itself the follower's sink on the pass gate. While `vout1` sits well above `vsteer`, the tail flows to `vin` and the sink starves. A first version steered a single copy into a PMOS and an NMOS mirror that multiplied it by 25, and at 125 °C that chain multiplied the leakage of the PMOS mirror into a 1 nA sink as well. `vsteer` is `vin` less the source-gate voltage of a PMOS diode of 0.5 um by 4 um at 20 nA, 0.65 V to 0.72 V below `vin` over the corners. The sizing script takes the threshold as 0.35 V below the top of `vout1`'s range, which is 0.51 V to 0.62 V below `vin`, so the schematic's sink starts lower.

**Follower.** `follower_iso`, 100 um by 0.5 um with its body on its source in an isolated p-well, from `vout1` to the pass gate.

**Adaptive bias.** Ms is 1/250 of the pass array (5.632 um by 0.4 um) with its gate on the pass gate. Its drain is held at `vout` by a matched pair of PMOS cascodes (Msc, Msd) whose currents are equal through the mirror Mn1, Mn2, so the copy is right in the linear region at 1.4 V. Msc and Msd have their bodies on their own sources, because with the bodies on `vin` the body effect at 3.3 V pushed Mn2 into triode. The tails carry 20 nA from `ibias` plus a tenth of the sensed current (4 of the 40 fingers of Mn1).

**Compensation.** `cc` (2 pF, 36.46 um square) from `vout1` to `vout` and `cc2` (3 pF, 44.67 um square) from the gate to `vout` are single `cap_cmim` plates.

**No bias start-up.** Every branch is fed from `ibias` or from the sense loop. The sense loop cannot rest at zero current, because in weak inversion its loop gain is `exp((v_ns - v_vout) / (n Vt))`, which is above one whenever the sense device's drain sits above `vout`, so any sensed current grows until the cascodes hold the drain at `vout`. A kick device that pulled the cascodes' gate down while `vin` rose was tried in ngspice ramps of `vin` from 0 in 100 us. At typical, 1.4 V and 10 mA the sense diode's voltage was the same within 1 uV at 60 us and 120 us with and without it, and without it the sense loop came up at fast_cold and slow_hot, at 1.4 V and 3.3 V and no load, so it was left out. A stable all-off state appears only without `ibias`, which the reference of the next release supplies with its own start-up.

## Devices

The table is printed by `tclsh doc/amp_table.tcl` (operating points at typical, 1.4 V, no load and 10 mA).

| device | group | type | W/L (um) | current at no load (nA) | region at no load | current at 10 mA (nA) | region at 10 mA |
| --- | --- | --- | --- | ---: | --- | ---: | --- |
| Mb0 | bias | nmos | 50/4, 25 fingers | 250 | weak, sat | 250 | weak, sat |
| Mt0 | tails | nmos | 4/4, 2 fingers | 20.0 | weak, sat | 19.9 | weak, sat |
| Mt1 | tails | nmos | 4/1, 4 fingers | 0.427 | weak, sat | 3730 | strong, sat |
| Mtb0 | tails | nmos | 4/4, 2 fingers | 20.0 | weak, sat | 19.9 | weak, sat |
| Mtb1 | tails | nmos | 4/1, 4 fingers | 0.427 | weak, sat | 3730 | strong, sat |
| M1a | input pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M1b | input pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M1c | input pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M1d | input pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M2a | input pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M2b | input pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M2c | input pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M2d | input pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M11a | gm-boost pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M11b | gm-boost pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M11c | gm-boost pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M11d | gm-boost pair | nmos | 10/2, 1 finger | 2.55 | weak, sat | 468 | weak, sat |
| M12a | gm-boost pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M12b | gm-boost pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M12c | gm-boost pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M12d | gm-boost pair | nmos | 10/2, 1 finger | 2.56 | weak, sat | 469 | weak, sat |
| M3 | first-stage loads and mirror | pmos | 20/2, 20 fingers | 20.4 | weak, sat | 3750 | strong, sat |
| M3c | first-stage loads and mirror | pmos | 80/2, 8 fingers | 20.4 | weak, sat | 3750 | strong, sat |
| M4 | first-stage loads and mirror | pmos | 20/2, 20 fingers | 20.5 | weak, sat | 3750 | strong, sat |
| M4c | first-stage loads and mirror | pmos | 80/2, 8 fingers | 20.5 | weak, sat | 3750 | strong, sat |
| M7 | first-stage loads and mirror | pmos | 20/2, 20 fingers | 20.4 | weak, sat | 3750 | strong, sat |
| M7c | first-stage loads and mirror | pmos | 20/0.5, 2 fingers | 20.4 | weak, sat | 3750 | strong, sat |
| M5 | first-stage loads and mirror | nmos | 20/2, 20 fingers | 20.4 | weak, sat | 3750 | strong, sat |
| M5c | first-stage loads and mirror | nmos | 80/2, 8 fingers | 20.4 | weak, sat | 3750 | weak, sat |
| Mcp0 | cascode biases | nmos | 4/4, 2 fingers | 20.2 | weak, sat | 19.9 | weak, sat |
| Mcp1 | cascode biases | nmos | 1.5/1, 1 finger | 0.147 | weak, sat | 1220 | strong, sat |
| Mcp | cascode biases | pmos | 1/2, 1 finger | 20.3 | weak, sat | 1240 | strong, sat |
| Mcns | cascode biases | pmos | 1/2, 1 finger | 20.4 | weak, sat | 1240 | strong, sat |
| Mcn | cascode biases | nmos | 1/2, 1 finger | 20.4 | weak, sat | 1240 | strong, sat |
| M15 | main output | pmos | 3/2, 3 fingers | 3.07 | weak, sat | 563 | strong, sat |
| M16 | main output | pmos | 12/2, 1 finger | 3.07 | weak, sat | 563 | strong, sat |
| M17 | main output | nmos | 12/2, 1 finger | 3.07 | weak, sat | 563 | weak, sat |
| M18 | main output | nmos | 3/2, 3 fingers | 3.07 | weak, sat | 563 | strong, sat |
| M6 | second output | pmos | 10/2, 10 fingers | 10.3 | weak, sat | 1890 | strong, sat |
| M8c | second output | nmos | 40/2, 2 fingers | 10.2 | weak, sat | 1870 | weak, sat |
| M8 | second output | nmos | 10/2, 10 fingers | 10.2 | weak, sat | 1870 | strong, sat |
| Mst | steering pair and sink | nmos | 75/2, 75 fingers | 78.9 | weak, sat | 13900 | strong, sat |
| Msa | steering pair and sink | nmos | 100/1, 25 fingers | 78.8 | weak, sat | 13200 | weak, sat |
| Msb | steering pair and sink | nmos | 100/1, 25 fingers | 0.101 | weak, sat | 621 | weak, sat |
| Mvb | steering pair and sink | nmos | 4/4, 2 fingers | 20.1 | weak, sat | 20.1 | weak, sat |
| Mvs | steering pair and sink | pmos | 0.5/4, 1 finger | 20.1 | strong, sat | 20.1 | strong, sat |
| fol | follower | follower | 100/0.5, 10 fingers | 0.0000580 | off | 603 | weak, sat |
| Ms | adaptive bias | pmos | 5.632/0.4, 1 finger | 4.17 | weak, sat | 40300 | strong, triode |
| Msc | adaptive bias | pmos | 80/1, 8 fingers | 4.17 | weak, sat | 40300 | strong, sat |
| Msd | adaptive bias | pmos | 80/1, 8 fingers | 4.55 | weak, sat | 38000 | strong, sat |
| Mn1 | adaptive bias | nmos | 40/1, 40 fingers | 4.17 | weak, sat | 40300 | strong, sat |
| Mn2 | adaptive bias | nmos | 40/1, 40 fingers | 4.55 | weak, sat | 38000 | strong, sat |
| Cc | compensation | cap_cmim | 36.46/36.46 | — | — | — | — |
| Cc2 | compensation | cap_cmim | 44.67/44.67 | — | — | — | — |

## Measured

Every figure is on the LDO schematic at the three locked corners.

| figure | typical | slow_hot | fast_cold | limit | command |
|---|---|---|---|---|---|
| quiescent current at 1.4 V, no load | 1.484 uA | 1.375 uA | 1.605 uA | at most 20 uA | `signoff run signoff/ldo.toml` |
| output error at 1.4 V, 10 mA, nominal | +0.006 % | +0.004 % | +0.009 % | ±2 % | `signoff run signoff/ldo.toml` |
| output error, mean ± 3 sigma of 40 samples | -0.798 % to +0.664 % | -0.804 % to +0.665 % | -0.789 % to +0.662 % | ±2 % | `signoff run signoff/ldo.toml` |
| dropout at 10 mA | 103.5 mV | 130.2 mV | 82.0 mV | at most 200 mV | `tclsh checks/supply_sweeps.tcl` |
| line regulation at 10 mA | 0.073 mV/V | 0.073 mV/V | 0.072 mV/V | at most 10 mV/V | `tclsh checks/supply_sweeps.tcl` |
| load regulation at 1.8 V (stretch) | 0.010 mV/mA | 0.003 mV/mA | 0.008 mV/mA | at most 1 mV/mA | `tclsh checks/supply_sweeps.tcl` |
| largest input error over the 8 amp_op points | +0.354 mV | +0.421 mV | +0.306 mV | ±1 mV | `signoff run signoff/ldo.toml` |
| least saturation margin over the 8 amp_op points | 1.7 mV | 1.4 mV | 1.9 mV | at least 0 mV | `signoff run signoff/ldo.toml` |

All were run in `bash .ci/run` on a clean clone of commit d75fa5f, and the table of devices above by `tclsh doc/amp_table.tcl` at the same commit. At no load the amplifier draws about 0.22 uA beside the divider's 0.9 uA to 1.13 uA and the bias input's 0.25 uA. The quiescent row's 20 uA is for the whole block, and the transient paths are budgeted at about 10 uA more. The mismatch band is wider than the sizing script's 0.43 % of 3 sigma, because its sigma holds only the input pair, the boost pair, the loads and their mirror, while the samples vary every device. The least saturation margin lies in the cascoded diode of the pull-down mirror (M5) at 100 uA and 1 mA, where the devices leave weak inversion and the cascode bias diode gives the least excess.

### Faults

| fault | caught by | figure with the fault |
|---|---|---|
| `pass_half_fingers` (8 of 16 fingers in every segment) | dropout at slow_hot | 261.5 mV against 200 mV (`tests/suite/supply_sweeps.tcl`) |
| `input_pair_half_width` (M2a to M2d at 5 um) | `spec:output_error` | mean ± 3 sigma +0.709 % to +2.332 % at typical, +1.157 % to +2.777 % at slow_hot, +0.445 % to +2.073 % at fast_cold (`signoff run signoff/ldo.toml`) |

The sizing script predicted the half-width fault inside ±2 % at fast_cold (+0.999 % to +1.905 %). The schematic's band reaches 2.073 % there, so signoff catches the fault at every corner, but at fast_cold only by 0.07 %. signoff cannot judge `pass_half_fingers` itself, because it refuses the dropout bench on the clean design (see the bench notes, DC benches), and our own dropout check stands in for it.

### Against the sizing script

`tclsh checks/amp_op_compare.tcl` runs `amp_op` at 24 points and holds it beside the sizing script's solved point (at commit d75fa5f, in the tests of `bash .ci/run`). The input errors agree within 0.38 mV everywhere and the gate within 1.7 mV. The follower and sink currents differ by more than 20 % and 1 nA at 13 of the 24 points (every 1 mA and 10 mA point and slow_hot, 3.3 V, 100 uA), a listed miss (`manlo:check:amp_op_vs_sizing`). The main cause is `vout1`, which sits 14 mV to 362 mV lower in the schematic at every point but slow_hot at 10 mA. The schematic's lower `vsteer` lets the sink start from a lower `vout1`, and at no load the gate is then balanced by a sink of 0.02 nA to 0.13 nA against a follower of at most 0.05 nA, where the model has both near equal. At slow_hot and 10 mA the schematic's follower carries 5.3 uA at 1.4 V, against 2.8 uA in the model. The sizing model is to be mended to the drawn threshold.
