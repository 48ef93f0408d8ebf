# Sizing of the LDO

The sizing script is our proof on paper that the LDO can be stable with 100 pF at every load and corner within 20 uA, before any amplifier is drawn. `make sizing` runs it (and `make` runs it too). It prints a report to the terminal and to `build/sizing/report.txt`. Every figure below comes from `make sizing` at commit 99f27da. The sizes live in `sizing/design.tcl`, and the script accepts `-set name=value` to try a different value without editing the file, or `-design FILE` to read a whole other design file.

## How the figures are made

No device figure is typed in. For each locked corner (`typical`, `slow_hot`, `fast_cold`) the script writes one ngspice deck, with the kit's hv MOS, rppd and cmim libraries at that corner. The deck sweeps the gate of every device the design uses and saves gm, gds, the intrinsic and overlap capacitances and the drain current at each step. It also measures one rppd unit and one cmim unit. The pass array and the follower are taken from their own schematics, `schematic/pass_array.spice` and `schematic/follower_iso.spice`. Each deck runs in `build/sizing/<corner>/` on one thread and is not run again while its text and outputs are unchanged. A figure at a given current is interpolated in the log of the current between two sweep steps. A garbled or missing sweep, a short row, an ngspice `Error:` line anywhere in the log, or a missing printed value stops the script with a message that names the file.

The loop is cut at the amplifier's inverting input. The forward path is solved by nodal analysis of vout, the pass gate and, when it drives, the main output `vout1`. Each entry is a polynomial in s, and the transfer follows from Cramer's rule. That path is then multiplied by two factors. The first is the amplifier's own poles, at the gm-boost diodes and at the first-stage loads, with the pole-zero pair of the mirror that turns half the signal round. The second is the divider, modelled as six RC sections (one per group of the ladder) with the feed-forward capacitor across the group above the tap. The roots of each factor are found apart, and the phase margin is read from the unwrapped phase, as a sum over the roots. A loop whose DC gain is negative is an error and is never given a margin.

Each point line has the form that other scripts read:

```
corner=typical vin=1.4 iload=1m mode=handover poles_hz=... zeros_hz=... ugf_hz=6.559e+05 pm_deg=72.87 follower_ua=0.9555 ...
```

A left-half-plane root is printed with a minus sign, and a right-half-plane root with a plus sign.

## Verdict

After the report, the script judges it. A point under 45°, a budget over 20 uA and a fault band that stays inside ±2 % are misses. A miss is listed only by a row of its own in `signoff/pending`, one row for one miss:

| miss | row |
|---|---|
| phase margin | `manlo:sizing:<corner>:<vin>:<load>`, for example `manlo:sizing:slow_hot:3.3:3m` |
| budget | `manlo:sizing:budget:<corner>` |
| fault band inside ±2 % | `manlo:sizing:fault:<corner>` |

A listed miss prints as `listed miss`, and any other as `MISS`. The run exits with 1 when a miss has no row, or when a `manlo:sizing:` row has no miss under it, so `make`, `make test` and `make check` stop there. The last line is `sizing: PASS`, `sizing: OPEN` (every miss listed) or `sizing: FAIL`. `make sizing` at commit 14ea92f ends in `sizing: OPEN`, with one listed miss, the fault band at fast_cold.

The judge reads the whole report. Every point of the design (each corner, supply end and load of `sizing/design.tcl`) must be there exactly once, with one budget line and one fault line per corner, and a line of a kind it does not know stops it, an indented line too. `tclsh sizing/sizing.tcl -judge FILE` judges a saved report the same way, and `-pending FILE` reads another pending list, which the tests use.

## The three modes

Which part drives the pass gate depends on the load, and the script decides it from the device data at each point.

