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

The mirror gate carries about 90 pF of unit gates, and at 0.1 V input the signal current moves it only slowly. The start-up bench's new case selects the input, which rises from 0 to 0.1 V after the supply, and gave no output edge within 20 us at tt (startup bench, tt, schematic). The cases at 1.2 V gave first edges of 0.26 to 8.4 us, against 1.4 us or less with the first mirror. A regular-threshold clamp from G to MIN (XCL) pulls G down while MIN is far below it, but the shift's own sink of a quarter unit cannot move the gate at 1.25 uA. This is still open.

## Drawn widths of the passives

Magic draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and cap_mim_m3_1 only up to 30 um on a side. The amplifier's zero resistor went from 1 um by 80 um to 0.69 um by 54.865 um, 26.37 kohm both at tt. Rs's res_high_po part went from one 2 um by 109 um bar to four units of 1.41 um by 18.22 um in series, 17.9 kohm, and its res_generic_po part to four units of 20.75 um, so the layout can interdigitate them. The whole Rs reads 19.95 kohm against 19.95 kohm before at 27 C, +0.09% at -20 C and -0.15% at 105 C, because the extra heads have no temperature coefficient (scratch op deck, tt, schematic). The Miller capacitor of 31 um square became two units of 21.9 um square, 1.2 um2 more area in all.

## Vias without the kit's enclosure

The first drawn core landed every via on a square of Magic's least contact size. Magic's full rules and the KLayout deck asked for 0.085 um of metal on two opposite sides of each cut and found 17,000 errors. Each landing is now longer along its wire than across it. Rounding both edges of a via to the grid had also left some via1 squares 0.255 um wide, in which Magic cuts no via, so LVS found Rs's units open. The script now snaps a via's centre first.

## Phase margin lost in the core's wiring

With the resistors and capacitors drawn between the amplifier's NMOS and PMOS groups, and every spine right of the mirror, the extracted core read 47.4 degrees at ff_hot and 1.6 V input against 75.4 on its schematic (loop bench on the core, ff_hot). The fold nodes carried 150 to 175 fF of wiring and the second stage's output 231 fF. The amplifier's NMOS and PMOS groups are now neighbours, and the nets that stay in them have their spines beside them. The extracted core then read 59.1 degrees with the first mirror and 62.8 degrees with the mirror of unit devices (loop bench on the core, ff_hot, extracted).

## Latch-up taps and small metal in the arrays

Magic's rules found mirror units further than 15 um from an n-tap inside the arrays, and the kit's unused lower gate contact of a short device under the least metal 1 area. Every mirror unit now has a tap beside it, the cascode rows a tap every eight units, the amplifier's rows a tap at each end, and the lower gate contact is widened.
## Bias mirrors off their references

The first bias block mirrored NB and PB with devices of different widths and lengths, and its copies ran at drain voltages 150 to 565 mV from their references' on the knee of their curves. The fold sinks carried 6.7 uA against 7.5, and the cascode branches 1.6 uA against 2.5. Every NB copy is now built from one NMOS unit (W = 4 um, L = 10 um, 2.5 uA) and every PB copy from one PMOS unit (W = 12 um, L = 4 um, 2 uA), repeated as separate instances, so the narrow-width and short-channel threshold shifts cancel in each ratio. The amplifier's tail is cascoded on PCAS. The bias currents at 0.85 V input (operating points, schematic) are in the table.

| Branch | Design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| PB reference, 4 NB units | 10 uA | 10.09 | 10.04 | 10.13 |
| PCAS, 2 NB units | 5 uA | 5.02 | 4.99 | 5.04 |
| NCAS, 3 PB units | 6 uA | 6.09 | 5.99 | 6.18 |
| amplifier tail, 5 PB units | 10 uA | 9.72 | 9.50 | 9.94 |
| each fold sink, 3 NB units | 7.5 uA | 7.40 | 7.38 | 7.43 |
| second stage, 3 NB units | 7.5 uA | 7.51 | 7.51 | 7.50 |
| comparator H tail at its trip, 13 PB units | 26 uA | 25.93 | 24.53 | 26.61 |
| comparator L tail at its trip, 13 PB units | 26 uA | 26.34 | 25.81 | 26.87 |

Comparator H's tail is 5.6% low at ss_cold, because the 0.7 V trip leaves it only 0.19 V.

## Amplifier load cascodes in triode at ff_hot

The wide-swing PMOS load kept its cascodes 50 mV past Vdsat at tt but went 115 to 160 mV into triode at ff_hot, for every PCAS diode that was tried. The load devices' overdrive rises at 105 C while the short cascode's falls, so no single diode tracks both. The load is now a plain mirror of long devices (W = 5 um, L = 5 um), whose output resistance still gives the loop 80 dB or more of DC gain, and PCAS biases the tail cascode instead.

## Second stage pole after the offset resizing

With 800 um2 input devices and a second-stage device as long as the loads (W = 24 um, L = 12 um), the loop read 8.6 to 47 degrees (loop bench, schematic, every corner). The long device's 1.6 pF gate sat on the Miller node and its gm was only 47 uS, which pulled the second pole down to about 3.5 MHz, under the crossover. The second stage is now W = 6 um, L = 1 um. The loop reads 80.0 degrees at tt, 90.7 at ss_cold and 70.0 at ff_hot, worst of 0.1, 0.85 and 1.6 V (loop bench, schematic).

## Mismatch of the amplifier and comparators

Each sigma below comes from 30 static operating points at tt with MC_MM_SWITCH=1 and .option seed=1 to 30 (schematic). The amplifier's offset is V(VS) minus VA at VA = 0.3 V with the follower and Rs closed around it. Each threshold is the comparator's trip against an ideal tap, found by a DC sweep of its input.

| Source | Sigma | Budget |
|---|---|---|
| amplifier offset at VA = 0.3 V | 0.70 mV | 0.8 mV |
| comparator H threshold | 4.2 mV | 1.5 mV |
| comparator L threshold | 4.8 mV | 1.5 mV |

The amplifier's input pair is 800 um2 a side at W/L = 50, the fold sinks are three NB units a side and the loads 25 um2 at 0.25 V of overdrive.

The comparators miss their budget. With 200 um2 input devices and 96 um2 mirror loads at 24 uA of tail the thresholds reached 1.3 mV, but the delay was 58 to 61 ns (comparator bench, tt). Node X starts each crossing near VSS and must rise about 0.45 V to the gain stage's trip, and the larger devices put about 0.5 pF on it. The power bench leaves room for only about 10 uA more in both comparators, so the tail cannot buy the delay back. The comparators now hold 80 um2 input devices and 6 um2 mirror loads at 26 uA of tail, the largest area that keeps the delay at 11.9 ns or less. Reaching 1.5 mV needs node X held near its trip between crossings, for example by a clamp or a low-gain preamplifier ahead of the mirror stage.

## Comparator delay and supply power

The comparator bench reads a worst delay of 11.01 ns at tt, 11.90 ns at ss_cold and 10.26 ns at ff_hot (schematic, each at -20, 27 and 105 C). The power bench reads 333.4 uW at tt (schematic).

## Supply rejection

The supply bench drives VDD with an AC source and reads the current through Rs at 1.2 V input, as the voltage it would put across 20 kohm. The select and steering levels carry the disturbance too, as they would from logic on the same supply. The 40 dB goal is not met yet. The first row below is the resized circuit as committed, and the other two are attempts on it.

