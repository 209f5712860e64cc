# Bunvic

Bunvic is a self-calibrating voltage-to-frequency converter for on-die test in SKY130. It turns a node of 0.1 to 1.6 V into a square wave of 600 kHz/V on one pin, so a tester or an on-chip counter can read an analog voltage with a clock. After reset the converter trims its own gain at a 1.2 V bench reference to 720 kHz, stores its zero-scale count at 0.3 V, and raises DONE. A second range, selected by the RANGE pin, converts 0.05 to 0.8 V at 1200 kHz/V. It runs from 1.71 to 1.89 V over a junction temperature of -20 to 105 C.

## Design

A multiplexer selects the node under test or one of the two references, and a res_high_po divider scales it by 0.25. A folded-cascode amplifier with a Miller second stage and an NMOS follower forces that voltage across Rs, 20 kohm, so the follower carries up to 20 uA. A cascode mirror built of 212 identical units, with a 5-bit trim, copies the current at a ratio K = (45 + code)/60, from 0.75 to 1.267, to charge and discharge a MIM capacitor between 0.3 and 0.7 V. An NMOS in common gate, with its gate on the amplifier's output, feeds the mirror's gate from its input node, so the gate settles as fast as a diode-connected mirror's while every mirror device stays saturated from 1.25 to 25 uA. Two comparators and an RS latch turn the ramp into the output FOUT. The amplifier, the follower, Rs and the mirror form the core vfc_vic_core, which is drawn in Magic and simulated from its extraction in every whole-circuit bench.

```
 VIN ───┐
 VREF12 ┼─[mux]──[divider 0.25]──VA──[amplifier]──[follower]──Rs──VSS
 VREF03 ┘   ▲                                         │ I = VA/Rs
            │ select                           [trimmed mirror K] ◄── TRIM[4:0]
            │                                         │ K·I up, K·I down
            │                              [steering switches]──VCAP──[23.8 pF]
 VREF12──[ladder]── 0.7 V, 0.3 V ──[comparator H]──[RS latch]── FOUT
                                   [comparator L]──┘     │
 CLK, RST_N ──────────────[calibration logic]◄───────────┘──► select, TRIM, DONE
```

The transfer is f = K·a·VIN/(2·C·ΔV·Rs), with a = 0.25 and ΔV = 0.4 V. The calibration sets K so that f is 720 kHz at 1.2 V, which is 600 kHz/V. Rs is res_high_po and res_generic_po in series. The kit gives both poly resistors a positive first-order temperature coefficient (res_high_po about +0.43e-3/K with its head, res_generic_po +0.89e-3/K), so no series proportion of the two cancels by itself. The first-order term of f is cancelled across the ratio of the divider, Rs and the ramp swing instead. The divider is res_high_po alone and has no coefficient. The ladder's outer segments are res_generic_pd around a res_high_po middle, which gives the swing about -0.5e-3/K, and Rs holds 10% of res_generic_po so that its coefficient matches the swing's.