| mode | what drives the gate | when |
|---|---|---|
| light | the second output alone; `vout1` sits at its top rail, so `cc` hangs from vin | the follower, with `vout1` at the rail, gives less current than both the sink and the second output's range |
| handover | the second output and the class-AB pull-down through the sink; `vout1` still at the rail | the follower gives more than the second output can take, but less than the sink |
| heavy | the main output through the follower, Miller `cc` from `vout1` to vout | the follower can carry the whole sink with `vout1` below its rail |

At the rail the follower's gate-source voltage is the pass device's source-gate voltage less the main output's headroom (two saturation voltages of its PMOS side). So the follower starts to conduct when the pass device needs more than that, which depends on the load and hardly on vin. That is the two-mode buffer of the reference thesis (chapter 3.4), and equations 2.9 and 2.10 there are the light and heavy cases of our nodal model with `cc2`, the sink, the divider and the amplifier's poles left out.

## Chosen sizes

| part | value | reason |
|---|---|---|
| output capacitor | 42 cmim units of 40 um by 40 um, 101 pF at typical | about 42 units, as planned, to keep extraction short |
| divider | 6 groups of 38 rppd units, 1 um by 20 um, 1.19 Mohm at typical, 0.34 pF | tap between the fifth and sixth group; no feed-forward capacitor is needed, because the ladder's lowest pole (3.1 MHz at typical) stays well above every crossover |
| pass device | 8 by 16 fingers of 11 um by 0.4 um (1408 um) | already drawn; see below |
| `cc2`, pass gate to vout | 3 pF | sets the crossover from no load to the hand-over |
| `cc`, `vout1` to vout | 2 pF | sets the crossover in heavy mode |
| amplifier tail | 20 nA plus 0.1 of the sensed current, sense ratio 1:250 | the adaptive bias makes the crossover follow the output pole |
| input pair, gm-boost pair | hv NMOS 40 um by 2 um each side (four units of 10 by 2), boost equal to the pair | weak inversion; the boost pair halves the effect of the planted half-width fault |
| first-stage loads, mirror | hv PMOS and NMOS 20 um by 2 um | |
| main output, second output | mirrored at 0.15 and 0.5 of the first-stage current, devices 4 um by 1 um | a small main-output ratio keeps the heavy-mode crossover below 1.2 MHz |
| follower sink | 25 times the main output's pull-down current, 15 uA at 10 mA (1/663 of the pass current) | see "Follower sink" |
| follower | hv NMOS 100 um by 0.5 um, body on its source | the drawn `follower_iso` |
| transient paths | delay 20 ns, pull-down 80 uA, pull-up 20 uA, detection node at rest 0.1 n Vt and clamped at 0.25 n Vt from conduction | targets for the amplifier design, see "Load steps" |

## Follower sink

The plan copied the follower's sink from the sensed pass current at 1/500. The script carries that as a study, and it does not work. Such a sink grows as the gate falls, which is a conductance of `-gm_pass/500` at the gate. While the follower is off, only the second output's few nanosiemens stand against it. So the net gate conductance is negative at every light load (-0.047 uS at no load, -0.52 uS at 10 uA, -3.8 uS at 100 uA, typical, 1.4 V), and the loop's DC gain turns negative (L(0) = -118 at no load). The `loop` bench would then rightly fail on positive feedback. To hold the gate conductance positive, the second output would need a bias of about a fifth of the load current, because `gm_pass/500` is about `I_sink/(n Vt)` in weak inversion, while the second output gives only `I/V_A`.

So we went back to the reference thesis's arrangement, in which the sink copies the main output's pull-down device (its M20 copies M18). At light load the main output sits at its top rail and its pull-down carries almost nothing, so the sink is nearly zero, as R13 asks. It still has no fixed part, and its current follows the pass current through the adaptive bias. Its signal current moves with the main output's, so it adds transconductance at the gate rather than a negative conductance. The follower's headroom at 3.3 V and 10 mA, with the sink at its full 15 uA, is 149 mV at typical, 130 mV at slow_hot and 159 mV at fast_cold. The follower conducts from 2 mA at typical, from 3 mA (1.4 V) and 5 mA (3.3 V) at slow_hot, and from 1 mA (1.4 V) and 2 mA (3.3 V) at fast_cold.