| Run | Change | psrr_db at 1 MHz, tt | Result |
|---|---|---|---|
| resized circuit | input pair's body on VDD | 0.95 dB (15.6 dB at 100 kHz) | VA follows VDD at 82% at 1 MHz through the 800 um2 pair's gate-body capacitance, because the divider leaves VA at about 225 kohm |
| attempt 1 | input pair's body on NCAS | 14.1 dB (34.5 dB at 100 kHz) | the pair loses body effect and drops 55 mV into triode at ff_hot and 0.1 V input, so the change was taken back |
| attempt 2 | attempt 1 with wider NB units and NCAS 0.1 V lower, to make room for the pair | not run | the fold sinks and the pair then keep only 34 to 48 mV of margin at ff_hot, so the change cannot stand |

With the body on NCAS the remaining path is the PMOS second stage. STAGE1 follows VDD, and at 1 MHz the Miller capacitor carries the disturbance to the follower's gate, which moves 28% of VDD while the loop gain is only about 4. The next attempt is to return the Miller capacitor to the fold node instead of STAGE1, so that it feeds back through a node referred to VSS, and to give the input pair a well that VDD does not drive. The committed circuit keeps the body on VDD.

## Supply bench operating points at ss_cold

The first supply bench swept each comparator's input over 100 mV in 0.1 mV steps at each supply end. At ss_cold every point needed gmin stepping, and the bench ran more than 12 minutes without finishing. The sweeps now cover 40 mV in 0.2 mV steps, and the bench takes about four minutes at ss_cold and ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr_db, 1 MHz | 0.95 dB | 1.76 dB | 0.16 dB |
| psrr_100k_db | 15.6 dB | 15.4 dB | 15.9 dB |
| f_supply_pct, 1.71 to 1.89 V, static estimate | 0.037% | 0.027% | 0.086% |

These come from the supply bench on the schematic as committed.

## Latch-up spacing in the redrawn amplifier

The first layout of the reworked amplifier put taps only at the ends of each row. Magic's rules then found 35 P-diffusion shapes further than 15 um from an n-tap in the input pair's rows of W = 20 um units and in the row of five tail units, and 8 N-diffusion shapes too far from a p-tap in the sink square (DRC of signoff/vfc_vic_core.toml). The pair's rows now take a tap every four units, the sink rows a tap between every two units, and the rows of single devices a tap every three devices. The taps sit at the same places in every row, so each pattern stays symmetric.

## Planted Miller fault no longer applied

The planted fault fault-circuit-miller still edited the single 31 um Miller capacitor that the amplifier had before its rework, so its patch no longer applied to circuits/vfc_ota.spice. Because signoff/bunvic.toml now simulates the extracted core, a fault in the schematic alone would not reach the loop bench either. The patch now draws both units XCC1 and XCC2 at 6.93 um square, a tenth of their area, in circuits/vfc_ota.spice and in the layout script's capacitors, and its [[fault]] entry rebuilds the core with `make core`. In a patched copy the loop bench read -31.9 degrees at ff_hot and 1.6 V input, against 65.7 degrees worst at ff_hot without the patch (`signoff sim signoff/bunvic.toml loop --corner ff_hot`, extracted core).

## Time step of the whole-circuit transients

The first benches let ngspice take steps of up to 2 ns, which read the 720 kHz period 0.35% short. A convergence run of the whole converter at tt, 1.2 V, code 16 (schematic core, ten periods from the steady swing) gave these periods for each maximum step.

| Maximum step | Period | CPU time |
|---|---|---|
| 2 ns | 1342.204 ns | 50 s |
| 1 ns | 1346.900 ns | 78 s |
| 0.5 ns | 1346.904 ns | 94 s |
| 0.25 ns | 1346.910 ns | 149 s |

Halving 1 ns moves the period by 0.0003%, so every whole-circuit transient (trim, linearity, drift, step and convergence) now takes 1 ns. The convergence bench repeats the halving at tt in every sign-off and holds the change at 0.02% or less.

## DC sweeps under the sign-off's settings

The margin bench first found each comparator's trip point with a dc sweep of 1200 points. Under the sign-off's ngspice settings that sweep took 448 s where the same deck took 2 s without them. The bench now bisects VCAP with 16 operating points, which finds the trip to 5 uV in under a second. The mismatch bench and the model fit do the same.

## Margin bench steered both paths to their dumps

The margin bench's first version set the switch drivers so that in one state both the charge and the discharge path went to their dumps, and in the other both went to VCAP, because CHG and CHG_B were swapped. It now forces the levels that the latch's drivers give while charging (CHG high, CHG_B low, DIS low, DIS_B high) and while discharging.

## Ladder wells on VREF12

The ladder's diffusion segments sat in an n-well on VDD, so supply noise reached the taps through about 2 pF of junction. The wells are now tied to VREF12. Neither the kit's res_generic_pd nor its diode_pd2nw_05v5 can carry the junction at these areas: with two diodes added at the taps, ngspice put VH at -62 mV. The junctions are therefore capacitors from each tap to VREF12, 2.04 pF at VH and 1.11 pF at VL, sized from diode_pd2nw_05v5 at each end's reverse bias at tt by an .ac run of the diodes alone.

## Mismatch through the transfer model

The mismatch bench takes one sample's draws in one ngspice run per deck and switches them off with alterparam mismatch_factor=0 for a nominal pass in the same run, because ngspice keeps each device's draw across alterparam and reset. The kit's draws cannot be switched on for some blocks only, so the specification's figure, with the trim legs' and the amplifier's draws alone, is built from the two passes. The amplifier's offset is the sample's VS minus VA less the nominal one, which scales the nominal input current. The mirror's draws are the sample's bank currents over its own input current. The sink, the capacitor and the thresholds stay nominal. The figure with every block's draws takes the sample's currents, capacitances and thresholds as they are.

The bank currents at every code come from six operating points per pass (code 0 and each single bit), because the output legs are cascoded and add without disturbing the mirror's input. The discharge bank is the sink's feed times the sink's ratio at code 16. A sample takes about 20 s of CPU (6 s for the trip points and loop delay, 14 s for the currents).

## Whole-circuit transients on the extracted core

With the unit-device mirror and the extracted core, one whole-circuit transient of ten periods at 1 ns took 160 s at tt, so the logic's six-step search on transistors took 16 minutes a corner, and linearity and drift each repeated it. The trim, linearity and drift benches now fit the transfer model at their corner from the same block simulations as the mismatch bench, run the logic's search on it, and simulate the model's code and its neighbours on transistors side by side, keeping the code whose count is nearest the target. When the nearest lies at an end of the codes measured, the next code out is measured too. At tt on the schematic the model chose code 16, which the transistors also kept, and the model read the period 0.16% long (trim bench). Each selection transient runs five periods and each linearity point three.

## Mismatch model against transients

The mismatch bench's model was checked once against whole-circuit transients of three mismatch samples at tt (`make mismatch-check`, schematic core). Each sample's static deck gained the latch after every other block, so the other devices keep their draws, and the same ngspice run measured the model's currents, capacitances and trip points and then ran the converter at the model's code and its two neighbours. The model read every period 0.16% to 0.21% long, steadily across codes and samples, so the search on the model keeps the same code as the transistors unless a count sits within 0.2% of a decision.

| Sample | Codes | Model against transient, period |
|---|---|---|
| 1 | 18, 19, 20 | +0.158%, +0.173%, +0.189% |
| 2 | 15, 16, 17 | +0.162%, +0.174%, +0.186% |
| 3 | 16, 17, 18 | +0.177%, +0.193%, +0.209% |
## Supply rejection, third attempt

The third attempt gave the input pair a well that VDD does not drive and returned the Miller capacitor to the fold node FOLD2 instead of STAGE1 (cascode compensation). Room for the pair came from a wider NB unit (W = 24 um, L = 20 um, W/L 1.2) and a stronger NCAS diode (W = 2.3 um, L = 4 um), which lower the fold nodes to about 0.16 V at ss_cold and 0.23 V at ff_hot. Every figure below comes from scratch decks on the schematic with the supply bench's AC circuit, the loop bench's circuit and 30 fixed-seed draws at tt.

