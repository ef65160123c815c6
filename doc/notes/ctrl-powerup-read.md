# Control: a read pulse that powers up open never ends

## Failure

The macro has no reset pin. In the power-up bench with the access pulse flop forced open and WE latched 0 (powerup_read_start, every other node at 0 V with the supply up), the pulse stayed open to the end of the 60 ns run at ss. Precharge stayed off, DL and DLB sat at 0.215 V and the replica bitline at 0.234 V, SAE was high, SADONE low, and the lowest precharged line before the first clock edge was 10.4% of vdd. Neither write was done, and only the first read passed, because DOUT had come up at 1 by chance (`signoff sim signoff/sram256.toml powerup_read_start --corner ss`, commit 370082a with the bench added, extracted array, schematic periphery).

## Cause

A read ended only on SADONE, and SADONE needs a decision of the sense amplifier, which needs precharged data lines. With the pulse open, PREB holds precharge off, so the data lines stay wherever power-up left them. The replica bitline sits low, so SAE is high and WLEN stays closed, and the StrongARM latch, clocked but with both inputs near 0 V, never resolves. done never rises, the flop is never reset and the input latches stay closed. Only leakage through the off precharge devices could end it, which takes about 2 us at ff and milliseconds at ss.

The supply ramp alone did not show it. In the 200 ns ramp at ss the pulse came up at about half the supply with the rest of the control, SAE rose with it from about 125 ns, and the flop fell by itself at 173 ns, with the supply at 0.87 V (powerup_ramp at ss, the same control). The simulator picks one start, so the bad starts are forced.

## Fix

A read timer in ctrl ends a read on SAE alone. Its input is stop_b, which is low in a read once SAE is up, and its three stages copy the write timer's: each is reset while stop_b is high and moves once with no device fighting it. A third branch of the end-of-pulse gate takes its output, rdone, in reads only. Its delay from SAE is set by a 5.5 um NMOS and a 1 um PMOS, at least twice SAE to SADONE with a 5 mV split, so every read that the sense amplifier can decide still ends on SADONE, and in a normal read SAE falls before the timer has moved.

| corner | SAE to SADONE, 165 mV split (ns) | SAE to SADONE, 5 mV split (ns) | SAE to rdone (ns) | ratio to the 5 mV decision |
|---|---|---|---|---|
| ss | 0.45 | 0.80 | 1.92 | 2.4 |
| sf | 0.36 | 0.56 | 1.47 | 2.6 |
| fs | 0.33 | 0.48 | 2.24 | 4.7 |
| tt | 0.23 | 0.32 | 1.29 | 4.1 |
| ff | 0.19 | 0.25 | 1.18 | 4.8 |

The decision times come from the sense amplifier alone, with 50 fF data lines holding the split and SAE through 1 kOhm, and the timer's delay from ctrl alone with SAE from a source and SADONE held low (scratch decks, schematic). The macro's least split at SAE is 165 mV at ss, and 4 sigma of offset (46 mV) leaves 119 mV, so a normal read decides within about 0.47 ns at ss.

With the timer, the forced read start at ss closes its pulse 2.41 ns after the start (rdone rises at 1.71 ns), the macro is idle at 3.36 ns and both reads are right. In the ramp at ss the timer now ends the half-open pulse at 169 ns (rdone at 168 ns, supply 0.85 V). In the macro bench at ss (a scratch copy of the macro deck with `.option klu`, commit 296f3b9 against 370082a) every figure is as before except energy: t_access 3.6287 ns against 3.6288, split 165.36 mV against 165.19, write_q_at_close 941.0 mV against 939.8, every check the same, and 0.908 pJ a read against 0.886 (0.913 against 0.891 a write). The timer's input and its long NMOS gate toggle in every access, reads and writes alike, which costs about 22 fJ at ss. At tt, where the energy row is judged, the `.ci/run` of f0050e3 gives 1.351 pJ a read and 1.348 pJ a write against 1.323 and 1.318 pJ before the timer, 28 fJ more, within the 1.5 pJ limit. The model bench at ss gives 3.4656 ns read access against 3.4657. The timer's input adds a gate to stop_b, so WLEN closes a little later: the write-time bench at sf delivers 1.176 ns against 1.160, and the pulse ratio is 1.533 against 1.513 (the binding 1 holds, the stretch 2 is missed as before).

Both forced starts and the ramp then hold at every corner. A write start ends on the write timer, whose output is up 0.53 ns (ff) to 1.68 ns (ss) before the pulse closes.