| Block | File | Contents |
|---|---|---|
| vfc_bias | circuits/vfc_bias.spice | mirrors of the 10 uA bench current, cascode biases |
| vfc_mux | circuits/vfc_mux.spice | three low-threshold transmission gates |
| vfc_divider | circuits/vfc_divider.spice | four res_high_po units, tapped at a quarter or a half by two NMOS switches |
| vfc_ota | circuits/vfc_ota.spice | PMOS-input folded cascode, Miller second stage |
| vfc_follower | circuits/vfc_follower.spice | NMOS follower into Rs |
| vfc_rs | circuits/vfc_rs.spice | res_high_po and res_generic_po in series |
| vfc_mirror | circuits/vfc_mirror.spice | 60 input units, six of them feeding the gate through a driver in common gate, two banks of 45 base and 31 trim units, typed out by circuits/make_mirror.py |
| vfc_vic_core | circuits/vfc_vic_core.spice, layout/vfc_vic_core.tcl | amplifier, follower, Rs and mirror, drawn as described in doc/vfc_vic_core.md |
| vfc_ramp | circuits/vfc_ramp.spice | steering switches, a discharge sink of 16 units a side, 16 MIM units |
| vfc_ladder | circuits/vfc_ladder.spice | 0.7 V and 0.3 V taps on VREF12, wells on VREF12 |
| vfc_comp | circuits/vfc_comp.spice | PMOS pair, biased NMOS gain stage, inverter |
| vfc_latch | circuits/vfc_latch.spice | NOR latch, switch drivers, FOUT buffer |
| vfc_top | circuits/vfc_top.spice | the whole converter with estimated wire loads outside the core |
| vfc_cal | logic/vfc_cal.sv | calibration logic in SystemVerilog |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VIN | analog in | node under test, 0.1 to 1.6 V in range 0 or 0.05 to 0.8 V in range 1, loaded by 1.23 Mohm |
| RANGE | digital in | 0 for a = 0.25 and 600 kHz/V, 1 for a = 0.5 and 1200 kHz/V, sampled when RST_N is released |
| VREF12 | analog in | 1.2 V bench reference, calibration input and ladder |
| VREF03 | analog in | 0.3 V bench reference, zero-scale input |
| IBIAS | analog in | 10 uA bench current into the converter (net NB of vfc_top) |
| CLK | digital in | 40 MHz bench clock |
| RST_N | digital in | reset, active low, asserted asynchronously. Release it 0 to 5 ns after a rising CLK edge, because the logic has no reset synchronizer. Calibration starts on release. |
| FOUT | digital out | square wave, 600 kHz/V (range 0) or 1200 kHz/V (range 1) after DONE |
| DONE | digital out | calibration finished, the multiplexer then selects VIN |
| ERROR | digital out | kept count outside 438 to 451 (abs(9·count − 4000) over 59), no FOUT edge for 1024 clocks, a saturated count, or the 190 us watchdog |
| TRIM[4:0] | digital out | selected code |
| OFFSET[11:0] | digital out | eight-period count at 0.3 V in the sampled range |

## Calibration

After reset the logic selects VREF12, sets code 16 and waits 5 us. Each step applies a code on a FOUT edge and counts CLK over the eight periods that begin at the following edge, because the code reaches the mirror 50 to 75 ns after the edge that applies it. A higher code gives a higher frequency and a lower count. Five binary steps are followed by one step at the other code that brackets the target, and the logic keeps the nearer of the two by abs(9·count − 4000), which puts the target at exactly 720 kHz. It then selects VREF03, waits 5 us and stores the eight-period count as OFFSET. Last it selects VIN, waits 5 us so that the converter settles on the node under test, raises DONE and stops its own clock.

The logic samples RANGE on the first clock after RST_N is released. The search always runs with the divider at 0.25, because 1.2 V at 0.5 would exceed the amplifier's input range. The divider's tap switches to the sampled range together with the VREF03 select, so OFFSET is counted in the range that you chose and the node under test is converted in it after DONE. doc/vfc_cal.md describes the logic, its error paths and its testbenches.

## Second range

With RANGE high at reset release, the converter reads the node at twice the gain, 1200 kHz/V over 0.05 to 0.8 V. The divider then feeds VA from its half tap instead of its quarter tap, through one of two NMOS switches that carry no DC current, so the gain ratio is set by the divider's equal units alone. OFFSET is counted at 360 kHz in range 1. After a range change VA settles within 0.01% in 3.7 us at every corner, inside the logic's 5 us wait.

| Range | RANGE | Input | Divider | Gain |
|---|---|---|---|---|
| 0 | low | 0.1 to 1.6 V | 0.25 | 600 kHz/V |
| 1 | high | 0.05 to 0.8 V | 0.5 | 1200 kHz/V |

## Model

model/vfc.va is the converter's transfer in Verilog-A, compiled by OpenVAF. It gives the frequency as a voltage (1 V per MHz) from the selected input, the range tap, the trim code and the temperature. The current into the mirror is i = g·a·v + i_off, each bank multiplies it by its ratio at the code, and the period is the swing over each bank's current on its capacitance plus the loop delay at each threshold, as in bunvic/model.py. Every term carries first and second order temperature coefficients about 27 C.