## Phase margin

All 60 points reach 45° or more. The worst is 50.25° at slow_hot, 3.3 V, 3 mA, a handover point.

| corner | vin | lowest margin (load) | highest margin (load) |
|---|---|---|---|
| typical | 1.4 | 69.1° (0) | 110.1° (2 mA) |
| typical | 3.3 | 68.8° (0) | 112.0° (2 mA) |
| slow_hot | 1.4 | 66.6° (0) | 106.6° (3 mA) |
| slow_hot | 3.3 | 50.3° (3 mA) | 107.3° (5 mA) |
| fast_cold | 1.4 | 71.8° (0) | 113.7° (1 mA) |
| fast_cold | 3.3 | 62.6° (1 mA) | 111.2° (2 mA) |

In heavy mode the margin is above 90°. At these frequencies the sink's signal path feeds the gate directly, alongside the integrator at `vout1`, and its left-half-plane zero adds phase. At no load the crossover is about 10 kHz, against a second pole at 32 kHz (typical). The thesis's table 3.4 (capacitorless LDO) gives 66.94° to 103.25° over its corners, although the text below the table gives 65.94° as the lowest, and the report prints the table beside ours for comparison only.

The compensation took three recorded attempts, all with the same device data.

1. The starting point (cc 1 pF, main output at the full first-stage current, sink 4 times its pull-down) gave 25° in heavy mode, with the crossover near 4 MHz. We cut the main output's ratio to 0.15, raised `cc` to 2 pF, and raised the sink ratio to 25 to keep its full-load current.
2. That left one point under 45°, namely 40.18° at slow_hot, 3.3 V, 3 mA, in handover, where the sink's signal current drives the gate together with the second output. Raising `cc2` from 2 pF to 3 pF brought the worst point to 50.25° (`tclsh sizing/sizing.tcl -set cc2=3e-12`). A 4 pF `cc2` gives 57.09°, but costs undershoot.
3. The larger `cc2` is more gate capacitance for the pull-down to move. At 40 uA the slow_hot undershoot estimate rose from 174 mV to 242 mV, so the pull-down's target current was raised to 80 uA (111 mV).

Note that the handover model is the roughest part of the script. It assumes `vout1` at its rail with the class-AB pull-down moving in proportion to the follower's share of the sink. There the DC loop gain is low (11.6 dB at slow_hot, 1.4 V, 2 mA, and 22.7 dB at typical, 1.4 V, 1 mA), which matters for load regulation rather than for stability. The `loop` bench at 2, 3, 5 and 7 mA (the locked row `phase_margin_handover`) is the check that counts.

## Worked point: 1 mA, typical, 1.4 V

At this point the follower gives 0.96 uA, which is more than the second output's 0.21 uA but less than the sink's 1.58 uA, so it is a handover point. `vout1` is at its rail and the loop is the two-node Miller loop of the gate and vout. The report's `detail` line gives the small-signal figures:

| figure | value |
|---|---|
| gm of the pass device, `gm_p` | 11512 uS |
| conductance at vout (pass gds and divider), `g_o` | 481.63 uS |
| conductance at the gate (second output and follower), `g_g` | 27.686 uS |
| capacitance at vout, `C_o` | 101.24 pF |
| capacitance at the gate, Miller part included, `C_g` | 5.1076 pF |
| Miller capacitance, `cc2` and the pass gate-drain, `C_m` | 3.2701 pF |
| `cc` to the railed `vout1` | 2 pF |
| transconductance into the gate, `Gm` | 19.004 uS |
| divider ratio, `beta` | 0.83333 |

The loop gain at DC is `beta Gm gm_p / (g_g g_o)` = 0.83333 × 19.004 uS × 11512 uS / (27.686 uS × 481.63 uS) = 13.67, or 22.72 dB. The denominator is `a0 + a1 s + a2 s^2`, with the vout capacitance taken as `C_o' = C_o + C_m + cc` = 106.51 pF:

