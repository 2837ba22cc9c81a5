# Controller logic

The controller is crobit_logic in rtl/crobit_logic.sv. It runs on the 250 MHz reference (ref_clock), and its register port is synchronous to that clock. Only the divided-cycle counter runs on div, and it hands each count over by a request and acknowledge pair. Every analog control leaves a flop, so the blocks never see a decoding glitch. reset is asynchronous and is released through two flops in each clock domain.

| port | direction | use |
|---|---|---|
| ref_clock | in | reference, 250 MHz |
| reset | in | asynchronous, active high |
| div | in | divider output, clock of the counter (constrained at 1 GHz) |
| act | in | the pump's act latch |
| cmp | in | monitor comparator |
| reg_write, reg_address[1:0], reg_wdata[15:0] | in | register write, taken on a rising edge |
| reg_rdata[15:0] | out | register read, combinational on reg_address |
| en | out | bias and ring enable |
| band[4:0] | out | b4..b0 |
| gm_code[3:0] | out | g3..g0 |
| pump_code[1:0] | out | i1 i0 |
| ratio[4:0] | out | p4..p0, N in binary |
| preset, gmen, pumpen, dzw, divrst, clr | out | filter preset, transconductor enable, pump enable, wide zone, divider reset, act clear |
| trim[5:0], monitor_reset | out | monitor trim t5..t0 and integrator reset |

## Sequence

| state | code | en | preset | pumpen | gmen, dzw | leaves when |
|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 1 | 0 | 0 | CTRL.enable is set |
| HOLD | 1 | 0 | 1 | 0 | 0 | 32 cycles after reset |
| SETTLE | 2 | 1 | 1 | 0 | 0 | 32 cycles, before every search |
| SEARCH | 3 | 1 | 1 | 0 | 0 | the band is chosen |
| HELPER | 4 | 1 | 0 | 1 | 0 | 64 cycles in a row without act |
| LOCKING | 5 | 1 | 0 | 0 | 1 | two good lock windows |
| LOCKED | 6 | 1 | 0 | 0 | 1 | a bad window or act |
| FAIL | 7 | 1 | 1 | 0 | 0 | a new channel, band or mode, or enable cleared and set |

divrst is high in IDLE and HOLD. clr is held high outside HELPER, LOCKING and LOCKED, and pulses for one cycle whenever act is seen. After each pulse act is ignored for three cycles, because the synchroniser still shows the latch for two cycles after it clears.

The settling wait runs before every search, the reruns after failed acquisitions and the restarts after a channel write included. It lasts SETTLE_CYCLES (32, the 128 ns that the bias and vmid are designed to settle in). A write to CTRL that changes the channel, the manual band or the mode restarts from SETTLE, except during HOLD, which always runs to its end. In manual mode SETTLE goes straight to HELPER with the band from CTRL.

### Band search

The five band bits are searched from the top. Each trial sets the band, waits two cycles, and counts divided cycles over 64 reference cycles, so the target count is 64 whatever N is. A count above 64 clears the bit under trial. The last kept code and the code above it are compared at the end, and the one whose count is closer to 64 is kept (the slower one on a tie). One of the two is always counted during the search already, so at most one more count is needed. At band 31 the band below stands in for the missing faster neighbour.

cal_fail is set when the chosen band misses 64 by more than half the difference between the two counts, which happens only when the target lies outside the range of the bands. One count is 1.6% of the frequency, so where the bands are close (2.3% apart at 3 GHz) the search may keep the band on the other side of the target. The fine range covers both.

A trial takes 64 cycles plus the acknowledge of its closing count (three div edges and two reference cycles) and the band switch, about 74 cycles in all at N = 24.

### Handoff and lock

HELPER releases the preset and runs the pump with the narrow zone and the pump code of the band. Once act has stayed low for QUIET_CYCLES (64), the handoff turns the pump off, enables the transconductor with the table's code and selects the wide zone, and opens the first lock window at once. Two windows of 32 cycles in a row, each with exactly 32 divided cycles (N·32 ring cycles) and no act, set locked.

The quiet count bounds the frequency error that the helper hands over. A phase error that stays under the act threshold for 64 cycles has moved by at most twice that threshold in 256 ns, which is 310 ppm for a 40 ps threshold. The capture reach of the sampling loop is about 300 ppm (Crobit architecture, section Loop), and the helper's share must stay under half of it. That needs a threshold of 20 ps at 64 cycles, or 128 cycles at 40 ps, so QUIET_CYCLES is kept a parameter.

