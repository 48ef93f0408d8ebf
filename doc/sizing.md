# Sizing of the LDO

The sizing script is our proof on paper that, in its own model, the LDO can be stable with 100 pF at every load and corner within 20 uA, and that its amplifier balances with less than 1 mV of systematic input error, before any amplifier is drawn. `make sizing` runs it (and `make` runs it too). It prints a report to the terminal and to `build/sizing/report.txt`. The sizes, the worked points and the margins below come from `make sizing` at commit bd31e1d, whose sizes are those of the drawn amplifier. Any other figure comes from `make sizing` at commit ead69ba, with the earlier sizes of the amplifier's mirrors and outputs, unless its section names another command or commit. The sizes live in `sizing/design.tcl`, and the script accepts `-set name=value` to try a different value without editing the file, or `-design FILE` to read a whole other design file. `make crossings` runs the same report at the cross corners.

## How the figures are made

No device figure is typed in. For each corner the script writes one ngspice deck, with the kit's hv MOS, rppd and cmim libraries at that corner. The deck sweeps the gate of every device the design uses and saves gm, gds, the intrinsic and overlap capacitances and the drain current at each step. The output devices of both amplifier outputs also get a drain sweep at a ladder of gate voltages, so that a mirror output can be taken at its own drain voltage rather than at that of its diode. The deck also measures one rppd unit, with both ends driven together against its body, and one cmim unit. The pass array and the follower are taken from their own schematics, `schematic/pass_array.spice` and `schematic/follower_iso.spice`. Each deck runs in `build/sizing/<corner>/` on one thread (`set num_threads=1`, because ngspice otherwise starts two threads for every run), three corners at a time (`-jobs N` sets another count), and is not run again while its text and outputs are unchanged. The tests reuse these folders, so a test of a planted design with the same device sizes runs no deck of its own. A figure at a given current is interpolated in the log of the current between two sweep steps. Conductances are taken as magnitudes, while every capacitance keeps the sign the model gives it, so that the small negative intrinsic gate-drain capacitance of a saturated device (-7.6 fF for the pass array at slow_hot and 3.3 V) enters the sums as it is. A garbled or missing sweep, a short row, an ngspice `Error:` line anywhere in the log, or a missing printed value stops the script with a message that names the file.

At each point the script first solves the DC state of the amplifier (see "DC balance" below) and then takes the small-signal model at that state. The loop is cut at the amplifier's inverting input. The forward path is solved by nodal analysis of `vout`, the pass gate and, when it is off its rail, the main output `vout1`. Each entry is a polynomial in s, and the transfer follows from Cramer's rule. That path is then multiplied by two factors. The first is the amplifier's own poles, at the gm-boost diodes and at the first-stage loads, with the pole-zero pair of the mirror that turns half the signal round. The second is the divider, modelled as six RC sections (one per group of the ladder) with the feed-forward capacitor across the group above the tap. The roots of each factor are found apart, and the phase margin is read from the unwrapped phase, as a sum over the roots. A loop whose DC gain is negative is an error and is never given a margin.

Each point line has the form that other scripts read:

```
corner=slow_hot vin=3.3 iload=0 mode=light poles_hz=... zeros_hz=... ugf_hz=7293 pm_deg=65.43 offset_mv=0.1585 follower_ua=0.0001019 pulldown_ua=0.00305 sink_ua=0.0001003 second_ua=0.01018 second_net_ua=-1.589e-06 steer=0.001144 ...
```

A left-half-plane root is printed with a minus sign, and a right-half-plane root with a plus sign. `second_ua` is the standing current of each second-output device, `second_net_ua` what the second output gives into the gate at the solved state, and `steer` the part of the steering pair's tail that reaches the sink.

## The main output and its sink

The follower's sink copies the main output's pull-down, as M20 copies M18 in the reference thesis, at 25 times its current. At light load the main output sits at its top rail. A pull-down fed by a plain mirror from the first stage still carries its full share of the first-stage current there, so the sink pulls tens of nanoamperes from the gate, and only the second output can balance it. That takes a large input error. With the steering pair moved out of the way (`tclsh sizing/sizing.tcl -set steer_drop=-1 -set second_n_cascode=0`) the no-load point at typical, 1.4 V needs 78.5 mV of input error, near the 75.5 mV of the design review.

Two ways to starve the sink were weighed.

- Floating class-AB control of the main output. Its bias line stacks an NMOS and a PMOS gate-source voltage and a saturation voltage, which the report prints per corner as a `classab` line for the main output's devices. At ss, -40 °C (`make crossings` at commit bd31e1d, corner `ss_cold`) the stack is 1.308 V at the main output's 3.06 nA at no load and 1.748 V at its 603 nA at 10 mA, and even at typical it reaches 1.567 V at 10 mA (`make sizing` at bd31e1d). The 4 um by 1 um devices of commit c14b9bb, where the choice was made, gave 1.269 V, 1.636 V and 1.437 V. It does not fit at 1.4 V over the load range. A weak-inversion class-AB loop also keeps the idle device at about half of its quiescent current, which would leave the sink far from starved.
- A steering pair. We chose this one.

The steering pair is two NMOS devices (4 um by 1 um) whose tail is a copy of the main output's pull-down. One gate is at `vout1` and its drain goes to `vin`. The other gate is at `v_steer`, 0.35 V below the top of `vout1`'s range, and its drain feeds the sink's mirror. The top of the range is `vin` less two saturation voltages of the cascoded pull-up. While `vout1` sits at its rail, the tail goes to `vin` and the sink starves. Once `vout1` falls toward `v_steer`, the tail moves into the sink. At 1.4 V in its gates sit between 0.73 V and 1.24 V over the locked corners. The script takes the pair from its gate sweep with the source on the body, and whether its tail and the sink's mirror keep their saturation at 1.4 V is for the amplifier's schematic to show. The pair's signal moves the sink in the loop's own sense (a falling `vout1` pulls the gate down), so the loop model carries it as a transconductance from `vout1` to the gate beside the follower's, printed as `g_steer_us` on the `detail` line.

The second output's pull-down sits at the gate's voltage, up to 3.2 V at 3.3 V in, while its diode sits near 0.4 V. A short device copies its diode badly there. A 4 um by 1 um hv NMOS gives over 40 % more than its diode at the same gate voltage, which alone needs more than 10 mV of input error at no load and 3.3 V. So the second output's devices are 2 um long, and its pull-down has a cascode. They are 10 um by 2 um in ten fingers, mirrored from the first-stage loads and mirror of 20 fingers, so that the ratio of 0.5 is a count of fingers. The drawn amplifier makes every mirror ratio that way, as a count of equal 1 um fingers (the main output's 0.15 is 3 of the 20), so that no ratio depends on how the kit's devices scale with width. At slow_hot, 3.3 V and no load the cascoded pull-down gives 0.035 % more than its diode and the pull-up 0.30 % less (`e_down=1.000350` and `e_up=0.997020` in `make sizing` at commit bd31e1d). Before commit bd31e1d these devices were 4 um by 4 um in one finger, mirrored from loads of two fingers. The pull-up is not cascoded, because the pass device needs only 0.1 V to 0.25 V of source-gate voltage at no load in the hot corners, which is all the room the pull-up has.

## DC balance

The first stage carries `D = tail (1 + boost) / 2` per side. An input error splits it as `D (1 + x)` toward the pull-ups and `D (1 - x)` toward the pull-downs. The second output gives `m2 D (1 + x)` up and `m2 D (1 - x)` down into the gate, each scaled by its drain factor from the drain sweeps. The main output's pull-down carries `m1 D (1 - x)`, and the sink is 25 times that times the part `f` of the steering pair's tail that reaches it. The follower gives its current at `vout1 - v_gate`.

