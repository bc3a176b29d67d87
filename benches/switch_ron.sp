Bootstrapped switch on-resistance over the input range
* ============================================================================
* switch_ron.sp           Bootstrapped switch on-resistance, 0.4 V to 1.2 V
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/bootstrap_switch.spice

.param period=1.953125u

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

* The switch is off in the first half of each cycle, while the boost capacitor
* recharges, and on in the second half.
Vdd    vdd    0 {vdd}
Vclk   clkx   0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk   clkx   clk 100
Vclkb  clkbx  0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Rclkb  clkbx  clkb 100

* ----------------------------------------------------------------------------
* Input from 0.4 V to 1.2 V in 0.1 V steps, output held 10 mV below
* ----------------------------------------------------------------------------

* The level moves early in each off half, and the drop is read late in the on half.
Vin    in     0 pwl(0 0.4 2.0531u 0.4 2.0551u 0.5 4.0062u 0.5 4.0083u 0.6
+ 5.9594u 0.6 5.9614u 0.7 7.9125u 0.7 7.9145u 0.8 9.8656u 0.8 9.8676u 0.9
+ 11.8187u 0.9 11.8208u 1.0 13.7719u 1.0 13.7739u 1.1 15.7250u 1.1 15.7270u 1.2)
Vout   out    0 pwl(0 0.39 2.0531u 0.39 2.0551u 0.49 4.0062u 0.49 4.0083u 0.59
+ 5.9594u 0.59 5.9614u 0.69 7.9125u 0.69 7.9145u 0.79 9.8656u 0.79 9.8676u 0.89
+ 11.8187u 0.89 11.8208u 0.99 13.7719u 0.99 13.7739u 1.09 15.7250u 1.09 15.7270u 1.19)

Xsw    in out clk clkb vdd 0 bootstrap_switch

.control
tran 1n 17.6u
linearize vout#branch
let worst = 0
let best = 1e9
let step = 0
while step < 9
  let at = floor(((step + 1)*1.953125e-6 - 20e-9)/1e-9)
  let ron = 0.01/abs(vout#branch[at])
  if ron > worst
    let worst = ron
  end
  if ron < best
    let best = ron
  end
  let step = step + 1
end
echo "ron_max_ohm = $&worst"
echo "ron_min_ohm = $&best"
.endc

.end
