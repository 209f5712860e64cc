# Bunvic measurement library

The package `bunvic` turns the waveforms and noise spectra that the benches write into the figures that signoff judges. It reads ngspice output, finds edges, measures period, frequency, jitter and linearity, estimates period jitter from noise, and models the calibration logic's trim search so that a bench can drive it on transistors. It needs Python 3.11 and numpy.

## Design

| module | what it does |
| --- | --- |
| `bunvic.waveform` | Reads `wrdata` files and `print` listings, and finds threshold crossings by linear interpolation. |
| `bunvic.measure` | Gives period, frequency, period jitter, linearity and the worst of a set of signed errors. |
| `bunvic.jitter` | Estimates period jitter from comparator and mirror noise, and integrates noise densities over a band. |
| `bunvic.search` | Runs the trim search rule of the calibration logic against a code to period callable. |
| `bunvic.model` | Gives the period of the converter from its two trimmed banks, its capacitances, thresholds and loop delays. |
| `bunvic.simulate` | Types out and runs the whole converter's transients in ngspice for the benches, each step scaled by the period, and reads their period. |
| `bunvic.cli` | Prints figures as `name = number` lines for shell benches, run as `python3 -m bunvic`. |

Every function that cannot give a trustworthy number raises an exception derived from `bunvic.BunvicError`, itself a `ValueError`. A missing, empty or garbled file, a non-numeric field, a time column that does not increase, or fewer edges than you asked for all fail this way. Nothing returns zero or an empty result in their place.

## Normal operation

Write the output with `wrdata FILE v(fout)` in your deck and measure the frequency after the start-up edges.

```python
from bunvic.measure import file_edges, frequency

edges = file_edges("fout.txt", threshold=0.9)
f_hz = frequency(edges, skip=4)
```

`frequency` and `period` average over the whole periods between the first and the last chosen edge. You choose the edges with `skip`, the edges dropped for settling, and `count`, the edges used after them. Use rising edges unless the figure says otherwise, since a falling edge sits a pulse width later and gives a different answer while the converter settles.

For a figure line from the shell, use the command line. Here it reads the 720 kHz test case.

```
$ python3 -m bunvic frequency tests/cases/square_720k.txt --threshold 0.9 --name trim.f_1v2_khz --scale 1e-3
trim.f_1v2_khz = 720
```

| command | prints | main options |
| --- | --- | --- |
| `frequency FILE` | mean frequency in Hz times `--scale` | `--threshold`, `--skip`, `--count`, `--falling`, `--vector`, `--hysteresis` |
| `jitter FILE` | measured period jitter in percent | as for `frequency` |
| `noise FILE` | rms over a band of a `.noise` density | `--low`, `--high`, `--vector`, `--power` |

On failure the command prints the reason on standard error, prints no figure and exits with status 1.

## File formats

`read_wrdata` takes the layout that ngspice writes by default, a pair of scale and value columns for each vector. Set `single_scale=True` when your deck sets `wr_singlescale`. A first line of names, as written with `wr_vecnames`, lets you pick a vector by name, such as `read_trace(path, "v(fout)")`. Lines that start with `#` are skipped. Complex vectors from an AC run are refused, since their three columns cannot be told apart from other layouts.

`read_print` takes the listing of `print ... > FILE`. It joins the pages and the column groups of a wide listing, and checks that a vector repeated in several groups agrees.

## Public functions

| function | returns |
| --- | --- |
| `waveform.read_wrdata(path, single_scale=False)` | list of `Trace(name, scale, value)` |
| `waveform.read_trace(path, vector=0, single_scale=False)` | one `Trace`, by position or header name |
| `waveform.read_print(path)` | dict of name to array, the scale included |
| `waveform.crossings(time, value, threshold, direction="rising", hysteresis=0.0)` | crossing times in seconds |
| `measure.period(edges, skip=0, count=None)` | mean period in seconds |
| `measure.frequency(edges, skip=0, count=None)` | mean frequency in Hz |
| `measure.period_jitter_pct(edges, skip=0, count=None)` | rms deviation of each period from the mean, in percent |
| `measure.cycle_jitter_pct(edges, skip=0, count=None)` | rms difference of consecutive periods, in percent |
| `measure.linearity(inputs, frequencies)` | `Linearity(err_max_pct, at_input, slope, intercept, deviation_pct)` |
| `measure.worst_signed(errors)` | error of largest magnitude with its sign |
| `measure.error_pct(value, reference)` | signed error in percent |
| `jitter.period_rms_pct(period=, slope=, sigma_high=, sigma_low=, sigma_mirror=)` | estimated period rms in percent |
| `jitter.mirror_timing_rms(relative_current_rms, period)` | mirror timing term in seconds |
| `jitter.white_window_rms(density, window)` | rms of white noise averaged over a window |
| `jitter.band_rms(frequency, density, f_low, f_high, kind="amplitude")` | rms over the band |
| `search.search(period_of_code)` | `SearchResult(code, count, count_at_16, steps)` |

## Jitter estimate

The output edges are the upper-threshold (H) crossings of the ramp, and one period spans two H crossings and one lower-threshold (L) crossing. The estimate is

sigma_T^2 = (2 sigma_H^2 + 4 sigma_L^2) / S^2 + sigma_mirror^2

with sigma_H and sigma_L the rms noise voltages at the comparator inputs and S the ramp slope in V/s. Give the sigmas by name, since swapping them changes the answer. H noise alone gives sqrt(2) sigma / S, L noise alone 2 sigma / S, and equal noise on both sqrt(6) sigma / S.

The mirror term comes from `mirror_timing_rms`. Each half period scales as 1/I, and the two halves are charged by independent averages of the current, so a relative current rms e over a half period gives a period rms of T e / sqrt(2). For a white current noise density, `white_window_rms(density, period / 2)` gives that average.

`band_rms` integrates the power density as a power law between neighbouring points, the way ngspice sums `onoise_total`, so on an ngspice spectrum it agrees with that total. Pass `kind="power"` when the density is in V^2/Hz.

## Trim search

`search.search` calls your function with each code the logic would try and expects the output period in seconds. It converts each period to the count the logic sees, `floor(period x 40 MHz x 8)`, and judges nearness as |9 count - 4000|, so 444 counts (nearness 4) beats 445 (nearness 5).

| step | code measured |
| --- | --- |
| 1 | 16 |
| 2 to 5 | the previous code with its trial bit kept when the count is above 4000/9, else cleared, plus the next lower bit |
| 6 | the one of r and r + 1 not measured at step 5, or r again when r is 31 |

The kept code is the measured code of least nearness, the earliest measurement on a tie. The result carries every step as `Step(code, period, count)`.

## Tests

Install the test runner and run the cases from the project root.

```
python3 -m pip install -r tests/requirements.txt
python3 -m pytest -v -p no:cacheprovider tests
```

The input files in `tests/cases/` are written by `tests/cases/make_cases.py`, and each says so in its first line. Run `python3 tests/cases/make_cases.py` to write them again. It needs ngspice for the noise spectra and the print listing, and one test runs ngspice on a small deck to read its fresh output, so that test fails when ngspice is missing.