| Variant | psrr_db at 1 MHz | Loop | Other figures |
|---|---|---|---|
| well on TAIL, pair W = 200 um, L = 4 um | not run | not run | the pair is 142 to 150 mV in triode at ff_hot and 0.1 V input |
| well on TAIL, pair W = 70 um, L = 12 um, loads W = L = 10 um, Miller through 26 kohm to FOLD2 | 24.2 tt, 23.5 ss_cold, 25.0 ff_hot | 35 to 53 deg | offset 0.63 mV, least margin 53 mV |
| well on NCAS, Miller through 26 kohm to FOLD2 | 35.9 tt, 36.5 ff_hot | 65 to 80 deg at the first crossover | offset 0.64 mV, least margin 53 mV, rings in a transient |
| as above with 7 pF of MOS capacitance on NCAS and a 10 kohm zero resistor | 38.5 tt, 37.3 ss_cold, 39.2 ff_hot | 75 to 102 deg at the first crossover, 23 deg at a second one near 35 MHz | oscillates in a transient |
| well on its own diode, fed by one PB unit, Miller through 10 kohm to FOLD2 | 36.9 tt | 51 to 65 deg at the first crossover | oscillates in a transient |
| well on its own diode, Miller on STAGE1 as committed | 13.0 tt (34.4 dB at 100 kHz) | 37 deg at ff_hot | offset 0.70 mV |

Two failures stop the attempt. First, a Miller capacitor returned to FOLD2 closes a local loop through the cascode, STAGE1 and the second stage, and FOLD2 is not a low-impedance node. It carries the pair's and the fold sinks' drains, about 200 fF against the cascode's 40 uS, so its pole sits near 30 MHz, under the local loop's crossover. A 10 mV step at VIN then grows into a 65 to 75 mV oscillation at VS at tt. The loop bench breaks only the outer loop at FB, so it shows this as a second crossover at best, or not at all. Check every compensation change with a closed-loop step as well. Second, a well that is not an AC ground sits inside the loop through the pair's gate-to-body capacitance of about 2 pF. On NCAS it feeds the input into the cascode gates, and on its own diode (about 60 kohm) it costs 38 deg of phase margin at ff_hot. With an ideal 100 pF on that well the margin came back to 69 deg, which shows the cause but is too large to build.

A working version needs a stiff, quiet well, such as NB with its 80 pF of gate load, and more room for the pair, together with a separate low-capacitance common-gate device for the Miller current. That costs at least 5 uA in two matched branches, which the power budget cannot give while the comparators need more. The committed amplifier is therefore unchanged. Its connections are those of the resized circuit, and the supply bench, which now reads the current at VS, gives it 1.50 dB at 1 MHz at tt (supply bench, tt, schematic). The project row supply_rejection is not added.

## Comparator thresholds, third attempt

Each threshold's sigma is still about three times the 1.5 mV that the mismatch budget allows. The table gives the three designs that were tried. Each sigma comes from 30 static sweeps at tt with MC_MM_SWITCH=1 and .option seed=1 to 30, and each delay from the comparator bench at tt, worst of -20, 27 and 105 C (schematic).

| Design | Threshold sigma, H and L | Delay | Supply current per comparator |
|---|---|---|---|
| 200 um2 input devices, 96 um2 mirror loads, 24 uA tail | 1.3 mV | 58 to 61 ns | about 27 uA |
| 80 um2 input devices, 6 um2 mirror loads, 26 uA tail, as committed | 4.2 and 4.8 mV | 11.0 ns | 29 uA |
| preamplifier ahead of the committed stage: 150 um2 pair on 10 uA with low-threshold diode loads, then an 8 um2 pair | 3.7 and 4.1 mV | 16.6 ns | 35 to 38 uA |

The preamplifier gave a gain of only 2.0 at tt. Its diode loads must carry a large overdrive for gain, and their output then sits at 0.82 V, which leaves the second stage's tail only 0.23 V. More gain from a higher load voltage would starve that tail at ss_cold, and the extra 10 uA in each comparator already puts the power bench near 360 uW at tt.

A design that meets 1.5 mV needs a preamplifier with a gain of about 5 whose output stays near 0.25 V, such as a wide pair in weak inversion (W/L about 50 at 5 uA) on res_high_po loads of about 50 kohm, whose mismatch refers only about 0.25 mV to the input. Its output pole then allows the next stage's pair only about 40 fF of gate, or about 4 um2, so that stage's own offset must be divided by the full gain. It also needs the comparators' tails cut from 26 uA to pay for the preamplifiers' current. This is not built, and the comparators stay as committed, with 4.2 and 4.8 mV.

## Bench figures on the committed circuit

The table gives each bench's figures at each corner on the schematic (`signoff sim signoff/bunvic.toml BENCH --corner CORNER --schematic`). The core's layout had not yet been redrawn to the amplifier, so no figure here comes from an extracted layout. The power row applies at tt alone.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_deg, worst of 0.1, 0.85 and 1.6 V | loop | 83.7 | 94.0 | 74.7 |
| crossover at 1.6 V input | loop | 4.08 MHz | 5.18 MHz | 3.36 MHz |
| delay_ns | comparator | 11.02 | 11.91 | 10.28 |
| supply_uw | power | 326.6 | 294.2 | 364.3 |
| period_rms_pct, estimate from .noise | jitter | 0.043 | 0.039 | 0.052 |
| least_margin_mv, whole circuit | margin | 64.0 | 60.4 | 10.0 |
| least margin of the amplifier | margin | 80.2 | 68.1 | 71.4 |
| least margin of comparator H at its trip | margin | 236.2 | 60.4 | 374.4 |
| least margin of comparator L at its trip | margin | 324.7 | 393.6 | 189.7 |
| psrr_db, 1 MHz | supply | 1.50 | 1.42 | 1.64 |
| psrr_100k_db | supply | 15.6 | 14.4 | 16.8 |
| psrr_charge_db, 1 MHz | supply | 20.3 | 20.7 | 20.3 |
| f_supply_pct, static estimate | supply | 0.136 | 0.147 | 0.154 |

The whole circuit's least margin at ff_hot is the mirror's level shift diode XPD at 0.1 V input, which signoff/pending already lists. The amplifier's and comparators' least margins come from the margin bench's operating points, grouped by block.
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

## Corner crossings

The margin, trim step, comparator and loop benches ran once at seven crossings of the corners, outside CI (`make crossings`, benches/studies.toml, schematic core). Three crossings miss the saturation margin, all in the voltage-to-current path, and are listed in signoff/pending.

| Crossing | Least margin | Worst step | Comparator delay | Least phase margin |
|---|---|---|---|---|
| ff, 1.89 V, -20 C | 64.7 mV | -0.0005 LSB | 10.27 ns | 86.4 deg |
| ss, 1.71 V, 105 C | 54.3 mV | 0.0016 LSB | 11.91 ns | 80.1 deg |
| ff, 1.71 V, 105 C | 3.8 mV, XPD at 0.1 V | 0.0005 LSB | 10.11 ns | 79.6 deg |
| sf, 1.8 V, 27 C | 63.7 mV | 0.0019 LSB | 12.79 ns | 85.7 deg |
| fs, 1.8 V, 27 C | 61.1 mV | -0.0007 LSB | 10.80 ns | 81.0 deg |
| ss, passives low, 1.71 V, -20 C | 19.7 mV, follower XMF at 1.6 V | 0.0023 LSB | 11.92 ns | 53.1 deg at 1.6 V |
| ff, passives high, 1.89 V, 105 C | 0.0 mV, XPD at 0.1 V | -0.0008 LSB | 10.27 ns | 83.7 deg |

The level shift's diode XPD fails wherever the devices are fast and hot, as at ff_hot. With low resistors at ss_cold, full scale puts more current through Rs than the follower was sized for, so its drain, the mirror input, comes within 20 mV of its saturation voltage and the loop's margin drops to 53 degrees.

