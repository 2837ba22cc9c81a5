# Transconductor fault: eight-unit group on code bit 2

The sign-off plants one circuit fault whose effect is read on the model bench. In the fault gm_msb_on_bit2, both code switches of the eight-unit group in crobit_gm (Nsa3 on the side-A copy and Nsb3 on the sink) take their gate from g2 instead of g3, as a line copied from the group of four and left unedited would. Bit 2 then switches 12 units a side. Source and sink stay matched, so the cell still works, but codes 4 to 7 run at the Kcp of codes 12 to 15 and codes 8 to 11 lose their eight-unit group, while codes 0 to 3 keep their own. The controller gives code 5 to bands 0 to 17 and code 4 to bands 18 to 26, so those bands run at codes 13 and 12. On the model's fits they hold channels N = 12 to 21 at tt, N = 12 to 20 at ss_hot and N = 12 to 22 at ff_cold. The fault is judged on bandwidth_high (model.bandwidth_max_mhz, at most 20 MHz).

## Prediction

crobit.loopeq with a 1 ns charge delay, the Kpd and Kv of each channel's band from the model bench's ring fits of that time, and the Kcp of codes 12 and 13 from the fifteen-code table of the note Sampling transconductor (section Kcp per code) gives:

| corner | Kcp, codes 12 and 13 (µS) | widest bandwidth, fault (MHz) | largest peaking, fault (dB) | bandwidth, clean (MHz) |
|---|---|---|---|---|
| tt | 2.46, 2.65 | 29.9 (N = 18) | 0.98 | 7.41 to 9.73 |
| ss_hot | 2.05, 2.20 | 14.9 (N = 17) | 1.00 | 4.56 to 5.91 |
| ff_cold | 2.92, 3.15 | 51.4 (N = 20) | 1.75 | 11.69 to 17.63 |

bandwidth_high therefore fails by a wide margin at tt and ff_cold. At ss_hot the fault takes the widest loop from about 5.9 to 14.9 MHz, inside the row, so this corner no longer shows it. No other row fails clearly. The channels on code 3 keep their loops, so bandwidth_low does not move, peaking stays under 2 dB, and the 6.0 GHz channel runs on code 3 at every corner, so the linear range and the jitter estimate keep their values.

## Runs

The prediction and this run were made on the table of that time (code 5 on bands 0 to 15, 4 on 16 to 23), before the table was picked again on the loop's own gain, and were not repeated on the present one, which the sign-off's fault run covers at every corner. The patch was applied to a copy of the project, and `python3 -m benches.model --corner tt` was run there over every channel, as the sign-off runs it, on one core. Every figure comes from the model fitted to the patched transistor schematic by the same run. The clean column is the tt run of the note Model bench (section Results).

| figure | limit | tt, clean | tt, fault |
|---|---|---|---|
| Kcp, code 3 (µS) | | 0.658 | 0.657 |
| Kcp, code 4 (µS) | | 0.859 | 2.453 |
| Kcp, code 5 (µS) | | 1.048 | 2.646 |
| bandwidth_max_mhz | at most 20 | 9.61 (N = 18) | 29.64 (N = 18) |
| bandwidth_min_mhz | at least 4 | 7.38 (N = 20) | 7.37 (N = 20) |
| peaking_max_db | at most 2 | 0.94 (N = 20) | 0.95 (N = 18) |
| lock_time_us | at most 3 | 2.810 (N = 22) | 2.806 (N = 22) |
| jitter_ps | at most 5 | 11.18 | 11.19 |

bandwidth_high fails by 9.6 MHz at tt, and the widest bandwidth is within 1% of the prediction. The linear range, taken from the transfer at code 3, read 0.274 V as in the clean run. The run printed every figure and ended without an error, so the row fails by the fault's own effect and not by a stopped bench. The run used 808 s of CPU, 782 s of it in ngspice.

## Open

- The fault was not run at ss_hot or ff_cold. The prediction puts ss_hot inside the row, so only the tt and ff_cold runs of the sign-off can show it.