The whole bench (benches/whole.py) makes every whole-circuit figure at its corner from one set of runs. It fits the card from the blocks alone (model/blocks.py and model/card.py). It solves static operating points of the amplifier, follower, Rs, mirror and ramp, finds the trip points and the loop delay on a ramp at the 720 kHz slope, and repeats both at -20, 27 and 105 C. An XSPICE d_osc turns the model's voltage into FOUT edges, and d_cosim runs the Verilated vfc_cal on them from reset release to DONE. The bench fails unless DONE rises with ERROR low, TRIM equal to the code that the model's own search predicts and OFFSET within one count of the model's count at 0.3 V. It then simulates the whole circuit with the extracted core at that code: 1.2 V at the code and its two neighbours, code 16 for the error before trim, nine inputs in each range, and 1.2 V at -20, 27 and 105 C with the code that the model selects at 27 C. From these it prints the frequency at 1.2 V, the code that the transistors' own counts put nearest the target beside the model's, linearity of both ranges, the gain ratio, drift, and the model's largest difference from the transistors at the nine inputs (agreement_pct).

Each transient starts at the steady swing and measures the period after the first. Its largest step is 1 ns at 720 kHz, scaled by the period that the model gives, with the truncation error tolerance at 0.5 and the KLU solver (doc/design_notes.md, Time step scaled by the period). The fit bench (benches/fit.py) runs the block fit alone and prints its temperature terms, and its tc_balance row holds the first-order temperature term of the ideal frequency within 100 ppm/K.

`make model CORNER=...` runs the fit bench and leaves the fitted card in build/model. The logic bench writes its converter table from cards typed into it, each with the run that made it. `make sweep-long CORNER=...` records 65-point sweeps of both ranges and a 65-point temperature sweep at 1.2 V on the model in doc/sweeps, misses included. At tt the model reads 1.07% of span over 65 points in both ranges, against 0.79% for the transistors at nine points, because the model's fixed loop delay bows the transfer more than the transistors do (doc/design_notes.md).

## Logic flow

flow/run.sh runs the stock OpenROAD-flow-scripts on vfc_cal with the sky130hd cells, a 40 MHz clock, the slow and fast Liberty corners and a 5% derate. The flow bench (`signoff sim signoff/bunvic.toml flow`, or `make logic-flow`) runs it in its own folder and prints the routing and antenna violations and the worst setup and hold slack, which OpenSTA reads from the final design with one corner loaded at a time.

