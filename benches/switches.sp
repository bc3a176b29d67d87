Hazel-Sigma switch on-resistance over the carried range
* ============================================================================
* switches.sp             Worst on-resistance of each switch type
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/tgate.spice
.include ../circuits/tgate_small.spice
.include ../circuits/nswitch.spice
.include ../circuits/bootstrap_switch.spice

.param period=1.953125u

* ----------------------------------------------------------------------------
* Supply and gate levels
* ----------------------------------------------------------------------------

Vvdd vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0

* ----------------------------------------------------------------------------
* Static switches, swept together
* ----------------------------------------------------------------------------

* Each switch holds a fixed 1 mV drop, so its current gives the small-signal resistance.
Vsweep sweep 0 0.8

Xtg  sweep tgb en enb vdd 0 tgate
Vtg  sweep tgb 1m
Xtgs sweep tsb en enb vdd 0 tgate_small
Vtgs sweep tsb 1m
Xns  sweep nsb en 0 nswitch
Vns  sweep nsb 1m

* ----------------------------------------------------------------------------
* Bootstrapped switch, one copy an input level
* ----------------------------------------------------------------------------

* The clock edges come from the kit's gates, as in the clock generator. The switch opens
* for half a period, then closes, and the second closed phase is measured.
Vclk clk_src 0 PWL(0 0 {period/2} 0 {period/2+2n} {vdd} {period} {vdd} {period+2n} 0
+                  {1.5*period} 0 {1.5*period+2n} {vdd} {2*period} {vdd} {2*period+2n} 0)
Rclk clk_src clk 100

.subckt boot_cell clk vdd level=0.8
Vin  in_src 0   {level}
Rin  in_src in  50
Vdrp in     out 1m
Xnd  clk  vdd 0 0 vdd vdd clkb sky130_fd_sc_hd__nand2_1
Xinv clkb 0   0 vdd vdd clkp sky130_fd_sc_hd__inv_1
Xsw  in out clkp clkb vdd 0 bootstrap_switch
.ends boot_cell

Xb04 clk vdd boot_cell level=0.4
Xb05 clk vdd boot_cell level=0.5
Xb06 clk vdd boot_cell level=0.6
Xb07 clk vdd boot_cell level=0.7
Xb08 clk vdd boot_cell level=0.8
Xb09 clk vdd boot_cell level=0.9
Xb10 clk vdd boot_cell level=1.0
Xb11 clk vdd boot_cell level=1.1
Xb12 clk vdd boot_cell level=1.2

.control

* transmission gates over 0.4 to 1.2 V, nswitch over vcmi +-0.15 V
dc vsweep 0.3 1.3 5m
let tgate_r = 1m/abs(i(vtg))/1e3
let tgate_small_r = 1m/abs(i(vtgs))/1e3
let nswitch_r = 1m/abs(i(vns))/1e3
meas dc tgate_ron_kohm max tgate_r from=0.4 to=1.2
meas dc tgate_small_ron_kohm max tgate_small_r from=0.4 to=1.2
meas dc nswitch_ron_kohm max nswitch_r from=0.3 to=0.6

* bootstrapped switch, late in its second closed phase
tran 1n 3.9u
meas tran current_04 avg i(v.xb04.vdrp) from=3.75u to=3.8u
meas tran current_05 avg i(v.xb05.vdrp) from=3.75u to=3.8u
meas tran current_06 avg i(v.xb06.vdrp) from=3.75u to=3.8u
meas tran current_07 avg i(v.xb07.vdrp) from=3.75u to=3.8u
meas tran current_08 avg i(v.xb08.vdrp) from=3.75u to=3.8u
meas tran current_09 avg i(v.xb09.vdrp) from=3.75u to=3.8u
meas tran current_10 avg i(v.xb10.vdrp) from=3.75u to=3.8u
meas tran current_11 avg i(v.xb11.vdrp) from=3.75u to=3.8u
meas tran current_12 avg i(v.xb12.vdrp) from=3.75u to=3.8u

let boost_04 = v(xb04.xsw.gate) - v(xb04.in)
let boost_05 = v(xb05.xsw.gate) - v(xb05.in)
let boost_06 = v(xb06.xsw.gate) - v(xb06.in)
let boost_07 = v(xb07.xsw.gate) - v(xb07.in)
let boost_08 = v(xb08.xsw.gate) - v(xb08.in)
let boost_09 = v(xb09.xsw.gate) - v(xb09.in)
let boost_10 = v(xb10.xsw.gate) - v(xb10.in)
let boost_11 = v(xb11.xsw.gate) - v(xb11.in)
let boost_12 = v(xb12.xsw.gate) - v(xb12.in)
meas tran vgs_04 avg boost_04 from=3.75u to=3.8u
meas tran vgs_05 avg boost_05 from=3.75u to=3.8u
meas tran vgs_06 avg boost_06 from=3.75u to=3.8u
meas tran vgs_07 avg boost_07 from=3.75u to=3.8u
meas tran vgs_08 avg boost_08 from=3.75u to=3.8u
meas tran vgs_09 avg boost_09 from=3.75u to=3.8u
meas tran vgs_10 avg boost_10 from=3.75u to=3.8u
meas tran vgs_11 avg boost_11 from=3.75u to=3.8u
meas tran vgs_12 avg boost_12 from=3.75u to=3.8u

* worst over the levels
let currents = vector(9)
let boosts = vector(9)
let currents[0] = abs(current_04)
let currents[1] = abs(current_05)
let currents[2] = abs(current_06)
let currents[3] = abs(current_07)
let currents[4] = abs(current_08)
let currents[5] = abs(current_09)
let currents[6] = abs(current_10)
let currents[7] = abs(current_11)
let currents[8] = abs(current_12)
let boosts[0] = vgs_04
let boosts[1] = vgs_05
let boosts[2] = vgs_06
let boosts[3] = vgs_07
let boosts[4] = vgs_08
let boosts[5] = vgs_09
let boosts[6] = vgs_10
let boosts[7] = vgs_11
let boosts[8] = vgs_12
let bootstrap_ron_kohm = 1m/vecmin(currents)/1e3
let bootstrap_vgs_min_v = vecmin(boosts)
echo "bootstrap_ron_kohm = $&bootstrap_ron_kohm"
echo "bootstrap_vgs_min_v = $&bootstrap_vgs_min_v"
.endc

.end
