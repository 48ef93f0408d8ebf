# Sizing of the LDO

The sizing script is our proof on paper that the LDO can be stable with 100 pF at every load and corner within 20 uA, and that its amplifier balances with less than 1 mV of systematic input error, before any amplifier is drawn. `make sizing` runs it (and `make` runs it too). It prints a report to the terminal and to `build/sizing/report.txt`. Every figure below comes from `make sizing` at commit ead69ba unless another command is named. The sizes live in `sizing/design.tcl`, and the script accepts `-set name=value` to try a different value without editing the file, or `-design FILE` to read a whole other design file. `make crossings` runs the same report at the cross corners.

## How the figures are made

No device figure is typed in. For each corner the script writes one ngspice deck, with the kit's hv MOS, rppd and cmim libraries at that corner. The deck sweeps the gate of every device the design uses and saves gm, gds, the intrinsic and overlap capacitances and the drain current at each step. The output devices of both amplifier outputs also get a drain sweep at a ladder of gate voltages, so that a mirror output can be taken at its own drain voltage rather than at that of its diode. The deck also measures one rppd unit, with both ends driven together against its body, and one cmim unit. The pass array and the follower are taken from their own schematics, `schematic/pass_array.spice` and `schematic/follower_iso.spice`. Each deck runs in `build/sizing/<corner>/` on one thread and is not run again while its text and outputs are unchanged. A figure at a given current is interpolated in the log of the current between two sweep steps. Conductances are taken as magnitudes, while every capacitance keeps the sign the model gives it, so that the small negative intrinsic gate-drain capacitance of a saturated device (-7.6 fF for the pass array at slow_hot and 3.3 V) enters the sums as it is. A garbled or missing sweep, a short row, an ngspice `Error:` line anywhere in the log, or a missing printed value stops the script with a message that names the file.

At each point the script first solves the DC state of the amplifier (see "DC balance" below) and then takes the small-signal model at that state. The loop is cut at the amplifier's inverting input. The forward path is solved by nodal analysis of `vout`, the pass gate and, when it is off its rail, the main output `vout1`. Each entry is a polynomial in s, and the transfer follows from Cramer's rule. That path is then multiplied by two factors. The first is the amplifier's own poles, at the gm-boost diodes and at the first-stage loads, with the pole-zero pair of the mirror that turns half the signal round. The second is the divider, modelled as six RC sections (one per group of the ladder) with the feed-forward capacitor across the group above the tap. The roots of each factor are found apart, and the phase margin is read from the unwrapped phase, as a sum over the roots. A loop whose DC gain is negative is an error and is never given a margin.

Each point line has the form that other scripts read:

```
corner=slow_hot vin=3.3 iload=0 mode=light poles_hz=... zeros_hz=... ugf_hz=7304 pm_deg=65.44 offset_mv=0.1885 follower_ua=0.0001029 pulldown_ua=0.003056 sink_ua=0.0001231 second_ua=0.01018 second_net_ua=2.015e-05 steer=0.001144 ...
```

A left-half-plane root is printed with a minus sign, and a right-half-plane root with a plus sign. `second_ua` is the standing current of each second-output device, `second_net_ua` what the second output gives into the gate at the solved state, and `steer` the part of the steering pair's tail that reaches the sink.

## The main output and its sink

The follower's sink copies the main output's pull-down, as M20 copies M18 in the reference thesis, at 25 times its current. At light load the main output sits at its top rail. A pull-down fed by a plain mirror from the first stage still carries its full share of the first-stage current there, so the sink pulls tens of nanoamperes from the gate, and only the second output can balance it. That takes a large input error. With the steering pair moved out of the way (`tclsh sizing/sizing.tcl -set steer_drop=-1 -set second_n_cascode=0`) the no-load point at typical, 1.4 V needs 78.5 mV of input error, near the 75.5 mV of the design review.

Two ways to starve the sink were weighed.

- Floating class-AB control of the main output. Its bias line stacks an NMOS and a PMOS gate-source voltage and a saturation voltage, which the report prints per corner as a `classab` line for the 4 um by 1 um output devices. At ss, -40 °C (`make crossings` at commit c14b9bb, corner `ss_cold`) the stack is 1.269 V at the main output's 3.06 nA at no load and 1.636 V at its 603 nA at 10 mA, and even at typical it reaches 1.437 V at 10 mA (`make sizing` at c14b9bb). It does not fit at 1.4 V over the load range. A weak-inversion class-AB loop also keeps the idle device at about half of its quiescent current, which would leave the sink far from starved.
- A steering pair. We chose this one.

