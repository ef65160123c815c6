* COLUMN 0
* The other 15 columns keep their precharge and mux devices but no cells.
XR0 bl0 blb0 wl0 vdd 0 bitcell
XR1 bl0 blb0 wl1 vdd 0 bitcell
XR2 bl0 blb0 wl2 vdd 0 bitcell
XR3 bl0 blb0 wl3 vdd 0 bitcell
XR4 bl0 blb0 wl4 vdd 0 bitcell
XR5 bl0 blb0 wl5 vdd 0 bitcell
XR6 bl0 blb0 wl6 vdd 0 bitcell
XR7 bl0 blb0 wl7 vdd 0 bitcell
XR8 bl0 blb0 wl8 vdd 0 bitcell
XR9 bl0 blb0 wl9 vdd 0 bitcell
XR10 bl0 blb0 wl10 vdd 0 bitcell
XR11 bl0 blb0 wl11 vdd 0 bitcell
XR12 bl0 blb0 wl12 vdd 0 bitcell
XR13 bl0 blb0 wl13 vdd 0 bitcell
XR14 bl0 blb0 wl14 vdd 0 bitcell
XR15 bl0 blb0 wl15 vdd 0 bitcell
XPWD bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 dl dlb preb lowb0 lowb1 lowb2 lowb3
+ caq2 caq3 wen dinq vdd 0 prech_wd
XMUX bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4
+ blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 caq0 caq1 caq2 caq3 wlen preb dl dlb
+ gsb0 gsb1 gsb2 gsb3 lowb0 lowb1 lowb2 lowb3 vdd 0 colmux

* DATA LINES
XSA dl dlb sae weq dout sadone vdd 0 sense_amp
Cdout dout 0 20f
Cdl dl 0 {c_dl_wire}
Cdlb dlb 0 {c_dlb_wire}

* REPLICA
* Its own enable stays low, so only its bitline and data line are probed.
XREP rwlen weq preb rsae vdd 0 replica
Rrwlen rwlen 0 1k

* SUPPLY AND INPUTS
* Precharge is off and column 0 is selected. Only wl0 follows the analysis.
Vdd vdd 0 {vdd}
Vpreb preb_src 0 {vdd}
Rpreb preb_src preb 1k
Vwlen wlen_src 0 {mux * vdd}
Rwlen wlen_src wlen 1k
Vwl0 wl0_src 0 {row * vdd}
Rwl0 wl0_src wl0 1k
Rwl1 wl1 0 1k
Rwl2 wl2 0 1k
Rwl3 wl3 0 1k
Rwl4 wl4 0 1k
Rwl5 wl5 0 1k
Rwl6 wl6 0 1k
Rwl7 wl7 0 1k
Rwl8 wl8 0 1k
Rwl9 wl9 0 1k
Rwl10 wl10 0 1k
Rwl11 wl11 0 1k
Rwl12 wl12 0 1k
Rwl13 wl13 0 1k
Rwl14 wl14 0 1k
Rwl15 wl15 0 1k
Rwen wen 0 1k
Rdinq dinq 0 1k
Rsae sae 0 1k
Rweq weq 0 1k
Rcaq0 caq0 0 1k
Rcaq1 caq1 0 1k
Rcaq2 caq2 0 1k
Rcaq3 caq3 0 1k

* PROBES
* In AC one probe at a time carries 1 V, and the node's capacitance is Im(I)/omega at 1 MHz, where the
* mux's resistance is negligible. The data-line probe is joined only while the mux is off. The read current
* is that of the probe on the falling side less that on the other side, which carries the leakage of the 15
* unselected cells.
Vbl bl0 0 {vdd} ac {probe == 1 ? 1 : 0}
Vblb blb0 0 {vdd} ac {probe == 2 ? 1 : 0}
Vdl probe_dl 0 {vdd} ac {probe == 3 ? 1 : 0}
Rdl probe_dl dl {mux ? 1e12 : 1}
Vrbl xrep.rbl 0 {vdd} ac {probe == 4 ? 1 : 0}

