# Bunvic

Bunvic is a self-calibrating voltage-to-frequency converter for on-die test in SKY130. It turns a node of 0.1 to 1.6 V into a square wave of 600 kHz/V on one pin, so a tester or an on-chip counter can read an analog voltage with a clock. After reset the converter trims its own gain at a 1.2 V bench reference to 720 kHz, stores its zero-scale count at 0.3 V, and raises DONE. It runs from 1.71 to 1.89 V over a junction temperature of -20 to 105 C.

## Design

A multiplexer selects the node under test or one of the two references, and a res_high_po divider scales it by 0.25. A folded-cascode amplifier with a Miller second stage and an NMOS follower forces that voltage across Rs, 20 kohm, so the follower carries up to 20 uA. A cascode mirror built of 215 identical units, with a 5-bit trim, copies the current at a ratio K = (45 + code)/60, from 0.75 to 1.267, to charge and discharge a MIM capacitor between 0.3 and 0.7 V. Its gate sits on a level shift made from the signal current, so every mirror device stays saturated from 1.25 to 25 uA. Two comparators and an RS latch turn the ramp into the output FOUT. The amplifier, the follower, Rs and the mirror form the core vfc_vic_core, which is drawn in Magic and simulated from its extraction in every whole-circuit bench.

```
 VIN ───┐
 VREF12 ┼─[mux]──[divider 0.25]──VA──[amplifier]──[follower]──Rs──VSS
 VREF03 ┘   ▲                                         │ I = VA/Rs
            │ select                           [trimmed mirror K] ◄── TRIM[4:0]
            │                                         │ K·I up, K·I down
            │                              [steering switches]──VCAP──[23.9 pF]
 VREF12──[ladder]── 0.7 V, 0.3 V ──[comparator H]──[RS latch]── FOUT
                                   [comparator L]──┘     │
 CLK, RST_N ──────────────[calibration logic]◄───────────┘──► select, TRIM, DONE
```

The transfer is f = K·a·VIN/(2·C·ΔV·Rs), with a = 0.25 and ΔV = 0.4 V. The calibration sets K so that f is 720 kHz at 1.2 V, which is 600 kHz/V. Rs is res_high_po and res_generic_po in series. The kit gives both poly resistors a positive first-order temperature coefficient (res_high_po about +0.43e-3/K with its head, res_generic_po +0.89e-3/K), so no series proportion of the two cancels by itself. The first-order term of f is cancelled across the ratio of the divider, Rs and the ramp swing instead. The divider is res_high_po alone and has no coefficient. The ladder's outer segments are res_generic_pd around a res_high_po middle, which gives the swing about -0.5e-3/K, and Rs holds 10% of res_generic_po so that its coefficient matches the swing's.

| Block | File | Contents |
|---|---|---|
| vfc_bias | circuits/vfc_bias.spice | mirrors of the 10 uA bench current, cascode biases |
| vfc_mux | circuits/vfc_mux.spice | three low-threshold transmission gates |
| vfc_divider | circuits/vfc_divider.spice | four res_high_po units, three over one |
| vfc_ota | circuits/vfc_ota.spice | PMOS-input folded cascode, Miller second stage |
| vfc_follower | circuits/vfc_follower.spice | NMOS follower into Rs |
| vfc_rs | circuits/vfc_rs.spice | res_high_po and res_generic_po in series |
| vfc_mirror | circuits/vfc_mirror.spice | 60 input units, a level shift made from the signal current, two banks of 45 base and 31 trim units, typed out by circuits/make_mirror.py |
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
| VIN | analog in | node under test, 0.1 to 1.6 V, loaded by 1.23 Mohm |
| VREF12 | analog in | 1.2 V bench reference, calibration input and ladder |
| VREF03 | analog in | 0.3 V bench reference, zero-scale input |
| IBIAS | analog in | 10 uA bench current into the converter (net NB of vfc_top) |
| CLK | digital in | 40 MHz bench clock |
| RST_N | digital in | asynchronous reset, active low, calibration starts on release |
| FOUT | digital out | square wave, 600 kHz/V after DONE |
| DONE | digital out | calibration finished, the multiplexer then selects VIN |
| ERROR | digital out | kept count outside 438 to 451 (abs(9·count − 4000) over 59), no FOUT edge for 1024 clocks, a saturated count, or the 190 us watchdog |
| TRIM[4:0] | digital out | selected code |
| OFFSET[11:0] | digital out | eight-period count at 0.3 V |

## Calibration

After reset the logic selects VREF12, sets code 16 and waits 5 us. Each step applies a code on a FOUT edge and counts CLK over the eight periods that begin at the following edge, because the code reaches the mirror 50 to 75 ns after the edge that applies it. A higher code gives a higher frequency and a lower count. Five binary steps are followed by one step at the other code that brackets the target, and the logic keeps the nearer of the two by abs(9·count − 4000), which puts the target at exactly 720 kHz. It then selects VREF03, waits 5 us and stores the eight-period count as OFFSET. Last it selects VIN, waits 5 us so that the converter settles on the node under test, raises DONE and stops its own clock.

