# Calibration logic vfc_cal

The calibration logic in logic/vfc_cal.sv trims the converter's mirror at the 1.2 V reference, stores the converter's count at the 0.3 V reference as OFFSET, and then hands the input multiplexer to VIN. It runs on the 40 MHz bench clock CLK and stops its own clock with sky130_fd_sc_hd__dlclkp once DONE is set, until the next reset.

## Ports

| Port | Direction | Reset value | Description |
|---|---|---|---|
| clk | in | | 40 MHz bench clock |
| rst_n | in | | reset, active low, asserted asynchronously. Release it 0 to 5 ns after a rising CLK edge, because the logic has no reset synchronizer. Calibration starts on release. |
| fout | in | | converter output, through a two-flop synchronizer |
| range_pin | in | | the RANGE pin, sampled on the first clock after release |
| range_tap | out | 0 | divider tap switch, 1 selects a = 0.5 |
| sel_in, sel_12, sel_03 | out | 0 | one-hot multiplexer selects, never two at once |
| trim[4:0] | out | 16 | mirror trim code |
| done | out | 0 | calibration finished, with or without error |
| error | out | 0 | calibration failed |
| offset[11:0] | out | 0 | eight-period count at 0.3 V |

## Sequence

After release the logic selects VREF12 with code 16 and waits 5 us (200 clocks). Each step applies a code on a FOUT rising edge and counts CLK over the eight periods that begin at the next edge. Five binary steps from the top bit down are followed by one step at the other code that brackets the target, and the code whose count is nearer by abs(9·count − 4000) is kept. A tie keeps the fifth code. The logic then drops every select for one clock, selects VREF03, waits 5 us and stores the eight-period count as OFFSET. Last it selects VIN, waits 5 us and raises DONE.

| State | Selects | Leaves when |
|---|---|---|
| START | none | on the first clock after release |
| SETTLE_12 | VREF12 | 200 clocks have passed |
| ARM | unchanged | a FOUT edge starts the count |
| COUNT | unchanged | the eighth period ends |
| GAP_03 | none | after one clock |
| SETTLE_03 | VREF03 | 200 clocks have passed |
| GAP_IN | none | after one clock |
| SETTLE_IN | VIN | 200 clocks have passed, then DONE rises |
| STOPPED | VIN, or none after an error | reset |

## Range

The logic samples RANGE on the first clock after RST_N is released and ignores the pin after that, so you change the range by asserting reset. The search always runs with range_tap low, because 1.2 V at a = 0.5 would put 0.6 V on the amplifier, beyond its 400 mV input range. range_tap takes the sampled value in GAP_03, the clock before sel_03 rises, so the tap has switched before the 5 us wait at 0.3 V begins. It holds that value through the OFFSET count and on VIN after DONE. OFFSET is therefore the count at 0.3 V in the range that you chose, about 1740 counts (180 kHz) in range 0 and about 870 counts (360 kHz) in range 1. An error drops range_tap together with the selects.

## Errors

ERROR and DONE rise together in each of these cases, and the selects and range_tap go low.

| Cause | Raised |
|---|---|
| kept count outside 438 to 451 (abs(9·count − 4000) over 59) | at the end of the neighbour step |
| no FOUT rising edge for 1024 clocks (25.6 us) while waiting for or counting edges | 1026 to 1027 clocks after the last edge, or 1224.5 clocks after release if no edge ever comes |
| a count reaches 4095 | at once |
| the watchdog reaches 190 us after release | at 190 us |

Reaching code 0 or 31 is not an error by itself. Every path therefore raises DONE within 200 us of release.

## Co-simulation wrapper

logic/vfc_cal_cosim.sv gathers the ports into one input and one output vector for d_cosim, because the co-simulation shim orders separate ports by its own rule. Bit 0 of each vector is the last node in the d_cosim instance line.

| Vector | Bits, most significant first |
|---|---|
| cosim_in[3:0] | clk, rst_n, range_pin, fout |
| cosim_out[22:0] | range_tap, sel_in, sel_12, sel_03, trim[4:0], done, error, offset[11:0] |

