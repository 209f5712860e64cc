# Design notes

Each entry is a failure met while the converter was designed, with its cause and the fix. Figures come from the schematic unless an entry says otherwise.

## Regular PMOS current sources leave no headroom

A pfet_01v8 of W/L = 4 needed a source-gate voltage of 1.29 V for 10 uA at tt and 27 C, which leaves under 0.5 V at 1.71 V for any device below it. The regular PMOS threshold is near 1 V in this kit. Every PMOS current source, mirror and cascode in the analog blocks is therefore a pfet_01v8_lvt, whose source-gate voltage is 0.67 V at the same current density.

## Cascode biases too far from the rails

The first bias generator used diodes of W/L = 1/8 for the cascode gates. NCAS sat at 1.19 V and PCAS 1.42 V below VDD at tt, which would have pushed the amplifier's fold nodes to 0.5 V and starved its input pair at 25 mV common mode. The diodes are now W/L = 1/3 (NCAS) and 2/3 (PCAS, PCASM), which puts NCAS at 0.94 V and both PMOS biases about 0.98 V below VDD. The mirror devices then keep about 0.35 V of source-drain voltage at 20 uA.

## Search neighbour step re-measured a code

A five-step binary search always measures both codes that bracket the target, except when the result is code 0. The neighbour step therefore re-measures the bracketing code that step five did not, and the logic and the benches keep the step-five code unless the sixth measurement is strictly nearer the target. The Python rule first kept the earliest of several equal counts, which could pick another code than the logic on a tie. Both now follow the logic.

## Comparator L slow at ff_hot

With the input pair's body at its tail, the tail sat only about 0.17 V above the mirror load's trip voltage at the 0.3 V tap at ff_hot. The pair dropped toward triode, the first stage's gain collapsed, and comparator L took 10 to 35 ns. The pair's body now goes to VDD, which lifts the tail about 0.2 V at the 0.3 V tap and costs 0.05 V of headroom at the 0.7 V tap. The mirror load is a short low-threshold device. The worst delay on the converter's ramps is now 7.3 ns (comparator bench, schematic, every corner and temperature).

## res_generic_pd does not simulate at the ladder's size

The kit gives res_generic_pd's n-well diodes a series resistance of 0.9 nohm over the area in um2, a few picohm at the ladder's 5 um by 1 mm segments. The conductance of about 1e12 S corrupts the solution in rounding, so a 50/50 divider of two such devices came out 24 mV off, and a longer one found no operating point. The outer ladder segments are simulated with the kit's rpdiff model card, the resistor inside res_generic_pd, with the same sheet resistance, width shift, temperature coefficients and corners. They are drawn as res_generic_pd in an n-well tied to VDD. The model then leaves out under 1 nA of diode leakage at 105 C and about 0.7 pF of well capacitance to VDD on VH.

## Trim could not reach ff_hot

The first whole-circuit run at every corner gave 590 kHz at code 16 at ss_cold and 977 kHz at ff_hot, a spread of 1.66 to 1 against the trim's 1.667 to 1. With the spread centred a little low, ff_hot needed K = 0.743 and ended at code 0 on 733.9 kHz, above the 730.8 kHz limit. The mirror input now holds 60 units and the base leg 44.75, so K runs from 0.746 to 1.2625, which uses the 1% extension that the plan allows at the top end. The timing capacitor went from 24.5 to 24.9 pF to centre the needed K values on 0.97.

## Phase margin at ff_hot and full scale

The loop read 47 degrees at ff_hot with 1.6 V input, where the follower's transconductance is highest and the crossover moved to 4.5 MHz. A zero resistor of 15 kohm left the Miller zero too far out. At 26 kohm the zero moves ahead of the follower pole, and the loop reads 74 degrees there and at least 74 degrees at every corner and input.

## Start-up bench held only one latch state

The first start-up bench gave the latch a 0.3 V imbalance in its initial condition to choose its state. Both latch cases then gave the same first edge to 0.5 ns, and Q read 1.62 V at supply ready in both, because the imbalance is lost while the supply ramps from zero. The bench now holds Q or QB up with 5 uA until the supply is up, and prints Q at 1 us and at supply ready. Both states now occur at every corner, and the worst first edge is 1.39 us at ss_cold (startup bench, schematic).

## Trim reach margin

With the spread centred, the calibrated part needs K = 0.755 at ff_hot and 1.248 at ss_cold, about half a code inside each end of the trim (trim bench, schematic). That leaves about 1% for mismatch, supply and temperature at the corners, so the mismatch run must show whether the search still lands within the row. At tt the search needs K = 0.984 (code 14), because tt does not lie at the geometric middle of the two corners.