Window boundaries are launched and their counts taken on the falling edge of the reference. A one-cycle strobe from the rising-edge logic is taken by a falling-edge flop that toggles the request, and the third div edge after the toggle stores the running count and answers. The answer passes two falling-edge flops before the count is read. In lock the div edges sit within half a ring period and the narrow zone of the rising edge, so both crossings happen 2 ns away from any of them, every window holds the same div edges and every count arrives with the same latency. A boundary that meets an unanswered request (div stopped or far too slow) gives a window with no count, which counts as bad.

### Clock domains

The div domain holds only the counter, its snapshot and the request synchroniser, and is constrained at 1 GHz. The paths from the boundary strobe to the falling-edge request flop, and from the falling-edge acknowledge synchroniser to the rising-edge logic, are half-cycle paths of 2 ns. request, acknowledge and snapshot cross between the domains without a common clock. snapshot changes on the same div edge as acknowledge and is read after acknowledge has passed two reference flops, so it must arrive within one reference cycle (4 ns) of acknowledge. Apart from that bound the three crossings can be declared asynchronous.

### Loss of lock, retries and timeout

In LOCKED a window whose count is not 32, or any act under the wide zone, sets the sticky lost flag and returns to HELPER. An acquisition fails when it has not reached LOCKED within ACQUIRE_CYCLES (512, 2.05 µs) of entering HELPER, or when a window before lock is bad or act is seen under the wide zone. After two failed acquisitions in a row the sequence goes back to SETTLE and searches once more, and if two acquisitions fail again, cal_fail is set and the sequence stops in FAIL. A lock clears both counts. After a loss of lock the two failures are exactly the two re-acquisitions.

The timeout is about 1.5 times the longest acquisition in the bench, 1.34 µs from the helper's start to lock in the first acquisition of the harmonic case. A first value of 384 cycles left only 1.15 times that.

## Registers

| address | register | bits |
|---|---|---|
| 0 | CTRL | [0] enable (reset 1), [4:1] channel = N − 12 (reset 12, values above 12 are taken as 12), [9:5] manual band, [10] manual mode, [11] monitor start (write 1 to start, reads 0) |
| 1 | STATUS | [0] locked, [1] lost (sticky, write 1 to clear), [2] cal_fail, [6:3] state |
| 2 | BAND | [4:0] chosen band, [8:5] transconductor code |
| 3 | MONITOR | [5:0] trim, [6] done, [13:8] duty reading |

## Per-band tables

Gm should follow 1/Kv to hold the loop gain, and Kv grows with the band's frequency. The transconductor code is 5 on bands 0 to 17, 4 on bands 18 to 26 and 3 on bands 27 to 31. The codes were picked on the transistor loop's own Kpd·Kcp and Kv, measured on the whole deck at every channel at tt, ss_hot and ff_cold, with the model's bandwidth and peaking held inside their rows, as described in the note Bandwidth on the loop's own gain. A band holds a slower channel at ss_hot than at ff_cold, and no table with the present transconductor keeps every channel at ss_hot at 4 MHz or more. Codes 2 and 6 stay free on both sides of the picks. The helper pump gives a crossover near 3 MHz with 80 µA at the top band, where Kv/f is highest, and more current below.

| bands | transconductor code | | bands | pump code (i1 i0) | pump current |
|---|---|---|---|---|---|
| 0 to 17 | 5 | | 0 to 7 | 3 | 130 µA |
| 18 to 26 | 4 | | 8 to 15 | 2 | 113 µA |
| 27 to 31 | 3 | | 16 to 23 | 1 | 97 µA |
| | | | 24 to 31 | 0 | 80 µA |

## Monitor trim

A start write runs a successive approximation from the top trim bit. Each bit resets the integrator for 4 cycles (monitor_reset) and integrates for 32, and a high cmp at the end clears the bit under trial. The result goes to the duty reading, done is set, and the trim stays on t5..t0. The monitor cell is not built yet, so this is not simulated beyond the reset test.

## Verification

### Reset test and synthesis

`python3 -m benches.logic reset` compiles rtl/ with the testbench model/crobit_logic_reset.sv in Icarus (iverilog -g2012), holds reset for three cycles and counts the output bits still unknown four cycles after its release, including every register read. It fails when the compile or the run fails. It printed `reset_unknown_outputs = 0`. A copy of rtl/ with gmen forced to x printed 1, and a copy with trim left out of reset gives 12 (a unit test).

`yosys -p "read_slang rtl/crobit_logic.sv; synth -top crobit_logic"` passes with no latch inferred (1247 generic cells, 203 of them flops).

### Search and lock in Icarus