`make logic-cosim` builds the wrapper with vlnggen into build/logic/vfc_cal_cosim.so, and into libraries that start the search at other codes for the step bench (vfc_cal_step_31_0.so starts at code 31 with bit 0 under trial). The step bench drives range_pin low and carries range_tap to the top level's RANGE node.

## Testbenches

Both testbenches run in Icarus with the kit's cell models. `make logic-test` runs them, and the logic bench of signoff/bunvic.toml (benches/logic.py) runs them and prints unknown_outputs and errors.

The reset test logic/tb_reset.sv holds RANGE high and samples every output on every clock through a whole calibration. It asserts reset with the clock running, during a measurement and with the clock stopped after DONE, and counts outputs that are unknown or not at their reset values.

The self-checking bench logic/tb_vfc_cal.sv runs the logic around a behavioural converter whose frequency comes from a table. You give the table as `+table=FILE`, one entry a line:

```
# corner select range code frequency_hz
tt 12 0 16 712283.979
```

The select is 12, 03 or in, the range 0 or 1 and the code 0 to 31. Lines that start with # are comments. The bench runs every case below at each corner that the file holds, and it needs 1.2 V in range 0 and 0.3 V and VIN in both ranges at all 32 codes. A case scales the corner's frequencies by one factor to move the code that the search should end on. The bench then works the search rule from the scaled table and follows every choice of counts that the synchronizer allows, each count being either neighbour of eight periods over the clock period. The logic must end on one of those outcomes: its walk of codes, kept code, kept count and ERROR.

| Case | Scaled so that | Checks beyond DONE within 200 us |
|---|---|---|
| as tabled | nothing is scaled | the outcome of the search rule, ERROR included |
| end codes 0, 3, 8, 12, 16, 20, 24, 28, 31 | the end code runs 0.4% fast, ranges 0 and 1 in turn | outcome, OFFSET from the table at 0.3 V in the sampled range, untrimmed count at code 16, 5 us before DONE, break-before-make, codes applied on edges, clock stopped |
| between codes 9 and 10, 22 and 23 | the target lies midway between the two | as above, either code allowed by the rule |
| 1% slow at code 31, 1% fast at code 0 | the end code misses the target by 1% | code 31 or 0 kept without error |
| RANGE changed after release, both ways | code 16 at the target | range_tap low while VREF12 is selected, the value at release from VREF03 on |
| output stopped in the settle, search, neighbour step and offset count | code 16 at the target | ERROR, selects and range_tap low, error time from the edge timer |
| 150 kHz oscillator | 150 kHz at code 16 | ERROR from the watchdog at 190 us |
| 20 kHz oscillator | 20 kHz at code 16 | ERROR from the edge timer |
| count saturation | 70 kHz at code 16 | ERROR with the count at 4095 in the first step |
| watchdog | 80.5 kHz at code 16 | ERROR at 190 us in the second step |
| reset in each state | code 16 at the target | every output at its reset value, in START, SETTLE_12, ARM, COUNT of each phase, GAP_03, SETTLE_03, GAP_IN, SETTLE_IN and STOPPED after DONE and after an error, RANGE sampled afresh at each release, then a whole calibration |

Ahead of the table's cases the bench keeps its earlier cases on a converter given by a formula: trimmed converters, fixed periods at 438, 451, 452 and 437 counts, converters beyond the trim range, a stuck output, count saturation, the watchdog, and one search step from code 12 in a second instance. Each check prints a line as it runs, and the bench ends with `tb_vfc_cal: checks N, errors M`.

converter_table() in benches/logic.py writes the table from the compiled Verilog-A model model/vfc.va, with the card of each corner typed into the bench beside the run that fitted it, so that the bench reads no result of another bench. The node under test is taken at 0.6 V, inside both ranges. The bench gave 1105 checks and 0 errors on that table (`signoff sim signoff/bunvic.toml logic`, Icarus, no process corner).

## Planted fault

tests/faults/fault-logic.patch ends the edge timer one clock early. The bench catches it in the error time of every stopped-output case, 12 failed checks, and the sign-off's fault check expects the logic_bench row to fail.