* STATE
* The selected cell holds data and the 15 others its inverse, the worst leakage on the other bitline.
* AC takes these as the operating point's starting guess.
.ic v(xr0.q)={data * vdd} v(xr0.qb)={(1 - data) * vdd}
.ic v(xr1.q)={(1 - data) * vdd} v(xr1.qb)={data * vdd} v(xr2.q)={(1 - data) * vdd} v(xr2.qb)={data * vdd}
.ic v(xr3.q)={(1 - data) * vdd} v(xr3.qb)={data * vdd} v(xr4.q)={(1 - data) * vdd} v(xr4.qb)={data * vdd}
.ic v(xr5.q)={(1 - data) * vdd} v(xr5.qb)={data * vdd} v(xr6.q)={(1 - data) * vdd} v(xr6.qb)={data * vdd}
.ic v(xr7.q)={(1 - data) * vdd} v(xr7.qb)={data * vdd} v(xr8.q)={(1 - data) * vdd} v(xr8.qb)={data * vdd}
.ic v(xr9.q)={(1 - data) * vdd} v(xr9.qb)={data * vdd} v(xr10.q)={(1 - data) * vdd} v(xr10.qb)={data * vdd}
.ic v(xr11.q)={(1 - data) * vdd} v(xr11.qb)={data * vdd} v(xr12.q)={(1 - data) * vdd} v(xr12.qb)={data * vdd}
.ic v(xr13.q)={(1 - data) * vdd} v(xr13.qb)={data * vdd} v(xr14.q)={(1 - data) * vdd} v(xr14.qb)={data * vdd}
.ic v(xr15.q)={(1 - data) * vdd} v(xr15.qb)={data * vdd}
.nodeset v(xr0.q)={data * vdd} v(xr0.qb)={(1 - data) * vdd}
.nodeset v(xr1.q)={(1 - data) * vdd} v(xr1.qb)={data * vdd} v(xr2.q)={(1 - data) * vdd} v(xr2.qb)={data * vdd}
.nodeset v(xr3.q)={(1 - data) * vdd} v(xr3.qb)={data * vdd} v(xr4.q)={(1 - data) * vdd} v(xr4.qb)={data * vdd}
.nodeset v(xr5.q)={(1 - data) * vdd} v(xr5.qb)={data * vdd} v(xr6.q)={(1 - data) * vdd} v(xr6.qb)={data * vdd}
.nodeset v(xr7.q)={(1 - data) * vdd} v(xr7.qb)={data * vdd} v(xr8.q)={(1 - data) * vdd} v(xr8.qb)={data * vdd}
.nodeset v(xr9.q)={(1 - data) * vdd} v(xr9.qb)={data * vdd} v(xr10.q)={(1 - data) * vdd} v(xr10.qb)={data * vdd}
.nodeset v(xr11.q)={(1 - data) * vdd} v(xr11.qb)={data * vdd} v(xr12.q)={(1 - data) * vdd} v(xr12.qb)={data * vdd}
.nodeset v(xr13.q)={(1 - data) * vdd} v(xr13.qb)={data * vdd} v(xr14.q)={(1 - data) * vdd} v(xr14.qb)={data * vdd}
.nodeset v(xr15.q)={(1 - data) * vdd} v(xr15.qb)={data * vdd}

* The column latch of the mux follows the mux parameter, where WLEN and PREB alone would leave it free.
.nodeset v(xmux.open)={mux * vdd} v(xmux.open_b)={(1 - mux) * vdd}

.csparam omega={2 * 3.14159265358979 * 1e6}
.csparam vsup={vdd}
* KLU: the extracted cells and their wire capacitors make the matrix a fair part of the cost
.option klu
.control

* CAPACITANCES
* Pairs of probe and mux: the pair with the data line on each side, the bitline alone, the data line alone,
* the replica bitline with its data line.
let probes = vector(5)
let muxes = vector(5)
let probes[0] = 1
let probes[1] = 2
let probes[2] = 1
let probes[3] = 3
let probes[4] = 4
let muxes[0] = 1
let muxes[1] = 1
let muxes[2] = 0
let muxes[3] = 0
let muxes[4] = 1
let caps = vector(5)
let k = 0
while k < 5
  let p = probes[k]
  let m = muxes[k]
  alterparam probe = $&p
  alterparam mux = $&m
  alterparam row = 0
  reset
  ac lin 1 1meg 1meg
  let current = i(vbl) * (p = 1) + i(vblb) * (p = 2) + i(vdl) * (p = 3) + i(vrbl) * (p = 4)
  let caps[k] = -imag(current) / omega
  destroy all
  let k = k + 1
end
let c_col0 = caps[0]
let c_col1 = caps[1]
let c_bl = caps[2]
let c_dl = caps[3]
let c_rbl = caps[4]
echo "c_col0 = $&c_col0"
echo "c_col1 = $&c_col1"
echo "c_bl = $&c_bl"
echo "c_dl = $&c_dl"
echo "c_rbl = $&c_rbl"

* READ CURRENTS
* A transient from the stored state, because the operating point of a cell with its wordline open can
* settle at the metastable point. The current is read once the cell has settled into its read level.
alterparam probe = 0
alterparam mux = 1
alterparam row = 1
alterparam data = 0
reset
tran 1p 300p
meas tran i_bl0 find i(vbl) at=300p
meas tran i_blb0 find i(vblb) at=300p
let i_read0 = i_blb0 - i_bl0
echo "i_read0 = $&i_read0"
destroy all
alterparam data = 1
reset
tran 1p 300p
meas tran i_bl1 find i(vbl) at=300p
meas tran i_blb1 find i(vblb) at=300p
let i_read1 = i_bl1 - i_blb1
echo "i_read1 = $&i_read1"
destroy all

* DETECTOR TRIP POINT
* The replica bitline is swept down with its cells off, and the trip point is where the first inverter's
* output meets its input.
alterparam row = 0
reset
dc vrbl $&vsup 0 -2m
meas dc v_trip_point when v(xrep.det)=v(xrep.rbl) cross=1
echo "v_trip_point = $&v_trip_point"
shell cat /proc/$$/stat
.endc
