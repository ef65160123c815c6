sense amplifier input offset by bisection on the bitline split, one mismatch sample a run

* Split d = v(DL) - v(DLB) at sense enable. One bitline stays at vdd and the other falls by |d|, as in
* a read. offset_mv is the d at which DOUT turns from 0 to 1 at the end of the cycle.
.param dsplit=0
.param topen=0.3n
.param tsae=1.6n
.param tclose=4n

vsup vdd 0 {vdd}

* BITLINES
* Each bitline settles 0.5 ns before SAE, so the data lines reach the split through the mux.
vbl bl 0 pwl(0 {vdd} {topen} {vdd} {tsae-0.5n} {vdd - max(0, -dsplit)})
vblb blb 0 pwl(0 {vdd} {topen} {vdd} {tsae-0.5n} {vdd - max(0, dsplit)})

* SELECTED COLUMN GATE
xtn bl vdd dl 0 sg13_lv_nmos w=0.8u l=0.13u
xtp bl 0 dl vdd sg13_lv_pmos w=0.8u l=0.13u
xtnb blb vdd dlb 0 sg13_lv_nmos w=0.8u l=0.13u
xtpb blb 0 dlb vdd sg13_lv_pmos w=0.8u l=0.13u

* DATA LINES
* 24 fF are the junctions and overlaps of colmux and prech_wd on one data line, 10 fF its wire.
cdl dl 0 34f
cdlb dlb 0 34f
xpd dl preb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpdb dlb preb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xeqd dl preb dlb vdd sg13_lv_pmos w=0.5u l=0.13u

* DEVICE UNDER TEST
xsa dl dlb sae weq dout sadone vdd 0 sense_amp
cout dout 0 20f

* CONTROL
* The access opens at topen and closes at tclose. Precharge returns once SADONE has risen,
* and SAE falls only after that, as in the macro.
vaccb accbs 0 pwl(0 {vdd} {topen-50p} {vdd} {topen} 0 {tclose} 0 {tclose+50p} {vdd})
raccb accbs accb 500
vsaeb saebs 0 pwl(0 {vdd} {tsae-50p} {vdd} {tsae} 0 {tclose} 0 {tclose+50p} {vdd})
rsaeb saebs saeb 500
vweq weqs 0 0
rweq weqs weq 500
xdone done accb doneb vdd 0 sg13g2_nor2_1
xdoneb doneb sadone done vdd 0 sg13g2_nor2_1
xpreb preb accb done vdd 0 sg13g2_nor2_1
xpre pre preb vdd 0 sg13g2_inv_1
xpred pred pre vdd 0 sg13g2_dlygate4sd1_1
xsae sae saeb pred vdd 0 sg13g2_nor2_1

* DOUT starts opposite to the expected decision, so every decision must move it.
.ic v(xsa.dout_int)={dsplit < 0 ? vdd : 0} v(xsa.dout_b)={dsplit < 0 ? 0 : vdd}
.ic v(done)=0 v(doneb)={vdd}

.save v(dout)
.csparam vh={vdd/2}
.csparam tread={tclose+0.4n}
.control

* BISECTION
* Each run's decision is copied out and its plot destroyed, so every vector below lives in one plot.
* Seven steps over +-100 mV leave 1.6 mV, a sixth of the offset's sigma.
let low = -0.1
let high = 0.1
let step = 0
while step < 7
  let middle = (low + high) / 2
  alterparam dsplit = $&middle
  reset
  tran 20p $&tread
  meas tran dout_end find v(dout) at=$&tread
  set decision = "$&dout_end"
  destroy all
  if $decision > vh
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 500 * (low + high)
echo "offset_mv = $&offset_mv"

shell cat /proc/$$/stat
.endc
.end
