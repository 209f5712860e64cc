Design review
=============

The converter's plan was reviewed before design work by reading and hand calculation against the kit's models. Each finding below names the failing case, its severity, the fix, and the bench or test that covers it. Cases C1 to C4 came from a second reading of the plan, and each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim barely reaches the kit's corners. Centred on K = 1, ss_cold needs K = 1.29 and ends at 699 kHz.
     - high
     - The timing capacitor is 24.9 pF, which centres the untrimmed spread, loop delay included, on K = 0.968. The ladder's outer segments are res_generic_pd 5 um wide.
     - whole bench at every corner prints the code and err_untrimmed_pct
   * - R2
     - Comparator L's first stage tops out below a plain inverter's trip at ff_hot, so the oscillator stops.
     - high
     - An NMOS common-source stage with a current-source load from PB follows the pair, sized so its trip tracks the first stage's load.
     - comparator bench at every corner and three temperatures, startup and trim at ff_hot
   * - R3
     - The logic draws 60 to 75 uA at 40 MHz, and d_cosim draws nothing from VDD.
     - high
     - The logic stops its clock with sky130_fd_sc_hd__dlclkp once DONE is set.
     - power bench adds the routed logic's power after DONE, from OpenSTA on the flow's result at the typical Liberty, as an estimate
   * - R4
     - The jitter formula was low by the square root of 3.
     - medium
     - The estimate is sqrt(2 sigma_H^2 + 4 sigma_L^2)/S plus the mirror term, with 2 pF on each ladder tap.
     - pytest known answers in tests/test_jitter.py, jitter bench at every corner
   * - R5
     - A stimulus at the input with the loop broken at the amplifier input reads a wrong gain.
     - medium
     - The loop bench breaks the loop at the amplifier's feedback input and uses Tian's method, with the DC path closed, and prints the crossover.
     - loop bench at 0.1, 0.85 and 1.6 V, and the planted fault on the Miller capacitor, which the phase margin row catches
   * - R6
     - Linearity judged at code 16 is not the calibrated part's.
     - medium
     - The whole bench runs the search first and converts the nine inputs at the selected code.
     - whole bench prints its code
   * - R7
     - Comparator offsets on opposite inputs add to the ramp swing and drift it.
     - medium
     - VCAP drives the same input of both comparators, and comparator L's output is inverted in the latch.
     - comparator bench thresholds at -20, 27 and 105 C, whole bench's drift points
   * - R8
     - A slow or stuck oscillator gives no DONE, or a wrapped offset.
     - medium
     - A 190 us watchdog, a 1024-cycle edge timeout and saturating counters raise ERROR and DONE. Reaching code 0 or 31 is not an error.
     - logic bench: logic/tb_vfc_cal.sv stops the output in each phase and runs slow, saturating and watchdog cases at every corner of the converter table, which the compiled Verilog-A model writes from each corner's fitted card
   * - R9
     - CI too long on two cores.
     - medium
     - Every whole-circuit transient starts from an initial condition at the steady swing and measures the period after the first, with its step scaled by the period. One whole bench a corner makes every whole-circuit figure (V1).
     - CPU time of each bench in doc/design_notes.md
   * - R10
     - Comparing counts with 444 sets the target 0.1% high.
     - low
     - Nearness is judged as abs(9 count - 4000) in the logic and in bunvic.search.
     - tests/test_search.py at 444 and 445 counts
   * - C1
     - Linearity, phase margin and drift could be signed off on the schematic while the specification binds them to the extracted core.
     - high
     - The drawn core gets its own configuration of kind analog, and the loop, linearity and drift benches must then run on its extracted netlist.
     - signoff/vfc_vic_core.toml signs off the drawn core, and the whole-circuit benches of signoff/bunvic.toml simulate its extraction
   * - C2
     - The DONE time row passes when calibration has failed, because DONE also rises with ERROR.
     - medium
     - The whole bench must fail unless DONE rises with ERROR low, OFFSET stored and TRIM equal to the code expected from the fitted model.
     - whole bench at every corner
   * - C3
     - DONE rose as soon as VIN was selected, before the converter settled on it.
     - medium
     - The logic selects VIN, waits 5 us, then raises DONE and stops its clock.
     - logic/tb_vfc_cal.sv checks the 5 us from sel_in to done
   * - C4
     - The plan let Rs be built without res_generic_po.
     - medium
     - Rs holds 10% res_generic_po, and its share is never below 5%.
     - circuits/vfc_rs.spice, whole bench's drift points, fit bench's tc_balance row

Review of the first circuit
---------------------------

