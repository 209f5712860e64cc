# Design notes

Each entry is a failure met while the converter was designed, with its cause and the fix. Figures come from the schematic unless an entry says otherwise.

## Regular PMOS current sources leave no headroom

A pfet_01v8 of W/L = 4 needed a source-gate voltage of 1.29 V for 10 uA at tt and 27 C, which leaves under 0.5 V at 1.71 V for any device below it. The regular PMOS threshold is near 1 V in this kit. Every PMOS current source, mirror and cascode in the analog blocks is therefore a pfet_01v8_lvt, whose source-gate voltage is 0.67 V at the same current density.

## Cascode biases too far from the rails

The first bias generator used diodes of W/L = 1/8 for the cascode gates. NCAS sat at 1.19 V and PCAS 1.42 V below VDD at tt, which would have pushed the amplifier's fold nodes to 0.5 V and starved its input pair at 25 mV common mode. The diodes are now W/L = 1/3 (NCAS) and 2/3 (PCAS, PCASM), which puts NCAS at 0.94 V and both PMOS biases about 0.98 V below VDD. The mirror devices then keep about 0.35 V of source-drain voltage at 20 uA.

## Search neighbour step re-measured a code

A five-step binary search always measures both codes that bracket the target, except when the result is code 0. The neighbour step therefore re-measures the bracketing code that step five did not, and the logic and the benches keep the step-five code unless the sixth measurement is strictly nearer the target. The Python rule first kept the earliest of several equal counts, which could pick another code than the logic on a tie. Both now follow the logic.
