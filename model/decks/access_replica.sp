* REPLICA
* replica alone, in a read: WLEN through its copy of the wordline to the replica bitline, its detector
* and SAE, with the charge of SAE's loads (sense amplifier and ctrl) as their decks measure it.
XREP wlen 0 preb sae vdd 0 replica
Vdd vdd 0 {vdd}
Csae sae 0 {c_sae}

* INPUTS
* Precharge turns off half a nanosecond before WLEN, which is ctrl's output edge as a Thevenin source.
* wlen_dc sets WLEN's and PREB's levels before their edges, so the sweep below holds the replica wordline
* open and precharge off, and
* wlen_on its level after it, so the detector's ramp runs with the cells closed.
Vpreb preb_src 0 pwl(0 {wlen_dc * vdd} {t_wlen - 0.5n} {wlen_dc * vdd} {t_wlen - 0.4n} {vdd})
Rpreb preb_src preb 1k
Vwlen wlen_src 0 pwl(0 {wlen_dc * vdd} {t_wlen} {wlen_dc * vdd} {t_wlen + 10p} {wlen_on * vdd})
Rwlen wlen_src wlen {r_wlen}

* BITLINE FORCE
* Joined only for the current sweep and the detector's ramp. The ramp falls at the replica bitline's slope
* at the detector's trip point from the model's equation.
Vrbl rbl_src 0 pwl(0 {vdd} {t_wlen} {vdd} {t_wlen + vdd / rbl_slope} 0)
Rrbl rbl_src xrep.rbl {force ? 1 : 1e12}

* WORDLINE HOLD
* Joined only for the current sweep. SAE closes the replica wordline once the bitline passes the
* detector's trip point, so the sweep holds it at vdd to take the cells' current on both sides.
Vrwl rwl_src 0 {vdd}
Rrwl rwl_src xrep.rwl {force * wlen_dc ? 1 : 1e12}

* RUN
.save v(wlen) v(xrep.rwl) v(xrep.rbl) v(sae) i(vwlen) i(vrbl)
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam vsup={vdd}
.csparam vstep={vdd/48}
.csparam v_trip_point={v_trip_point}
.csparam q_from={t_wlen - 0.1n}
.csparam q_to={t_wlen + 1n}
.csparam t_stop={t_wlen + 4n}
.control

* READ CURRENT AGAINST THE BITLINE
* The two cells' current with the replica wordline held open, the bitline swept from vdd down; the
* sweep source also carries the 6 closed cells' leakage, which the bitline carries too.
alterparam force = 1
alterparam wlen_dc = 1
alterparam wlen_on = 1
reset
dc vrbl $&vsup 0 -$&vstep
let i_rbl = -i(vrbl)
let v_rbl = v(xrep.rbl)
let k = 0
let n = length(i_rbl)
while k < n
  let vk = v_rbl[k]
  let ik = i_rbl[k]
  echo "v_rbl_$&k = $&vk"
  echo "i_rbl_$&k = $&ik"
  let k = k + 1
end
echo "rbl_points = $&n"
destroy all

* READ
alterparam force = 0
alterparam wlen_dc = 0
alterparam wlen_on = 1
reset
tran 2p $&t_stop
meas tran t_in when v(wlen)=$&vh rise=1
meas tran t_rwl when v(xrep.rwl)=$&vh rise=1
meas tran t_rwl_10 when v(xrep.rwl)=$&v10 rise=1
meas tran t_rwl_90 when v(xrep.rwl)=$&v90 rise=1
meas tran t_trip when v(xrep.rbl)=$&v_trip_point fall=1
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_sae_10 when v(sae)=$&v10 rise=1
meas tran t_sae_90 when v(sae)=$&v90 rise=1
meas tran q_wlen integ i(vwlen) from=$&q_from to=$&q_to
let t_wlen_rwl = t_rwl - t_in
let t_rwl_edge = t_rwl_90 - t_rwl_10
let t_rwl_trip = t_trip - t_rwl
let t_rwl_sae = t_sae - t_rwl
let t_wlen_sae = t_sae - t_in
let t_sae_edge = t_sae_90 - t_sae_10
let c_wlen_replica = -q_wlen / vsup
echo "t_wlen_rwl = $&t_wlen_rwl"
echo "t_rwl_edge = $&t_rwl_edge"
echo "t_rwl_trip = $&t_rwl_trip"
echo "t_rwl_sae = $&t_rwl_sae"
echo "t_wlen_sae = $&t_wlen_sae"
echo "t_sae_edge = $&t_sae_edge"
echo "c_wlen_replica = $&c_wlen_replica"
destroy all

* DETECTOR
* The cells stay closed and the bitline is forced down by the ramp.
alterparam force = 1
alterparam wlen_on = 0
reset
tran 2p $&t_stop
meas tran t_ramp_trip when v(xrep.rbl)=$&v_trip_point fall=1
meas tran t_det_sae when v(sae)=$&vh rise=1
let t_trip_sae = t_det_sae - t_ramp_trip
echo "t_trip_sae = $&t_trip_sae"
shell cat /proc/$$/stat
.endc