The first whole circuit was reviewed by simulation at every corner and at the crossings, with 30 mismatch samples at each corner. Cases S1 to S14 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 2 ns time step read the 720 kHz period 0.37% short.
     - high
     - Every whole-circuit transient takes 1 ns, where halving the step moves the period by 0.0003%.
     - convergence bench and the time_step row at tt, convergence runs in doc/design_notes.md
   * - S2
     - Mismatch pushed 9 to 11 of 30 parts past the trim's ends at ss_cold and ff_hot.
     - high
     - The mirror is built of identical W/L = 3/15 units, the amplifier's pair and fold sinks are larger, and each part's draws go through the transfer model to its code.
     - mismatch bench, rows f_1v2_mismatch, f_1v2_mismatch_corners and f_1v2_mismatch_all, 30 samples at each corner; every block's mismatch still misses at ff_hot and is pending
   * - S3
     - The mirror's input cascode was in triode at 0.1 V input.
     - high
     - A gate driver in common gate, XGD, holds the mirror's input node about 0.5 V below its gate, so the input cascode keeps its margin at every current.
     - margin bench, row saturation_margin
   * - S4
     - The amplifier's load cascodes were in triode at ff_hot and fs.
     - high
     - The load is a long PMOS mirror without cascodes.
     - margin bench, row saturation_margin
   * - S5
     - Bias copies ran at drains 150 to 565 mV from their references.
     - medium
     - Every copy is built of the reference's unit, at a matched drain voltage or cascoded.
     - margin bench prints every bias current
   * - S6
     - Comparator H's tail had 15 mV of margin at its trip at ss_cold.
     - medium
     - The comparators were resized with their tails raised.
     - margin bench at each comparator's trip
   * - S7
     - Trim legs sized by width weighed up to 98% heavy.
     - medium
     - Every leg is whole units of one device, K = (45 + code)/60.
     - trim_dnl bench, row trim_dnl
   * - S8
     - Off trim legs leaked 7.4% of the output at ff_hot and 0.1 V.
     - medium
     - An NMOS switch below each leg's cascode blocks it.
     - row offleg_leak
   * - S9
     - The ladder's wells sat on VDD and their junctions were missing.
     - medium
     - The wells are tied to VREF12 and their junctions are in the schematic.
     - circuits/vfc_ladder.spice, supply bench
   * - S10
     - A count began on the edge that applied the code.
     - medium
     - Each step counts its eight periods from the edge after the applying edge.
     - logic/tb_vfc_cal.sv checks that every step re-arms on the edge after the applying edge
   * - S11
     - The current through Rs rejected the supply by 13 dB at 1 MHz.
     - medium
     - Three attempts on the amplifier missed 40 dB, so the row stays open in signoff/pending with its best figure. See doc/design_notes.md.
     - supply bench
   * - S12
     - The discharge sink is not cascoded.
     - low
     - It keeps its reason in the netlist, because VCAP leaves it 0.3 V at the bottom of the ramp.
     - circuits/vfc_ramp.spice, mismatch bench's discharge ratio
   * - S13
     - The steering switches were described as dropping under 20 mV.
     - low
     - The comments now say that they act as followers, and the charge each step injects is in the notes.
     - doc/design_notes.md
   * - S14
     - The input resistance of about 1.2 Mohm divides with the source.
     - low
     - The README gives the input resistance and the gain error per kohm of source.
     - README

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No cascode bias holds the mirror input at ff, 105 C and 1.25 uA.
     - high
     - XGD, an NMOS in common gate with its gate on the amplifier's output, passes a tenth of the input current from the gate into the input node. The input node sits one Vgs of XGD below the amplifier's output, and the gate settles as in a diode-connected mirror.
     - margin bench at 0.1 V input, startup bench from zero input current, step bench
   * - P2
     - A 1 mV comparator is 12 ns slower.
     - high
     - The comparators' tails were raised until the delay is back within 13 ns. The thresholds' sigma of 4.2 to 4.4 mV in the sign-off's mismatch samples still misses the 1.5 mV budget, which is listed in signoff/pending.
     - comparator bench and comparator_delay row, whole bench's linearity, power bench
   * - P3
     - A 44.75-unit base leg cannot be built of whole units.
     - medium
     - 60 input units and 45-unit base legs.
     - trim_dnl bench
   * - P4
     - CI time grows with separate units and smaller steps.
     - high
     - The whole bench searches on the model fitted at its corner and simulates only its code and neighbours at 1.2 V on transistors, with the other points, side by side.
     - bench CPU times in doc/design_notes.md
   * - P5
     - 451 counts raised ERROR.
     - low
     - ERROR only when abs(9 count - 4000) is over 59, so 438 to 451 counts pass.
     - logic/tb_vfc_cal.sv at 437, 438, 451 and 452 counts