The power bench runs the same flow in its own folder and adds the routed logic's power after DONE to the converter's supply power. OpenSTA gives it at the typical Liberty from static activity, with the clock gate closed and FOUT toggling at the 1.6 V rate, so it is an estimate. At tt the logic draws 312 uW while it calibrates and 1.24 uW after DONE (doc/design_notes.md, Logic's share of the supply power).

## Input resistance

VIN sees the multiplexer and the divider, 1.23 Mohm at 0.85 V and tt (an operating point of vfc_mux and vfc_divider) in either range, because the tap switch leaves the divider's total resistance alone. The calibration runs on VREF12, so the resistance of the node's source divides with the input and is not calibrated out. Each kohm of source resistance lowers the gain by 0.081%.

## Results

The figures below come from one `signoff run signoff/bunvic.toml` of .ci/run on a clean clone of revision d4f2ddc on two cores, with every bench at each corner, and doc/datasheet.md is generated from the same run. The whole, loop, power, startup, jitter, supply and convergence benches simulate the extracted core (view "extracted"). The margin, trim step, mismatch, fit and search step benches use the core's schematic (view "schematic"), because their operating points are the same with the core's capacitance-only extraction and its device names stay readable, and because the search step's run stays within its share of the sign-off's time. The other blocks are schematics with estimated wire loads in every view. The logic selects code 14 at tt, 30 at ss_cold and 0 at ff_hot on the model, and the transistors' own counts put 14, 30 and 1 nearest the target.

| Row | Limit | tt | ss_cold | ff_hot | Bench, view |
|---|---|---|---|---|---|
| Frequency at 1.2 V, selected code | 709.2 to 730.8 kHz | 718.17 | 722.36 | 711.17 | whole, extracted |
| Error before trim, code 16 (stretch) | -19 to 34% | 2.97 | -17.73 | 32.01 | whole, extracted |
| Transistors' nearest code less the selected code | 0 | 0 | 0 | 1 | whole, extracted and model |
| Calibrated error, trim legs and amplifier mismatch, 30 samples | within 1.5% | -0.71 to 0.29 | -0.71 to 0.54 | -1.08 to 1.01 | mismatch, schematic, model |
| Calibrated error, every block's mismatch, 30 samples | within 1.5% | -0.74 to 0.74 | -3.19 to 0.53, 1 outside | -1.05 to 1.01 | mismatch, schematic, model |
| Samples whose count the logic would flag, every block's mismatch | 0 | 0 | 1 | 0 | mismatch, schematic, model |
| Linearity, nine points at the selected code | at most 1.5% of span | 0.789 | 0.790 | 0.793 | whole, extracted |
| Gain at the selected code | | 588.0 kHz/V | 591.4 kHz/V | 581.3 kHz/V | whole, extracted |
| Linearity in range 1, nine points from 0.05 to 0.8 V | at most 1.5% of span | 0.812 | 0.847 | 0.799 | whole, extracted |
| Gain of range 1 over range 0 at the selected code | 1.99 to 2.01 | 1.9995 | 1.9985 | 2.0000 | whole, extracted |
| Loop phase margin, worst of 0.1, 0.85 and 1.6 V | at least 50 deg | 70.1 | 82.2 | 54.6 | loop, extracted |
| Loop crossover, 1.6 V input | | 3.94 MHz | 5.77 MHz | 3.16 MHz | loop, extracted |
| Period jitter at 720 kHz, estimate from .noise | at most 0.1% rms | 0.038 | 0.034 | 0.048 | jitter, extracted |
| Wrong decisions in one search step | 0 | 0 | 0 | 0 | step, schematic |
| Drift at 1.2 V, -20 C and 105 C against 27 C | within 1.5% | 0.20, -1.03 | 0.15, -0.98 | 0.21, -0.98 | whole, extracted |
| First-order temperature term of the ideal frequency | within 100 ppm/K | -26.9 | -11.4 | -49.1 | fit, schematic |
| First output edge after the supply ramp, every case | at most 20 us | 3.45 | 11.68 | 1.02 | startup, extracted |
| Comparator delay per crossing, worst of -20, 27 and 105 C | at most 13 ns | 11.01 | 11.91 | 10.27 | comparator, schematic |
| Least saturation margin | at least 50 mV | 78.8 | 60.4 | 71.0 | margin, schematic |
| Off trim legs' leakage at 0.1 V | at most 0.1% | 7e-9 | 3e-15 | 0.0034 | margin, schematic |
| Worst trim step less one LSB | within 0.5 LSB | -0.0036 | -0.0042 | -0.0042 | trim_dnl, schematic |
| Supply rejection to the current at 1 MHz | at least 40 dB | 0.83 | 0.82 | 0.81 | supply, extracted |
| Period change when the time step is halved, 0.1, 1.2 and 1.6 V | at most 0.02% | 0.0014 | | | convergence, extracted |
| Supply power at 1.6 V input, code 16, the logic after DONE included | at most 350 uW | 325.8 | | | power, extracted, logic from OpenSTA |
| Unknown logic outputs after reset | 0 | 0 | | | logic |
| DONE after reset release, calibration on the model | at most 200 us | 133.9 | 135.9 | 127.0 | whole, model with the logic |
| Model against transistors, nine inputs at the selected code | at most 1% | 0.443 | 0.483 | 0.550 | whole, model and extracted |
| Failed checks of the logic's self-checking bench | 0 | 0 | | | logic, model |
| Routing, DRC and antenna violations after the stock flow | 0 | 0 | | | flow, routed logic |
| Worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 10.34, 0.174 | | | flow, routed logic |

The specification's mismatch row takes its samples at tt, and a project row takes the same figure at ss_cold and ff_hot. With every block's mismatch, one of 30 samples at ss_cold ends at code 31 on -3.19%, and its count would raise ERROR, because its comparator thresholds moved +7.8 and -12.3 mV and the trim cannot take the wider swing back. The mismatch figures come from the transfer model in bunvic/model.py, fitted in each sample from the block benches' operating points, with each corner's measured difference between the model and the transistors at 1.2 V taken out. At ff_hot the logic keeps code 0 on the model, while the transistors' counts at codes 0 and 1 put code 1 nearer the target by one part in 4000, and f at code 0 is still within the row. The attempts at supply rejection are recorded in doc/design_notes.md. Those rows are listed in signoff/pending with their reasons. The supply power counts the 10 uA bench current and the routed logic's OpenSTA estimate after DONE, 1.24 uW, when its clock is stopped. The logic bench writes its converter table from the compiled Verilog-A model with cards typed into the bench (doc/vfc_cal.md). The jitter row is an estimate from .noise, because ngspice's devices make no noise in a transient. The start-up case from zero input current at ss_cold gives its first edge at 11.68 us. It relies on VA rising with the supply through the divider's tap switch, as doc/design_notes.md describes (Start-up from zero input current at ss_cold).

The whole .ci/run took 60.5 minutes on two cores under `taskset -c 0,1`. signoff/bunvic.toml took 58.1 minutes of it and signoff/vfc_vic_core.toml 1.1 minutes. doc/design_notes.md gives each bench's CPU time (Sign-off on two cores).

The drawn core is 412 by 345 um. Its own sign-off, `signoff run signoff/vfc_vic_core.toml`, passes DRC, LVS and its phase margin row on the extracted core alone (doc/vfc_vic_core.md).

![Layout of vfc_vic_core](doc/vfc_vic_core.png)

## Using it

You need the tools of this machine kind: ngspice 45, Icarus Verilog, Verilator, OpenVAF, OpenROAD-flow-scripts in $FLOW_HOME, the sky130A kit in $PDK_ROOT and the project's sign-off tool `signoff`. The project cannot be signed off without `signoff`, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

Set up and run the main job and the tests with two commands:

```
make setup
make all cal CORNER=tt
```

`make setup` installs the Python packages that the measurements import. `make all` builds the logic's co-simulation libraries, runs the Icarus benches of the logic, the logic's flow and the pytest cases (`make test` runs the benches and the pytest cases without the flow), and `make cal` draws the core and runs the whole bench at the corner that you name: the calibration on the model with the logic, then the whole converter on the extracted core at the selected code. The test command alone is `make test`.

| Target | Does |
|---|---|
| sim | power bench (the whole converter and the routed logic's share) and start-up bench at CORNER |
| cal | the whole bench at CORNER: calibration on the model with the logic, then the whole converter at the selected code |
| crossings | margin, trim step, comparator and loop benches at the seven crossings of the corners, outside CI |
| mismatch-check | the transfer model against whole-circuit transients of three mismatch samples at tt, outside CI |
| logic | the co-simulation libraries, the logic's Icarus benches and the flow |
| test | the logic's Icarus benches and the pytest cases |
| core | the drawn core's layout and its picture, see doc/vfc_vic_core.md |
| signoff | every check of signoff/bunvic.toml at every corner |
| model | the fit bench at CORNER, leaving the fitted card in build/model |
| sweep-long | 65-point linearity and temperature sweeps on the model at CORNER, recorded in doc/sweeps |
| datasheet | doc/datasheet.md and its plots from the last sign-off's figures (VALUES, by default build/signoff/bunvic/spec/values.csv), with its own runs at CORNER and the model's curves at every corner from the cards that the same sign-off's whole bench fitted |

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, resistors and capacitors high, 1.71 V, -20 C) and ff_hot (ff devices, resistors and capacitors low, 1.89 V, 105 C).

## Open items

signoff/pending lists every row and design goal that is not met, with its reason, and CI prints it. These stay open there: the supply rejection of 40 dB at 1 MHz, the comparators' mismatch budget and with it every block's mismatch at ss_cold, where one sample of 30 ends outside 1.5% and its count would raise ERROR, the code that the transistors' own counts prefer at ff_hot, and the sign-off's 30-minute aim. After a select change from 1.2 to 0.3 V the mirror current is still up to 1.25% low when the logic's 5 us wait ends, which is listed as well. The attempts at each are recorded in doc/design_notes.md.
