bitcell read static noise margin and wordline write margin

XDUT bl blb wl vdd 0 bitcell
VDD vdd 0 {vdd}
VWL wl 0 {vdd}

* BITLINE CLAMPS
* Both are shorted for the read margin and opened for the write margin.
VCLAMP clamp 0 {vdd}
RCLAMPBL bl clamp 1m
RCLAMPBLB blb clamp 1m

* WRITE PATH
* Write driver and column mux pull BL to 0, a second mux gate holds BLB at vdd.
XWD dl wen 0 0 sg13_lv_nmos w=1.0u l=0.13u
XMUXN bl vdd dl 0 sg13_lv_nmos w=0.8u l=0.13u
XMUXP bl 0 dl vdd sg13_lv_pmos w=0.8u l=0.13u
XMUXNB blb vdd vdd 0 sg13_lv_nmos w=0.8u l=0.13u
XMUXPB blb 0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
VWEN wen 0 0

* BUTTERFLY
* Rotated coordinates u = (qb - q)/sqrt(2), v = (qb + q)/sqrt(2). Each source
* forces one storage node so that the pair sits at the swept u, and the cell's
* other half sets v. Only one of the two is connected at a time.
VU u 0 0
EFQB fqb 0 vol='sqrt(2)*v(u) + v(xdut.q)'
EFQ fq 0 vol='v(xdut.qb) - sqrt(2)*v(u)'
RFQB fqb xdut.qb 1e12
RFQ fq xdut.q 1e12

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.csparam vh={vdd}
.save v(xdut.q) v(xdut.qb) v(wl)

.control
let vh = $&vh
let um = vh/sqrt(2)
* 7 mV steps along u at 1.0 V: a lobe's maximum moves by far less than 0.1 mV from 3.5 mV steps
let du = um/100

* READ BUTTERFLY
alter rfqb = 1m
dc vu $&um -$&um -$&du
let v1 = (v(xdut.q) + v(xdut.qb))/sqrt(2)
let forced1 = v(xdut.qb)
alter rfqb = 1e12
alter rfq = 1m
dc vu $&um -$&um -$&du
let v2 = (v(xdut.q) + v(xdut.qb))/sqrt(2)
let forced2 = v(xdut.q)
alter rfq = 1e12

* both curves in q and qb, for the datasheet's butterfly plot
wrdata butterfly.txt dc1.v(xdut.q) dc1.v(xdut.qb) v(xdut.q) v(xdut.qb)

* Beyond each stable point a forced node leaves the rails and the two curves
* cross again. Those tails are masked, or a collapsed lobe would read as a
* margin of about 100 mV.
let inside = (dc1.forced1 ge 0) * (dc1.forced1 le vh) * (forced2 ge 0) * (forced2 le vh)
let dv = dc1.v1 - v2
let lobe1 = vecmax(dv*inside - (1 - inside))
let lobe2 = vecmax(-dv*inside - (1 - inside))
let rsnm = 1000*lobe1/sqrt(2)
if lobe2 < lobe1
  let rsnm = 1000*lobe2/sqrt(2)
end
echo "rsnm_mv = $&rsnm"

* WRITE MARGIN
* The wordline is swept past vdd so that a cell too strong to write still
* gives a figure (negative). A cell that has lost its 1 before the wordline
* rises reads as -vdd. The sweep stops at the first point past the flip,
* which is all that the margin reads.
alter rclampbl = 1e12
alter rclampblb = 1e12
alter vwen dc = $&vh
let wlmax = 1.5*vh
let dwl = vh/1000
stop when v(xdut.q) lt v(xdut.qb)
dc vwl 0 $&wlmax $&dwl
delete all
let flipped = (v(xdut.q) - v(xdut.qb)) lt 0
let wlflip = vecmin(v(wl)*flipped + 10*(1 - flipped))
let wm = 1000*(vh - wlflip)
if flipped[0] > 0
  let wm = -1000*vh
end
echo "wm_mv = $&wm"
shell cat /proc/$$/stat
.endc

.end
