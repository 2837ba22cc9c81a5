# Bias and mid-supply buffer

The bias is a beta multiplier. A diode NMOS (core) and a degenerated NMOS eight times its size share a PMOS mirror (ibp), and the resistor in the degenerated source sets the current, so the transconductance of a device biased from it follows 1/Rset. ibn is the core line behind a 2 MΩ output filter, which a switch shorts for about 150 ns after enable (see Bias noise). The transconductor's Gm therefore tracks the filter resistor, which is of the same kind, and the resistor spread cancels in Gm·R. A start-up device injects current from ibp into the core while the core is low, and a sense device turns it off once the core runs. Every core device is a row of one-fin or four-fin instances to average the fixed threshold draw (see the note on mismatch).

| port | use |
|---|---|
| en | high enables, low stops every current |
| ibn | gate line of the NMOS reference diode, behind the output filter |
| ibp | gate line of the PMOS reference diode |
| vmid | vdd/2 for the filter preset, buffered |

## Unit currents

Every figure in this note comes from the transistor schematic of crobit_bias as it is in spice/. The decks that made them are not kept in the project, so no project command repeats them.

The NMOS reference is 16 l = 42 nm fins carrying 80 µA at tt, so a mirror fin at l = 42 nm draws 5 µA in saturation. The PMOS reference is 24 l = 42 nm fins carrying the same 80 µA. Operating point without mismatch:

| corner | reference current, through Rset (µA) | ibn (V) | ibp (V) | one NMOS mirror fin at 0.35 V (µA) | one PMOS mirror fin at 0.35 V (µA) |
|---|---|---|---|---|---|
| tt | 82.7 | 0.372 | 0.321 | 5.04 | 3.41 |
| ss_hot | 86.3 | 0.388 | 0.278 | 5.00 | 3.54 |
| ff_cold | 82.5 | 0.358 | 0.360 | 5.14 | 3.41 |

The mirror currents hold within 3 % over the corners because the resistor spread (1.2 at ss_hot, 0.8 at ff_cold) offsets the change in the devices.

## Mid-supply buffer

The filter preset holds vtune (80 pF, up to 96 pF with cscale) at vmid and must settle within 32 reference cycles (128 ns). A plain divider would need a few hundred ohms and draw about 0.5 mW, so vmid comes from a class-AB source follower instead. An equal-resistor string (30 kΩ each side, rscale) carries a diode NMOS and a diode PMOS in its middle, and 64-fin follower devices copy those two diodes onto vmid. The follower carries about 114 µA at tt with no load and gives much more on a large step.

Settling of 96 pF from a rail, transient with the fixed mismatch draw. These runs were made before the output filter and were not repeated, and the path changed only by two switches that are off while enabled:

| corner | final vmid (V) | vdd/2 (V) | error at 128 ns from 0 V (mV) | error at 128 ns from vdd (mV) |
|---|---|---|---|---|
| tt | 0.345 | 0.350 | −0.5 | 0.8 |
| ss_hot | 0.317 | 0.333 | −4.9 | 9.1 |
| ff_cold | 0.370 | 0.368 | 0.0 | 1.4 |

The 9 mV left at ss_hot is 3 % of the vtune range and shifts the ring by under 0.5 % during the band search, and it keeps settling through the search. vmid sits up to 16 mV from vdd/2 with this draw (5 to 12 mV without mismatch), because the follower devices and the diodes draw their own offsets. The preset only needs a point well inside the vtune range, so this is left as it is. The preset switch's own resistance was not included in these runs.

## Power and enable

With en high the bias draws about 280 µA at tt without mismatch (0.20 mW), of which the core takes about 165 µA and the follower most of the rest, and about 260 µA with the fixed draw. With en low every current path is cut, and two switches hold the string's middle and vmid low so that no node floats: the supply current is 18 nA at tt, 335 nA at ss_hot and 3 nA at ff_cold, all leakage.

## Operating point

The first version of the core, with single devices, gave ngspice a wrong operating point at tt without a hint (ibp above vdd after gmin stepping). The present core converges on its own at all three corners (at ss_hot through source stepping), but the tuning bench's full deck still places .nodeset on ibn, ibp and the core line and a 1 TΩ shunt on every node, which it needs at ff_cold.
