* LOCAL WORDLINE GATES
* Row 0's four gates, group 0 open, with the open local wordline's four extracted cells and its wire.
* A fifth gate, of another row on its own copy of the group select, gives the charge that each of the
* other 15 rows' gates draws from GSB0.
XL0G0 gwl0 gwlb0 gsb0 lwl0g0 vdd 0 wl_gate
XL0G1 gwl0 gwlb0 gsb1 lwl0g1 vdd 0 wl_gate
XL0G2 gwl0 gwlb0 gsb2 lwl0g2 vdd 0 wl_gate
XL0G3 gwl0 gwlb0 gsb3 lwl0g3 vdd 0 wl_gate
XL1G0 0 vdd gsbx lwl1g0 vdd 0 wl_gate
XC0 bl0 blb0 lwl0g0 vdd 0 bitcell
XC1 bl1 blb1 lwl0g0 vdd 0 bitcell
XC2 bl2 blb2 lwl0g0 vdd 0 bitcell
XC3 bl3 blb3 lwl0g0 vdd 0 bitcell
Vdd vdd 0 {vdd}
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}
Vbl1 bl1 0 {vdd}
Vblb1 blb1 0 {vdd}
Vbl2 bl2 0 {vdd}
Vblb2 blb2 0 {vdd}
Vbl3 bl3 0 {vdd}
Vblb3 blb3 0 {vdd}

* WIRE
Clwl lwl0g0 0 {c_lwl_wire}
Cgwl gwl0 0 {c_gwl_wire}
Cgwlb gwlb0 0 {c_gwlb_wire}
Cgsb gsb0 0 {c_gsb_wire}

* INPUTS
* GWL, GWLB and GSB0 are their drivers' output edges as Thevenin sources, each placed after a common
* WLEN at t_ref by its driver's delay less the source's own RC delay to 50%.
Vgwl gwl_src 0 pwl(0 0 {t_gwl} 0 {t_gwl + 10p} {vdd})
Rgwl gwl_src gwl0 {r_gwl}
Vgwlb gwlb_src 0 pwl(0 {vdd} {t_gwlb} {vdd} {t_gwlb + 10p} 0)
Rgwlb gwlb_src gwlb0 {r_gwlb}
Vgsb gsb_src 0 pwl(0 {vdd} {t_gsb} {vdd} {t_gsb + 10p} 0)
Rgsb gsb_src gsb0 {r_gsb}
Vgsbx gsbx_src 0 pwl(0 {vdd} {t_gsb} {vdd} {t_gsb + 10p} 0)
Rgsbx gsbx_src gsbx {r_gsb}
Vgsbc gsbc 0 {vdd}
Rgsb1 gsbc gsb1 1k
Rgsb2 gsbc gsb2 1k
Rgsb3 gsbc gsb3 1k

* START STATE
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0

* RUN
.save v(gwl0) v(lwl0g0) i(vgwl) i(vgwlb) i(vgsb) i(vgsbx)
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam vsup={vdd}
.csparam t_ref={t_ref}
.csparam q_from={t_ref - 0.2n}
.csparam q_to={t_ref + 2n}
.csparam t_stop={t_ref + 2n}
.control
tran 2p $&t_stop
meas tran t_gwl when v(gwl0)=$&vh rise=1
meas tran t_lwl when v(lwl0g0)=$&vh rise=1
meas tran t_lwl_10 when v(lwl0g0)=$&v10 rise=1
meas tran t_lwl_90 when v(lwl0g0)=$&v90 rise=1
meas tran q_gwl integ i(vgwl) from=$&q_from to=$&q_to
meas tran q_gwlb integ i(vgwlb) from=$&q_from to=$&q_to
meas tran q_gsb integ i(vgsb) from=$&q_from to=$&q_to
meas tran q_gsbx integ i(vgsbx) from=$&q_from to=$&q_to
let t_gwl_lwl = t_lwl - t_gwl
let t_wlen_lwl = t_lwl - t_ref
let t_lwl_edge = t_lwl_90 - t_lwl_10
let c_gwl_gates = -q_gwl / vsup
let c_gwlb_gates = q_gwlb / vsup
let c_gsb_open = q_gsb / vsup
let c_gsb_held = q_gsbx / vsup
echo "t_gwl_lwl = $&t_gwl_lwl"
echo "t_wlen_lwl = $&t_wlen_lwl"
echo "t_lwl_edge = $&t_lwl_edge"
echo "c_gwl_gates = $&c_gwl_gates"
echo "c_gwlb_gates = $&c_gwlb_gates"
echo "c_gsb_open = $&c_gsb_open"
echo "c_gsb_held = $&c_gsb_held"
shell cat /proc/$$/stat
.endc