- `a0 = g_o g_g` = 1.3335e-8
- `a1 = g_o C_g + g_g C_o' + gm_p C_m` = 2.460e-15 + 2.949e-15 + 3.7645e-14 = 4.3054e-14
- `a2 = C_o' C_g - C_m^2` = 5.3332e-22

So the gate pole is `a0 / a1` = 3.097e5 rad/s (49.29 kHz), and the second pole is `a1 / a2` = 8.073e7 rad/s (12.85 MHz). The right-half-plane zero is at `gm_p / C_m` (560.3 MHz). With one pole below the crossover, the unity-gain frequency is 49.29 kHz × sqrt(13.67² - 1) = 672.1 kHz. Summing the phase of every root the report lists at 672.1 kHz gives a margin of 72.24°. Of this, the gate pole takes 85.8°, the ladder's pole at 3.12 MHz 12.1°, the second pole 3.0°, and the amplifier's poles and zeros net 6.7°.

| figure | by hand | report | deviation |
|---|---|---|---|
| gate pole | 49.29 kHz | 49.48 kHz | +0.38 % |
| second pole | 12.85 MHz | 12.80 MHz | -0.4 % |
| right-half-plane zero | +560.3 MHz | +560.3 MHz | 0.0 % |
| DC gain | 22.72 dB | 22.7 dB | -0.07 % |
| unity-gain frequency | 672.1 kHz | 655.9 kHz | -2.41 % |
| phase margin | 72.24° | 72.87° | +0.87 % |

The unity-gain frequency is lower in the report because the higher poles also bend the magnitude. `tests/cases/sizing/hand_point.tcl` holds the report to these figures within 5 %. The same script also checks three other figures: the equation-11 width from the printed KP, the undershoot from the printed tau, and the budget total from its branches. Planted copies of the report with the unity-gain frequency doubled, the gate pole swapped with the second pole, or the zero moved to the left half plane must fail it.

## Pass device

The reference paper sizes the pass device from the square-law dropout relation (section IV.C, equation 11), `W = 2 I L / (KP V^2)`. We take KP from the kit's model in saturation at 10 mA and 3.3 V, as `gm^2 / (2 I W/L)`. At 150 mV and 10 mA this asks for 11.2 mm at typical and 15.5 mm at slow_hot. The model, with 1.4 V of gate drive in the linear region, needs 863 um at typical and 1109 um at slow_hot. The relation is 12.9 to 13.9 times too large, because it takes the whole drop as overdrive at the edge of saturation, while a fully driven pass device sits deep in its linear region. The drawn 1408 um drops 84.6 mV, 113.0 mV and 64.0 mV at 10 mA at typical, slow_hot and fast_cold (routing not included).

## Load steps

The estimates follow R1 and R16 of the design review. After the fall of vout starts, the pull-down conducts once its delay has passed and then pulls the gate down with its full current, until the pass device carries the load of that moment. The deficit of the ramp, `k tau^2 / (2 C_out)` with `k` = 10 mA/us, is the undershoot. A detection node that sits `V_r` from conduction adds its own time, so the droop becomes `(sqrt(V_r) + sqrt(k tau^2 / (2 C_out)))^2`. We set `V_r` to 0.1 n Vt at rest and to the clamp (0.25 n Vt) for the step 1 us after a release.

| corner | tau | undershoot | after a release | gate slew current for 150 mV | overshoot |
|---|---|---|---|---|---|
| typical | 33.5 ns | 86.7 mV | 108.0 mV | 34.8 uA | 22.8 mV |
| slow_hot | 39.3 ns | 111.3 mV | 140.1 mV | 44.6 uA | 21.8 mV |
| fast_cold | 30.2 ns | 75.6 mV | 92.8 mV | 29.3 uA | 24.7 mV |

