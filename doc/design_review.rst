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
     - trim bench at every corner prints the code and err_untrimmed_pct
   * - R2
     - Comparator L's first stage tops out below a plain inverter's trip at ff_hot, so the oscillator stops.
     - high
     - An NMOS common-source stage with a current-source load from PB follows the pair, sized so its trip tracks the first stage's load.
     - comparator bench at every corner and three temperatures, startup and trim at ff_hot
   * - R3
     - The logic draws 60 to 75 uA at 40 MHz, and d_cosim draws nothing from VDD.
     - high
     - The logic stops its clock with sky130_fd_sc_hd__dlclkp once DONE is set.
     - power bench gives the analog share only. The gated logic's share needs the flow and is not built yet.
   * - R4
     - The jitter formula was low by the square root of 3.
     - medium
     - The estimate is sqrt(2 sigma_H^2 + 4 sigma_L^2)/S plus the mirror term, with 2 pF on each ladder tap.
     - pytest known answers in tests/test_jitter.py, jitter bench at every corner
   * - R5
     - A stimulus at the input with the loop broken at the amplifier input reads a wrong gain.
     - medium
     - The loop bench breaks the loop at the amplifier's feedback input and uses Tian's method, with the DC path closed, and prints the crossover.
     - loop bench at 0.1, 0.85 and 1.6 V. The planted fault on the Miller capacitor is not built yet.
   * - R6
     - Linearity judged at code 16 is not the calibrated part's.
     - medium
     - The linearity bench runs the search first and converts the nine inputs at the selected code.
     - linearity bench prints its code
   * - R7
     - Comparator offsets on opposite inputs add to the ramp swing and drift it.
     - medium
     - VCAP drives the same input of both comparators, and comparator L's output is inverted in the latch.
     - comparator bench thresholds at -20, 27 and 105 C, drift bench
   * - R8
     - A slow or stuck oscillator gives no DONE, or a wrapped offset.
     - medium
     - A 190 us watchdog, a 1024-cycle edge timeout and saturating counters raise ERROR and DONE. Reaching code 0 or 31 is not an error.
     - logic/tb_vfc_cal.sv runs each error path in Icarus. The locked logic bench around the model is not built yet.
   * - R9
     - CI too long on two cores.
     - medium
     - Every whole-circuit transient starts from an initial condition at the steady swing and runs about ten periods. Linearity points run four periods.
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
     - not built yet, listed in signoff/pending
   * - C2
     - The DONE time row passes when calibration has failed, because DONE also rises with ERROR.
     - medium
     - The model bench must fail unless DONE rises with ERROR low, OFFSET stored and TRIM equal to the code expected from the fitted model.
     - not built yet, listed in signoff/pending
   * - C3
     - DONE rose as soon as VIN was selected, before the converter settled on it.
     - medium
     - The logic selects VIN, waits 5 us, then raises DONE and stops its clock.
     - logic/tb_vfc_cal.sv checks the 5 us from sel_in to done
   * - C4
     - The plan let Rs be built without res_generic_po.
     - medium
     - Rs holds 10% res_generic_po, and its share is never below 5%.
     - circuits/vfc_rs.spice, drift bench