## Sign-off run time

A whole `signoff run signoff/bunvic.toml` in .ci/run on a clean clone took about an hour on eight cores, twice the 30 minutes aimed at. Each bench's span below runs from its first to its last file in the run's folder, over all three corners side by side, so benches that overlap share the cores. The trim, linearity and drift benches run up to three transients at once, which loads the eight cores with about twenty simulations at the busiest time.

| Bench | Seconds, three corners |
|---|---|
| linearity | 1937 |
| step | 1550 |
| drift | 1537 |
| supply | more than 1010 |
| startup | 684 |
| trim | 531 |
| convergence | 452 |
| mismatch, 30 samples at tt | 423 |
| comparator | 271 |
| power | 224 |
| margin | 101 |
| trim_dnl | 82 |
| loop | 50 |
| jitter | 40 |

The linearity bench's 0.1 V point, which needs three periods at 60 kHz with a 1 ns step on the extracted core, sets its length. The search step's transient steps on every edge of the 40 MHz bench clock. The supply bench's dc sweeps run hundreds of times slower under the sign-off's ngspice settings, as the margin bench's did before it moved to bisection.

## Mirror gate drive, three more attempts

The start-up, search step and select-change settling all wait on the mirror gate G. It carries about 125 pF, and in operation only the level shift's diode XPD and sink XNK drive it, with a quarter of one unit's current. This revision tried to drive G harder without leaving the level shift. None of the variants below is in the netlist.

Each figure is the charge current 5 us after a select change, against the settled current, from a scratch transient of the front end and the ramp with VCAP held at 0.5 V and code 16 (schematic). The step from zero current at ss_cold starts with no input selected and then selects 1.2 V, as the logic does at reset release.

| Variant | 1.2 to 0.3 V, tt | 0.3 to 1.2 V, tt | 0 to 1.2 V, ss_cold |
|---|---|---|---|
| committed | +221% | | -90% |
| release diode from MIN into G, lvt W/L 1/1 | +110% | -25% | |
| units of W/L 2/20 and cascodes of 2/0.5 a unit, with that diode | +46% | -36% | -91% |
| the same with a release diode of W/L 4/0.5 | -0.26% | | |
| the same with the shift's currents four times larger | +9.4% | -33% | |
| both, with an lvt start-up device of W/L 2/1 | limit cycle | limit cycle | |
| smaller units, diode 1/1 and lvt start-up 2/1 | +46% | +0.06% | -29% |
| the same with a release diode of W/L 2/1 | +24% | -0.7% | -29% |

1. Release diode. An lvt diode from MIN into G gives G the excess current of the units while MIN sits a threshold above G. Sized W/L = 4/0.5 it settles the downward step within 0.26%, but the upward step stays 25 to 36% low, because nothing pulls G down as hard.
2. Smaller units and a stronger shift. Units of W/L 2/20 halve the gate area and cascodes of 2/0.5 a unit cut the charge that a leg's cascode dumps on G when it switches, so a code change from 0 to 31 at ss_cold leaves +0.66% after 5 us instead of -1.9%. Four times the shift's currents moves G faster in the linear region, yet a select change still leaves 9 to 33%.
3. Low-threshold start-up. An lvt XST of W/L 2/1 brings the upward step at tt within 0.06% and the start-up bench's first edge at ss_cold from 17.8 to 7.95 us (schematic). With the strong release diode as well, G and MIN cycle at about 1.3 us with a 3% swing. It also conducts in operation, where G sits a few hundred mV above MIN: at ss_cold it pulls G low enough to leave the amplifier's follower at -6.4 mV, and at ff_hot the shift's copy unit XUS1 at 16.8 mV (margin bench, schematic).

The level shift cannot be both quiet and fast, because the node MIN integrates the current error while G follows it only through the shift's small currents, so the loop has two slow poles. Diode-connected inputs avoid that but fail the headroom that the level shift was built for: with the gate on the input node, the scan below leaves either the input cascode or the unit under 50 mV at one end of the 1.25 to 20 uA range (scratch operating points of one unit and its cascode, diode-connected, per-unit current).

| Unit, cascode a unit | Cascode at ff_hot, 1.25 uA | Unit at ss_cold, 20 uA | Unit at ff_hot, 20 uA |
|---|---|---|---|
| 4/20, 9/0.75 | 7.1 mV | 60.5 mV | 45.4 mV |
| 2/20, 9/2 | 68.5 mV | -2.1 mV | -28.2 mV |
| 2/20, 20/1 | 6.8 mV | 74.8 mV | 57.4 mV |
| 2/20, 2/0.5 | -14.7 mV | 82.2 mV | 71.6 mV |

A flipped voltage follower at the input holds the units' drain, but needs the unit's Vsg to cover two saturation voltages, and the window for its bias at ff_hot is about 20 mV wide. Units without an input cascode settle like a diode, but the input and output units then sit at different Vsd, which moves the mirror ratio by 1.4% over the input range at ff_hot (scratch operating points, W/L 2/20). The entry "Mirror gate driver in common gate" below replaces the level shift with a driver that meets both needs.

## Mirror gate driver in common gate

The level shift, its copy units, its sink and the start-up pull-down are gone. Six of the 60 input units are now diode-connected on G and feed it with a tenth of the input current. XGD, an lvt NMOS of W/L = 160/0.5 with its gate on the amplifier's output GATE, carries that current from G into MIN in common gate. MIN therefore sits one Vgs of XGD below GATE, which sits one Vgs of the follower above VS, so the follower keeps its drain margin at every current while MIN stays far below G. Any difference between the 54 cascoded input units and the follower's current flows through XGD onto G, so G settles as the gate of a diode-connected mirror does, and the units' drains keep their cascodes and the outputs' Vsd. XRD, an lvt PMOS diode of W/L = 16/0.5 from MIN into G, passes the units' excess into G when the input current falls, because the feed alone lifts G too slowly. It is off in operation, where MIN sits several hundred mV below G.

Without the level shift the cascodes only have to leave the units their margin, so each carries W/L = 4/0.5 a unit instead of 9/0.75. Loop settling is set by the gate area. The unit went from 4/20 to 3/15 and then to 3.5/17.5, because 3/15 left the discharge ratio at 0.273% sigma against the 0.25% budget.

The variants below ran in a scratch transient of the front end and the ramp with VCAP held at 0.5 V and code 16, and through the margin bench (schematic). Each settling figure is the charge current 5 us after the select change against the settled current.

| Variant | Least margin, tt / ss_cold / ff_hot | 1.2 to 0.3 V, tt / ss_cold / ff_hot | Discharge ratio sigma |
|---|---|---|---|
| XGD 20/0.5, units 4/20 | 15.2 / 15.5 / 15.0 mV, follower | +46% at tt, others not run | |
| XGD 80/0.5, XRD 8/0.5, units 4/20 | 57.1 / 52.2 / 57.0 mV | +4.4% / -1.9%, ff_hot not run | |
| XRD 8/0.35, units 3/15 | 57.2 / 52.3 / 11.6 mV, XRD at ff_hot | -0.16% / -0.12% / -0.11% | |
| XRD 16/0.5, units 3/15 | 57.2 / 52.3 / 66.8 mV | -0.24% / -0.17% / -0.27% | |
| four feed units, XGD 120/0.5 | 80.2 / 60.4 mV, ff_hot not run | -1.0% / -0.6% / -1.9% | |
| six feed units, XGD 160/0.5, units 3/15 | 78.8 / 60.4 / 71.0 mV | -0.49% / -0.31% / -0.74% | 0.273% |
| the same with units 3.5/17.5, committed | 78.8 / 60.4 / 71.0 mV | -1.25% / -1.17% / -0.47% | 0.246% |