## Bench run times

Each bench's wall time at tt in one `signoff run` of .ci/run on a clean clone, on eight cores,, from the time stamps of its run folder. Every simulation runs on one thread, so these are close to CPU times.

| Bench | Seconds at tt |
|---|---|
| trim | 176 |
| linearity | 340 |
| drift | 186 |
| step | 273 |
| comparator | 63 |
| startup | 44 |
| power | 17 |
| jitter | 4 |
| loop, each input | 2 |

The three corners take about 55 CPU minutes in all. The whole sign-off took 8 minutes on eight cores, so a run on two cores takes about half an hour beyond the builds, which is at the plan's limit. Linearity and step dominate. Once the model exists, the search runs on it and the transistors simulate only the chosen code and its neighbours.

## Mirror gate held by a level shift

A high-swing mirror whose gate sits on its input node cannot keep both the unit and its cascode saturated at ff_hot and 1.25 uA. The unit of W/L = 4/20 needs 0.258 V of Vsg there, against 0.096 V of Vdsat for itself and about 0.055 V for its cascode. The mirror gate G now sits about 0.15 V above the input node MIN. A follower from MIN (XPF) and a diode into G (XPD) share one node, and both carry copies of the signal current from the same unit device. Every cascode has W/L = 12 for each unit it carries and its gate on G, so the units' drains sit Vsg(unit) - Vsg(cascode) below VDD in the input and in every leg alike.

The least margin |Vds| - |Vdsat| of the mirror devices, from static operating points at 0.1, 0.85 and 1.6 V input, codes 0, 16 and 31, VCAP at 0.3 and 0.7 V in both ramp states (scratch deck on the schematic with the whole front end and ramp), is given below.

| Corner | Least margin | Device |
|---|---|---|
| tt | 64 mV | XUA0_01, unit of trim leg 0, 1.6 V input |
| ss_cold | 62 mV | XUA0_01, 1.6 V input |
| ff_hot | 8 mV | XPD, the shift's diode, 0.1 V input |

XPD is diode-connected and runs at about 60 mV of Vsg at ff_hot and 0.1 V input, below its Vdsat plus 50 mV. A denser XPD raises its Vsg but lifts the shift node, which then starves the copy units that feed it at 1.6 V input (29 mV at ff_hot with XPD at W/L = 0.8). This row is still open.

## Off trim legs blocked below their cascodes

The first mirror switched each trim leg's cascode gate to VDD, and the off low-threshold cascodes leaked 84 nA at ff_hot. Each trim leg now has an nfet_01v8_lvt switch between its cascode and the bank's output, 1 um wide for each unit. An off switch has its gate at 0 V and its source on ICH or ISK, so its Vgs is about -0.5 V. At tt and 0.1 V input, code 0, the off legs leak under 1e-17 A against 0.94 uA of charge current (trim_dnl bench, tt, schematic). The first switches of 0.5 um for two units in regular nfet_01v8 did not turn on with ICH at 0.89 V at ss_cold, because of their body effect and narrow width.

## Trim steps

The trim_dnl bench reads static charge and discharge currents at every code at 1.2 V in one run. The off legs' leakage at 0.1 V input, code 0, is now printed by the margin bench as offleg_leak_pct (see the entries below). Both banks are monotonic at every corner (trim_dnl bench, schematic).

| Corner | Worst step | Off-leg leakage |
|---|---|---|
| tt | -0.0013 LSB | 0 % |
| ss_cold | 0.0019 LSB | 1.6e-15 % |
| ff_hot | 0.0018 LSB | 6.1e-5 % |

The loop keeps at least 77.7 degrees of phase margin at ff_hot and 93.0 at tt over 0.1, 0.85 and 1.6 V input (loop bench, schematic).

## Whole-circuit run time

The power bench runs one 10 us transient of the whole converter. Its run took 7.7 s of wall time with the first mirror and 18.3 s with the mirror of 243 devices (`signoff sim ... power --corner tt -j 1`, including about 3 s to load the models), so one simulated microsecond now costs about 1.5 s of CPU against 0.5 s before. Supply power at tt went from 297.3 to 299.7 uW (power bench, tt, schematic).

## Start-up from zero input current is slow

The mirror gate carries about 90 pF of unit gates, and at 0.1 V input the signal current moves it only slowly. The start-up bench's new case selects the input, which rises from 0 to 0.1 V after the supply, and gave no output edge within 20 us at tt (startup bench, tt, schematic). The cases at 1.2 V gave first edges of 0.26 to 8.4 us, against 1.4 us or less with the first mirror. A regular-threshold clamp from G to MIN (XCL) pulls G down while MIN is far below it, but the shift's own sink of a quarter unit cannot move the gate at 1.25 uA. The next entry closes it.

