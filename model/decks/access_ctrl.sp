* CONTROL
* ctrl alone, from the clock pin to WLEN, with the lumped charge of WLEN's three loads (rowdec,
* colmux, replica) as their own decks measure it.
XCTRL clk ra0 ra1 ra2 ra3 ca0 ca1 ca2 ca3 we din sae sadone raq0 raq1 raq2 raq3 caq0 caq1 caq2 caq3
+ weq dinq preb wlen wen vdd 0 ctrl
Vdd vdd 0 {vdd}

* LOADS
Cwlen wlen 0 {c_wlen}
Cpreb preb 0 35f        $ precharge gates, estimated in ctrl
Craq0 raq0 0 8f
Craq1 raq1 0 8f
Craq2 raq2 0 8f
Craq3 raq3 0 8f
Ccaq0 caq0 0 8f
Ccaq1 caq1 0 8f
Ccaq2 caq2 0 8f
Ccaq3 caq3 0 8f

* INPUTS
* The clock comes through 1 kOhm with a 100 ps edge, as in the macro bench. Once WLEN is up, SAE rises from
* a stiff source, which gives ctrl's own load on SAE and the delay from SAE to WLEN's fall.
Vclk clk_src 0 pwl(0 0 {t_edge} 0 {t_edge + 100p} {vdd})
Rclk clk_src clk 1k
Vsae sae_src 0 pwl(0 0 {t_edge + 3n} 0 {t_edge + 3n + 20p} {vdd})
Rsae sae_src sae 1
Rsadone sadone 0 1k
Rra0 ra0 0 1k
Rra1 ra1 0 1k
Rra2 ra2 0 1k
Rra3 ra3 0 1k
Rca0 ca0 0 1k
Rca1 ca1 0 1k
Rca2 ca2 0 1k
Rca3 ca3 0 1k
Rwe we 0 1k
Rdin din 0 1k

* START STATE
* The run starts from this state (uic) and settles before the clock edge: at ss an operating point
* search once failed gmin and source stepping, and the simulator's transient operating point left the
* access pulse open, so WLEN was high before the edge and never rose.
.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0 v(sadone)=0

* RUN
.save v(clk) v(wlen) v(sae) i(vsae)
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
.csparam vsup={vdd}
.csparam t_sae={t_edge + 3n}
.csparam t_stop={t_edge + 4.5n}
.control
tran 5p $&t_stop uic
meas tran t_clk when v(clk)=$&vh rise=1
meas tran t_wlen when v(wlen)=$&vh rise=1
meas tran t_wlen_10 when v(wlen)=$&v10 rise=1
meas tran t_wlen_90 when v(wlen)=$&v90 rise=1
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_wlen_close when v(wlen)=$&vh fall=1
let q_from = t_sae - 0.1n
let q_to = t_sae + 0.4n
meas tran q_sae integ i(vsae) from=$&q_from to=$&q_to
let t_clk_wlen = t_wlen - t_clk
let t_wlen_edge = t_wlen_90 - t_wlen_10
let t_sae_wlen = t_wlen_close - t_sae
let c_sae_ctrl = -q_sae / vsup
echo "t_clk_wlen = $&t_clk_wlen"
echo "t_wlen_edge = $&t_wlen_edge"
echo "t_sae_wlen = $&t_sae_wlen"
echo "c_sae_ctrl = $&c_sae_ctrl"
shell cat /proc/$$/stat
.endc
