.param state=1 vfrom=0 vto=0

* CELL
* Bitlines at vdd and the wordline low, as in hold between accesses.
XDUT bl blb wl vdd 0 bitcell
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
RWL wl 0 1k

* FORCING SOURCES
* A held node's resistor is set to 1 mOhm, a free node's stays at 1 TOhm.
* VSTEP moves a held node to the opposite rail in 1 ps at 10 ps, faster than
* the cell can answer, as a strike's 2 ps pulse does.
VFQ fq 0 0
VFQB fqb 0 0
VSTEP fs 0 pwl(0 {vfrom} 10p {vfrom} 11p {vto})
RFQ fq xdut.q 1e12
RFQB fqb xdut.qb 1e12
RSQ fs xdut.q 1e12
RSQB fs xdut.qb 1e12

.ic v(xdut.q)={vdd*state} v(xdut.qb)={vdd*(1-state)}

.csparam vh={vdd}
.save v(xdut.q) v(xdut.qb) i(vfq) i(vfqb)

.control
let vh = $&vh
let dv = vh/1000

* TRIP POINTS
* The inverter driven by q flips where qb = q with q held, and likewise for qb.
alter rfq = 1m
dc vfq 0 $&vh $&dv
meas dc vm_q when v(xdut.qb)=v(xdut.q)
set vmq = "$&vm_q"
alter rfq = 1e12
alter rfqb = 1m
dc vfqb 0 $&vh $&dv
meas dc vm_qb when v(xdut.q)=v(xdut.qb)
set vmqb = "$&vm_qb"
alter rfqb = 1e12
echo "vm_q_v = $vmq"
echo "vm_qb_v = $vmqb"

* RESTORING CURRENT
* The struck node held at the trip point of the inverter that it drives, the
* other node still at its rail; counted positive when it restores the node.
foreach st 1 0
  let rail = const.vh*(1 - $st)
  set rail = "$&rail"
  alter rfq = 1m
  alter rfqb = 1m
  alter vfq dc = $vmq
  alter vfqb dc = $rail
  op
  let ir = (2*$st - 1)*i(vfq)
  echo "ir_q_s{$st}_a = $&ir"
  alter vfq dc = $rail
  alter vfqb dc = $vmqb
  op
  let ir = (2*$st - 1)*i(vfqb)
  echo "ir_qb_s{$st}_a = $&ir"
end

* FLIP TIME
* The struck node stepped to the opposite rail and held there; the time from
* the step until the other node crosses the trip point of the inverter it drives.
foreach st 1 0
  let held = $st
  let from = const.vh*$st
  let to = const.vh*(1 - $st)
  alterparam state = $&held
  alterparam vfrom = $&from
  alterparam vto = $&to
  reset
  alter rsq = 1m
  tran 0.5p 1n
  meas tran tcross when v(xdut.qb)=$vmqb cross=1
  let tf = tcross - 10.5e-12
  echo "tf_q_s{$st}_s = $&tf"
  destroy all
  let held = 1 - $st
  alterparam state = $&held
  reset
  alter rsqb = 1m
  tran 0.5p 1n
  meas tran tcross when v(xdut.q)=$vmq cross=1
  let tf = tcross - 10.5e-12
  echo "tf_qb_s{$st}_s = $&tf"
  destroy all
end
shell cat /proc/$$/stat
.endc
