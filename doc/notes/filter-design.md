# Loop filter

crobit_filter is R in series with C1 from vtune to vss, with C2 across both, and a preset that holds vtune and the R–C1 node (nc1) at vmid.

| port | use |
|---|---|
| vdd, vss | supply |
| vtune | control voltage of the ring, output of the transconductor and the pump |
| vmid | preset level, from crobit_bias |
| preset | high to hold vtune and nc1 at vmid |

| element | value at tt | spread |
|---|---|---|
| R | 2.5 kΩ | rscale |
| C1 | 80 pF | cscale |
| C2 | 2 pF | cscale |

## Preset

Each end of R has its own transmission gate to vmid, so a preset leaves the same voltage on C1 and C2 and nothing flows through R when it is released. The gate on nc1 is large (16 fins each side, l = 21 nm) because it charges C1, and the one on vtune is small (2 fins each side), since vtune follows nc1 through R within R·C2 = 5 ns. An inverter inside the block makes the PMOS drive from preset.

Between the two gates the preset time is set by vmid, a class-AB follower in crobit_bias, and the on-resistance of the large gate. The logic allows 32 reference cycles (128 ns) of preset before every band search.

`crobit.gm_bench.filter_preset` measures the preset on the transistor schematic: both capacitors start empty, the preset is held for about 120 ns with vmid from crobit_bias, and the function returns the time at which vtune and nc1 come within 1 mV of vmid and the step on vtune 18 ns after the release. No run of it is recorded, so the preset time of the filter at each corner is not known yet. What is recorded is vmid alone driving 96 pF from a rail, which leaves 9 mV at 128 ns at ss_hot (note on the bias and mid-supply buffer). That run left out the preset switch's resistance.

## Leakage

The gates are off with their gate at a rail and both sides near mid-supply, so each device sees a negative gate-source voltage and leaks far less than a device at zero gate-source voltage. The filter is measured by `crobit.gm_bench.leakage` on the transistor schematic, with vtune held by a source, preset low, vmid from crobit_bias and the fixed mismatch draw. The five levels below were passed to it by a scratch script that is not kept, so no project command repeats this run. `python3 -m crobit.gm_report` runs the same function at 0.15 to 0.55 V, and its filter figures are not recorded here.

| vtune at ss_hot (V) | 0.160 | 0.250 | 0.333 | 0.420 | 0.490 |
|---|---|---|---|---|---|
| filter current out of vtune (nA) | +0.22 | +0.02 | −0.01 | −0.07 | −0.47 |

The filter's share of the 50 nA vtune budget is therefore under 0.5 nA over the compliance range at ss_hot.
