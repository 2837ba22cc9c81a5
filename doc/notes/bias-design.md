# Bias and mid-supply buffer

The bias is a beta multiplier. A diode NMOS (core) and a degenerated NMOS eight times its size share a PMOS mirror (ibp), and the resistor in the degenerated source sets the current, so the gm of a device biased from it follows 1/Rset. The transconductor's Gm therefore tracks the loop filter's resistor, which is of the same kind, and the spread cancels in Gm·R. A start-up device injects current from ibp into the core while the core is low, and a sense device turns it off once the core runs. Every core device is a row of small instances to average the fixed threshold draw (Bias: core current lost to the fixed mismatch draw).

ibn is not the core line, so that the running ring cannot pull it (Bias: a ring bias line that the running ring cannot pull). The chain from the core is:
- a fast copy, an NMOS mirror from the core at ten times its current into a PMOS diode (fastp);
- the output filter, 50 kΩ from fastp to quiet and 37 pF from quiet to vdd, with a switch that shorts the resistor until the enable timer runs out and a dummy that cancels its charge on quiet;
- the output stage, 2 mA of PMOS sources on quiet into a 384-fin NMOS diode whose gate line is ibn, about 40 Ω.

Every stage is a mirror of the core, so ibn follows 1/Rset like the core.

| port | use |
|---|---|
| en | high enables, low stops every current |
| ibn | gate line of the output NMOS diode, 2 mA at tt, about 40 Ω |
| ibp | gate line of the core's PMOS diode, 80 µA at tt |
| vmid | vdd/2 for the filter preset, buffered |

## Unit currents

The core's NMOS diode is 16 fins and its PMOS diode 24 fins, all at l = 42 nm, and both carry 80 µA at tt. The output diode is 384 fins at l = 42 nm carrying 2 mA, so a mirror fin at l = 42 nm draws 5 µA in saturation. ibn sits at 368.2 mV at tt.

The operating point below was measured without mismatch on the earlier 2 MΩ line, where ibn was the core's own diode line. The core and Rset are unchanged since, but the mirror fin currents have not been repeated on the output diode.

| corner | current through Rset (µA) | ibp (V) | NMOS mirror fin at 0.35 V (µA) | PMOS mirror fin at 0.35 V (µA) |
|---|---|---|---|---|
| tt | 82.7 | 0.321 | 5.04 | 3.41 |
| ss_hot | 86.3 | 0.278 | 5.00 | 3.54 |
| ff_cold | 82.5 | 0.360 | 5.14 | 3.41 |

The mirror currents hold within 3 % over the corners, because the resistor spread (1.2 at ss_hot, 0.8 at ff_cold) offsets the change in the devices.

## Mid-supply buffer

The filter preset holds vtune (up to 96 pF with cscale) at vmid and must settle within 32 reference cycles (128 ns). A plain divider would need a few hundred ohms and about 0.5 mW, so vmid comes from a class-AB source follower. An equal-resistor string (30 kΩ each side, rscale) carries a diode NMOS and a diode PMOS in its middle, and 64-fin follower devices copy them onto vmid. The follower carries about 114 µA at tt with no load and much more on a large step.

The settling of 96 pF from a rail was measured by transient with the fixed draw on the cell before the output filter, without the preset switch's resistance, and was not repeated. The string and the follower have since gained only two switches, which are off while enabled.

| corner | final vmid (V) | vdd/2 (V) | error at 128 ns from 0 V (mV) | error at 128 ns from vdd (mV) |
|---|---|---|---|---|
| tt | 0.345 | 0.350 | −0.5 | 0.8 |
| ss_hot | 0.317 | 0.333 | −4.9 | 9.1 |
| ff_cold | 0.370 | 0.368 | 0.0 | 1.4 |

The 9 mV left at ss_hot is 3 % of the vtune range and shifts the ring by under 0.5 % during the band search. vmid sits up to 16 mV from vdd/2 with this draw (5 to 12 mV without mismatch) from the offsets of the follower devices and the diodes, which the preset tolerates.

## Power and enable

At tt the supply of the bias and the bench's drivers carries 2.86 mA (2.0 mW), of which the output stage takes 2.0 mA, set by noise (Bias noise), and the fast copy 0.8 mA.

With en low every current path is cut. enb holds the core low, so the fast copy and the output sources are off, and further switches hold ibp high, ibn low, and the string's middle and vmid low, so that no node floats (Bias: start-up from enable with the output filter). quiet is left on the bypass switch, which is on while disabled.

The tuning bench's full deck places .nodeset on ibn, ibp and the core line and a 1 TΩ shunt on every node, which it needs at ff_cold.
