# Flow: reset release into the falling-edge registers

## Failure

The first routed run of the controller missed setup by 0.13 ns at the slow corner (the flow's own final report, both corners loaded). The failing check was the recovery of rst_n at the register of ra[0].

## Cause

start and rst_n were given an input delay of 5 ns, half the period. The release of rst_n also reaches the falling-edge registers that drive the macro's inputs, and their capture edge is 5 ns after the rising edge. That left nothing for the reset buffers and the 0.21 ns recovery time of sg13g2_dfrbpq_1.

## Fix

start and rst_n now keep 2 ns for their paths outside the controller, as done and pass do, which leaves 3 ns at the falling-edge registers. After the fix the worst setup slack at the slow corner is 1.03 ns, on dout into pass (flow bench, routed layout, slow Liberty alone with the 5% derate).