## Start-up pull-down on the mirror gate

The clamp XCL fed MIN, so it could never pull the gate down faster than the input current itself. The first cut also gave no output edge in any start-up case at ss_cold, including the 1.2 V cases, because the gate stuck at 1.22 V with MIN at 1 mV and the follower starved (startup bench, ss_cold, schematic). XCL is replaced by XST, a regular-threshold pfet_01v8 of W/L = 4/0.5 from G to VSS with its gate on MIN and its body on G. It conducts only while MIN sits a regular threshold below G, which happens at start-up and never in operation, where G - MIN stays below 0.35 V. Its body on G gives it full drive at ss_cold, where a body on VDD left it too weak. XST needs its own n-well tied to G in the drawn core. A wider XST (W = 16 um) left the zero-current case without an edge at ss_cold, so keep this size.

| Corner | First output edge, worst case | XST current at 0.1 V input | XST current at 1.6 V input |
|---|---|---|---|
| tt | 5.59 us | 1.9e-3 pA | 0.07 pA |
| ss_cold | 18.18 us | 1.5e-6 pA | 4.0e-5 pA |
| ff_hot | 1.59 us | 4.0 pA | 0.18 nA |

The edges come from the startup bench and the XST currents from the margin bench's operating points at code 0 (schematic). XST's current leaves G, not MIN, so it shifts the level shift's balance and never reaches the output.

## Mirror settles too slowly after a select change

A select change from 1.2 to 0.3 V input (15 to 3.75 uA) left the mirror's charge current 221% high 5 us later, and within 0.1% only after 81 us. From 0.3 to 0.1 V input the current was 162% high after 5 us and within 0.1% after 139 us (scratch transient of the front end with VCAP held at 0.5 V, code 16, tt, schematic). The gate node G carries about 125 pF and is driven only by the level shift, whose diode and sink carry a few nA at 0.1 V input.

Even a diode-connected mirror cannot meet 0.1% within the logic's 5 us wait with these unit gates. With G tied straight to MIN in a scratch copy, the error 5 us after the change is still the following (schematic, same deck).

| Corner | 15 to 3.75 uA, error at 5 us | within 0.1% after | 3.75 to 1.27 uA, error at 5 us | within 0.1% after |
|---|---|---|---|---|
| tt | 3.4% | 9.5 us | 14% | 16.8 us |
| ss_cold | 1.6% | 8.0 us | 10% | 14.7 us |
| ff_hot | 6.6% | 11.5 us | 21% | 19.9 us |

The time constant is C_G·n·Vt/I, about 1.2 us at 3.75 uA and 3.3 us at 1.27 uA at tt, so the wait or the unit gate area must change. Three other drives of G were tried in scratch copies. A capacitor of 1 to 10 pF from G to MIN with a release diode from MIN into G reached 0.1% after 13 to 28 us, but MIN parked near G after each large step and took the rest of that time to return. Two input units feeding G through a diode to MIN settled within 11 and 21 us at tt, close to the diode-connected mirror, but that shift is one Vsg, 0.67 V at ss_cold and 1.6 V input, which left the amplifier's follower in triode. A diode from VDD feeding the shift node collapsed at ss_cold. None of these is in the netlist. This is still open.

## Level shift diode margin

XPD still keeps only 9.2 mV of margin at ff_hot and 0.1 V input (margin bench, schematic). The diode must carry enough current density to keep 50 mV at 1.25 uA, yet its Vsg at 20 uA must stay below the copy units' threshold, and the current spans 16 to 1. Three fixes were tried. A denser diode (W/L = 0.8) left the copy units 29 mV at 1.6 V. A diode from VDD feeding SHIFT in place of the copy units gave XPD 79 mV at ff_hot, but its current collapsed at ss_cold. A diode of W/L = 10/15 with its body on G, whose forward bias flattens its Vsg, reached 40 mV for XPD and 56 mV for the copy units at ff_hot, but lowered XPD's Vsg by 0.1 V at ss_cold, which took the amplifier's follower to -12.6 mV at 1.6 V input. A sink that grows with the square root of the current would close the gap and is the next step. This is still open.

## Discharge sink mismatch