`python3 -m pytest -q tests/test_logic.py` also runs the controller in Icarus against a divider whose period follows the band of the bench ring below, and which is locked to the reference once the helper runs. Every channel from N = 12 to 24 keeps one of the two bands around its target, with the table's transconductor code, and locks within 128 to 150 cycles of the helper's start (134 at N = 24). Lock holds for div edges from 200 ps before to 150 ps after the rising edge, a ring out of range ends in FAIL with cal_fail, and a divider on the 25th harmonic at N = 24 never locks. The 51 tests passed in 2 s.

### Bench

`python3 -m benches.logic bench` verilates the controller with `ngspice vlnggen` behind model/crobit_logic_wrap.v, which packs the inputs into one vector of 20 bits and the outputs into one of 32. The register port and reset come from a d_source program that changes on falling edges of the reference, and the bench reads STATUS in every cycle and BAND in the last seven. The loop around it is the behavioural loop of model/ (Verilog-A ring with phx, Verilog-A divider, sampler, transconductor, filter) with the behavioural PFD and pump of model/crobit_helper_beh.sp (40 ps pump zone, act at 80 ps or 350 ps under dzw). The bench ring runs from 2.6 GHz at band 0 to 6.6 GHz at band 31 at vmid, with Kv = 0.38·f per volt, and its transconductor gives 2.06 µS a code (over rscale), so code 3 on the 6.0 GHz band crosses over near 6 MHz. The transient uses a 40 ps maximum step, since the ring and divider integrate their phase on a node. The bench runs at tt.

| case | set-up | expected | result |
|---|---|---|---|
| lock_n12 | search, N = 12 | locked, band 7 or 8, codes from the tables | pass, band 7 (3.012 GHz), locked 2.92 µs after reset |
| lock_n18 | search, N = 18 | locked, band 21 or 22 | pass, band 21 (4.411 GHz), locked 2.75 µs after reset |
| lock_n24 | search, N = 24 | locked, band 29 or 30 | pass, band 29 (6.005 GHz), locked 2.81 µs after reset |
| cal_fail | band 31 at 3.75 GHz, N = 24 | FAIL with cal_fail, no further change | pass, FAIL from cycle 445 to the end |
| boundary_0, boundary_1 | manual band 7, N = 12, divider lag and ring phase drawn with seed 20261222 | locked for at least five windows with no loss | pass, six windows each, div edges +4 ps and −49 ps from the rising edge |
| lasting_loss | search, N = 24, reference to 320 MHz after 800 cycles | lost, two failed re-acquisitions, one rerun of the search, then FAIL | pass, lost 4 cycles after the change, one rerun, FAIL |
| harmonic | manual band 29, N = 24, reference to 240 MHz after 480 cycles (ring on the 25th harmonic) | act within four cycles, LOCKED left within eight | pass, act after 2 cycles, LOCKED left after 4 |
| channel_write | manual band 29, N = 24, CTRL write to N = 18 in HELPER | SETTLE within three cycles, then lock at N = 18 | pass, SETTLE after 2 cycles, band 21, locked 2.68 µs after the write |
| timeout | manual band 0, N = 24 | two timeouts of 512 cycles, then the rerun | pass, rerun 1024 cycles after the helper started |

The results are those of `python3 -m benches.logic all` with the transconductor table above. It printed `reset_unknown_outputs = 0` and `failures = 0` and took 208 s of CPU, the Verilator build included. The lock times include the whole sequence from reset and so depend on the bench's stand-in blocks. The lock-time row of the specification is judged on the model.

## Problems met

- A CTRL write during HOLD restarted the sequence at SETTLE and cut the hold short. A restart is now ignored during HOLD, and the hold runs to its end with the new settings.
- The XSPICE bridges, gates and d_cosim default to 1 ns of delay, which put the reference into the logic 1 ns late. Every delay in the bench and in model/crobit_helper_beh.sp is set.
- The first bench check of the channel write measured its lock time from reset instead of from the write.

## Open points

- The lock time is close to the 3 µs of the specification here (2.92 µs in lock_n12), and on the model it exceeds 3 µs at ss_hot. What sets it, step by step, is in the note Model: lock time.
- The behavioural filter's preset is a 1 mS conductance, so C1 settles with a time constant of about 280 ns against a 128 ns wait. The first search starts from a settled preset, but a rerun starts from wherever the helper left vtune. The model's preset path must be fitted to the transistor filter before the rerun's band choice can be judged.
- The quiet count of 64 does not bound the handed-over error to half the capture reach (see Handoff and lock). The narrow act threshold of the transistor pump is about 80 ps at tt, which makes the bound 625 ppm. The bench cannot show this, because its behavioural transconductor does not saturate.
- The monitor's trim is not simulated, because its cell does not exist.
