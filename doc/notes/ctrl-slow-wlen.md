# Control: WLEN opened late after the address copy

## Failure

In the first cut, the clock edge reached the selected wordline after 1.03 ns at tt (1.2 V, 27 C), with WLEN rising 0.36 to 0.39 ns after the last predecode line had crossed mid-rail. The budget at ss is 1.0 ns to the wordline.

## Cause

- The copy's predecode line (and the real ones) had a 0.4 um NMOS and 0.8 um PMOS driving four row-gate inputs and 8 fF of wire, so its edge took 0.2 ns and the inverter after it switched late.
- WLEN was a NOR3 of ready_b, the stop signal and the inverted pulse, followed by a buffer. The NOR3's three series PMOS made its rising edge slow.

## Fix

- Predecode line drivers are twice as wide (0.8 um and 1.6 um, NAND2 at 0.6 um) in the decoder and in the copy alike.
- WLEN is a NAND3 of ready, the inverted stop and the pulse (ready on the input next to the output), followed by an inv_4. The stop input is an a22oi that picks SAE in reads and the write timer in writes.

The clock to wordline delay is now 1.00 ns at tt and 2.05 ns at ss (schematic, control testbench on stand-in loads), of which 0.86 ns at ss is the clock buffer, the flop and the precharge buffer. WLEN still rises 0.35 ns (tt) to 0.7 ns (ss) after the real predecode lines cross mid-rail, most of it in the WLEN gate and driver.

## What remains

The clock to wordline delay at ss is twice its 1.0 ns budget. The wordline to SAE delay (0.76 ns against 2.0 ns) makes up for it, so the read still fits its 4 ns budget to DOUT. The next steps, if the access time needs them, are a single-inverter wordline driver (about 0.2 ns at ss) and a smaller margin behind the address copy.