The charge ratio (bank A's current over the current in Rs) and the discharge path (the ramp sink's current over the current in Rs) were read at 1.2 V input, code 16, from 30 draws at tt with MC_MM_SWITCH=1 and seeds 1 to 30, one ngspice run per seed (scratch deck of the front end and ramp, schematic). The single sink devices of W/L = 20/2 gave the discharge path 1.19% sigma. Each side of the sink mirror is now 16 separate units of W/L = 10/16. Its total W/L stays 10, so its headroom is unchanged.

| Ratio | Sigma at most | First sink | Sink of 16 units |
|---|---|---|---|
| charge ratio | 0.25% | 0.144% | 0.143% |
| discharge path | 0.25% | 1.193% | 0.223% |

The sink keeps 183 mV of margin at ss_cold with VCAP at 0.3 V and 1.6 V input (margin bench, schematic).

## Margin bench forced the ramp states the wrong way round

The margin bench drove CHG low and CHG_B high in its charging case, so both currents went to their dumps, and in its discharging case both went into VCAP. The levels now match the latch (CHG high while charging, DIS high while discharging). With the right states a first resize of the sink, 8 units of W/L = 8/16 a side, read only 27.7 mV at ff_hot and 1.6 V input, which set the final W/L of 10 a side (116 mV). The off-leg leakage now reads against the real charge current.

## Off-leg leakage in the margin bench

The margin bench prints offleg_leak_pct, the leakage of bank A's five off legs at 0.1 V input, code 0, VCAP 0.3 V, charging, as a share of the charge current. The trim_dnl bench no longer prints it.

| Corner | Charge current | Off legs together | offleg_leak_pct |
|---|---|---|---|
| tt | 940 nA | 7.0e-5 pA | 7.4e-9 % |
| ss_cold | 846 nA | 2.9e-11 pA | 3.4e-15 % |
| ff_hot | 1037 nA | 36.7 pA | 0.0035 % |

## Charge injected at each steering edge

The charge switches work as followers, so ICH steps at each edge, and so does the sink's node SINK. The charge that each edge injects into VCAP was read from a transient of the whole converter at 1.2 V input, code 16, with a 0.2 ns step. Straight lines fitted to VCAP from 250 to 30 ns before and 60 to 300 ns after each edge give the step at the edge, and 24.9 pF turns it into charge (scratch deck, schematic).

| Corner | Edge | VCAP step | Charge |
|---|---|---|---|
| tt | charging starts | +2.17 mV | +54 fC |
| tt | discharging starts | +1.15 mV | +29 fC |
| ss_cold | charging starts | +1.09 mV | +27 fC |
| ss_cold | discharging starts | +0.44 mV | +11 fC |

At charging start ICH falls from 0.78 to 0.65 V and SINK rises from 0.30 to 0.95 V at tt. Both steps push VCAP up by about 0.8% of the 0.4 V swing in each period, which the trim calibrates out at 1.2 V and which moves the offset slightly with input.

## Saturation margin by corner

Every figure below comes from the margin bench on the schematic.

| Corner | Least margin | Device | Least mirror device |
|---|---|---|---|
| tt | 64.0 mV | XUA0_01, unit of trim leg 0 | XUA0_01, 64.0 mV, 1.6 V, code 31 |
| ss_cold | 15.0 mV | XCMPH.XTAIL, comparator H's tail at its trip | XUA0_01, 61.6 mV, 1.6 V, code 31 |
| ff_hot | -169.2 mV | XCORE.XOTA.XL3, amplifier load cascode at 0.1 V | XPD, 9.2 mV, 0.1 V |

At ff_hot the amplifier's load cascodes XL3 and XL4 read -169.2 and -89.0 mV at 0.1 V input, and at ss_cold comparator H's tail reads 15.0 mV at its trip. These belong to the amplifier and comparator rework.

## Figures of this revision

Each figure below comes from `signoff sim signoff/bunvic.toml BENCH --corner C` on the schematic with the start-up pull-down and the sink of 16 units a side.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| margin | least_margin_mv | 64.0 | 15.0 | -169.2 |
| margin | offleg_leak_pct | 7.4e-9 | 3.4e-15 | 0.0035 |
| trim_dnl | dnl_lsb | 0.00088 | 0.00238 | -0.00062 |
| trim_dnl | monotonic | 1 | 1 | 1 |
| startup | first_edge_us | 5.59 | 18.18 | 1.59 |
| loop | pm_deg, worst of 0.1, 0.85 and 1.6 V | 92.9 | 103.3 | 77.7 |
| power | supply_uw | 299.7 | 268.2 | 336.9 |
| trim | f_1v2_khz, code 14 | 720.51 | | |
| trim | err_untrimmed_pct | 3.43 | | |
