# Transconductor fault: eight-unit group on code bit 2

The sign-off plants one circuit fault whose effect is read on the model bench. In the fault gm_msb_on_bit2, both code switches of the eight-unit group in crobit_gm (Nsa3 on the side-A copy and Nsb3 on the sink) take their gate from g2 instead of g3, as a line copied from the group of four and left unedited would. Bit 2 then switches 12 units a side. Source and sink stay matched, so the cell still works, but codes 4, 5 and 6 run at the Kcp of codes 12, 13 and 14 while code 3 keeps its own. The controller gives codes 4 to 6 to bands 0 to 23, which hold channels N = 12 to 19 at tt and N = 12 to 17 at ss_hot. The fault is judged on bandwidth_high (model.bandwidth_max_mhz, at most 20 MHz).

## Prediction

The Kcp table in the note Sampling transconductor (section Kcp per code) gives 6.22, 6.71 and 7.23 µS for codes 12 to 14 at tt, against 1.92, 2.67 and 3.12 µS that the clean model bench measures for codes 4 to 6. Kcp therefore rises by 3.2, 2.5 and 2.3 times. crobit.loopeq with a 1 ns charge delay, the Kpd and Kv of each channel from the clean tt run and these Kcp gives:

- at tt, 26.9 to 34.4 MHz for N = 12 to 19, the widest at N = 19, with peaking up to 1.52 dB
- at ss_hot, where only codes 3 to 5 are used, 19.4 to 24.6 MHz for N = 12 to 17, the widest at N = 17, with Kcp of codes 12 and 13 taken from the same table (4.89 and 5.18 µS)

The channels on code 3 keep their loops, so bandwidth_low should barely move. The 6.0 GHz channel runs on code 3 at both corners, so the linear range and the jitter estimate should keep their values.

## Runs

The patch was applied to a copy of the project, and `python3 -m benches.model --corner tt` and `python3 -m benches.model --corner ss_hot` were run there over every channel, as the sign-off runs them. Every figure comes from the model fitted to the patched transistor schematic by the same run. The clean columns are the sign-off runs of the model bench on the same release (note Model bench, section Results) and their Kcp fits.

| figure | limit | tt, clean | tt, fault | ss_hot, clean | ss_hot, fault |
|---|---|---|---|---|---|
| Kcp, code 3 (µS) | | 1.634 | 1.634 | 1.236 | 1.236 |
| Kcp, code 4 (µS) | | 1.918 | 6.213 | 1.663 | 4.892 |
| Kcp, code 5 (µS) | | 2.667 | 6.698 | 2.306 | 5.370 |
| Kcp, code 6 (µS) | | 3.120 | 7.237 | not used | not used |
| bandwidth_max_mhz | at most 20 | 10.71 (N = 12) | 34.03 (N = 19) | 9.27 (N = 23) | 24.70 (N = 17) |
| bandwidth_min_mhz | at least 4 | 8.19 (N = 15) | 8.44 (N = 20) | 6.84 (N = 18) | 6.87 (N = 18) |
| peaking_max_db | at most 2 | 0.89 (N = 15) | 1.47 (N = 19) | 0.73 (N = 14) | 1.63 (N = 17) |
| lock_time_us | at most 3 | 2.850 (N = 23) | 2.854 (N = 18) | 3.454 (N = 18) | 3.454 (N = 18) |
| jitter_ps | at most 5 | 9.47 | 9.48 | 8.28 | 8.28 |

bandwidth_high fails by 14.0 MHz at tt and by 4.7 MHz at ss_hot, and the widest bandwidth agrees with the prediction within 1 % at both corners. The linear range, taken from the transfer at code 3, read 0.210 V at tt and 0.327 V at ss_hot, against 0.209 and 0.327 V clean. Both runs printed every figure and ended without an error, so the row fails by the fault's own effect and not by a stopped bench. Peaking rises with the crossover but stays under 2 dB, so the peaking row alone would not catch this fault. A separate `crobit.gm_bench.kcp_table` run of codes 3 to 6 on the patched copy at tt read the same Kcp as the bench (55 s of ngspice CPU).

Each bench run took one core. The tt run used 825 s of CPU (784 s in ngspice) and the ss_hot run 845 s (805 s in ngspice).

## Open

- At ff_cold the model bench stops in the transconductor's Kcp deck with or without the fault (note Transconductor: Kcp deck stopped at ff_cold), so the fault was not run there and the sign-off's run at ff_cold cannot show the row failing.
- The margin at ss_hot (24.7 against 20 MHz) rests on codes 4 and 5 alone. A table that moved those bands to other codes would need the fault checked again.
