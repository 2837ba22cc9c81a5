# Bias: a ring bias line that the running ring cannot pull

The ring's fall current is a mirror from ibf, so its frequency follows that line with a gain of f·(gm/ID) times the fixed path's share, about 50 GHz/V at 6.0 GHz and ten times Kv. A gain near Kv would need well over 0.6 V of overdrive or degeneration at the feet, which a stack of foot and pull-down at 0.665 V cannot give. On the earlier line, the core's diode behind 2 MΩ, the feet took a few nA less gate current once the ring ran, and ibf crept with a time constant near 9 µs. The ring drifted 4.3 to 7.7 ppm/ns at constant vtune against the 1.5 ppm/ns that the integral path can follow. We therefore keep the gain and drive the line from a low impedance.

## Fix

ibn is now the gate line of a 384-fin NMOS diode fed by 2 mA of PMOS sources, about 40 Ω, and the sources' gates sit on a 50 kΩ, 37 pF filtered copy of the core (Bias and mid-supply buffer). The filter carries only the gate current of the sources, which does not change when the ring starts. The ring's resistor between ibn and ibf is 20 Ω (Bias noise).

## Results

Tuning bench, `python3 -m benches.tuning --corner NAME`, transistor schematic, fixed mismatch draw, band of 6.0 GHz at mid vtune forced through 10 Ω. The drift is the slope of the ring's frequency from 10 to 60 ns after a start at the operating point. The start offset is the ring's frequency over the 8 ns before the band search against that of the drift run. Their band range and overlap figures are those of the README and meet every row.

| corner | bias gain (GHz/V) | drift (ppm/ns) | start offset (ppm) | CPU (s) |
|---|---|---|---|---|
| tt | 53.3 | 0.27 | −13.7 | 859 |
| ss_hot | 37.5 | 0.15 | −12.5 | 724 |
| ff_cold | 69.9 | 0.40 | +23.7 | 1154 |

## Model bench on this line

The model bench first failed on this line at every corner. At tt the pump's zone moved by 8.45 ps between its last two passes, one gain pair of the ring failed its operating point, and Kcp of code 3 read 0.413 µA/V against 0.648 µA/V on the 2 MΩ line.

The cause was the block decks. They started the bias from 0 V and measured within 20 to 45 ns, which the 2 MΩ line (the core's own diode line with 0.5 pF) allowed. Behind the 37 pF filter ibn takes 50 to 100 ns. The cell itself settles in time. From a 0.5 ns supply ramp with en high, ibn is at most 8.0 mV off at 50 ns and under 10 µV at 128 ns, the end of the logic's 32-cycle wait after en.

Every such deck now starts the bias at the running levels that crobit.bias_bench.levels solves for the bias alone, with the deck's own mismatch draw:
- The pump comparisons give the bias its own supply, held at those levels with .ic, while the pump, the PFD and the controls ramp from 0 V.
- The transconductor's window and end-to-end runs hold the bias and its enable with .ic and solve an operating point. Under uic the bias lost its levels and ibn fell to 0.2 V within 10 ps.
- The ring sweeps set every level of the bias as a nodeset. With hints on ibn, ibp and the core only, the gain pair failed with a singular matrix at the charge dummy, whose source and drain share quiet.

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

The last three passes of the pump's comparisons now give the same zones to the printed digit. The ss_hot lock time is over the 3 µs row (Model: lock time). The jitter probe, which read the ring's period from 1 to 3 ns, failed at ss_hot because on this line the period still rises for a few nanoseconds, so it now runs 6 ns (Jitter estimate, section ISF).

## Loop on this line

The loop bench holds no node, and its CI figures are in the README. With the fixed draw ibn sits at 361.4 mV at tt against 372.3 mV on the 2 MΩ line, while without the draw the two lines are 0.7 mV apart. The draws of the rows between the core and ibn set it about 11 mV low, so the transconductor's bias leg carries about 494 nA instead of 544 nA and the loop is slower than on the 2 MΩ line. Larger rows or fewer mirror stages were not tried.

## Open

- The pump's threshold searches (Pump: dead zone and act threshold) start the bias the same way now and were not rerun.
- The start offset depends on the dummy's charge at each corner, tuned on three corners and the fixed draw only.
