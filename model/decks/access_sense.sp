* SENSE AMPLIFIERS
* One amplifier for each read. The selected side's data line is discharged by the read current from the
* column, from the wordline's rise until it closes, into the column's own capacitance less the amplifier's.
XSA0 dl0 dlb0 sae0 weq dout0 sadone0 vdd 0 sense_amp
XSA1 dl1 dlb1 sae1 weq dout1 sadone1 vdd 0 sense_amp
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdl0 dl0 0 {c_col0}
Cdlb0 dlb0 0 {c_col1}
Cdl1 dl1 0 {c_col0}
Cdlb1 dlb1 0 {c_col1}
Icell0 dl0 0 pwl(0 0 {t_wl - t_wl_edge / 2} 0 {t_wl + t_wl_edge / 2} {i_read0}
+ {t_wl + t_wl_open - t_wl_edge / 2} {i_read0} {t_wl + t_wl_open + t_wl_edge / 2} 0)
Icell1 dlb1 0 pwl(0 0 {t_wl - t_wl_edge / 2} 0 {t_wl + t_wl_edge / 2} {i_read1}
+ {t_wl + t_wl_open - t_wl_edge / 2} {i_read1} {t_wl + t_wl_open + t_wl_edge / 2} 0)

* INPUT PROBE
* A third amplifier, held in reset, gives the input capacitance that the column already holds.
XSAP probe_dl vdd saep weq doutp sadonep vdd 0 sense_amp
Vprobe probe_dl 0 {vdd} ac 1
Rsaep saep 0 1k

* SUPPLY AND INPUTS
* SAE rises at t_wl + t_wl_sae with the edge that the replica gives it, through 1 kOhm.
Vdd vdd 0 {vdd}
Vsae sae_src 0 pwl(0 0 {t_wl + t_wl_sae - 0.625 * t_sae_edge} 0 {t_wl + t_wl_sae + 0.625 * t_sae_edge} {vdd})
Rsae0 sae_src sae0 1k
Rsae1 sae_src sae1 1k
Rweq weq 0 1k

* START STATE
* Both data lines are precharged, and DOUT holds the opposite of the coming read.
.ic v(dl0)={vdd} v(dlb0)={vdd} v(dl1)={vdd} v(dlb1)={vdd}
.ic v(xsa0.dout_int)={vdd} v(xsa0.dout_b)=0 v(dout0)={vdd} v(xsa0.outl)={vdd} v(xsa0.outr)={vdd}
.ic v(xsa1.dout_int)=0 v(xsa1.dout_b)={vdd} v(dout1)=0 v(xsa1.outl)={vdd} v(xsa1.outr)={vdd}

* RUN
.save v(sae_src) v(sae0) v(sae1) v(dout0) v(dout1) v(dl0) v(dlb0) v(dl1) v(dlb1) i(vprobe)
.csparam omega={2 * 3.14159265358979 * 1e6}
.csparam vh={vdd / 2}
.csparam c_col0={c_col0}
.csparam c_col1={c_col1}
.csparam t_sae={t_wl + t_wl_sae}
.csparam q_from={t_wl + t_wl_sae - 1.25 * t_sae_edge}
.csparam vsup={vdd}
.csparam t_stop={t_wl + t_wl_sae + 3n}
.control

* INPUT CAPACITANCE
ac lin 1 1meg 1meg
let c_sa = -imag(i(vprobe)) / omega
echo "c_sa = $&c_sa"
let c0 = c_col0 - c_sa
let c1 = c_col1 - c_sa
alter cdl0 = $&c0
alter cdl1 = $&c0
alter cdlb0 = $&c1
alter cdlb1 = $&c1

* READS
tran 2p $&t_stop
let difference0 = v(dlb0) - v(dl0)
let difference1 = v(dl1) - v(dlb1)
meas tran split0 find difference0 at=$&t_sae
meas tran split1 find difference1 at=$&t_sae
meas tran t_sae0 when v(sae0)=$&vh rise=1
meas tran t_sae1 when v(sae1)=$&vh rise=1
meas tran t_dout0 when v(dout0)=$&vh fall=1
meas tran t_dout1 when v(dout1)=$&vh rise=1
let i_sae = (v(sae_src) - v(sae0)) / 1000
meas tran q_sae integ i_sae from=$&q_from to=$&t_stop
let c_sae_sa = q_sae / vsup
let t_sae_dout0 = t_dout0 - t_sae0
let t_sae_dout1 = t_dout1 - t_sae1
echo "t_sae_dout0 = $&t_sae_dout0"
echo "t_sae_dout1 = $&t_sae_dout1"
echo "c_sae_sa = $&c_sae_sa"
shell cat /proc/$$/stat
.endc