XGD of 20/0.5 left the follower 15 mV of margin at every corner, and a short XGD (L = 0.15) lost more at ss_cold, where the kit's short devices have the higher threshold. XRD of L = 0.35 leaked more than the feed current at ff_hot and 0.1 V input, so MIN rose to within 74 mV of G and XGD turned off. With XGD of 80/0.5 the crossing with low passives at ss_cold left the follower 47.4 mV, which set 160/0.5. The wider XGD loads the amplifier's output and costs the core's loop about 11 degrees at ff_hot (doc/vfc_vic_core.md).

The upward steps settle at once: from 0.3 to 1.2 V the current is within 0.001% after 5 us at tt, and from no input at all to 1.2 V within 0.001% at ss_cold (scratch deck, units 3/15). A downward step still leaves up to 1.25% after 5 us and settles within 0.1% a few us later, because G overshoots while MIN returns from where XRD caught it. Averaged over the eight periods at 0.3 V that OFFSET counts, this is under 0.03%.

The start-up bench's cases at 1.2 V now give their first edge within 3.1 us at ss_cold on the extracted core, against 12 to 17 us and one case without an edge before. The case that starts from zero input current and then converts 0.1 V still gives no edge within 20 us at ss_cold. Its first edge needs a whole discharge and charge at 60 kHz, about 17 us, and first the gates of the discharge sink, 32 units of W/L = 10/16 on ISK, must charge from 0 V with bank B's 0.85 uA, which takes about 4 us. The old mirror reached 17.8 us in this case (schematic) only because its slow gate let a large current flow at power-up. A follower from ISK to the sink's gates, to charge them from VDD, raised ISK by one Vgs and put bank B's cascodes in triode at ff_hot and 1.6 V input (-298 mV, margin bench, schematic), so it is not in the netlist.

## Amplifier input pair at the hot crossing

With the mirror's level shift gone, the least margin at the crossing of ff devices, 1.71 V and 105 C became the amplifier's input pair, 49.1 mV at 0.1 V input (margin bench, schematic). The pair's drains sit on the fold nodes, one Vgs of the NMOS cascodes below NCAS. Cascodes of W/L = 2/0.5 instead of 4/0.5 raise that Vgs and lower the fold nodes, which leaves the pair 88 mV there and the fold sinks at least 95 mV at every corner and crossing. The core's loop margin at ff_hot fell by 0.5 degrees.

## Corner crossings with the common-gate driver

`make crossings` runs the margin, trim step, comparator and loop benches at seven crossings, outside CI (benches/studies.toml, schematic core). The margin, trim step and loop figures below come from runs on this revision. The comparators are unchanged, so their delays are those of the earlier table.

| Crossing | Least margin | Worst step | Comparator delay | Least phase margin |
|---|---|---|---|---|
| ff, 1.89 V, -20 C | 78.1 mV, follower at 1.6 V | -0.0045 LSB | 10.27 ns | 78.3 deg |
| ss, 1.71 V, 105 C | 73.6 mV, trim unit XUA1 at 1.6 V | -0.0041 LSB | 11.91 ns | 73.5 deg |
| ff, 1.71 V, 105 C | 65.1 mV, sink dump diode XPDN | -0.0043 LSB | 10.11 ns | 71.8 deg |
| sf, 1.8 V, 27 C | 72.5 mV, amplifier tail | -0.0038 LSB | 12.79 ns | 78.4 deg |
| fs, 1.8 V, 27 C | 77.3 mV, follower at 1.6 V | -0.0051 LSB | 10.80 ns | 73.5 deg |
| ss, passives low, 1.71 V, -20 C | 56.8 mV, comparator H's tail at its trip | -0.0048 LSB | 11.92 ns | 73.3 deg |
| ff, passives high, 1.89 V, 105 C | 61.0 mV, sink dump diode XPDN | -0.0038 LSB | 10.27 ns | 81.5 deg |

Every crossing now keeps 50 mV of margin and 50 degrees of loop margin.

## Mismatch at every corner

The specification's mismatch row takes its samples at tt only, so a project row, f_1v2_mismatch_corners, takes the same figure at ss_cold and ff_hot, and f_1v2_mismatch_all now runs at all three corners. The figures below come first from `signoff sim signoff/bunvic.toml mismatch --corner C --samples 30` with the level-shift mirror, and then from the .ci/run sign-off with the common-gate driver (schematic, through the model).

| Corner | Selected codes | f_err_pct, trim legs and amplifier | f_err_all_pct, every block | Outside 1.5% |
|---|---|---|---|---|
| tt, level shift | | -0.21 to 0.54 | -0.61 to 0.70 | none |
| ss_cold, level shift | 29 to 30, all blocks 27 to 31 | -0.74 to 0.55 | -0.80 to 0.54 | none |
| ff_hot, level shift | 0, all blocks 0 to 2 | -1.06 to -0.39 | -1.04 to 3.28 | 5 of 30, every block |
| tt, common-gate driver | 14 | -0.64 to 0.17 | -0.78 to 0.72 | none |
| ss_cold, common-gate driver | 30 | -0.71 to 0.46 | -1.07 to 0.54 | none |
| ff_hot, common-gate driver | 1 | -1.00 to 1.00 | -1.05 to 2.71 | 4 of 30, every block |
| tt, with the tap switch | | -0.73 to 0.33 | -0.80 to 0.75 | none |
| ss_cold, with the tap switch | | -0.70 to 0.54 | -1.47 to 0.52 | none |
| ff_hot, with the tap switch | | -1.05 to 1.00 | -0.95 to 2.98 | 4 of 30, every block |

The last three lines come from the .ci/run sign-off of the revision that added the logic's power share, with the divider's tap switch in the circuit. The selected codes were not read from that run. At ff_hot the nominal part selects code 0 or 1, and with the comparators' draws (threshold sigma 4.4 mV) five samples need less current than code 0 gives. Both ends of the trim are used: ss_cold selects codes up to 31 with every block's mismatch. Moving the timing capacitor would only move the misses to ss_cold, so the row waits on the comparator offset, listed as comparator-offset.

## Start-up from zero input current at ss_cold

On the extracted core at ss_cold, the start-up case that begins with no input current and then converts 0.1 V still gives no edge within the bench's 20 us. A longer scratch run of the same deck (30 us) puts its first rising edge 25.7 us after the supply is ready. The discharge sink's gate node ISK rises from 0 V to 0.55 V only over the first 12 us, because bank B's 0.85 uA charges the gates of 32 sink units of W/L = 10/16, and only then does VCAP start its first discharge and charge at 60 kHz.

| Attempt | First edge after supply ready, ss_cold | Reason it is not in the netlist |
|---|---|---|
| level-shift mirror with its start-up pull-down | 17.8 us on the schematic, no edge on the extracted core | settling and margin, see above |
| common-gate gate driver, committed | 25.7 us, extracted core, scratch run of 30 us | |
| sink units of nfet_01v8_lvt, whose gates need less voltage | 24.5 us, extracted core, scratch run of 30 us | too little gain, and the sink's matching is unknown |
| follower from ISK to the sink's gates | not run to the end | bank B's cascodes at -298 mV at ff_hot and 1.6 V |

A capacitor from VDD to ISK would lift the node at power-up, but it would couple the supply straight into the discharge current. The row stays pending.

The divider's tap switch changed this case. With it, the start-up bench at ss_cold (`signoff sim signoff/bunvic.toml startup --corner ss_cold`, extracted core) gives the zero-current case its first edge 11.68 us after the supply is ready, and the clean-clone run on the same circuit met the row as well. The same deck with the divider's switches and inverter taken out (scratch copy, one case) gave no edge within 20 us again. A probe of VA in both copies shows why. While the supply ramps, VA rises with it although VIN is 0, to 0.48 V without the switch and to 0.89 V with it at 1.5 us. XTQ's gate rises with VDD and couples into the tap, which only 300 kohm holds down, and the multiplexer couples the rest. The two paths were not separated further. The amplifier then drives a large current for about a microsecond, which charges the sink's gates before VA settles at 25 mV. The row is met and leaves signoff/pending, but the start comes from this power-up kick rather than from a designed start-up path, so a change to the divider or its switch must be rechecked with this case.

