# Transconductor: no operating point at ff_cold

## Symptom

The DC operating point of the coupled-input transconductor with the window open failed at ff_cold ("Transient op failed, timestep too small"), while tt and ss_hot converged. Every DC bench of the cell (compliance, leakage, supply current) depends on it.

## Cause

With gate high the reset switches are off, so the pair gates ga and gb connect only to capacitors and to the off switches. Their DC level was left to the 1 TΩ shunt of the bench and to the leakage of the switches, and at ff_cold the solver could not settle them.

## Fix

Each gate has a 1 GΩ resistor (rscale) to vb. It fixes the DC level at vb, as the reset does in operation. In a 1.9 ns window it moves a gate that has been stepped by 0.1 V by about 0.2 mV, under 0.3 % of the step. The operating point then converges at all three corners.