The steering pair is two NMOS devices (4 um by 1 um) whose tail is a copy of the main output's pull-down. One gate is at `vout1` and its drain goes to `vin`. The other gate is at `v_steer`, 0.35 V below the top of `vout1`'s range, and its drain feeds the sink's mirror. The top of the range is `vin` less two saturation voltages of the cascoded pull-up. While `vout1` sits at its rail, the tail goes to `vin` and the sink starves. Once `vout1` falls toward `v_steer`, the tail moves into the sink. At 1.4 V in its gates sit between 0.73 V and 1.24 V over the locked corners. The script takes the pair from its gate sweep with the source on the body, and whether its tail and the sink's mirror keep their saturation at 1.4 V is for the amplifier's schematic to show. The pair's signal moves the sink in the loop's own sense (a falling `vout1` pulls the gate down), so the loop model carries it as a transconductance from `vout1` to the gate beside the follower's, printed as `g_steer_us` on the `detail` line.

The second output's pull-down sits at the gate's voltage, up to 3.2 V at 3.3 V in, while its diode sits near 0.4 V. A 4 um by 1 um hv NMOS then gives over 40 % more than its diode at the same gate voltage, which alone needs more than 10 mV of input error at no load and 3.3 V. So the second output's devices are 4 um by 4 um, and its pull-down has a cascode. The pull-up is not cascoded, because the pass device needs only 0.1 V to 0.25 V of source-gate voltage at no load in the hot corners, which is all the room the pull-up has.

## DC balance

The first stage carries `D = tail (1 + boost) / 2` per side. An input error splits it as `D (1 + x)` toward the pull-ups and `D (1 - x)` toward the pull-downs. The second output gives `m2 D (1 + x)` up and `m2 D (1 - x)` down into the gate, each scaled by its drain factor from the drain sweeps. The main output's pull-down carries `m1 D (1 - x)`, and the sink is 25 times that times the part `f` of the steering pair's tail that reaches it. The follower gives its current at `vout1 - v_gate`.

Off the rail, `vout1` is found where the gate's currents balance, and `x` is only what the cascoded main output needs to hold `vout1` there. On the rail, `vout1` is taken at the top of its range, the least it can be there, which gives the largest sink, and `x` follows from the gate's balance. The input error is then the gate voltage difference that splits the input pair's sweep as `(1 + x) : (1 - x)`. A split of 0.999 or more, or any failed lookup, stops the script with a message that names the point.

| mode | state | small-signal model |
|---|---|---|
| light | `vout1` on its top rail, the sink starved | vout and gate; `cc` hangs from the railed `vout1` |
| handover | `vout1` off its rail, the steering pair passes less than 0.9 of its tail | vout, gate and `vout1`, the follower and the steering pair both driving the gate |
| heavy | `vout1` off its rail, the pair passes 0.9 or more | as handover |

With the chosen threshold `vout1` leaves its rail at no load at every corner but slow_hot at 3.3 V (from 10 uA there), and no locked point reaches heavy mode. At 10 mA the pair passes 0.034 to 0.331 of its tail, so the sink carries 0.67 uA to 4.7 uA rather than the 15 uA of a full copy.

### Worked point: slow_hot, 3.3 V, no load

This is the worst point of the report. Its `balance` line gives the branch currents at `x = 0`, with their drain factors:

| branch | current |
|---|---|
| second output up, `u` | 10.163 nA |
| second output down, `d` | 10.181 nA |
| follower, `F` | 0.1029 nA |
| sink, `S` | 0.12305 nA |
| tail of the input pair | 20.361 nA |
| input pair's n Vt (id / gm at half the tail) | 49.813 mV |

