# Bias: a ring bias line that the running ring cannot pull

The ring's fall current is a mirror from ibf, so its frequency follows that line with a gain of f·(gm/ID) times the fixed path's share, about 50 GHz/V at 6.0 GHz and ten times Kv. A gain near Kv would need an overdrive or degeneration drop of well over 0.6 V at the feet, which a stack of foot and pull-down at 0.665 V cannot give. We therefore keep the gain and drive the line from a low impedance, so the ring's own gate current cannot move it. On the earlier line, the core's diode behind 2 MΩ, the feet took a few nA less gate current once the ring ran, and ibf crept with a time constant near 9 µs, 4.3 to 7.7 ppm/ns at constant vtune against the 1.5 ppm/ns that the integral path can follow.

## Design

crobit_bias is a chain of four parts:
- the beta multiplier core (80 µA at tt) with its start-up kick;
- a fast copy, an NMOS mirror from the core at ten times its current into a PMOS diode (fastp);
- the output filter, 50 kΩ from fastp to quiet and 37 pF from quiet to vdd, with a switch that shorts the resistor until the enable timer runs out and a dummy that cancels its charge on quiet;
- the output stage, 2 mA of PMOS sources on quiet into a 384-fin NMOS diode whose gate line is ibn, about 40 Ω.

The filter carries only the gate current of the output sources, which does not change when the ring starts. ibn keeps 5 µA per l = 42 nm fin (368.2 mV at tt), so every block sees the same mirror ratio as before. The ring's resistor between ibn and ibf is 20 Ω, because nothing filters its thermal noise on the way to the feet. Sizes, noise and start-up are in Bias and mid-supply buffer, Bias noise and Bias: start-up from enable with the output filter.

## Results

Tuning bench, `python3 -m benches.tuning --corner NAME`, transistor schematic, fixed mismatch draw, band of 6.0 GHz at mid vtune forced through 10 Ω:

| corner | f_low (GHz) | f_high (GHz) | least overlap (%) | bias gain (GHz/V) | drift (ppm/ns) | start offset (ppm) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.383 | 7.108 | 10.08 | 53.3 | 0.27 | −13.7 | 859 |
| ss_hot | 2.085 | 6.728 | 8.24 | 37.5 | 0.15 | −12.5 | 724 |
| ff_cold | 2.793 | 7.230 | 10.61 | 69.9 | 0.40 | +23.7 | 1154 |

A rerun at ss_hot after the bench changes below gave the same figures to the printed digit (1201 s of ngspice CPU on a shared machine). The drift is the slope of the ring's frequency from 10 to 60 ns after a start at the operating point. The start offset is the ring's frequency over the 8 ns before the band search against that of the drift run. The jitter estimate (`crobit.jitter`), run with an earlier 56-fin dummy, gave 2.49 ps at tt and 2.53 ps at ss_hot, with the bias term at 1.02 and 0.86 ps. The bias draws about 2 mW.

## Model bench on this line

The model bench first failed on this line at every corner. The pump's zone moved by 8.45 ps between its last two passes at tt, one gain pair of the ring failed its operating point at tt, and Kcp of code 3 read 0.413 µA/V at tt against 0.648 µA/V on the 2 MΩ line, which put the code-3 channels at 4.8 to 5.5 MHz.

The bias cell was not the cause. A transient of the bias alone from a 0.5 ns supply ramp with en high, fixed draw, gives these errors of ibn against its final level:

| corner | 18.5 ns (mV) | 50 ns (mV) | 128 ns (µV) |
|---|---|---|---|
| tt | −85.7 | −0.68 | −5 |
| ss_hot | −130.2 | −8.0 | −9 |
| ff_cold | −24.8 | 0.005 | −6 |

The line therefore settles well within the 32 reference cycles that the logic waits after en. The block decks, however, started the bias from 0 V and measured within 20 to 45 ns. The pump comparisons ramp the supply and end at 18.5 ns, and the transconductor window runs start from 0 V with uic. On the 2 MΩ line ibn was the core's own diode line with 0.5 pF, tied to the core through the closed bypass switch for the whole of these decks. Behind the 37 pF filter it takes 50 to 100 ns.

