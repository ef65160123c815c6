input setup and hold: the control's input latch against the clock edge
.param dir=1 tshift=0

* CONTROL
* Every input has the same latch behind the shared open signal; RA0 stands for all
* ten. The end of access is held off, so only the first edge matters.
XCTRL clk ra0 low low low low low low low low low sae sadone raq0 raq1 raq2 raq3 caq0 caq1
+ caq2 caq3 weq dinq preb wlen wen vdd 0 ctrl
Craq0 raq0 0 8f
Craq1 raq1 0 8f
Craq2 raq2 0 8f
Craq3 raq3 0 8f
Ccaq0 caq0 0 8f
Ccaq1 caq1 0 8f
Ccaq2 caq2 0 8f
Ccaq3 caq3 0 8f
Cweq weq 0 8f
Cdinq dinq 0 8f
Cpreb preb 0 35f
Cwlen wlen 0 60f
Cwen wen 0 4f
Vdd vdd 0 {vdd}
Vsae sae 0 0
Vsadone sadone 0 0
Rlow low 0 1000

* SOURCES
* The clock's 50% point is at 4.05 ns. RA0 moves to the level that dir names with its 50% point
* at 4.05 ns - tshift; its start level is the other, captured by the latch while the clock is low.
Vclk clk_src 0 pwl(0 0 4n 0 4.1n {vdd})
Rclk clk_src clk 1000
Vra ra_src 0 pwl(0 {vdd*(1-dir)} {4.0n-tshift} {vdd*(1-dir)} {4.1n-tshift} {vdd*dir})
Rra ra_src ra0 1000

.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0
.csparam vh={vdd/2}
.save v(raq0) v(clk) v(ra0)
.tran 10p 8n uic

.control
set filetype=binary
* SETUP
* Bisection on the shift ahead of the edge: the new level is captured or not,
* judged at 7.5 ns. Ten steps between -1 and 3 ns leave 4 ps.
set worst_setup = -1000
set worst_hold = -1000
foreach level 1 0
  alterparam dir = $level
  set low = -1
  set high = 3
  set step = 0
  while $step < 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let seconds = $middle * 1e-9
    alterparam tshift = $&seconds
    reset
    run
    meas tran latched find v(raq0) at=7.5n
    let took = (latched gt $&vh) eq $level
    if took
      set high = $middle
    else
      set low = $middle
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $high > $worst_setup
    set worst_setup = $high
  end

* Rerun at the result and keep it: benches/setup_measure.py reads the skew at the pins.
  if $level = 1
    set setup_name = setup_rise_ns
    set setup_raw = setup_rise.raw
    set hold_name = hold_rise_ns
    set hold_raw = hold_rise.raw
  else
    set setup_name = setup_fall_ns
    set setup_raw = setup_fall.raw
    set hold_name = hold_fall_ns
    set hold_raw = hold_fall.raw
  end
  let seconds = $high * 1e-9
  alterparam tshift = $&seconds
  reset
  run
  write $setup_raw v(clk) v(ra0)
  echo "$setup_name = $high"

* HOLD
* The same input moved after the edge (negative shift): the least delay after the
* edge at which the level held before the edge stays captured.
  set low = -1
  set high = 3
  set step = 0
  while $step < 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let seconds = -$middle * 1e-9
    alterparam tshift = $&seconds
    reset
    run
    meas tran latched find v(raq0) at=7.5n
    let kept = (latched gt $&vh) ne $level
    if kept
      set high = $middle
    else
      set low = $middle
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $high > $worst_hold
    set worst_hold = $high
  end
  let seconds = -$high * 1e-9
  alterparam tshift = $&seconds
  reset
  run
  write $hold_raw v(clk) v(ra0)
  echo "$hold_name = $high"
end
echo "setup_ns = $worst_setup"
echo "hold_ns = $worst_hold"
shell cat /proc/$$/stat
.endc
.end
