# Transconductor: gain lost in the code and window switches

## Symptom

The first build of the coupled-input transconductor gave Kcp = 6.0 µS at code 15 at tt, where the pair's own figures (coupling ratio 0.45, Rdeg 56 kΩ, 2/gm about 20 kΩ) predicted close to 10 µS. A transient with a 0.1 V step showed the source nodes and the degeneration current where the hand figures put them, and an output current of 1.3 µA where 2.0 µA was due.

## Cause

The code and window switches were single fins at the rails of the output groups. The group of eight units carried about 1.4 µA through one switch, and the window switch of the sixteen PMOS source units dropped 6 mV at balance. A unit's degeneration was then only 62 kΩ at 174 nA (11 mV), so the switch drop was a large share of the voltage that sets each copy's current. The copies ran well below their diodes, and the side-A path, with one more switch than the side-B path, lost more than the other.

## Fix

Each switch is now sized to the current of its group: 2, 4, 8 and 16 fins for the code groups and 16 fins for each window switch, with the window NAND and driver at four fins to drive them. The same transient then gave 2.0 µA, and the transfer gave Kcp = 8.7 µS at code 15 (before Rdeg was raised to bring it to the middle of the 6 to 9 µS window). The unit degeneration was later raised to 150 kΩ for matching, which makes the remaining drop matter even less.