These are at 1.4 V, and 3.3 V differs by less than 1 mV. The figures hold only if the amplifier's transient paths meet the targets in the sizes table. The detection circuit is not drawn yet, so the 20 ns delay, the 80 uA and the two distances from conduction are requirements handed to the amplifier, not results. With the plan's clamp of one n Vt (49 mV at slow_hot), the same formula gives about 235 mV after a release, so the clamp must hold the node closer than the plan said. The small steps (10 uA to 10 mA, 1 us and 10 us edges) use a detector that is a high-pass with a time constant of microseconds, from its 2 nA hold bias. Every one of them fires, and the worst is 108.8 mV, for the full step at slow_hot. The loop's own help is left out, so these figures are upper bounds.

## Quiescent current

At no load and 1.4 V the budget is 1.590 uA at typical, 1.494 uA at slow_hot and 1.712 uA at fast_cold, against 20 uA. The divider (1.01 uA at typical), the bias input and the transient paths at rest (0.25 uA each) make nearly all of it. The amplifier at its 20 nA minimum tail draws about 0.08 uA. The pass leakage at zero source-gate voltage is added as its own branch, as in the plan, although the pass device already carries the divider's current. The reference thesis's table 4.2 (433 uA to 617 uA, mostly its capacitance-scaling circuit) is printed beside our figures for comparison only.

## Half-width input-pair fault

The planted fault halves every unit on the divider side of the input pair. At 1.4 V and 10 mA each input device carries 2.01 uA, and at that current a half-width device needs 34.6 mV more gate-source voltage at typical. A second simulation of two devices side by side (`tests/cases/sizing/fault_sim.tcl`) gives 34.8 mV. The gm-boost pair shares the input, so the offset is that step times the main pair's part of the input transconductance. The sigma uses the kit's mismatch coefficients (threshold and current factor of the hv devices) for the input pair, the boost pair, the first-stage loads and their mirror. The faulted side has half the area.

| corner | vout shift | mean - 3 sigma | mean + 3 sigma | caught |
|---|---|---|---|---|
| typical | +1.73 % | +1.29 % | +2.17 % | yes |
| slow_hot | +2.23 % | +1.77 % | +2.68 % | yes |
| fast_cold | +1.45 % | +1.02 % | +1.89 % | no, a listed miss |

Without the fault, 3 sigma is 0.43 %, 0.44 % and 0.42 % of 1.2 V. At fast_cold the faulted band stays inside ±2 %, so `spec:output_error` is not expected to catch the fault there. The design is not weakened to change that.

## Tests

`tests/suite/sizing.tcl` runs the whole report and the hand-worked point, and it checks the fault step against its second simulation. The judge is tested on two saved whole reports, the committed design and the one with 2 pF of `cc2` (one margin miss), each with planted edits made by `tests/cases/sizing/judge_case.tcl`. The edits put each verdict at its limit: a margin of 44.9° fails and one of 45.1° passes, a budget of 20.1 uA fails and one of 19.9 uA passes, and a fault band reaching 1.99 % or -1.99 % is a miss while one reaching 2.01 % or -2.01 % is not. The worst point and the worst budget must be found whether they come first or last. An indented point line, a report without the slow_hot points, without its fault lines or two budget lines, with a point given twice, a corner the design does not name or a garbled margin must fail, and so must a missing report. Fault bands planted inside ±2 % at typical and slow_hot must fail while fast_cold stays listed. A pending row with no miss under it, a pattern or a garbled row, and a missing pending list also fail. The whole run on a copy of the design with `cc` at 0.2 pF must fail, and a copy of the pending list that lists one of its misses turns that one into a listed miss while the run still fails on the others. Five kinds of spoilt device data must each stop the run with their own message. `tests/suite/sizing_math.tcl` checks the root finder and the margin routine on hand-worked loops: a two-pole loop, a three-pole loop with a negative margin (-72.78°, never wrapped to a positive figure), a loop with positive feedback, two crossings, no crossing and a pole at the origin.
