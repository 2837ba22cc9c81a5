# Loop: slew-limited pull-in from a fifth of a period

## Symptom

The first transistor loop at tt and N = 24 (band 26, transconductor code 1, first sample 36.6 ps after its
crossing) closed in the right direction but pulled in slowly. Over the first 32 reference cycles the error went
36.6, 36.3, 35.2, 33.0, 29.0, 23.5, 17.0 and 8.7 ps (every fourth cycle), so the loop had not settled when the run
ended 130 ns after the loop closed (run `python3 -m benches.loop --corner tt --ndiv 24 --closed-ns 130`, 3031 s of ngspice
CPU). The bench reported locked = 0 there. The behavioural loop of the same gain removes the same error in about
60 ns.

## Cause

The sampled node rises at 26.7 V/ns at 6.0 GHz (Kpd = 0.69 V/rad), so the sampler turns 1 ps of error into about
27 mV. The transconductor's input pair runs in weak inversion, where its linear range is about ±70 mV, which is
only ±2.6 ps. A first error of 0.22 of a period (36.6 ps) puts about 0.3 V on its input, so the transconductor
delivers its whole tail current every window and the loop slews. The bench picks the code from the small-signal
loop equation, and the ring's Kv of 4.9 GHz/V (the plan assumed 0.7 to 2.3) drives that choice down to code 1,
whose tail is the smallest. The slew rate is then far below what the small-signal crossover of 6 MHz implies.

## Fix

- The transconductor was rebuilt as a capacitively coupled, degenerated pair whose linear range is 0.2 V or more
  at every corner (note on the transconductor), so a larger tail gives the same Gm.
- The ring was retuned to a current-steering pair with about 2.2 GHz/V on the 6.0 GHz band at tt (note on the ring),
  so the loop's code sits in the middle of the table.
- The loop bench prints the capture reach (fc·φlin) and the preset error at every point.

The split run at tt and N = 24 now goes from a fifth of a period (32.7 ps) to a settled -2.5 ps in about 60
reference cycles, slewing at about 2 ps a cycle while the error is outside the linear range (settling run of the
split loop bench, transistor schematic with the fitted ring, divider and helper).
