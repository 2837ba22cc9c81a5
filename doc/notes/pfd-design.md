# PFD: kit flip-flops with a delayed reset

crobit_pfd is built from kit cells only. Two DFFASRHQNx1_ASAP7_75t_L flip-flops with D and SETN tied high by a TIEHIx1 catch the rising edges of ref and div, and INVx2 drivers turn their QN outputs into up and dn for the pump. A NOR2xp33 of the two QN outputs goes high once both flip-flops are set, and three INVx1 stages delay it into RESETN of both.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| ref | in | reference clock, rising edge |
| div | in | divider output (crobit_mmd div), rising edge |
| up | out | high from the ref edge until reset, to crobit_pump |
| dn | out | high from the div edge until reset, to crobit_pump |

## Reset delay

With ref and div together, both outputs stay high for the time it takes the later edge to set its flip-flop, pass the NOR and the delay chain, and clear both flip-flops. This overlap keeps every phase error, however small, as a difference between two full pulses, so the PFD itself has no dead zone. The pump removes the overlap: it acts on the interval in which exactly one of up and dn is high, and its own dead zone follows from its delay line alone.

## Measured

crobit.pump_bench.reset_overlap, with ref and div from kit inverters (20 ps source edges), the pump as the load and the fixed mismatch draw. Widths are taken at vdd/2.

| corner | up / dn width at zero error, ps | at +5 ps (ref first) | at −5 ps |
|---|---|---|---|
| tt | 94.6 / 93.6 | 98.9 / 92.7 | 91.4 / 95.6 |
| ss_hot | 132.5 / 131.2 | 136.6 / 130.1 | 129.0 / 133.1 |
| ff_cold | 69.4 / 68.4 | 74.0 / 67.8 | 66.4 / 70.7 |

A 5 ps error moves the width difference by 4 to 6 ps at every corner, so the PFD passes errors well below the pump's dead zone. The 1 to 1.5 ps of offset at zero error comes from the two flip-flops' own mismatch draws.