Off the rail, `vout1` is found where the gate's currents balance, and `x` is only what the cascoded main output needs to hold `vout1` there. On the rail, `vout1` is taken at the top of its range, the least it can be there, which gives the largest sink, and `x` follows from the gate's balance. The input error is then the gate voltage difference that splits the input pair's sweep as `(1 + x) : (1 - x)`. A split of 0.999 or more, or any failed lookup, stops the script with a message that names the point.

| mode | state | small-signal model |
|---|---|---|
| light | `vout1` on its top rail, the sink starved | vout and gate; `cc` hangs from the railed `vout1` |
| handover | `vout1` off its rail, the steering pair passes less than 0.9 of its tail | vout, gate and `vout1`, the follower and the steering pair both driving the gate |
| heavy | `vout1` off its rail, the pair passes 0.9 or more | as handover |

With the chosen threshold `vout1` leaves its rail at no load at every corner but slow_hot at 3.3 V (from 10 uA there), and no locked point reaches heavy mode. At 10 mA the pair passes 0.015 to 0.193 of its tail, so the sink carries 0.26 uA to 2.8 uA rather than the 15 uA of a full copy (`make sizing` at commit bd31e1d).

### Worked point: slow_hot, 3.3 V, no load

This is the worst point of the report. Its `balance` line gives the branch currents at `x = 0`, with their drain factors (`make sizing` at commit bd31e1d):

| branch | current |
|---|---|
| second output up, `u` | 10.15 nA |
| second output down, `d` | 10.184 nA |
| follower, `F` | 0.10188 nA |
| sink, `S` | 0.10029 nA |
| tail of the input pair | 20.361 nA |
| input pair's n Vt (id / gm at half the tail) | 49.813 mV |

