* write.sp: a one written over a zero
* Written by benches/decks.tcl; edit the script, not this file.

.include ../cells/andret_slice.spice

* supplies, brought up at reltol 1e-4 (see the run below)
.option reltol=1e-4
.param vpp=3.3 tsae=3n
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvpp  vpp  0 pwl(0 0 10n {vpp})
vdrv  vdrv 0 pwl(0 0 10n {vdd})

* reference through its source resistance, up with the supply
vref  vrefs 0 pwl(0 0 10n {vdd-0.15})
rref  vrefs vref 1k

* inputs through kit inverters
xclk clk clk_s vdrv 0 sg13g2_inv_4
vclk clk_s 0 pwl(0 0 10n {vdd} {20e-9} {vdd} {20.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9} {vdd} {40.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9} {vdd} {60.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9} {vdd} {80.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 10n {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 10n {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 10n {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 10n {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 10n {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 10n {vdd})
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 10n {vdd} {20e-9+tsae} {vdd} {20.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9+tsae} {vdd} {40.1e-9+tsae} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9+tsae} {vdd} {60.1e-9+tsae} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9+tsae} {vdd} {80.1e-9+tsae} 0 {90e-9} 0 {90.1e-9} {vdd})

* DN, the data of the 15 load columns, takes bit 15 of each word
xdut clk a0 a1 a2 a3 d0 d15 we re sae vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.save v(clk) v(vdd) v(xdut.wwl0) v(xdut.xcol.sn0)
.tran 0.1n 100n 0 0.5n uic

.control
stop when time > 15n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level max v(vdd)
let half = vdd_level/2
set half = "$&half"
meas tran start_clk when v(clk)=$half rise=3
let start = start_clk + 0
set start = "$&start"
let high_end = start + 9n
set high_end = "$&high_end"
meas tran wwl_peak max v(xdut.wwl0) from=$start to=$high_end
let wwl_half = wwl_peak/2
set wwl_half = "$&wwl_half"
meas tran wwl_rise when v(xdut.wwl0)=$wwl_half rise=1 td=$start
let settle = wwl_rise + 3n
set settle = "$&settle"
meas tran sn_settled find v(xdut.xcol.sn0) at=$settle
let settle_error_mv = abs(vdd_level - sn_settled)*1000
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
