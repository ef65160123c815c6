# Slow DOUT from a NAND SR latch

The first output latch was a pair of cross-coupled NAND gates driven by the StrongARM outputs outl and outr. The delay from SAE to DOUT was 780 ps at ss with a 125 mV split (schematic), most of it in the latch.

Early in a decision both StrongARM outputs fall together, and the losing one only recovers slowly through the cross-coupled PMOS. At ss it still sat near 0.73 V when the winner had fallen. In the NAND latch the node that must fall (dout_b for a read of 1) is pulled down through a series NMOS whose gate is the losing output, so every DOUT edge that went through both latch nodes waited for that recovery. Widening the cross-coupled PMOS made it worse, because it loads the outputs.

Fix: each latch node is now pulled high by a PMOS on its own StrongARM output and pulled low by an NMOS driven through an inverter from the other output, with a weak keeper holding the state. No edge depends on the losing output, and the delay fell to about 610 ps (schematic, ss, 125 mV split).