## Sign-off run time with the common-gate driver

The .ci/run on a clean clone of this revision took 48 minutes on eight cores, installs, builds and tests included. Its spec check of signoff/bunvic.toml took 1863 s, its planted fault 23 s, and the whole of signoff/vfc_vic_core.toml about 71 s, so the two sign-offs together take about 33 minutes against the 30 minutes aimed at. The mismatch rows now take 30 samples at each of the three corners.

Each command bench prints the CPU time of its ngspice runs. The figures below come from that run's logs. The deck benches print none, so their figures come from `/usr/bin/time signoff sim signoff/bunvic.toml BENCH --corner tt` on the same revision, signoff's own time included.

| Bench | CPU seconds, tt | ss_cold | ff_hot |
|---|---|---|---|
| linearity | 1503 | 1483 | 1362 |
| mismatch, 30 samples | 780 | 797 | 534 |
| step | 660 | 634 | 675 |
| drift | 522 | 504 | 339 |
| trim | 374 | 359 | 315 |
| convergence | 333 | | |
| startup | 187, separate run | | |
| comparator | 107, separate run | | |
| supply | 95, separate run | | |
| margin | 63 | 80 | 40 |
| power | 60, separate run | | |
| trim_dnl | 26 | 31 | 12 |
| loop | 27, separate run | | |
| jitter | 13 | 12 | 10 |

Linearity's 0.1 V point, three periods at 60 kHz on the extracted core, remains the longest single transient.

## Logic bench under Icarus and the sign-off

The first runs of the table-driven logic bench gave no converter edges at all and then read every table line as a 1.2 V entry. Icarus 13 returned true from $isunknown on a concatenation inside a function although every bit was known, and it matched a string case item wrongly. The bench now tests each signal with its own $isunknown and compares strings with ==. The planted logic fault then ended the bench with $fatal, whose message the sign-off read as a crash rather than as a count of failed checks. Both Icarus benches now print their summary and end with $finish_and_return(1) on a failure, so make still stops and the log holds only the counts.

## Second range

RANGE selects the divider's half tap (a = 0.5, 0.05 to 0.8 V, 1200 kHz/V) through one of two NMOS switches of W/L = 1/0.5 into VA. The amplifier's gate draws no DC current, so the switches carry only leakage and their on-resistance stays out of the ratio. A scratch deck of the multiplexer, the divider and the core's schematic with the ramp held at 0.5 V checked the switches at each corner (operating points, and transients with RANGE and the selects driven through 1 kohm with 1 ns edges). The sizes stay as they were.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| VA over the divider input, range 0, worst of 0.05 to 1.6 V | 0.25000 | 0.25000 | 0.24999 |
| VA over the divider input, range 1, worst of 0.05 to 1.6 V | 0.50000 | 0.50000 | 0.49997 |
| off switch's leakage at 0.1 V, range 0, against 74 to 89 nA of divider current | 0.004 pA | 0.025 pA | 1.35 pA, 0.0015% |
| off switch's leakage at 0.05 V, range 1, against 37 to 45 nA of divider current | 0.046 pA | 0.025 pA | 3.49 pA, 0.0078% |
| VA's error 5 us after RANGE changes with the select, VREF12 to VREF03 | +0.0005% | +0.0006% | +0.0002% |
| VA's error 5 us after RANGE alone changes, 0.8 V input, range 1 to 0 | +0.0001% | +0.0001% | -0.0001% |
| time for VA to settle within 0.01% after a RANGE change | 3.5 us | 3.7 us | 3.5 us |

The range bench selects the code in range 0 as the linearity bench does, then converts nine inputs from 0.05 to 0.8 V in range 1 and three inputs in range 0 at the same code (whole circuit, extracted core, `signoff sim signoff/bunvic.toml range --corner C -j 2` once at each corner). Range 0's regression gain comes from range 1's nine points and the ratio of the two ranges at 0.1, 0.85 and 1.6 V, which put the same VA on the converter as range 1's ends and middle.

| Corner | Code | Linearity, range 1 | Gain, range 1 | Gain, range 0 | Gain ratio | CPU |
|---|---|---|---|---|---|---|
| tt | 14 | 0.811% of span | 1175.9 kHz/V | 588.1 kHz/V | 1.9995 | 1708 s |
| ss_cold | 30 | 0.846% of span | 1182.1 kHz/V | 591.5 kHz/V | 1.9985 | 1403 s |
| ff_hot | 1 | 0.802% of span | 1187.5 kHz/V | 593.8 kHz/V | 2.0000 | 1432 s |

Range 0's gain agrees with the linearity bench's nine-point gain of the clean-clone run (588.0, 591.4 and 593.7 kHz/V) within 0.02%. The loop bench (every corner, extracted) and the margin bench (ff_hot, schematic) were rerun with the tap switch in the divider. The loop's phase margins moved by 0.12 degrees at most (worst 54.55 degrees at ff_hot and 0.85 V), and the least saturation margin (70.96 mV) and the off legs' leakage (0.00341%) at ff_hot are unchanged.

## Range gain from two end points

The first range bench took range 0 at 0.1 and 1.6 V only and gave the gain ratio from the two ranges' end point slopes, on the reasoning that the converter's bow follows VA and cancels. The loss in the multiplexer and the bench's 1 kohm source follows VIN instead, and the transmission gates are weakest near 1 V, where the loss reaches 0.33% at tt and 0.48% at ss_cold against 0.14 to 0.25% at the ends (operating points of the front end, schematic). The end points then missed the ratio of the nine-point regression gains by -0.046% at tt and -0.096% at ss_cold, and the tt run read 1.99898 against 1.99952 with three points. The bench now adds range 0 at 0.85 V and fits the ratio of the ranges by a parabola through the three matched points, which comes within 0.023% of the nine-point ratio at every corner on the same operating points.

## Verilog-A model against the transistors

The model's card is fitted at each corner from the blocks alone, at -20, 27 and 105 C. The model bench (`signoff sim signoff/bunvic.toml model --corner C`, one run per corner, extracted core for the transistors) gave the following.

| Corner | Predicted and kept code | OFFSET, logic and model | DONE | Agreement at nine inputs | ngspice CPU |
|---|---|---|---|---|---|
| tt | 14, 14 | 1710, 1709 | 133.9 us | 0.441% | 992 s |
| ss_cold | 30, 30 | 1700, 1700 | 135.9 us | 0.488% | 676 s |
| ff_hot | 0, 0 | 1720, 1720 | 127.0 us | 0.549% | 887 s |

At ff_hot the model's search keeps code 0 at 714.1 kHz, where the transistors' own search in the trim bench keeps code 1, because the fitted model reads 0.55% high there and the two codes lie close to the target's middle. The logic bench and the model bench both use the model's code, and the agreement is judged at it.

The model reads high in the middle of the span (up to +0.44% at tt) and low at 1.6 V (-0.21% at tt, -0.49% at ss_cold). The loop delay in the fit comes from a ramp at the 720 kHz slope and is held fixed, while the transistors' delay shortens on the faster ramps at high input, so the model bows the transfer more. On the model, 65 points give 1.07% of span at tt (`make sweep-long CORNER=tt`), against 0.79% for the transistors at nine points. The agreement row holds at every corner, so the delay is left as one term.

## Planted model fault