Review of the built converter
-----------------------------

The converter as built was reviewed on the landed revision by reading its netlists, benches, logic and model and by short runs of its own. Cases V1 to V12 are its findings, and W1 to W5 came from the review of the second phase's plan. A case marked open names the reason and the row or pending entry that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The sign-off took about 430 CPU minutes, so it cannot land on two cores within CI's time.
     - high
     - One whole bench a corner replaces trim, linearity, model, range and drift. Each transient's step follows its period with trtol = 1, transients use KLU, and the planted model fault aims at the short fit bench.
     - the timed two-core run and the CPU table in doc/design_notes.md; signoff-run-time in signoff/pending until it lands within its aim
   * - V2
     - The loop delay of 15.5 to 18.9 ns per crossing is longer than its 13 ns budget.
     - high
     - Open. Compensation by a resistor in series with the timing capacitor is the next design step.
     - linearity_stretch row, printed and unmet
   * - V3
     - No bench settles the converter after the logic's select changes.
     - high
     - Open. The settling bench is not built yet.
     - mirror-settling in signoff/pending
   * - V4
     - Start-up passes only on a fast supply ramp.
     - high
     - Open. The startup bench still ramps the supply in 2 us only.
     - startup row at 2 us
   * - V5
     - Without a reset synchronizer, the state can leave START while sel_12 or range_sampled stays in reset.
     - high
     - Open. The user documents ask for release 0 to 5 ns after a rising CLK edge.
     - logic bench's reset test at one phase
   * - V6
     - The mismatch rows judge the transfer model, not the transistors, and count samples that the logic would flag.
     - medium
     - Each sample is corrected by the corner's difference between the transfer model and the transistors at 1.2 V, typed in from the whole bench's run, and a sample whose count the logic flags as ERROR fails its own row.
     - mismatch bench, tests/test_mismatch.py
   * - V7
     - A mismatch sample's loop delays stayed nominal, and the bias block was drawn anew in each deck.
     - medium
     - Every deck of one sample takes the same draw, the loop delays included, and the bench checks it.
     - mismatch bench, tests/test_mismatch.py
   * - V8
     - The logic bench read model cards that a make target had copied from a model run.
     - medium
     - The cards are typed into the logic bench with the run that made them, and model/fitted is gone.
     - logic bench
   * - V9
     - The benches' arithmetic had no tests.
     - medium
     - Known-answer cases for each sum and fit, with unequal values in both orders and garbled inputs. The flow bench lists antenna violations beside its count.
     - tests/test_mismatch.py, tests/test_card.py, tests/test_whole.py, tests/test_step.py, tests/test_flow.py
   * - V10
     - Comments stated values that the netlists contradict.
     - low
     - Each comment that states a value was checked against an operating point at tt and corrected where it was wrong. No size changed.
     - circuits/vfc_bias.spice, vfc_comp.spice, vfc_mux.spice, vfc_ota.spice and vfc_ramp.spice
   * - V11
     - The comparators draw 58 uA of the converter's current.
     - medium
     - Open. Offset cancellation, which lets the comparators shrink, is not built yet.
     - comparator-offset in signoff/pending
   * - V12
     - Supply is judged only by an .ac ratio.
     - medium
     - Open. The DC line and ripple benches are not built yet.
     - supply_rejection in signoff/pending
   * - W1
     - The sign-off budget was short, and a model fault on the drift figure reran the whole circuit at every corner.
     - high
     - The benches are cut to the budget table, and the planted model fault moves the fit bench's tc_balance figure.
     - fault-circuit-model against the tc_balance row, CPU table in doc/design_notes.md
   * - W2
     - Chopping trades the comparators' offset for period alternation.
     - high
     - Open. Auto-zero is the chosen cancellation and is not built yet.
     - comparator-offset in signoff/pending
   * - W3
     - The supply rows first proposed were far beyond the circuit.
     - high
     - Open. The supply rows on the frequency are not built yet.
     - supply_rejection in signoff/pending
   * - W4
     - Rd times C follows the resistor and capacitor corners while the delay does not.
     - medium
     - Open. Rd is not built yet.
     - linearity_stretch row, printed and unmet
   * - W5
     - Some settling cases could never occur.
     - medium
     - Open. The settling bench is not built yet, and its cases are range 1 at 0.05 and 0.8 V and the code steps that the search makes.
     - mirror-settling in signoff/pending