The gate balances when `u (1 + x) - d (1 - x) + F - S = 0` (the sink's own small change with `x` left out), so `x = (d + S - u - F) / (u + d + S)` = 0.03241 / 20.434 = 0.0015861. The report gives 0.0015892 (+0.20 %) from its unrounded currents, whose small difference the printed five digits carry only roughly. A pair in weak inversion splits as `exp(V / n Vt)`, so the input error is `2 n Vt atanh(x)` = 2 × 49.813 mV × 0.0015861 = 0.15801 mV. The report gives 0.1585 mV (+0.31 %), and `tests/cases/sizing/hand_point.tcl` holds it within 5 %. A copy of the design whose sink is ten times larger must fail that test. The two figures of the balance line that come from the script's own device models are held to a second ngspice simulation by `tests/cases/sizing/balance_sim.tcl` (figures at commit 67c34d7): the pull-up's drain factor (0.998263 against 0.998224 simulated) and the part of the steering pair's tail that reaches the sink (0.0011442 against 0.0011449), with the pair's two devices and an ideal tail at the node voltages the line prints. Those are of the earlier 4 um by 4 um second output. At commit bd31e1d the figures are 0.997020 against 0.996970 and 0.0011444 against 0.0011452 (`tclsh tests/run.tcl tests/suite/sizing_balance.tcl`). Planted copies with the steering part doubled, or the drain error doubled or turned to the other sense, must fail it.

## Verdict

After the report, the script judges it. A point under 45°, a point whose input error is 1 mV or more in either sign, a budget over 20 uA and a fault band that stays inside ±2 % are misses. A miss is listed only by a row of its own in `signoff/pending`, one row for one miss:

| miss | row |
|---|---|
| phase margin | `manlo:sizing:<corner>:<vin>:<load>`, for example `manlo:sizing:slow_hot:3.3:3m`, or `manlo:sizing:<corner>:<vin>:<mode>/<mode>` at a boundary |
| input error | `manlo:sizing:offset:<corner>:<vin>:<load>` or `...:<mode>/<mode>` |
| budget | `manlo:sizing:budget:<corner>` |
| fault band inside ±2 % | `manlo:sizing:fault:<corner>` |

A listed miss prints as `listed miss`, and any other as `MISS`. The run exits with 1 when a miss has no row, or when a `manlo:sizing:` row has no miss under it, so `make`, `make test` and `make check` stop there. The last line is `sizing: PASS`, `sizing: OPEN` (every miss listed) or `sizing: FAIL`. `make sizing` at commit bd31e1d ends in `sizing: OPEN`, with one listed miss, the fault band at fast_cold (0.999 % to 1.905 %).

The judge reads the whole report. Every fixed point of the design (each corner, supply end and load of `sizing/design.tcl`) must be there exactly once, with its thesis form (see "The thesis's loop forms"), and one budget line and one fault line per corner. Wherever two neighbouring fixed loads of a corner and supply are in different modes, the report must hold a boundary line between them, and a boundary where the fixed loads show no change is an error. A boundary line carries both sides of the bisected pair, the side with the least margin as its own figures and the other, a microampere away, as `other_pm_deg` and `other_offset_mv`. Both sides are judged, and a miss on the far side is listed under the boundary's row with `:far` appended (`manlo:sizing:slow_hot:3.3:light/handover:far`). A line of a kind the judge does not know stops it, an indented line too.

Figures that no working model can give stop the judge as well. Every figure must be finite (`1e999` reads as a number in Tcl and is refused), a margin must lie within ±180°, no current, undershoot, overshoot or budget may be negative, and a fault band's low end may not lie above its high end. `tclsh sizing/sizing.tcl -judge FILE` judges a saved report the same way, and `-pending FILE` reads another pending list, which the tests use. The row `manlo:sizing:second_sim_undershoot` belongs to the step model's second simulation (see "Second simulation") and is left alone by the report's judge.

The tests of planted designs run only the part of the script that they need. `-corner NAME` runs one corner, `-parts loop,steps,startup,budget,fault` runs some of the report's parts, and `-steps NAME,...` runs only the named load steps. Such a partial run judges what it ran and ends with `sizing: PARTIAL` (or `sizing: FAIL`), never with `PASS` or `OPEN`, and a pending row of a part, corner, supply end or load step it left out is not called unused. `make sizing` always runs the whole report.

## Mode boundaries

A margin can dip where the model changes from one mode to the next, and no fixed load list samples that. So at every corner and supply end the script bisects between each pair of neighbouring fixed loads whose modes differ, down to 1 uA, and prints the side of the last pair with the least margin as an `at=boundary` line. The line names both modes and the fixed load it follows, and gives the other side's load, margin and input error:

```
corner=slow_hot vin=3.3 iload=0u at=boundary between=light/handover after=0 other_iload=1u other_pm_deg=76.26 other_offset_mv=0.0169 mode=light ... pm_deg=65.43 offset_mv=0.1585 ...
```

At the locked corners there is one boundary, between 0 and 1 uA at slow_hot and 3.3 V, where the margin steps from 65.43° on the rail to 76.26° off it and the input error falls from 0.1585 mV to 0.0169 mV (`make sizing` at commit bd31e1d). At the cross corners the far sides of the six boundaries reach 77.00° to 82.34° with at most 0.0176 mV (`make crossings` at commit bd31e1d).

## Chosen sizes

These are the sizes of commit bd31e1d, at which the mirrors were given equal fingers for the drawn amplifier.

| part | value | reason |
|---|---|---|
| output capacitor | 42 cmim units of 40 um by 40 um, 101 pF at typical | about 42 units, as planned, to keep extraction short |
| divider | 6 groups of 38 rppd units, 1 um by 20 um, 1.19 Mohm at typical, 0.68 pF | tap between the fifth and sixth group; no feed-forward capacitor, see "Compensation" |
| pass device | 8 by 16 fingers of 11 um by 0.4 um (1408 um) | already drawn; see below |
| `cc2`, pass gate to vout | 3 pF | sets the crossover at light load |
| `cc`, `vout1` to vout | 2 pF | sets the crossover once the follower drives |
| amplifier tail | 20 nA plus 0.1 of the sensed current, sense ratio 1:250 | the adaptive bias makes the crossover follow the output pole |
| input pair, gm-boost pair | hv NMOS 40 um by 2 um each side (four units of 10 by 2), boost equal to the pair | weak inversion; the boost pair halves the effect of the planted half-width fault |
| first-stage loads, mirror | hv PMOS and NMOS 20 um by 2 um in 20 fingers | the finger of 1 um by 2 um is the unit of every output mirror |
| main output | mirrored at 0.15 of the first-stage current, devices 3 um by 2 um in 3 fingers, cascoded | a small ratio keeps the crossover low once the follower drives |
| second output | mirrored at 0.5, devices 10 um by 2 um in 10 fingers, the pull-down cascoded | see "The main output and its sink" |
| steering pair | hv NMOS 4 um by 1 um, threshold 0.35 V below the top of `vout1` | see "The main output and its sink" |
| follower sink | 25 times the part of the main output's pull-down that the steering pair passes | |
| follower | hv NMOS 100 um by 0.5 um, body on its source | the drawn `follower_iso` |
| transient paths | a pull-down detector at 4 uA with six gate legs and two `vout1` legs, a pull-up detector at 0.6 uA through a 1:512 copy of the pass array, a comparator on the tap at 1 uA | see "Transient paths and start-up" |

## Phase margin and input error

All 60 fixed points and the boundary reach 45°, and every input error is below 1 mV. The worst margin is 65.43° at slow_hot, 3.3 V, no load, and the worst input error is 0.1585 mV at the same point (`make sizing` at commit bd31e1d, as is the table). On the schematic, fast_cold at 3.3 V and 10 mA falls below 45°, where the model gives 67° or more.

| corner | vin | lowest margin (load) | highest margin (load) | largest input error (load) |
|---|---|---|---|---|
| typical | 1.4 | 69.35° (0) | 86.96° (100 uA) | 0.0077 mV (5 mA) |
| typical | 3.3 | 69.12° (0) | 86.82° (100 uA) | 0.0511 mV (10 mA) |
| slow_hot | 1.4 | 67.13° (0) | 92.03° (5 mA) | 0.0070 mV (5 mA) |
| slow_hot | 3.3 | 65.43° (0) | 91.48° (10 mA) | 0.1585 mV (0) |
| fast_cold | 1.4 | 71.99° (0) | 86.07° (100 uA) | 0.0094 mV (5 mA) |
| fast_cold | 3.3 | 67.00° (7 mA) | 86.01° (100 uA) | 0.0594 mV (10 mA) |

At no load the crossover is 7 kHz to 15 kHz, set by `cc2` and the second output at the minimum tail, against a second pole near 18 kHz (slow_hot). Off the rail the follower and the steering pair both feed the gate from `vout1`, which `cc` holds as an integrator, and the margin stays above 70° everywhere but at no load and at fast_cold, 3.3 V, 5 mA and 7 mA (67.91° and 67.00°). With the real ladder the divider's lowest pole lies at 1.5 MHz (slow_hot) to 2.0 MHz (fast_cold), and the crossover of the heaviest loads comes close to it (1.7 MHz at fast_cold, 3.3 V, 10 mA), so it enters their margin. The thesis's table 3.4 (capacitorless LDO) gives 66.94° to 103.25° over its corners, although the text below the table gives 65.94° as the lowest, and the report prints the table beside ours for comparison only.

### Worked loop point: slow_hot, 3.3 V, no load

`vout1` is on its rail, so the loop is the two-node Miller loop of the gate and `vout`. The report's `detail` line gives the small-signal figures (`make sizing` at commit bd31e1d):

| figure | value |
|---|---|
| gm of the pass device, `gm_p` | 16.627 uS |
| conductance at vout (pass gds and divider), `g_o` | 0.85651 uS |
| conductance at the gate, `g_g` | 0.0024114 uS |
| capacitance at vout, `C_o` | 111.53 pF |
| capacitance at the gate, Miller part included, `C_g` | 4.394 pF |
| Miller capacitance, `cc2` and the pass gate-drain, `C_m` | 3.2243 pF |
| `cc` to the railed `vout1` | 2 pF |
| transconductance into the gate, `Gm` | 0.20538 uS |
| divider ratio, `beta` | 0.83333 |

The loop gain at DC is `beta Gm gm_p / (g_g g_o)` = 1378, or 62.78 dB. The denominator is `a0 + a1 s + a2 s^2`, with `C_o' = C_o + C_m + cc` = 116.75 pF. Then `a0 = g_o g_g` = 2.065e-15, `a1 = g_o C_g + g_g C_o' + gm_p C_m` = 5.766e-17 and `a2 = C_o' C_g - C_m^2` = 5.026e-22. The gate pole `a0 / a1` is at 5.701 Hz, the second pole `a1 / a2` at 18.26 kHz, and the right-half-plane zero `gm_p / C_m` at 820.7 kHz. With these three roots the gain crosses unity at 7295 Hz, with a margin of 67.76°.

| figure | by hand | report | deviation |
|---|---|---|---|
| gate pole | 5.701 Hz | 5.703 Hz | +0.03 % |
| second pole | 18.26 kHz | 18.25 kHz | -0.04 % |
| right-half-plane zero | +820.7 kHz | +820.7 kHz | 0.0 % |
| DC gain | 62.78 dB | 62.8 dB | +0.03 % |
| unity-gain frequency | 7295 Hz | 7293 Hz | -0.03 % |
| phase margin | 67.76° | 65.43° | -3.43 % |

The report's margin is lower because the amplifier's poles and the divider take 2.3° more at the crossover. `tests/cases/sizing/hand_point.tcl` holds the report to these figures within 5 %. The same script also checks the balance above, the equation-11 width from the printed KP, and the budget total from its branches. Planted copies of the report with the unity-gain frequency doubled, the gate pole swapped with the second pole, or the zero moved to the left half plane must fail it.

### The thesis's loop forms

The reference thesis gives the loop of its LDO in two forms (chapter 3.4, numbered 2.9 and 2.10 in its text). At light load the main output is disconnected, the second output drives the pass gate, and the loop is `Gm gm_MP R_L R_out2 / ((1 + s C_L R_L)(1 + s C_G,MP R_out2))`, with the output pole `1/(C_L R_L)` dominant. Once the buffer conducts, the main output drives the gate through it and `C_C` splits the poles, and the loop is `Gm gm_MP R_L R_out1 / ((1 + s C_GG,Buf C_L / (gm_MP C_C))(1 + s gm_MP C_C R_out1 R_L))`. The report prints one `thesis_tf` line beside every point line, with the form that the point's mode calls for (2.9 where `vout1` sits on its rail, 2.10 elsewhere), our values, the two poles in the order of the thesis's factors (`p1_hz`, `p2_hz`), the DC gain, the crossover and the margin, and the full model's margin (`model_pm_deg`) beside them. The thesis leaves the divider out of both forms, and we take the gain with its DC ratio of 0.83333 so that the margins compare.

| symbol | our value |
|---|---|
| `Gm` | the transconductance of the output that drives, the second output's for 2.9 and the main output's for 2.10 |
| `gm_MP`, `R_L` | the pass device's gm, and its gds with the divider's conductance, at the point |
| `R_out1` | the cascoded main output |
| `R_out2` | the pass gate's own resistance, the second output's with the follower and the starved sink beside it |
| `C_L` | the cmim array with half the divider's capacitance |
| `C_G,MP` | the pass device's gate capacitance, overlaps included, without `cc2` |
| `C_GG,Buf` | the follower's gate capacitance |
| `C_C` | `cc` |

The forms hold where their poles are far apart and nothing else comes near the crossover. At typical, 1.4 V and 10 mA, equation 2.10 gives 89.95° against the full model's 84.10°. The difference is the divider's lowest pole (1.5 MHz to 2.0 MHz over the corners) and the amplifier's own poles, which neither form carries. They do not hold at light load with 100 pF. The thesis keeps the output pole dominant with its 1 uF, which at 1.17 Mohm puts it near 0.14 Hz. With our 111.5 pF it lies at 1.22 kHz, above the gate pole of 307 Hz that the 415 Mohm of the starved gate sets even without `cc2`, so equation 2.9 gives 3.86° at slow_hot, 3.3 V, no load, where the full model gives 65.43° with `cc2` as a Miller capacitor across the pass device. Our main output leaves its rail already at no load at every other locked point, and there equation 2.10 reads 89.59° at typical, 1.4 V, no load, against 69.35°, because its second pole `gm_MP C_C / (C_GG,Buf C_L)` assumes a pole splitting that the 41 kHz of `gm_MP / C_L` at 26 uS does not give. (`make sizing` at commit bd31e1d, 1 of the 60 forms of equation 2.9.)

One point of each form is worked by hand from the values the report prints (`make sizing` at commit bd31e1d). The crossover is the root of `(1 + f^2/p1^2)(1 + f^2/p2^2) = A^2`, a quadratic in `f^2`, and the margin is 180° less the phase of both poles there.

| figure | 2.9, slow_hot, 3.3 V, no load | 2.10, typical, 1.4 V, 10 mA |
|---|---|---|
| values | `Gm` 0.20438 uS, `gm_MP` 16.627 uS, `R_L` 1167.5 kohm, `R_out2` 414.7 Mohm, `C_L` 111.53 pF, `C_G,MP` 1.2509 pF | `Gm` 13.065 uS, `gm_MP` 31.901 mS, `R_L` 41.327 ohm, `R_out1` 2087.2 Mohm, `C_L` 101.41 pF, `C_GG,Buf` 0.09976 pF, `C_C` 2 pF |
| `p1` by hand (report) | 1222.3 Hz (1222.3 Hz) | 1003.7 MHz (1003.8 MHz) |
| `p2` by hand (report) | 306.81 Hz (306.81 Hz) | 28.919 Hz (28.919 Hz) |
| DC gain `A` by hand (report) | 1371.1, 62.74 dB (62.74 dB) | 29959, 89.53 dB (89.53 dB) |
| crossover by hand (report) | 22.658 kHz (22.66 kHz) | 866.40 kHz (866.4 kHz) |
| margin by hand (report) | 3.86° (3.86°) | 89.95° (89.95°) |

`tests/cases/sizing/thesis_hand.tcl` holds both lines to these figures within 2 %, and copies of the report with the two poles of either line swapped must fail it. The judge requires one well-formed `thesis_tf` line at every point, of the form that the point's mode calls for.

## Attempts

Each attempt below is reproduced by the command given, on commit ead69ba. Those figures are of the sizes before commit bd31e1d (loads and mirror of two fingers, a 4 um by 1 um main output and a 4 um by 4 um second output), and with the present sizes the chosen row reads 0.1585 mV, 65.43° and 0.26 uA to 2.8 uA (`make sizing` at commit bd31e1d).

The threshold of the steering pair, with the rest of the design as committed:

| attempt | command | worst input error | worst margin | sink at 10 mA |
|---|---|---|---|---|
| sink from a plain mirror | `-set steer_drop=-1 -set second_n_cascode=0` | 78.5 mV (typical, 1.4 V, 0); the run stops at 2 mA, where the pair's sweep cannot place a 1.1 V difference | 30.97° (typical, 1.4 V, 0) | |
| threshold 0.1 V, no cascode | `-set steer_drop=0.1 -set second_n_cascode=0` | 41.66 mV (slow_hot, 3.3 V, 0), 15 points at 1 mV or more | 55.08° | 12.3 uA to 16.8 uA |
| threshold 0.1 V | `-set steer_drop=0.1` | 40.29 mV, 15 points | 55.09° | 12.3 uA to 16.8 uA |
| threshold 0.25 V | `-set steer_drop=0.25` | 3.22 mV, 2 points | 64.83° | 3.7 uA to 8.9 uA |
| threshold 0.3 V | `-set steer_drop=0.3` | 1.056 mV, 1 point | 65.26° | 1.6 uA to 6.7 uA |
| threshold 0.35 V (chosen) | `make sizing` | 0.1885 mV | 65.44° | 0.67 uA to 4.7 uA |

A larger threshold starves the sink better on the rail and gives the follower less bias at full load. At 0.35 V the follower still has 235 mV to 311 mV of headroom at 10 mA (203 mV to 272 mV at commit bd31e1d). Doubling the second output instead (`-set steer_drop=0.3 -set second_mirror=1.0`) halved the input error (0.5726 mV) but cost 16° at no load (49.53°).

### Compensation

With the real ladder and the steering pair, the compensation was chosen again in three recorded attempts:

1. `make sizing` (`cc` 2 pF, `cc2` 3 pF, no feed-forward capacitor): worst 65.44° at slow_hot, 3.3 V, no load.
2. A feed-forward capacitor of 0.3 pF across the upper ladder (`tclsh sizing/sizing.tcl -set feedforward_cap=0.3e-12`): worst 65.46°. The worst point sits at no load, where the crossover (7 kHz) is far below the divider's pole, so the capacitor buys nothing there.
3. Less `cc2`, for a lighter gate in the load steps (`-set cc2=2e-12` and `-set cc2=1.5e-12`): worst 55.98° and 48.79°, both at slow_hot, 3.3 V, no load. Less `cc` (`-set cc=1e-12`) gives 60.39° at fast_cold, 1.4 V, 10 mA.

These attempts are of the earlier sizes as well, and at commit bd31e1d the first gives 65.43° at the same point. We kept `cc` 2 pF and `cc2` 3 pF without a feed-forward capacitor, which leaves 20° of room at the worst point for what extraction adds. The load-step issue may trade some of it for a lighter gate.

## Cross corners

`make crossings` runs the report at eight cross corners: ss at -40 °C and ff at 125 °C (each with the passives of its process's locked corner), sf and fs at -40 °C and at 125 °C (typical passives), ss at 125 °C with `res_bcs` and `cap_bcs`, and ff at -40 °C with `res_wcs` and `cap_wcs`. It writes `build/sizing/crossings.txt`, judges margin and input error under `manlo:crossing:` rows, and does not run in CI. At commit bd31e1d:

| corner | lowest margin | largest input error | follower headroom at 3.3 V, 10 mA |
|---|---|---|---|
| ss_cold | 65.90° (3.3 V, 0) | 0.0551 mV (3.3 V, 7 mA) | 238 mV (sink 0.43 uA) |
| ff_hot | 71.42° (3.3 V, 0) | 1.5798 mV (3.3 V, 0), a miss | 192 mV (0.76 uA) |
| sf_cold | 61.14° (3.3 V, 10 mA) | 0.0614 mV (3.3 V, 10 mA) | 198 mV (0.10 uA) |
| sf_hot | 68.36° (3.3 V, 0) | 1.0560 mV (3.3 V, 0), a miss | 162 mV (0.43 uA) |
| fs_cold | 68.85° (3.3 V, 0) | 0.0607 mV (3.3 V, 10 mA) | 267 mV (1.15 uA) |
| fs_hot | 69.81° (3.3 V, 0) | 0.0480 mV (3.3 V, 10 mA) | 234 mV (1.65 uA) |
| ss_hot_bcs | 71.56° (3.3 V, 0) | 0.0481 mV (3.3 V, 10 mA) | 203 mV (0.95 uA) |
| ff_cold_wcs | 64.44° (3.3 V, 7 mA) | 0.0594 mV (3.3 V, 10 mA) | 226 mV (0.26 uA) |

In the model every cross-corner point reaches 45°. The schematic's margins below 45° at -40 °C stand as `manlo:crossing/schematic:` rows, which `make crossings` does not read, because it judges the model and would fail them as rows with no miss. At ff, 125 °C and 3.3 V the pass device leaks nearly the whole divider current and needs only 0.107 V of source-gate voltage at no load (`vgate_v=3.1933`). The second output's pull-up runs at that voltage and gives 3.5 % less than its diode (`e_up=0.9647`), which takes 1.58 mV of input error (the point and the boundary beside it). Both stand as `manlo:crossing:` rows. sf, 125 °C, 3.3 V misses for the same reason with 1.056 mV (`e_up=0.9854` at 0.133 V). With the earlier 4 um by 4 um pull-up it was just inside at 0.999 mV (`e_up=0.9885`, `make crossings` at commit bc285ce), and the pull-up of 2 um length copies its diode a little less well at so small a voltage. The review's 37.6° at sf, 125 °C, 6.9 mA came from a hand-over in which the railed main output's sink drove the gate, which the steering pair has removed.

Since commit cbd205c `make crossings` also judges the step model's load steps and start-ups and the budget at the cross corners. Every start-up stays within 57.22 mV of overshoot and +1.817 % of final error, and the budget within 9.979 uA to 10.274 uA (`make crossings` at commit bd31e1d). One load step misses: the full step at ss, 125 °C with the best-case passives (the least output capacitance), 1.4 V, falls 154.69 mV. It is listed as `manlo:crossing:undershoot:ss_hot_bcs:1.4:full`. The detector is not biased higher for a corner that sign-off does not run.

## Pass device

The reference paper sizes the pass device from the square-law dropout relation (section IV.C, equation 11), `W = 2 I L / (KP V^2)`. We take KP from the kit's model in saturation at 10 mA and 3.3 V, as `gm^2 / (2 I W/L)`. At 150 mV and 10 mA this asks for 11.2 mm at typical and 15.5 mm at slow_hot. The model, with 1.4 V of gate drive in the linear region, needs 863 um at typical and 1109 um at slow_hot. The relation is 12.9 to 13.9 times too large, because it takes the whole drop as overdrive at the edge of saturation, while a fully driven pass device sits deep in its linear region. The drawn 1408 um drops 84.6 mV, 113.0 mV and 64.0 mV at 10 mA at typical, slow_hot and fast_cold (routing not included).

## Transient paths and start-up

These are the circuits that carry the load steps and the start-up (R1, R16, R22, R23, R26 of the design review). They are chosen here, in the sizing script, so that the amplifier's schematic has a target that a model has already shown to work. Every size is in `sizing/design.tcl` (`det_n` to `cmp`, and the `down`, `up` and `startup` entries). Unless another command is named, the figures of this section come from `make sizing` at commit cbd205c.

**Pull-down detector.** An hv NMOS common-source stage, `det_n` 40 um by 1 um, whose gate `sense_down` is coupled to `vout` by 0.5 pF. Its source is at ground, so a rising `vin` cannot fire it. A first try with a PMOS input referred to `vin` fired on the start-up ramp, because a rising `vin` looks to it like a falling `vout`. A quarter-width replica sets `sense_down` where `det_n` would carry 1.3 times (`sink_ratio`) the stage's bias of 4 uA, and one p-type unit (`up_unit`, 2 um by 0.5 um) carries the 4 uA into the output `out_down`. At rest the input wants more than the load gives, so `out_down` sits near ground. Once `vout` has fallen about n Vt ln 1.3 (10.3 mV to 16.0 mV over the corners, the `paths` lines), the input carries less than the load, and the load's current charges `out_down`. That is the gain: a weak-inversion device at 5 nA needed about six n Vt (R23), and this stage needs a quarter of one before its whole bias drives the legs. A diode `det_clamp` (0.3 um by 1 um) bounds `out_down` where it takes the load's whole current. The plan put such a stage at 1 uA to 2 uA. At 2 uA the full step at 1.4 V falls 204.32 mV at slow_hot and 153.07 mV at typical (the `study ... down_rest_ua=2` lines), both past 150 mV, so the stage runs at 4 uA. That costs 6.3 uA of the budget with its replica and bias, against the plan's 1 uA to 2 uA for both detectors, and the total stays at half the 20 uA limit.

**Pull-down legs.** Six `leg` units (hv NMOS 2 um by 0.45 um) on the pass gate and two on `vout1`, all with their gates on `out_down`. The `vout1` leg (R22) pulls `vout1` down with the gate, so the follower stays near its bias while the gate falls. In the full step at 1.4 V the follower then peaks at 3.0 uA to 7.3 uA, and `vout1` falls to 0.61 V to 0.80 V.

**Hold and clamp (R16).** `sense_down` is held by a p-type source follower, `det_hold` 2 um by 2 um, biased at 50 nA from `vin`. When `sense_down` falls, the follower turns off and only the 50 nA pulls it back, so a fall of `vout` faster than 50 nA (1 - 1/1.3) / 0.5 pF = 23.1 mV/us keeps the pull-down firing (`down_rate_mv_per_us` of the `paths` lines). A step from no load to 10 uA reaches that rate within 3 us. When `sense_down` rises, the follower conducts exponentially, which clamps the node's swing away from firing to a few n Vt. The hold was 10 nA at first. Then its firing rate was only 4.6 mV/us, below the 9 mV/us at which the divider alone discharges `vout` at no load, and in the start-up model the pull-down fired again and again while `vout` was high.

**Pull-up.** An hv NMOS stage, `up_n` 20 um by 1 um at 0.6 uA, its gate `sense_up` coupled to `vout` by 0.5 pF and held by an n-type follower (`up_hold` 2 um by 2 um, in its own p-well with its body on its source) at 10 nA. Its p-type load gives twice its rest current, so its output `out_up` sits near `vin` and falls once `vout` has risen n Vt ln 2. `out_up` drives a switch of four `up_unit`, and the switch's current reaches the gate through a diode-connected copy of the pass array at 1:512 (2.75 um by 0.4 um). The copy carries 1/512 of what the pass device would carry at the same source-gate voltage, so the pull-up fades as the pass device reaches its edge of conduction and cannot lift the gate above its no-load level.

**Start-up: a comparator on the tap (R26).** An hv NMOS pair, `cmp` 10 um by 2 um, with a 1 uA tail, and the `vref` side 1.35 times as wide. It trips once the tap is n Vt ln 1.35 above `vref`, 11.4 mV to 18.0 mV or 1.14 % to 1.80 % over the corners (`paths` lines). Its output, the difference of the two sides, is mirrored three times: four times into the pass gate, once into `vout1`, and eight times into `out_down`. The first lifts the gate while `vout` is high. The second lifts `vout1` too, which the amplifier pulled to ground while `vout` was low, so that the steering pair starves the sink again (R24). The third holds the pull-down off while `vout` is high. Without it the pull-down fired on each fall that followed a lift by the comparator, and at 3.3 V `vout` climbed in steps by several hundred millivolts within 10 us (exploratory runs of the model, not kept). A class-AB second output toward `vin` was the other choice in the plan. It would need a floating bias stack like the one R24 rejected (up to 1.64 V at ss, -40 °C with the earlier 4 um by 1 um main output, 1.75 V at commit bd31e1d), and it would change the loop at every load, while the comparator is off at every regulated point.

The paths cost 8.72 uA of the budget at no load and 1.4 V: the pull-down stage 4 uA, its input's replica 1.3 uA and its load's bias 1 uA, the pull-up stage and its biases 1.05 uA, the comparator and its bias 1.25 uA, and the holds 0.12 uA. The budget total is 10.06 uA at typical (see below).

### The step model

`sizing/lib/step.tcl` integrates seven nodes in time: `vout`, the pass gate, `vout1`, and the two nodes of each detector. It starts from the solved operating point at no load (or at 10 mA for the repeats after a release). Every device current comes from the corner's own sweeps. The pass array and the detector devices get grids of gate and drain voltage (`*_grid` in the device deck: drain to 3.4 V in 50 mV steps, gate to 3.4 V in 20 mV steps, linear in the drain voltage and logarithmic between gate steps). The follower comes from its gate sweep. The amplifier's outputs are the branch currents of the solved state. The input pair splits them as a weak-inversion pair (tanh of the input error over 2 n Vt, with n Vt = id / gm of the pair at rest). The tail follows the sensed pass current at once, and each output falls to nothing at its rail as a unit mirror output of the sweeps does. The steering pair's split is a table from the balance's own solver. The comparator is a weak-inversion pair with the n Vt of its sweep. The node capacitances are those of the sweeps: the pass array and the follower as the mean of their no-load and full-load values, because the gate sweeps that range in a full step. The legs are the mean of off and at their share of 80 uA, and each detector input's gate-drain capacitance couples its two nodes. The integrator is the second-order Rosenbrock method ROS2 with an embedded error estimate (0.2 mV per step), a Jacobian from differences every four steps, and steps that land on every corner of the load and `vin` waves. A run ends 2 us after its last edge, once `vout` has passed its lowest point and risen 1 mV above it. A run that gets no further within 40000 steps (`step_limit`) stops the script with a message, and so does a state outside a device's grid.

The model leaves out the amplifier's own poles (its first stage follows the input error at once), the headroom of the bias circuits at low `vin`, and mismatch. At 10 mA/us those poles are far slower than the paths. The start-up therefore starts at `vin` = 1.0 V, with `vout` there too and the gate and `vout1` at ground. That is the amplifier pulling the pass device fully on, the most charge the gate must then move.

### Load steps

At every locked corner and both supply ends, the report prints one `step` line per case. The cases are the full step 0 to 10 mA in 1 us from rest, the same step 1 us and 10 us after a 10 mA release (in 1 us), and the steps from no load to 10 uA, 20 uA, 100 uA and 1 mA with 1 us and 10 us edges. Each line gives the undershoot (below 1.2 V, over the whole run, the release and the wait included), when it fell after the last edge started, the highest `vout`, the follower's and the gate leg's peak currents, the lowest `vout1`, and the gate's distance from its final value 2 us after the last edge. Every undershoot is judged against 150 mV, and one above it would be a `manlo:sizing:undershoot:<corner>:<vin>:<case>` miss.

| corner, supply | full step | 1 us after a release | 10 us after | worst small step | highest `vout` above 1.2 V |
|---|---|---|---|---|---|
| typical, 1.4 V | 112.33 mV | 86.43 mV | 89.85 mV | 84.17 mV (10 uA, 10 us) | 184.95 mV |
| typical, 3.3 V | 96.50 mV | 64.97 mV | 66.68 mV | 54.79 mV (1 mA, 1 us) | 560.45 mV |
| slow_hot, 1.4 V | 147.49 mV | 91.17 mV | 90.02 mV | 100.64 mV (10 uA, 10 us) | 203.05 mV |
| slow_hot, 3.3 V | 127.90 mV | 64.56 mV | 59.37 mV | 70.66 mV (1 mA, 1 us) | 576.39 mV |
| fast_cold, 1.4 V | 91.27 mV | 78.45 mV | 93.70 mV | 65.75 mV (20 uA, 10 us) | 186.69 mV |
| fast_cold, 3.3 V | 77.12 mV | 59.04 mV | 74.75 mV | 44.55 mV (1 mA, 1 us) | 551.84 mV |

All figures are from `make sizing` at commit cbd205c, with the earlier sizes of the amplifier's outputs. At commit bd31e1d every undershoot of the table moves by 0.3 mV or less (147.51 mV for the full step at slow_hot, 1.4 V) and every highest `vout` by 1.4 mV or less. The worst undershoot is 147.49 mV, for the full step at slow_hot, 1.4 V, with 2.5 mV to spare. The small steps with 10 us edges fall further than those with 1 us edges, because the pull-down fires only once `vout` falls faster than the hold allows (about 23 mV/us). After a release the undershoot is mostly smaller than from rest, because `vout` is still high from the release's overshoot. The exception is the 10 us repeat at fast_cold, 1.4 V (93.70 mV against 91.27 mV). The 1 us repeat shows the clamp of R16 at work: the lowest `vout` comes 60 ns to 83 ns after the second edge starts at every corner, against 37 ns to 58 ns from rest.

The highest `vout` is the weakness of these paths. At 3.3 V the pull-down overdrives the gate, because its legs see up to 3.3 V of gate drive, and `vout` overshoots 290 mV to 330 mV after the full step. After a release the gate rises only as fast as the 1:512 copy lets it, and the overshoot of the repeats is 450 mV to 580 mV (157 mV to 203 mV at 1.4 V). Three changes were tried in exploratory runs of the model that are not kept in the repository, so no figure of them is given here. A stronger copy, 1:16, with the comparator routed through it, fought the pull-down after the full step and pushed the undershoot at slow_hot, 1.4 V well past 150 mV. At 1:64 the same arrangement did not settle at typical, 3.3 V. The comparator routed through the 1:16 copy also left a start-up overshoot several times the present one. None of the three was kept. The `overshoot` row is a stretch row and is not judged here, but it stays open as R30 with its own pending row (`manlo:case:release_overshoot`) until the amplifier's schematic limits the legs' drive at 3.3 V and the pull-up's speed after a release.

### Worked step: the ramp deficit by hand

For an ideal pull-down that gives the pass device the full 10 mA after tau, and nothing before, the undershoot is the ramp's deficit `k tau^2 / (2 C_out)`. With k = 10 mA/us, tau = 40 ns and C_out = 111.5 pF (slow_hot's output capacitance with half the divider's), this is 1e4 x (40e-9)^2 / (2 x 111.5e-12) = 71.75 mV, at 40 ns. `tests/cases/sizing/step_hand.tcl` runs the model's own integrator on that case and finds 71.74 mV at 40.0 ns. With tau = 60 ns and 100 pF it finds 180.00 mV. Both must agree within 5 %.

### Second simulation

`tests/cases/sizing/step_sim.tcl` holds the model to account at slow_hot, 1.4 V, for the full step from rest. The second simulation is an ngspice transient of the same nodes. It uses the real `pass_array` and `follower_iso` subcircuits and every detector, leg, switch and copy device of the kit. The amplifier's outputs, the sink, the comparator, the bias sources and the capacitances that belong to no drawn device are the model's own currents (as behavioural sources with the same formulas and tables) and capacitances. Two things are set in the deck itself and never taken from the model, so that a model with the wrong step or the wrong output capacitor cannot agree with it. The load step is the one of the `undershoot` row, 0 to 10 mA with a 1 us edge, and the output capacitor is the `cmim_array` of `sizing/design.tcl`, 42 `cap_cmim` instances of 40 um by 40 um, each written out, with half the divider's capacitance beside them. Both start from the model's rest state. At commit a598bfa the model gives 147.5 mV at 57.8 ns after the edge starts, with `vout1` 516.6 mV down, and ngspice gives 160.5 mV at 60.9 ns and 502.9 mV (`tclsh tests/cases/sizing/step_sim.tcl sizing/lib/step.tcl OUT`). The undershoot, the time of the lowest `vout` and the fall of `vout1` must each agree within 10 %. Copies of the model with a 2 us edge (`tests/faults/sizing_step_edge_2us.patch`, 120.4 mV) or with twice the output capacitance (`tests/faults/sizing_step_cout_doubled.patch`, 121.4 mV) must miss, and do. These copies and the one without the `vout1` leg leave the deck unchanged, so they reuse the ngspice output of the same deck from the first run of the build (`build/tests/step_sim_cache/`).

The ngspice figure is the nearer of the two to the circuit, because it carries the kit devices' own capacitances, and it lies past the 150 mV of the `undershoot` row. The second simulation therefore judges its own figure against 150 mV as well, against the pending list. Over the limit it is a miss, listed by the row `manlo:sizing:second_sim_undershoot` until the drawn transient paths meet the row at the transistor level, and a row with no miss under it fails the case. The design is not changed for it here, because the amplifier's transient paths are drawn and sized again against the `loadstep` bench. A planted copy of the model without the `vout1` leg (`tests/faults/sizing_step_no_vout1_leg.patch`) gives 144.4 mV at 57.8 ns with `vout1` only 334.6 mV down and must miss. Its undershoot misses by only 10.03 %, because at this point the follower turns on after the lowest `vout`, and the leg's effect before then reaches `vout` through `cc`. The fall of `vout1` is therefore compared as well.

### Start-up

For `vin` ramped from 0 to 1.4 V and to 3.3 V in 100 us at no load, the report prints one `startup` line per corner and ramp. It gives the highest `vout` above 1.2 V, the largest error of the last 50 us of a run that ends 1 ms after the ramp, and the gate's distance below `vin` at the end of the ramp. The first is judged against the `startup_overshoot` row (150 mV), and the second against the project's `startup_final` row (±2 %).

| corner | overshoot, 1.4 V ramp | final error | overshoot, 3.3 V ramp | final error |
|---|---|---|---|---|
| typical | 30.69 mV | +0.751 % | 42.76 mV | +1.400 % |
| slow_hot | 42.51 mV | +1.204 % | 58.42 mV | +1.818 % |
| fast_cold | 24.22 mV | +0.623 % | 34.77 mV | +1.165 % |

(`make sizing` at commit cbd205c, with the earlier sizes. At commit bd31e1d each overshoot is 0.1 mV to 2.6 mV lower, 57.65 mV at most at slow_hot and 3.3 V, and each final error within 0.01 % of the table.) Without the comparator the plan's R26 estimate was about 2.9 V at the 3.3 V ramp. The overshoot is now set by the comparator's threshold and by the time it needs to lift the gate from ground, about 1 V at up to 4 uA into 4.4 pF, while `vout` still follows `vin`. The final error stays positive, and in the model the amplifier never brings `vout` back. At 3.3 V the comparator holds `vout` on its threshold, and at 1.4 V `vout` settles below the threshold but still above 1.2 V.

Run longer, the 3.3 V start-ups never come back. At slow_hot `vout` holds at 1.22181 V to 1.22182 V (+1.818 %) from 700 us to 5 ms after the ramp, on the comparator's threshold of 1.798 %. The pass array's leakage (21 nA against the divider's 919 nA) and the sink (0.011 nA, still starved) play no part. What holds `vout` high is the model of the amplifier's outputs, which scales each output current by the drain factor of the DC balance and then again by the rail table of a unit device (the leg or `up_unit` at 1 uA, normalised at 0.6 V). At 3.3 V that table gives the second output's pull-down 2.24 times its current at the gate's 3.07 V and the main output's pull-down 1.41 times. With the comparator off the amplifier therefore balances only at x = 0.385, with `vout` at +4.03 %, and with the comparator on `vout` is caught at the threshold. Typical and fast_cold hold on their thresholds in the same way (+1.400 % against 1.381 %, +1.165 % against 1.141 %). At 1.4 V `vout` stays below the thresholds, but the same tables leave it at +0.60 % (fast_cold) to +1.10 % (slow_hot), where it has settled 3 ms after the ramp. A study copy of the model without the rail tables, which is not the design, settles instead. At slow_hot, 3.3 V it reaches 1.20346 V (+0.29 %) 5 ms after the ramp, held up by the legs' 0.57 nA of leakage at 125 °C less the pull-up's 0.16 nA. With those standing currents removed as well it reaches 1.19996 V, within 0.03 % of the DC balance's level of 1.20023 V, and at the other locked corners and ramps the copy ends within 0.12 % of that level. `tests/suite/sizing_startup.tcl` requires the end 5 ms after the ramp at slow_hot, 3.3 V to lie within 0.5 % of the DC balance's level. The copy meets it, and the model misses it as the listed miss `manlo:case:startup_holds_high`. The figures come from `tclsh tests/cases/sizing/startup_long.tcl CORNER RAMP 5e-3 100e-6` at every locked corner and both ramps, the same with `cmp_gain=0 cmp_vout1_gain=0 cmp_down_gain=0` added for the comparator off, and the same with `-step COPY/sizing/lib/step.tcl` for the study copy (`tests/cases/sizing/step_no_rail_tables.patch` applied with `patch -p1` to a copy of `sizing/` in COPY), with `gate_leg=0 vout1_leg=0 switch_units=0` added for the standing currents removed. All were run at commit b4719ed, with the earlier sizes, and were not run again.

`tests/cases/sizing/startup_hand.tcl` holds the start-up model to the charge balance of the gate. While `vin` ramps at 33 mV/us and `vout` holds its level, the gate must rise with `vin`, so the currents into it must charge its capacitance to `vout` and to ground, (3.224 pF + 0.057 pF) x 33 mV/us = 108.3 nA at slow_hot. From 60 us to 95 us of the 3.3 V ramp the model's gate currents average 110.6 nA, and the gate rises at 33.63 mV/us against `vin`'s 33.00 (commit cbd205c, with the earlier sizes). Both must agree within 10 %. A copy that drives the capacitances to `vin` in the wrong sense (`tests/faults/sizing_step_vin_sense.patch`) reads 198.2 nA and must fail. No second simulation of the start-up is built, so its figures stay estimates until the `startup` bench runs (`manlo:case:startup_tracking`).

## Quiescent current

At no load and 1.4 V the budget is 10.063 uA at typical, 9.967 uA at slow_hot and 10.185 uA at fast_cold, against 20 uA (`make sizing` at commit cbd205c, the same at commit bd31e1d). The transient paths and the comparator take 8.72 uA of it (see "Transient paths and start-up"), the divider 1.01 uA at typical and the bias input 0.25 uA. The amplifier at its 20 nA minimum tail draws about 0.08 uA. The steering pair's tail and the sink's mirror add 3 nA. The pass leakage at zero source-gate voltage is added as its own branch, as in the plan, although the pass device already carries the divider's current. At the eight cross corners the budget is 9.979 uA to 10.274 uA (the most at ff, 125 °C; `make crossings` at commit cbd205c, the same at commit bd31e1d), judged there against the same 20 uA. The typical total is printed beside the reference thesis's table 4.2 (433 uA to 617 uA, mostly its capacitance-scaling circuit), for comparison only.

## Half-width input-pair fault

The planted fault halves every unit on the divider side of the input pair. At 1.4 V and 10 mA each input device carries 2.01 uA, and at that current a half-width device needs 34.6 mV more gate-source voltage at typical. A second simulation of two devices side by side (`tests/cases/sizing/fault_sim.tcl`) gives 34.8 mV. The gm-boost pair shares the input, so the offset is that step times the main pair's part of the input transconductance. The sigma uses the kit's mismatch coefficients (threshold and current factor of the hv devices) for the input pair, the boost pair, the first-stage loads and their mirror. The faulted side has half the area.

| corner | vout shift | mean - 3 sigma | mean + 3 sigma | caught |
|---|---|---|---|---|
| typical | +1.73 % | +1.28 % | +2.19 % | yes |
| slow_hot | +2.23 % | +1.77 % | +2.68 % | yes |
| fast_cold | +1.45 % | +1.00 % | +1.91 % | no, a listed miss |

Without the fault, 3 sigma is 0.44 % of 1.2 V at every locked corner (`make sizing` at commit bd31e1d, as is the table). At fast_cold the faulted band stays inside ±2 %, so `spec:output_error` is not expected to catch the fault there. The design is not weakened to change that.

## Tests

`tests/suite/sizing.tcl` judges the report that the build has just written, holds it to the hand-worked point (its loop and its balance) and to the two hand-worked thesis forms, and checks the fault step against its second simulation. A copy of the design whose sink is ten times larger must fail the hand-worked balance (its loop at slow_hot alone), and a copy whose second output is a thousandth of the first stage, with the sink always on and ten times larger, must stop the run at a point that has no balance. The larger sink is needed because the railed follower's 0.12 nA alone keeps the split just under 0.999 at typical, 1.4 V, no load against the sink of 25 times. The bisection is tested on made-up modes with one change, two changes and none in an interval, and the pick of the side with the least margin in both orders.

The judge is tested on two saved reports of commit 6b7597d, the whole report of `make sizing` and the loop part of a copy of the design with `cc` at 0.2 pF (22 margin misses at 2 mA and above, worst 1.13° at fast_cold, 1.4 V, 10 mA), each with planted edits made by `tests/cases/sizing/judge_case.tcl`. The saved report of `-set cc2=1.2e-12` used before could not be made again: with `cc2` at 1.2 pF the step model rings without end at fast_cold, 3.3 V, and that run is now a case of its own that must stop with its message. The edits put each verdict at its limit: a margin of 44.9° fails and one of 45.1° passes, at a fixed point and at the boundary, an input error of 1.01 mV or -1.01 mV fails and one of 0.99 mV or -0.99 mV passes, a budget of 20.1 uA fails and one of 19.9 uA passes, and a fault band reaching 1.99 % or -1.99 % is a miss while one reaching 2.01 % or -2.01 % is not. An undershoot of 149.9 mV passes and one of 150.1 mV fails, and so do a start-up overshoot of 149.9 mV and 150.1 mV, while a final error of 1.99 % or -1.99 % passes and one of 2.01 % or -2.01 % fails. An undershoot miss listed by its own row passes as listed. The worst point, the worst input error, the worst budget, the worst undershoot and the worst final error must be found whether they come first or last. A garbled undershoot or final error, a missing or unknown step line, a step given twice and a missing start-up line must fail. An indented point line, a report without the slow_hot points, without its fault lines or two budget lines, with a point or a boundary given twice, a corner the design does not name, a garbled margin or input error, a missing boundary, a boundary outside its interval or where the modes do not change, or a garbled boundary must fail, and so must a missing report. An input-error miss listed by its own row passes as listed. Fault bands planted inside ±2 % at typical and slow_hot must fail while fast_cold stays listed. A pending row with no miss under it, a pattern or a garbled row, and a missing pending list also fail. The far side of a boundary fails at 44.9° and passes at 45.1°, fails at 1.01 mV and -1.01 mV and passes at 0.99 mV, and a far-side miss listed by its own row passes as listed. A margin of `1e999` on a point line, `1e999` as either end of a fault band or as a step's time, a margin of 412.5°, 180.1° or -180.1° (at a point or on the far side), a negative undershoot, overshoot, start-up overshoot, budget, branch current or sink current, and a fault band upside down must each stop the judge, while an undershoot of 0 passes and a margin of -179.9° is an ordinary miss. A thesis form that is missing, given twice, garbled, with a zero pole, of an unknown equation, of the wrong equation for its point's mode, or at a point the design does not have must fail, and a form without a crossover (`none`) passes. The saved cross-corner report of commit 6b7597d passes as OPEN with its `manlo:crossing:` rows and fails without them. The loop of a copy of the design with `cc` at 0.2 pF must fail, and its saved report judged with a copy of the pending list that lists one of its misses turns that one into a listed miss while the judge still fails on the others. Eight kinds of spoilt device data, among them a drain sweep with a lost row and the pull-down detector's grid with a garbled or a lost row, must each stop the run with their own message. So must the steps at typical with a limit of 100 steps for the step model, and the step from no load to 1 mA with a 10 us edge at fast_cold, 3.3 V of the design with `cc2` at 1.2 pF, which rings without end. Partial runs are tested as well: a run of the loop and the fault at fast_cold ends PARTIAL with the fast_cold fault band listed, a budget row at typical with no miss fails as unused while the same row at slow_hot is left alone, a run of one load step at typical prints that step at both supply ends and ends PARTIAL, an undershoot row of a step or supply end that a run leaves out is left alone while one of the step it ran fails as unused, and an unknown part, a part twice, an unknown corner, an unknown load step and a job count of 0 stop the script.

`tests/suite/sizing_devices.tcl` holds the rppd unit's capacitance from the device deck (2.970 fF at typical) to a second ngspice run, in which each end of the unit has its own AC source, and to the kit's model card by hand (area and perimeter capacitance of both ends), each within 5 %. A copy of the deck generator patched to ground one end (`tests/faults/sizing_rppd_one_end.patch`) reads 1.485 fF and must fail. `tests/suite/sizing_math.tcl` checks the root finder and the margin routine on hand-worked loops: a two-pole loop, a three-pole loop with a negative margin (-72.78°, never wrapped to a positive figure), a loop with positive feedback, two crossings, no crossing and a pole at the origin.

`tests/suite/sizing_step.tcl` checks the step model. Its integrator must find the hand formula `k tau^2 / (2 C_out)` of an ideal pull-down within 5 % at two points, and a copy limited to 50 steps must stop with its message. The model must agree with the second simulation at slow_hot, 1.4 V within 10 %, and the copies without the `vout1` leg, with a 2 us edge and with twice the output capacitance must not. The second simulation's own verdict is tested without ngspice at 149.9 mV, 150 mV and 150.1 mV, listed and unlisted, with a row left unused, a missing and a garbled pending list and a garbled figure. The start-up model must agree with the gate's charge balance by hand within 10 %, and a copy that drives the capacitances to `vin` in the wrong sense must not. Missing or garbled inputs to each script must fail.