tests/faults/fault-circuit-model.patch draws the four res_generic_po units of Rs at 166 um instead of 20.75 um, in the schematic and the layout. With it the model swept at tt (`make sweep-long` on a patched copy) drifts -1.86% at 105 C against -0.98% without it, and the search runs to code 31. A first try at 83 um gave -1.52% on the model, too close to the 1.5% limit to be caught at every run, so the longer slip was kept. On a patched copy with its core redrawn, the drift bench (`signoff sim signoff/bunvic.toml drift --corner tt`, extracted core) read -1.97% at 105 C and +0.89% at -20 C at code 31, and the drift row missed.

## Logic's share of the supply power

The power bench (benches/power.py) now adds the routed logic to the converter's transient. It runs the stock flow on vfc_cal in its own folder and reads the power from OpenSTA with the typical Liberty and parasitics extracted at the nominal rules (flow/power.tcl). While calibrating, with the clock gate held open and the data at OpenSTA's default activity, the logic draws 312.0 uW. After DONE the gate holds its clock low, every register stays still and only FOUT toggles into the logic at the 1.6 V rate, and the logic draws 1.24 uW, mostly leakage and the gate's own clock input. The supply row takes the state after DONE, because the specification states the power at full-scale input while converting.

| Share at tt, 1.6 V input, code 16 | uW |
|---|---|
| analog, VDD current of the whole converter, extracted core | 306.56 |
| 10 uA bench current at 1.8 V | 18.00 |
| logic after DONE, OpenSTA estimate | 1.24 |
| supply_uw | 325.80 |

These figures come from `signoff sim signoff/bunvic.toml power --corner tt`, which took 394 s of CPU, the flow included. The logic's figure is an estimate from static activity, not a simulation of the routed netlist.

## Sign-off run time with the model, range and power benches

The .ci/run on a clean clone of revision 364d9a1 took 70 minutes on eight cores. Its spec check of signoff/bunvic.toml took 3660 s, the three planted faults 456 s and the whole of signoff/vfc_vic_core.toml about 81 s, so the two sign-offs took about 70 minutes against the 30-minute aim. The CPU times below come from that run's command logs. They read higher than the separate runs of the same benches, because about twenty simulations shared the eight cores for most of the run.

| Bench | CPU seconds, tt | ss_cold | ff_hot |
|---|---|---|---|
| range | 2135 | 2217 | 2106 |
| linearity | 2016 | 1927 | 1856 |
| model | 1331 | 1315 | 1321 |
| mismatch, 30 samples | 865 | 936 | 677 |
| step | 867 | 833 | 741 |
| drift | 574 | 580 | 464 |
| trim | 439 | 424 | 404 |
| convergence | 456 | | |
| power, flow included | 453 | | |
| flow | 342 | | |

The range, linearity and model benches each simulate nine inputs of the whole circuit on the extracted core at 1 ns, and together they take about 60% of the CPU that the command benches report. The deck benches (comparator, loop, startup, supply) print no CPU time. They judge different rows, so none reads another's runs. The aim stays open in signoff/pending.

In that run's linearity and range waveforms at tt, every period after the first agreed with the last within 0.001% at all twelve inputs, because each transient starts at the steady swing. The linearity and range benches therefore measure two periods, as the model bench does, instead of three, which shortens each point's transient by about a quarter. Separate runs at tt (`signoff sim signoff/bunvic.toml linearity --corner tt` and `range --corner tt`, side by side) gave the same figures to the printed digits, 0.7888% and 0.8113% of span and a ratio of 1.99953, and took 1321 s and 1693 s of CPU. The selection of the code on transistors, three transients of ten periods at 1.2 V, is not shortened.

The .ci/run on a clean clone of the revision with two periods (d9bb628) took 65 minutes. Its spec check of signoff/bunvic.toml took 3334 s against 3660 s before, its planted faults 434 s and signoff/vfc_vic_core.toml about 94 s. The linearity bench took 1738, 1738 and 1573 s of CPU and the range bench 1626, 1612 and 1548 s at tt, ss_cold and ff_hot. Every figure of the two benches moved by at most one in the last printed digit (linearity 0.7892% at ss_cold against 0.7891%, range 1 linearity 0.8017% at ff_hot against 0.8018%). The two sign-offs still take more than twice the 30-minute aim, so the aim stays open.

## Time step scaled by the period

The whole bench scales each transient's largest step by its period, from the 1 ns that converged at 720 kHz, so that a slow input costs no more steps per period than 720 kHz. With ngspice's default truncation error tolerance (trtol = 7) this read the period short as soon as the step passed about 1.5 ns. At 0.6625 V in range 0 (405 kHz, tt, code 14, extracted core, one period after the first) the frequency came out as in the table, against 404.978 kHz at a fixed 1 ns. A convergence run at 0.1 V that selected VREF12 by mistake, so that its 11.8 ns step fell on a 741 kHz period, read 1321.0 ns against 1332.7 ns at half the step.

| Largest step | trtol | Frequency | Against 1 ns |
|---|---|---|---|
| 0.5 ns | 7 | 404.979 kHz | +0.0003% |
| 1.0 ns, Sparse 1.3, two periods | 7 | 404.978 kHz | reference |
| 1.0 ns | 7 | 404.978 kHz | +0.0001% |
| 1.3 ns | 7 | 404.980 kHz | +0.0006% |
| 1.78 ns, Sparse 1.3 | 7 | 405.737 kHz | +0.19% |
| 1.78 ns, scaled | 7 | 405.885 kHz | +0.22% |
| 1.78 ns | 1 | 404.974 kHz | -0.001% |
| 3.0 ns | 1 | 404.974 kHz | -0.001% |
| 1.78 ns, Gear integration | 7 | 405.011 kHz | +0.008% |

The error does not scale with the step over the period, as was assumed, but jumps once the step lets a comparator's trip fall inside one step that the default tolerance accepts. A tolerance of trtol = 1 cut the step near each trip and left the ramps at the scaled step at no extra cost (51 s against 55 s for the same run), and the first convergence run passed with it. The first two-core sign-off then failed the time_step row at 0.1 V, where the 12.39 ns step read one period 7 ns short (15364.54 ns against 15371.50 ns at half the step, 0.045% against the row's 0.02%). The output edges themselves were resolved to 30 ps, so the loop's dynamics, not the edge's interpolation, went wrong for one period. The same deck with the sign-off's ngspice settings repeated it exactly, and these variants of it gave the following (ngspice CPU of one run).

| Largest step | trtol | First and second period | CPU |
|---|---|---|---|
| 12.39 ns | 1 | 15371.49 ns, 15364.54 ns | 34 s |
| 8 ns | 1 | 15364.14 ns, 15371.47 ns | 43 s |
| 6 ns | 1 | 15371.50 ns, 15371.48 ns | 55 s |
| 4 ns | 1 | 15371.54 ns, 15371.52 ns | 70 s |
| 3 ns | 1 | 15371.56 ns, 15371.55 ns | 74 s |
| 12.39 ns | 0.5 | 15371.51 ns, 15371.49 ns | 34 s |
| 12.39 ns | 0.25 | 15371.52 ns, 15371.50 ns | 48 s |

Every whole-circuit transient now sets trtol = 0.5, which holds the scaled step without extra cost. The convergence bench, which halves each input's own step at 0.1, 1.2 and 1.6 V at code 16 (`signoff sim signoff/bunvic.toml convergence --corner tt`, extracted core), then read changes of 0.00020%, 0.00139% and 0.00048%, against the 0.02% of the time_step row. The whole bench's figures moved by at most 0.001 in their printed digits at every corner against trtol = 1.

Before the change, one of four comparison runs at 0.1 V also gave one period 9 ns short, the same fault.

## KLU in the transients

Every whole-circuit transient of the benches written in Python now uses `.options klu`, and no .noise run does. Comparison runs at tt, code 14, on the extracted core (one period after the first, scaled step, trtol = 1) gave these frequencies, before trtol went to 0.5.