## Input resistance

VIN sees the multiplexer and the divider, 1.23 Mohm at 0.85 V and tt (an operating point of vfc_mux and vfc_divider). The calibration runs on VREF12, so the resistance of the node's source divides with the input and is not calibrated out. Each kohm of source resistance lowers the gain by 0.081%.

## Results

Every figure below comes from the schematic, with the kit's models and estimated wire loads, in the run named in its row. None comes from an extracted layout or from a model yet.

The figures come from the `signoff run signoff/bunvic.toml` that .ci/run makes on a clean clone of this revision, with every bench at each corner. The selected code is 14 at tt, 30 at ss_cold and 0 at ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Frequency at 1.2 V, searched code | 709.2 to 730.8 kHz | 722.39 | 718.33 | 719.45 | trim |
| Error before trim, code 16 (stretch) | -19 to 34% | 2.91 | -18.88 | 34.20 | trim |
| Linearity, nine points at the searched code | at most 1.5% of span | 0.405 | 0.457 | 0.327 | linearity |
| Gain at the searched code | | 595.8 kHz/V | 592.1 kHz/V | 590.4 kHz/V | linearity |
| Loop phase margin, worst of 0.1, 0.85 and 1.6 V | at least 50 deg | 90.5 | 101.0 | 74.4 | loop |
| Loop crossover, 1.6 V input | | 4.2 MHz | 4.9 MHz | 3.9 MHz | loop |
| Period jitter at 720 kHz, estimate from .noise | at most 0.1% rms | 0.062 | 0.052 | 0.083 | jitter |
| Wrong decisions in one search step | 0 | 0 | 0 | 0 | step |
| Drift at 1.2 V, -20 C and 105 C against 27 C | within 1.5% | -0.10, -0.62 | -0.04, -0.72 | -0.23, 0.10 | drift |
| First output edge after the supply ramp, either latch state | at most 20 us | 1.08 | 1.39 | 0.92 | startup |
| Comparator delay per crossing, worst of -20, 27 and 105 C | at most 13 ns | 6.77 | 7.33 | 6.56 | comparator |
| Supply power at 1.6 V input, code 16 | at most 350 uW | 297.3 | | | power |
| Unknown logic outputs after reset | 0 | 0 | | | logic |

The start-up figures come from `signoff sim signoff/bunvic.toml startup` at each corner after the bench was mended (see doc/design_notes.md). The supply power counts the 10 uA bench current at VDD and leaves out the logic, whose clock is stopped after DONE. Its share needs the OpenROAD flow, which is not built yet. The jitter row is an estimate from .noise, because ngspice's devices make no noise in a transient. It integrates each comparator's input-referred noise and the mirror's current noise from 72 kHz up, as the bench's source says.

## Using it

You need the tools of this machine kind: ngspice 45, Icarus Verilog, Verilator, the sky130A kit in $PDK_ROOT and the project's sign-off tool `signoff`. The project cannot be signed off without `signoff`, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

Set up and run the main job and the tests with two commands:

```
make setup
make all cal CORNER=tt
```

`make setup` installs the Python packages that the measurements import. `make all` builds the logic's co-simulation libraries, runs the Icarus benches of the logic and the pytest cases (`make test`), and `make cal` draws the core and runs the trim bench on the extracted core at the corner that you name. The test command alone is `make test`.

| Target | Does |
|---|---|
| sim | power and start-up benches of the whole converter at CORNER |
| cal | the trim search on the whole converter at CORNER |
| crossings | margin, trim step, comparator and loop benches at the seven crossings of the corners, outside CI |
| mismatch-check | the transfer model against whole-circuit transients of three mismatch samples at tt, outside CI |
| logic | the co-simulation libraries and the logic's Icarus benches |
| test | the logic's Icarus benches and the pytest cases |
| core | the drawn core's layout and its picture, see doc/vfc_vic_core.md |
| signoff | every check of signoff/bunvic.toml at every corner |

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, resistors and capacitors high, 1.71 V, -20 C) and ff_hot (ff devices, resistors and capacitors low, 1.89 V, 105 C).

## What is not built yet

The Verilog-A model, the logic's bench around the model, the OpenROAD flow, the planted model and logic faults, the second range and the datasheet are not built yet. The make targets model, datasheet and sweep-long do not exist yet. signoff/pending lists each of them and every row that is not met, with its reason. Three design goals are missed and stay open there: the saturation margin of the mirror's level shift at ff_hot, the supply rejection of 40 dB at 1 MHz, and the comparators' mismatch budget. The mirror also settles far more slowly than the logic's 5 us waits after a select change, which is listed as well.
