* COLUMN MUX
* colmux alone, column 0 selected, from WLEN to its group select GSB0. GSB0 carries the strip's wire and
* the charge of the 16 local gates on it, as the local gate's deck measures it.
XMUX bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ bl bl bl bl bl bl bl bl bl bl bl 0 0 0 0 wlen preb dl dlb
+ gsb0 gsb1 gsb2 gsb3 lowb0 lowb1 lowb2 lowb3 vdd 0 colmux
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Rdl dl vdd 1k
Rdlb dlb vdd 1k

* LOADS
Cgsb0 gsb0 0 {c_gsb}
Cgsb1 gsb1 0 {c_gsb}
Cgsb2 gsb2 0 {c_gsb}
Cgsb3 gsb3 0 {c_gsb}

* INPUTS
* PREB is up, precharge off, half a nanosecond before WLEN, and WLEN is ctrl's output edge as a Thevenin source.
Vpreb preb_src 0 pwl(0 0 {t_wlen - 0.5n} 0 {t_wlen - 0.4n} {vdd})
Rpreb preb_src preb 1k
Vwlen wlen_src 0 pwl(0 0 {t_wlen} 0 {t_wlen + 10p} {vdd})
Rwlen wlen_src wlen {r_wlen}

* RUN
.save v(wlen) v(gsb0) i(vwlen)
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
meas tran t_gsb when v(gsb0)=$&vh fall=1
meas tran t_gsb_90 when v(gsb0)=$&v90 fall=1
meas tran t_gsb_10 when v(gsb0)=$&v10 fall=1
meas tran q_wlen integ i(vwlen) from=$&q_from to=$&q_to
let t_wlen_gsb = t_gsb - t_in
let t_gsb_edge = t_gsb_10 - t_gsb_90
let c_wlen_colmux = -q_wlen / vsup
echo "t_wlen_gsb = $&t_wlen_gsb"
echo "t_gsb_edge = $&t_gsb_edge"
echo "c_wlen_colmux = $&c_wlen_colmux"
shell cat /proc/$$/stat
.endc
