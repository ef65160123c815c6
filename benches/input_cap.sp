sram256 input capacitance: the charge each pin draws through its source over a real edge
.include cells/ctrl.spice

* CONTROL, THE MACRO'S INPUT PINS
XCTRL clk ra0 ra1 ra2 ra3 ca0 ca1 ca2 ca3 we din 0 0 raq0 raq1 raq2 raq3 caq0 caq1 caq2 caq3
+ weq dinq preb wlen wen vdd 0 ctrl
Vdd vdd 0 {vdd}

* LOADS OF THE MACRO'S BLOCKS
* Estimates of the decoders' and drivers' inputs; the input buffer keeps them off the pins.
Craq0 raq0 0 8f
Craq1 raq1 0 8f
Craq2 raq2 0 8f
Craq3 raq3 0 8f
Ccaq0 caq0 0 8f
Ccaq1 caq1 0 8f
Ccaq2 caq2 0 8f
Ccaq3 caq3 0 8f
Cweq weq 0 10f
Cdinq dinq 0 10f
Cpreb preb 0 20f
Cwlen wlen 0 20f
Cwen wen 0 20f

* INPUTS, 1000 Ohm source impedance, 100 ps edges
* Each latched input rises and falls with the clock low, the latches open; the clock rises last.
Vra0 ra0_src 0 pwl(0 0 1n 0 1.1n {vdd} 1.75n {vdd} 1.85n 0)
Rra0 ra0_src ra0 1000
Vra1 ra1_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 3.25n {vdd} 3.35n 0)
Rra1 ra1_src ra1 1000
Vra2 ra2_src 0 pwl(0 0 4n 0 4.1n {vdd} 4.75n {vdd} 4.85n 0)
Rra2 ra2_src ra2 1000
Vra3 ra3_src 0 pwl(0 0 5.5n 0 5.6n {vdd} 6.25n {vdd} 6.35n 0)
Rra3 ra3_src ra3 1000
Vca0 ca0_src 0 pwl(0 0 7n 0 7.1n {vdd} 7.75n {vdd} 7.85n 0)
Rca0 ca0_src ca0 1000
Vca1 ca1_src 0 pwl(0 0 8.5n 0 8.6n {vdd} 9.25n {vdd} 9.35n 0)
Rca1 ca1_src ca1 1000
Vca2 ca2_src 0 pwl(0 0 10n 0 10.1n {vdd} 10.75n {vdd} 10.85n 0)
Rca2 ca2_src ca2 1000
Vca3 ca3_src 0 pwl(0 0 11.5n 0 11.6n {vdd} 12.25n {vdd} 12.35n 0)
Rca3 ca3_src ca3 1000
Vwe we_src 0 pwl(0 0 13n 0 13.1n {vdd} 13.75n {vdd} 13.85n 0)
Rwe we_src we 1000
Vdin din_src 0 pwl(0 0 14.5n 0 14.6n {vdd} 15.25n {vdd} 15.35n 0)
Rdin din_src din 1000
Vclk clk_src 0 pwl(0 0 16n 0 16.1n {vdd} 16.75n {vdd} 16.85n 0)
Rclk clk_src clk 1000

* START STATE
* No access pulse open, as the macro bench starts
.ic v(xctrl.xfp.net5)=0 v(xctrl.xfp.net1)={vdd} v(xctrl.pulse)=0

.tran 5p 18n

.control
run
rusage traniter tranpoints trantime
let vsupply = v(vdd)[0]
let cmax = 0
let k = 0
foreach pin ra0 ra1 ra2 ra3 ca0 ca1 ca2 ca3 we din clk
  let t0 = 1n + 1.5n*k
  let t1 = t0 + 0.7n
  let t2 = t0 + 0.75n
  let t3 = t0 + 1.45n
  meas tran qrise integ i(v$pin) from=$&t0 to=$&t1
  meas tran qfall integ i(v$pin) from=$&t2 to=$&t3
  * a sourcing supply's current is negative, so the rise's charge is -qrise
  let crise = -qrise/vsupply*1e15
  let cfall = qfall/vsupply*1e15
  let cpin = crise
  if cfall > crise
    let cpin = cfall
  end
  echo "cin_{$pin}_rise_ff = $&crise"
  echo "cin_{$pin}_fall_ff = $&cfall"
  echo "cin_{$pin}_ff = $&cpin"
  if k < 10
    if cpin > cmax
      let cmax = cpin
    end
  end
  let k = k + 1
end
echo "cin_latched_max_ff = $&cmax"
shell cat /proc/$$/stat
.endc

.end
