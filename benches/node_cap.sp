bitcell node capacitance: storage and middle nodes in hold, small signal at 1 GHz

.param state=1 probe=1

* CELL
* Bitlines at vdd and the wordline low, as in hold between accesses.
XDUT bl blb wl vdd 0 bitcell
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
RWL wl 0 1k

* PROBES
* One AC current of 1 A into one node at a time; the node's capacitance is
* Im(1/v)/omega, which the post script takes from the written voltages. At
* 1 GHz, the rate of a strike's edges, the off devices' subthreshold
* conductance is negligible even at ff and 125 C, where at 1 MHz it joins the
* middle node to the storage node, while the on stack still joins its middle
* node to the storage node.
IQ  0 xdut.q   dc 0 ac {probe==1 ? 1 : 0}
IQB 0 xdut.qb  dc 0 ac {probe==2 ? 1 : 0}
IXN 0 xdut.xn  dc 0 ac {probe==3 ? 1 : 0}
IXP 0 xdut.xp  dc 0 ac {probe==4 ? 1 : 0}
IXNB 0 xdut.xnb dc 0 ac {probe==5 ? 1 : 0}
IXPB 0 xdut.xpb dc 0 ac {probe==6 ? 1 : 0}

* STATE
* The stored value is the operating point's starting guess. An AC analysis
* ignores .ic, and without the guess the cell at ff settled in the other
* state. The middle nodes of the off stacks settle at their own leakage levels.
.nodeset v(xdut.q)={vdd*state} v(xdut.qb)={vdd*(1-state)}

.control
foreach st 1 0
  let k = 1
  foreach node q qb xn xp xnb xpb
    alterparam state = $st
    alterparam probe = $&k
    reset
    ac lin 1 1g 1g
    wrdata node_cap_s{$st}_{$node}.txt v(xdut.{$node})
    destroy all
    let k = k + 1
  end
end
shell cat /proc/$$/stat
.endc

.end