| Input | KLU | Sparse 1.3 | Difference |
|---|---|---|---|
| 0.6625 V, 1 ns, trtol 7 | 404.9782 kHz (one period), 404.9770 kHz (two) | 404.9779 kHz (two periods) | under 0.0003% |
| 0.1 V, first edge to second | 62.9279 kHz | 62.9279 kHz | under 0.0001% |
| 0.1 V, second edge to third, as the benches measure | 62.9647 kHz | 62.9279 kHz | 0.058% |
| 1.6 V | 946.0747 kHz | 946.0742 kHz | 0.00005% |

At 0.1 V the KLU run's second period was the one read 9 ns short (see above). Its first period agrees with the Sparse run's, and the whole bench's own KLU run at the same point read 62.928 kHz, so the difference is the time step's fault and not the solver's.

## One whole-circuit bench a corner

The trim, linearity, range, drift and model benches each repeated the search on transistors or the same nine inputs, and together took about 60% of the sign-off's CPU. The whole bench replaces them. At its corner it fits the model card from block runs, runs the search on the model with the logic through d_cosim, and then runs one set of transients on the extracted core at the code that the logic selects: 1.2 V at that code and its neighbours, code 16, the nine inputs of each range, and 1.2 V at 27, -20 and 105 C with the code that the model selects at 27 C. Each transient measures the period after the first, which in the earlier benches' waveforms agreed with every later one within 0.001%.

The table compares its figures with those that the five benches printed in the clean-clone sign-off of revision d9bb628. The whole bench's figures come from the two-core clean-clone run of revision d4f2ddc (extracted core for the transistors, model for done_us).

| Figure | tt, before | tt, whole | ss_cold, before | ss_cold, whole | ff_hot, before | ff_hot, whole |
|---|---|---|---|---|---|---|
| code selected (logic on the model) | 14 | 14 | 30 | 30 | 0 | 0 |
| f at 1.2 V, selected code | 718.19 kHz | 718.172 kHz | 722.38 kHz | 722.357 kHz | 726.26 kHz at code 1 | 711.168 kHz at code 0, 726.240 kHz at code 1 |
| error before trim, code 16 | 2.98% | 2.974% | -17.72% | -17.727% | 32.01% | 32.007% |
| linearity, range 0 | 0.789% of span | 0.7890% | 0.789% | 0.7895% | 0.796% at code 1 | 0.7930% at code 0 |
| linearity, range 1 | 0.811% of span | 0.8116% | 0.846% | 0.8471% | 0.802% at code 1 | 0.7992% at code 0 |
| gain ratio | 1.9995 | 1.99952 | 1.9985 | 1.99851 | 2.0000 | 2.00001 |
| drift at -20 and 105 C | 0.20%, -1.03% | 0.2016%, -1.0279% | 0.15%, -0.98% | 0.1477%, -0.9782% | 0.21%, -0.98% at code 1 | 0.2081%, -0.9849% at code 0 |
| model against transistors | 0.441% | 0.4433% | 0.488% | 0.4827% | 0.549% | 0.5500% |
| DONE after reset release | 133.9 us | 133.93 us | 135.9 us | 135.91 us | 127.0 us | 126.98 us |
| ngspice CPU | 6495 s for the five benches | 1122 s | 6463 s | 1106 s | 6151 s | 1060 s |

At tt and ss_cold every figure agrees within 0.1% of its value, and linearity within 0.01% of span. At ff_hot the trim bench kept code 1, the code that the transistors' own counts put nearest the target, while the logic on the model keeps code 0. The whole bench measures at the logic's code, as the specification's row asks, so its f at 1.2 V there is 711.17 kHz, still within the row, and its neighbour at code 1 agrees with the trim bench's figure within 0.003%. The model_code row holds the two codes equal and is listed in signoff/pending at ff_hot. The ngspice CPU of the five benches is their sum in the clean-clone run of revision 364d9a1 (section Sign-off run time with the model, range and power benches), where about twenty simulations shared eight cores.

## Mismatch samples with one draw

The mismatch bench's loop delays stayed nominal, because the delay transient ran after the nominal pass, and the bias block, ladder and comparators took a new draw in the second deck of each sample. ngspice deals the draws in the order in which the instances are typed. Both decks now type the bias block, the ladder, both comparators and the ramp first, in the same order, and each pass runs its own delay transient. The bench checks the shared draw: the bias nodes, the ladder taps and both comparators' inner nodes at one held point must agree between the decks within 10 uV, or it fails. In every sample run so far they agreed exactly. A scratch copy that swapped the bias block and the ladder in one deck failed the check with 3.48 mV on NCAS.

Each sample's periods are divided by the corner's difference between the transfer model and the transistors at 1.2 V, typed into the bench from the whole bench's run (-0.077%, +0.091% and -0.235% at tt, ss_cold and ff_hot). A sample whose kept count the logic would flag as ERROR prints flagged = 1, and its own rows hold that at 0. The nominal pass now measures code 16 alone, each operating point starts in gmin stepping, and the delay transient steps at 1 ns, which moved the delays by 0.003 to 0.016 ns against 0.1 ns. A sample costs about 13 s of CPU at tt against 25 s before (three samples at each corner with other runs sharing the machine).

## Sign-off on two cores

One `taskset -c 0,1 bash .ci/run` on a clean clone of revision d4f2ddc, with an empty HOME, took 3628 s, 60.5 minutes, within the 100 minutes that a two-core CI machine allows. The builds and tests took about a minute, signoff/bunvic.toml 58.1 minutes (its spec check 3372 s and its three planted faults 114 s, partly side by side) and signoff/vfc_vic_core.toml 1.1 minutes. Both sign-offs together therefore take 59.2 minutes against the specification's 30-minute aim, which stays open in signoff/pending. The run before it, with trtol = 1, took 3302 s and failed the time_step row (section Time step scaled by the period).

Each command bench printed the CPU time of its ngspice runs in that run's logs. The deck benches print none, so their figures come from separate `/usr/bin/time signoff sim signoff/bunvic.toml BENCH --corner C` runs on the same benches.

| Bench | tt | ss_cold | ff_hot | CPU minutes | Budget |
|---|---|---|---|---|---|
| whole | 1122 s | 1106 s | 1060 s | 54.8 | 70 |
| mismatch, 30 samples a corner | 443 s | 439 s | 251 s | 18.9 | 20 |
| step | 158 s | 179 s | 126 s | 7.7 | 12 |
| startup, separate runs | 41 s | 59 s | 44 s | 2.4 | 6 |
| comparator, separate runs | 24 s | 23 s | 26 s | 1.2 | |
| supply, separate runs | 50 s | 55 s | 47 s | 2.5 | |
| loop, separate runs | 27 s | 28 s | 28 s | 1.4 | |
| margin | 66 s | 78 s | 48 s | 3.2 | |
| trim_dnl | 30 s | 36 s | 11 s | 1.3 | |
| jitter | 10 s | 10 s | 11 s | 0.5 | |
| block benches together | | | | 10.1 | 18 |
| fit | 29 s | 36 s | 34 s | 1.6 | |
| convergence | 170 s | | | 2.8 | 4 |
| power, flow included | 393 s | | | 6.6 | |
| flow | 315 s | | | 5.3 | |
| power and flow together | | | | 11.8 | 12 |
| logic | 10 s | | | 0.2 | 2 |
| planted faults, wall time | 114 s | | | | 10 |

The command benches printed 6170 s of CPU in all, about 103 minutes, and the deck benches about 7.5 minutes more. Two cores give about 120 CPU minutes in the run's hour, so the sign-off kept both cores busy for most of it. The whole bench at one corner is the longest single job, about 18 CPU minutes on three transients at a time.