The gate balances when `u (1 + x) - d (1 - x) + F - S = 0` (the sink's own small change with `x` left out), so `x = (d + S - u - F) / (u + d + S)` = 0.038 / 20.467 = 0.001864. A pair in weak inversion splits as `exp(V / n Vt)`, so the input error is `2 n Vt atanh(x)` = 2 × 49.813 mV × 0.001864 = 0.1857 mV. The report gives 0.18854 mV (+1.5 %), and `tests/cases/sizing/hand_point.tcl` holds it within 5 %. A copy of the design whose sink is ten times larger must fail that test. The two figures of the balance line that come from the script's own device models are held to a second ngspice simulation by `tests/cases/sizing/balance_sim.tcl` (figures at commit 67c34d7): the pull-up's drain factor (0.998263 against 0.998224 simulated) and the part of the steering pair's tail that reaches the sink (0.0011442 against 0.0011449), with the pair's two devices and an ideal tail at the node voltages the line prints. Planted copies with the steering part doubled, or the drain error doubled or turned to the other sense, must fail it.

## Verdict

After the report, the script judges it. A point under 45°, a point whose input error is 1 mV or more in either sign, a budget over 20 uA and a fault band that stays inside ±2 % are misses. A miss is listed only by a row of its own in `signoff/pending`, one row for one miss:

| miss | row |
|---|---|
| phase margin | `manlo:sizing:<corner>:<vin>:<load>`, for example `manlo:sizing:slow_hot:3.3:3m`, or `manlo:sizing:<corner>:<vin>:<mode>/<mode>` at a boundary |
| input error | `manlo:sizing:offset:<corner>:<vin>:<load>` or `...:<mode>/<mode>` |
| budget | `manlo:sizing:budget:<corner>` |
| fault band inside ±2 % | `manlo:sizing:fault:<corner>` |

A listed miss prints as `listed miss`, and any other as `MISS`. The run exits with 1 when a miss has no row, or when a `manlo:sizing:` row has no miss under it, so `make`, `make test` and `make check` stop there. The last line is `sizing: PASS`, `sizing: OPEN` (every miss listed) or `sizing: FAIL`. `make sizing` at commit ead69ba ends in `sizing: OPEN`, with one listed miss, the fault band at fast_cold.

The judge reads the whole report. Every fixed point of the design (each corner, supply end and load of `sizing/design.tcl`) must be there exactly once, with one budget line and one fault line per corner. Wherever two neighbouring fixed loads of a corner and supply are in different modes, the report must hold a boundary line between them, and a boundary where the fixed loads show no change is an error. A line of a kind the judge does not know stops it, an indented line too. `tclsh sizing/sizing.tcl -judge FILE` judges a saved report the same way, and `-pending FILE` reads another pending list, which the tests use.

## Mode boundaries

A margin can dip where the model changes from one mode to the next, and no fixed load list samples that. So at every corner and supply end the script bisects between each pair of neighbouring fixed loads whose modes differ, down to 1 uA, and prints the side of the last pair with the least margin as an `at=boundary` line. The line names both modes and the fixed load it follows, and gives the other side's load and margin:

```
corner=slow_hot vin=3.3 iload=0u at=boundary between=light/handover after=0 other_iload=1u other_pm_deg=76.35 mode=light ... pm_deg=65.44 ...
```

At the locked corners there is one boundary, between 0 and 1 uA at slow_hot and 3.3 V, where the margin steps from 65.44° on the rail to 76.35° off it.

## Chosen sizes

| part | value | reason |
|---|---|---|
| output capacitor | 42 cmim units of 40 um by 40 um, 101 pF at typical | about 42 units, as planned, to keep extraction short |
| divider | 6 groups of 38 rppd units, 1 um by 20 um, 1.19 Mohm at typical, 0.68 pF | tap between the fifth and sixth group; no feed-forward capacitor, see "Compensation" |
| pass device | 8 by 16 fingers of 11 um by 0.4 um (1408 um) | already drawn; see below |
| `cc2`, pass gate to vout | 3 pF | sets the crossover at light load |
| `cc`, `vout1` to vout | 2 pF | sets the crossover once the follower drives |
| amplifier tail | 20 nA plus 0.1 of the sensed current, sense ratio 1:250 | the adaptive bias makes the crossover follow the output pole |
| input pair, gm-boost pair | hv NMOS 40 um by 2 um each side (four units of 10 by 2), boost equal to the pair | weak inversion; the boost pair halves the effect of the planted half-width fault |
| first-stage loads, mirror | hv PMOS and NMOS 20 um by 2 um | |
| main output | mirrored at 0.15 of the first-stage current, devices 4 um by 1 um, cascoded | a small ratio keeps the crossover low once the follower drives |
| second output | mirrored at 0.5, devices 4 um by 4 um, the pull-down cascoded | see "The main output and its sink" |
| steering pair | hv NMOS 4 um by 1 um, threshold 0.35 V below the top of `vout1` | see "The main output and its sink" |
| follower sink | 25 times the part of the main output's pull-down that the steering pair passes | |
| follower | hv NMOS 100 um by 0.5 um, body on its source | the drawn `follower_iso` |
| transient paths | delay 20 ns, pull-down 80 uA, pull-up 20 uA, detection node at rest 0.1 n Vt and clamped at 0.25 n Vt from conduction | targets for the amplifier design, see "Load steps" |

## Phase margin and input error

All 60 fixed points and the boundary reach 45°, and every input error is below 1 mV. The worst margin is 65.44° at slow_hot, 3.3 V, no load, and the worst input error is 0.1885 mV at the same point.

| corner | vin | lowest margin (load) | highest margin (load) | largest input error (load) |
|---|---|---|---|---|
| typical | 1.4 | 69.36° (0) | 88.85° (7 mA) | 0.0262 mV (0) |
| typical | 3.3 | 69.13° (0) | 90.05° (10 mA) | 0.1520 mV (10 mA) |
| slow_hot | 1.4 | 67.14° (0) | 94.08° (5 mA) | 0.0320 mV (0) |
| slow_hot | 3.3 | 65.44° (0) | 96.33° (7 mA) | 0.1885 mV (0) |
| fast_cold | 1.4 | 71.98° (0) | 86.09° (100 uA) | 0.0248 mV (0) |
| fast_cold | 3.3 | 71.02° (5 mA) | 86.32° (10 mA) | 0.1626 mV (7 mA) |

At no load the crossover is 7 kHz to 15 kHz, set by `cc2` and the second output at the minimum tail, against a second pole near 18 kHz (slow_hot). Off the rail the follower and the steering pair both feed the gate from `vout1`, which `cc` holds as an integrator, and the margin stays above 70° everywhere but at no load. With the real ladder the divider's lowest pole lies at 1.5 MHz (slow_hot) to 2.0 MHz (fast_cold), and the crossover of the heaviest loads comes close to it (1.4 MHz at fast_cold, 3.3 V, 10 mA), so it enters their margin. The thesis's table 3.4 (capacitorless LDO) gives 66.94° to 103.25° over its corners, although the text below the table gives 65.94° as the lowest, and the report prints the table beside ours for comparison only.

### Worked loop point: slow_hot, 3.3 V, no load

`vout1` is on its rail, so the loop is the two-node Miller loop of the gate and `vout`. The report's `detail` line gives the small-signal figures:

| figure | value |
|---|---|
| gm of the pass device, `gm_p` | 16.627 uS |
| conductance at vout (pass gds and divider), `g_o` | 0.85651 uS |
| conductance at the gate, `g_g` | 0.0020971 uS |
| capacitance at vout, `C_o` | 111.53 pF |
| capacitance at the gate, Miller part included, `C_g` | 4.3919 pF |
| Miller capacitance, `cc2` and the pass gate-drain, `C_m` | 3.2243 pF |
| `cc` to the railed `vout1` | 2 pF |
| transconductance into the gate, `Gm` | 0.20561 uS |
| divider ratio, `beta` | 0.83333 |

The loop gain at DC is `beta Gm gm_p / (g_g g_o)` = 1586, or 64.01 dB. The denominator is `a0 + a1 s + a2 s^2`, with `C_o' = C_o + C_m + cc` = 116.75 pF. Then `a0 = g_o g_g` = 1.796e-15, `a1 = g_o C_g + g_g C_o' + gm_p C_m` = 5.762e-17 and `a2 = C_o' C_g - C_m^2` = 5.024e-22. The gate pole `a0 / a1` is at 4.962 Hz, the second pole `a1 / a2` at 18.25 kHz, and the right-half-plane zero `gm_p / C_m` at 820.7 kHz. With these three roots the gain crosses unity at 7306 Hz, with a margin of 67.71°.

| figure | by hand | report | deviation |
|---|---|---|---|
| gate pole | 4.962 Hz | 4.963 Hz | +0.03 % |
| second pole | 18.25 kHz | 18.25 kHz | 0.0 % |
| right-half-plane zero | +820.7 kHz | +820.7 kHz | 0.0 % |
| DC gain | 64.01 dB | 64.0 dB | -0.01 % |
| unity-gain frequency | 7306 Hz | 7304 Hz | -0.03 % |
| phase margin | 67.71° | 65.44° | -3.35 % |

The report's margin is lower because the amplifier's poles and the divider take 2.3° more at the crossover. `tests/cases/sizing/hand_point.tcl` holds the report to these figures within 5 %. The same script also checks the balance above, the equation-11 width from the printed KP, the undershoot from the printed tau, and the budget total from its branches. Planted copies of the report with the unity-gain frequency doubled, the gate pole swapped with the second pole, or the zero moved to the left half plane must fail it.

## Attempts

Each attempt below is reproduced by the command given, on commit ead69ba.

The threshold of the steering pair, with the rest of the design as committed:

| attempt | command | worst input error | worst margin | sink at 10 mA |
|---|---|---|---|---|
| sink from a plain mirror | `-set steer_drop=-1 -set second_n_cascode=0` | 78.5 mV (typical, 1.4 V, 0); the run stops at 2 mA, where the pair's sweep cannot place a 1.1 V difference | 30.97° (typical, 1.4 V, 0) | |
| threshold 0.1 V, no cascode | `-set steer_drop=0.1 -set second_n_cascode=0` | 41.66 mV (slow_hot, 3.3 V, 0), 15 points at 1 mV or more | 55.08° | 12.3 uA to 16.8 uA |
| threshold 0.1 V | `-set steer_drop=0.1` | 40.29 mV, 15 points | 55.09° | 12.3 uA to 16.8 uA |
| threshold 0.25 V | `-set steer_drop=0.25` | 3.22 mV, 2 points | 64.83° | 3.7 uA to 8.9 uA |
| threshold 0.3 V | `-set steer_drop=0.3` | 1.056 mV, 1 point | 65.26° | 1.6 uA to 6.7 uA |
| threshold 0.35 V (chosen) | `make sizing` | 0.1885 mV | 65.44° | 0.67 uA to 4.7 uA |

A larger threshold starves the sink better on the rail and gives the follower less bias at full load. At 0.35 V the follower still has 235 mV to 311 mV of headroom at 10 mA. Doubling the second output instead (`-set steer_drop=0.3 -set second_mirror=1.0`) halved the input error (0.5726 mV) but cost 16° at no load (49.53°).

### Compensation

With the real ladder and the steering pair, the compensation was chosen again in three recorded attempts:

1. `make sizing` (`cc` 2 pF, `cc2` 3 pF, no feed-forward capacitor): worst 65.44° at slow_hot, 3.3 V, no load.
2. A feed-forward capacitor of 0.3 pF across the upper ladder (`tclsh sizing/sizing.tcl -set feedforward_cap=0.3e-12`): worst 65.46°. The worst point sits at no load, where the crossover (7 kHz) is far below the divider's pole, so the capacitor buys nothing there.
3. Less `cc2`, for a lighter gate in the load steps (`-set cc2=2e-12` and `-set cc2=1.5e-12`): worst 55.98° and 48.79°, both at slow_hot, 3.3 V, no load. Less `cc` (`-set cc=1e-12`) gives 60.39° at fast_cold, 1.4 V, 10 mA.

We kept `cc` 2 pF and `cc2` 3 pF without a feed-forward capacitor, which leaves 20° of room at the worst point for what extraction adds. The load-step issue may trade some of it for a lighter gate.

## Cross corners

`make crossings` runs the report at eight cross corners: ss at -40 °C and ff at 125 °C (each with the passives of its process's locked corner), sf and fs at -40 °C and at 125 °C (typical passives), ss at 125 °C with `res_bcs` and `cap_bcs`, and ff at -40 °C with `res_wcs` and `cap_wcs`. It writes `build/sizing/crossings.txt`, judges margin and input error under `manlo:crossing:` rows, and does not run in CI. At commit bc285ce:

| corner | lowest margin | largest input error | follower headroom at 3.3 V, 10 mA |
|---|---|---|---|
| ss_cold | 65.89° (3.3 V, 0) | 0.1682 mV | 262 mV (sink 1.14 uA) |
| ff_hot | 71.43° (3.3 V, 0) | 1.5758 mV (3.3 V, 0), a listed miss | 222 mV (1.48 uA) |
| sf_cold | 64.73° (3.3 V, 7 mA) | 0.1589 mV | 220 mV (0.25 uA) |
| sf_hot | 68.37° (3.3 V, 0) | 0.9991 mV (3.3 V, 0) | 191 mV (0.85 uA) |
| fs_cold | 68.86° (3.3 V, 0) | 0.1575 mV | 292 mV (2.84 uA) |
| fs_hot | 69.88° (3.3 V, 0) | 0.1334 mV | 266 mV (3.18 uA) |
| ss_hot_bcs | 72.66° (3.3 V, 0) | 0.1365 mV | 235 mV (1.89 uA) |
| ff_cold_wcs | 65.81° (3.3 V, 0) | 0.1626 mV | 249 mV (0.67 uA) |

Every cross-corner point reaches 45°. At ff, 125 °C and 3.3 V the pass device leaks nearly the whole divider current and needs only 0.107 V of source-gate voltage at no load (`vgate_v=3.1933` in `make crossings` at commit c14b9bb). The second output's pull-up runs at that voltage and gives 3.3 % less than its diode (`e_up=0.9667`), which takes 1.58 mV of input error (the point and the boundary beside it). Both stand as `manlo:crossing:` rows. sf, 125 °C, 3.3 V is just inside at 0.999 mV for the same reason (`e_up=0.9885`). The review's 37.6° at sf, 125 °C, 6.9 mA came from a hand-over in which the railed main output's sink drove the gate, which the steering pair has removed.

## Pass device

The reference paper sizes the pass device from the square-law dropout relation (section IV.C, equation 11), `W = 2 I L / (KP V^2)`. We take KP from the kit's model in saturation at 10 mA and 3.3 V, as `gm^2 / (2 I W/L)`. At 150 mV and 10 mA this asks for 11.2 mm at typical and 15.5 mm at slow_hot. The model, with 1.4 V of gate drive in the linear region, needs 863 um at typical and 1109 um at slow_hot. The relation is 12.9 to 13.9 times too large, because it takes the whole drop as overdrive at the edge of saturation, while a fully driven pass device sits deep in its linear region. The drawn 1408 um drops 84.6 mV, 113.0 mV and 64.0 mV at 10 mA at typical, slow_hot and fast_cold (routing not included).

## Load steps

The estimates follow R1 and R16 of the design review. After the fall of vout starts, the pull-down conducts once its delay has passed and then pulls the gate down with its full current, until the pass device carries the load of that moment. The deficit of the ramp, `k tau^2 / (2 C_out)` with `k` = 10 mA/us, is the undershoot. A detection node that sits `V_r` from conduction adds its own time, so the droop becomes `(sqrt(V_r) + sqrt(k tau^2 / (2 C_out)))^2`. We set `V_r` to 0.1 n Vt at rest and to the clamp (0.25 n Vt) for the step 1 us after a release.

| corner | tau | undershoot | after a release | gate slew current for 150 mV | overshoot |
|---|---|---|---|---|---|
| typical | 33.5 ns | 86.8 mV | 108.1 mV | 34.8 uA | 22.8 mV |
| slow_hot | 39.3 ns | 111.3 mV | 140.2 mV | 44.6 uA | 21.8 mV |
| fast_cold | 30.2 ns | 75.6 mV | 92.9 mV | 29.4 uA | 24.7 mV |

These are at 1.4 V, and 3.3 V differs by less than 1 mV. The figures hold only if the amplifier's transient paths meet the targets in the sizes table. The detection circuit is not drawn yet, so the 20 ns delay, the 80 uA and the two distances from conduction are requirements handed to the amplifier, not results. With the plan's clamp of one n Vt (49 mV at slow_hot), the same formula gives about 235 mV after a release, so the clamp must hold the node closer than the plan said. The small steps (10 uA to 10 mA, 1 us and 10 us edges) use a detector that is a high-pass with a time constant of microseconds, from its 2 nA hold bias. Every one of them fires, and the worst is 108.9 mV, for the full step at slow_hot. This model still leaves out the follower and the detector's gain (R22, R23), which the load-step issue adds. The loop's own help is left out, so these figures are upper bounds.

## Quiescent current

At no load and 1.4 V the budget is 1.593 uA at typical, 1.497 uA at slow_hot and 1.715 uA at fast_cold, against 20 uA. The steering pair's tail and the sink's mirror add 3 nA at typical. The divider (1.01 uA at typical), the bias input and the transient paths at rest (0.25 uA each) make nearly all of it. The amplifier at its 20 nA minimum tail draws about 0.08 uA. The pass leakage at zero source-gate voltage is added as its own branch, as in the plan, although the pass device already carries the divider's current. The reference thesis's table 4.2 (433 uA to 617 uA, mostly its capacitance-scaling circuit) is printed beside our figures for comparison only.

## Half-width input-pair fault

The planted fault halves every unit on the divider side of the input pair. At 1.4 V and 10 mA each input device carries 2.01 uA, and at that current a half-width device needs 34.6 mV more gate-source voltage at typical. A second simulation of two devices side by side (`tests/cases/sizing/fault_sim.tcl`) gives 34.8 mV. The gm-boost pair shares the input, so the offset is that step times the main pair's part of the input transconductance. The sigma uses the kit's mismatch coefficients (threshold and current factor of the hv devices) for the input pair, the boost pair, the first-stage loads and their mirror. The faulted side has half the area.

| corner | vout shift | mean - 3 sigma | mean + 3 sigma | caught |
|---|---|---|---|---|
| typical | +1.73 % | +1.29 % | +2.17 % | yes |
| slow_hot | +2.23 % | +1.77 % | +2.68 % | yes |
| fast_cold | +1.45 % | +1.02 % | +1.89 % | no, a listed miss |

Without the fault, 3 sigma is 0.43 %, 0.44 % and 0.42 % of 1.2 V. At fast_cold the faulted band stays inside ±2 %, so `spec:output_error` is not expected to catch the fault there. The design is not weakened to change that.

## Tests

`tests/suite/sizing.tcl` runs the whole report and the hand-worked point (its loop and its balance), and it checks the fault step against its second simulation. A copy of the design whose sink is ten times larger must fail the hand-worked balance, and a copy whose second output is a thousandth of the first stage, with the sink always on, must stop the run at a point that has no balance. The bisection is tested on made-up modes with one change, two changes and none in an interval, and the pick of the side with the least margin in both orders.

The judge is tested on two saved whole reports of commit ead69ba, `make sizing` and `-set cc2=1.2e-12` (two margin misses, the no-load point at slow_hot, 3.3 V and the boundary beside it), each with planted edits made by `tests/cases/sizing/judge_case.tcl`. The edits put each verdict at its limit: a margin of 44.9° fails and one of 45.1° passes, at a fixed point and at the boundary, an input error of 1.01 mV or -1.01 mV fails and one of 0.99 mV or -0.99 mV passes, a budget of 20.1 uA fails and one of 19.9 uA passes, and a fault band reaching 1.99 % or -1.99 % is a miss while one reaching 2.01 % or -2.01 % is not. The worst point, the worst input error and the worst budget must be found whether they come first or last. An indented point line, a report without the slow_hot points, without its fault lines or two budget lines, with a point or a boundary given twice, a corner the design does not name, a garbled margin or input error, a missing boundary, a boundary outside its interval or where the modes do not change, or a garbled boundary must fail, and so must a missing report. An input-error miss listed by its own row passes as listed. Fault bands planted inside ±2 % at typical and slow_hot must fail while fast_cold stays listed. A pending row with no miss under it, a pattern or a garbled row, and a missing pending list also fail. The saved cross-corner report of commit bc285ce passes as OPEN with its two `manlo:crossing:` rows and fails without them. The whole run on a copy of the design with `cc` at 0.2 pF must fail, and a copy of the pending list that lists one of its misses turns that one into a listed miss while the run still fails on the others. Six kinds of spoilt device data, a drain sweep with a lost row among them, must each stop the run with their own message.

`tests/suite/sizing_devices.tcl` holds the rppd unit's capacitance from the device deck (2.970 fF at typical) to a second ngspice run, in which each end of the unit has its own AC source, and to the kit's model card by hand (area and perimeter capacitance of both ends), each within 5 %. A copy of the deck generator patched to ground one end (`tests/faults/sizing_rppd_one_end.patch`) reads 1.485 fF and must fail. `tests/suite/sizing_math.tcl` checks the root finder and the margin routine on hand-worked loops: a two-pole loop, a three-pole loop with a negative margin (-72.78°, never wrapped to a positive figure), a loop with positive feedback, two crossings, no crossing and a pole at the origin.
