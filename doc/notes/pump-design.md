# Pump: design and measured figures

crobit_pump turns the PFD's up and dn into charge on vtune during frequency acquisition, with a dead zone of about 40 ps, and keeps a latch (act) that tells the logic whether the PFD still sees a phase error wider than the selected zone. While en is low its sources are off and it leaks only tens of pA into vtune, which lets it stay on the node in lock.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| up, dn | in | from crobit_pfd |
| en | in | sources on while high |
| dzw | in | act zone: narrow while low, wide while high |
| ibn | in | gate line of the crobit_bias reference diode (5 µA per fin at l = 42 nm) |
| i0, i1 | in | current code |
| out | out | vtune |
| act | out | set by any comparison wider than the selected zone, held until clr |
| clr | in | clears act while high |

## Current

A four-fin copy of ibn (20 µA) feeds a local PMOS diode, and a PMOS copy of that feeds a local NMOS diode. The output sources and sinks mirror these at gm/ID 17 (1.25 µA per PMOS fin, 2.5 µA per NMOS fin), near weak inversion, which keeps their saturation voltage low. Each side has 16 units of 5 µA always on, 3 more under i0 and 7 more under i1. A code bit switches its segment's gate line between the bias line and the off rail. The output switches sit between the sources and out and are wide (96 fins PMOS, 72 fins NMOS at l = 21 nm) to keep their drop near 30 mV, as the compliance note explains.

| i1 i0 | design, µA |
|---|---|
| 0 0 | 80 |
| 0 1 | 95 |
| 1 0 | 115 |
| 1 1 | 130 |

While en is low, ibn is cut off by a pass gate (the shared line is left alone), both diode lines go to their off rails, and mu and md are pulled so that each switch is reverse biased (see the leakage note).

## Dead zone and act

x, high while exactly one of up and dn is high, runs down a delay line with three taps: the pump tap xp, the narrow act tap xa behind it, and the wide act tap xw behind that. The dead-zone note gives the structure and the measured thresholds. The act threshold stays above the pump dead zone because its taps lie behind the pump tap.

## Measured

All figures come from crobit.pump_bench with crobit_bias as the ibn source and the fixed mismatch draw. Currents are held DC values at vdd/2 (up drives out, dn pulls it).

| corner | code 0 up / dn, µA | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| tt | 81.8 / 77.1 | 99.2 / 93.4 | 108.6 / 127.0 | 126.0 / 143.1 |
| ss_hot | 79.3 / 74.7 | 95.6 / 90.2 | 107.4 / 119.2 | 123.7 / 134.5 |
| ff_cold | 84.6 / 79.5 | 103.3 / 96.7 | 109.6 / 136.0 | 128.3 / 153.2 |

Without the mismatch draw and with an ideal 20 µA reference, the tt currents are 79 / 81, 94 / 96, 113 / 115 and 127 / 130 µA. The spread between up and dn with the draw (up to 16 % at code 2) comes from single-instance segments and mirrors, and only changes the helper's pull-in speed.

| corner | compliance at code 3, V | off leakage into out at vdd/2, nA |
|---|---|---|
| tt | 0.160 to 0.545 | −0.033 |
| ss_hot | 0.177 to 0.482 | −0.045 |
| ff_cold | 0.147 to 0.603 | −0.055 |

## Bench notes

- The operating point of bias and pump at ff_cold needs a shunt on every node, 1 TΩ in the DC decks and 10 GΩ in the transient ones, where it adds 37 pA at out, under 0.1 aC a comparison.
- With the PFD's kit flip-flops and the act latch, the transient operating point at ff_cold still failed for three of five mismatch seeds. The comparison decks therefore start with every source at 0 V and ramp the supply over 0.5 ns, which converged for all five. clr is held high until just before the first comparison.
- The flip-flops power up in any state. One seed came up with dn held high, and the pump sank 96 µA until the first reference edge, which gave −27 fC for a comparison that delivers +8.6 fC. A pair of coincident ref and div edges now clears the PFD 2 ns ahead of the first comparison.
- out sits on an ideal source at vdd/2, which over a few ns stands in for the 80 pF of the filter. The trapezoidal rule rings on the switch capacitance through that source (±15 µA, alternating every 2 ps step), and the trapezoid integral of the samples cancels it to well under the 0.3 fC that counts as delivered charge.
- The charge per comparison is integrated from 0.2 ns before the first edge to 0.4 ns before the next comparison.
