* ROW DECODER
* rowdec alone, row 0 selected. GWL0 and GWLB0 carry the drawn row's wire and the charge that the
* four local gates of the row draw, as the local gate's deck measures it.
XDEC raq0 raq1 raq2 raq3 wlen gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7 gwl8 gwl9 gwl10 gwl11 gwl12
+ gwl13 gwl14 gwl15 gwlb0 gwlb1 gwlb2 gwlb3 gwlb4 gwlb5 gwlb6 gwlb7 gwlb8 gwlb9 gwlb10 gwlb11 gwlb12
+ gwlb13 gwlb14 gwlb15 vdd 0 rowdec
Vdd vdd 0 {vdd}

* LOADS
Cgwl0 gwl0 0 {c_gwl}
Cgwlb0 gwlb0 0 {c_gwlb}

* INPUTS
* WLEN is ctrl's output edge as a Thevenin source: a step through the driver's resistance. The latched
* row address is settled before the edge.
Vwlen wlen_src 0 pwl(0 0 {t_wlen} 0 {t_wlen + 10p} {vdd})
Rwlen wlen_src wlen {r_wlen}
Rraq0 raq0 0 1k
Rraq1 raq1 0 1k
Rraq2 raq2 0 1k
Rraq3 raq3 0 1k

* RUN
.save v(wlen) v(gwl0) v(gwlb0) i(vwlen)
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam vsup={vdd}
.csparam q_from={t_wlen - 0.1n}
.csparam q_to={t_wlen + 1.5n}
.csparam t_stop={t_wlen + 1.5n}
.control
tran 2p $&t_stop
meas tran t_in when v(wlen)=$&vh rise=1
meas tran t_gwl when v(gwl0)=$&vh rise=1
meas tran t_gwl_10 when v(gwl0)=$&v10 rise=1
meas tran t_gwl_90 when v(gwl0)=$&v90 rise=1
meas tran t_gwlb when v(gwlb0)=$&vh fall=1
meas tran t_gwlb_90 when v(gwlb0)=$&v90 fall=1
meas tran t_gwlb_10 when v(gwlb0)=$&v10 fall=1
meas tran q_wlen integ i(vwlen) from=$&q_from to=$&q_to
let t_wlen_gwl = t_gwl - t_in
let t_wlen_gwlb = t_gwlb - t_in
let t_gwl_edge = t_gwl_90 - t_gwl_10
let t_gwlb_edge = t_gwlb_10 - t_gwlb_90
let c_wlen_rowdec = -q_wlen / vsup
echo "t_wlen_gwl = $&t_wlen_gwl"
echo "t_wlen_gwlb = $&t_wlen_gwlb"
echo "t_gwl_edge = $&t_gwl_edge"
echo "t_gwlb_edge = $&t_gwlb_edge"
echo "c_wlen_rowdec = $&c_wlen_rowdec"
shell cat /proc/$$/stat
.endc