Every such deck now starts the bias at its running levels. crobit.bias_bench.levels solves the enabled bias alone at its operating point, with the same mismatch draw as the deck that places it.
- The pump comparisons give the bias its own supply and hold it at those levels with .ic for the operating point, while the pump, the PFD and the controls still ramp from 0 V.
- The transconductor window and end-to-end runs hold the bias and its enable with .ic and solve an operating point instead of using uic. Under uic the bias did not keep its .ic levels (quiet read 1.02 V at the first time point), and ibn fell to 0.2 V within 10 ps and on towards 0 V.
- The model bench's ring sweeps set every level of the bias as a nodeset. With only the three hints on ibn, ibp and the core, the gain pair failed with a singular matrix at the charge dummy, whose source and drain share quiet.

Model bench, `python3 -m benches.model --corner NAME --workers 2`, after the change, one corner at a time on a shared machine:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_min_mhz | 7.48 (N = 21) | 4.34 (N = 18) | 11.28 (N = 21) |
| bandwidth_max_mhz | 10.20 (N = 19) | 6.16 (N = 24) | 18.13 (N = 16) |
| peaking_max_db | 0.94 (N = 21) | 1.02 (N = 18) | 1.00 (N = 21) |
| lock_time_us | 2.778 (N = 24) | 3.478 (N = 12) | 2.710 (N = 12) |
| jitter_ps | 2.52 | 2.96 | 1.95 |
| ring_gain_error_max_pct | 1.47 (N = 18) | 2.40 (N = 18) | 4.11 (N = 18) |
| Kcp, codes 3, 4, 5 (µA/V) | 0.641, 0.842, 1.027 | 0.647, 0.803, 0.959 | 0.727, 0.975, 1.192 |
| pump zone, up and dn, last pass (ps) | 19.30, 8.13 | 57.33, 29.98 | 1.77, 0 |
| CPU (s) | 767 | 837 | 885 |

The last three passes of the pump's comparisons now give the same zones to the printed digit, and the first differs by at most 0.6 ps. The ss_hot lock time is over the 3 µs row, as it was on the 2 MΩ line (see Model: lock time).

The jitter estimate failed at ss_hot on the first run after the change, because the kicks bunched into five groups of phase. Its probe read the ring's period from 1 to 3 ns after the start, while on this line the period still rises for a few nanoseconds, so the probe now runs 6 ns (see Jitter estimate, section ISF).

## Loop on this line

The loop bench ran every point in a clean clone's CI with no hold on ibf. tt, ss_hot and ff_cold at N = 24 and ss_hot and ff_cold at N = 12 locked, with static errors of 0.73 to 3.95 ps and power of 2.79 to 3.53 mW at N = 24. tt, N = 12 ended its settling run on the loop's slow integral tail (see the README). In an operating point of the bias with the transconductor at tt under the fixed draw, ibn sits at 361.4 mV against 372.3 mV on the 2 MΩ line, while without the draw the two lines are 0.7 mV apart. The draws of the rows between the core and ibn therefore set it about 11 mV low, so the transconductor's bias leg carries about 494 nA instead of 544 nA and the loop runs slower than on the 2 MΩ line.

## Open

- The end-to-end run of the loop bench and the pump's threshold searches (Pump: dead zone and act threshold) start the bias the same way now. The end-to-end run alone at tt, code 3 and 29.7 V/ns gave Kcp 0.768 µA/V from charges of 0.068 to 0.195 fC a cycle, against 0.772 µA/V before from charges that were still rising from −0.002 fC. The threshold searches were not rerun.
- The start offset depends on the dummy's charge at each corner. It was tuned on three corners and the fixed draw only.
- The offset of ibn under the fixed draw comes from the rows of devices between the core and ibn. Larger rows or fewer mirror stages were not tried.
