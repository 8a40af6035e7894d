* read.sp: read access after a read of the opposite data
* Written by benches/decks.tcl; edit the script, not this file.

.include ../cells/andret_slice.spice

* supplies
.param vpp=3.3 tsae=3n
vvdd  vdd  0 pwl(0 0 2n {vdd})
vvpp  vpp  0 pwl(0 0 2n {vpp})
vdrv  vdrv 0 pwl(0 0 2n {vdd})

* reference through its source resistance, up with the supply
vref  vrefs 0 pwl(0 0 2n {vdd-0.15})
rref  vrefs vref 1k

* inputs through kit inverters
xclk clk clk_s vdrv 0 sg13g2_inv_4
vclk clk_s 0 pwl(0 0 2n {vdd} {20e-9} {vdd} {20.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9} {vdd} {40.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9} {vdd} {60.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9} {vdd} {80.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9} {vdd} {100.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9} {vdd} {120.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9} {vdd} {140.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9} {vdd} {160.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 2n {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 2n {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 2n {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 2n {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 2n {vdd} {72e-9} {vdd} {72.1e-9} 0 {92e-9} 0 {92.1e-9} {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 2n {vdd} {32e-9} {vdd} {32.1e-9} 0 {52e-9} 0 {52.1e-9} {vdd} {72e-9} {vdd} {72.1e-9} 0 {92e-9} 0 {92.1e-9} {vdd} {112e-9} {vdd} {112.1e-9} 0 {132e-9} 0 {132.1e-9} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 2n {vdd} {52e-9} {vdd} {52.1e-9} 0 {72e-9} 0 {72.1e-9} {vdd} {92e-9} {vdd} {92.1e-9} 0 {112e-9} 0 {112.1e-9} {vdd} {132e-9} {vdd} {132.1e-9} 0 {152e-9} 0 {152.1e-9} {vdd})
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 2n {vdd} {20e-9+tsae} {vdd} {20.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9+tsae} {vdd} {40.1e-9+tsae} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9+tsae} {vdd} {60.1e-9+tsae} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9+tsae} {vdd} {80.1e-9+tsae} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9+tsae} {vdd} {100.1e-9+tsae} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9+tsae} {vdd} {120.1e-9+tsae} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9+tsae} {vdd} {140.1e-9+tsae} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9+tsae} {vdd} {160.1e-9+tsae} 0 {170e-9} 0 {170.1e-9} {vdd})

xdut clk a0 a1 a2 a3 d0 we re sae vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.save v(clk) v(vdd) v(vref) v(q0) v(xdut.xcol.xcell0.sn) v(xdut.xcol.rbl) v(xdut.saeg) v(xdut.rwl0)
.tran 0.1n 180n 0 0.5n uic

.control
run
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level/2
set half = "$&half"
meas tran one_start_clk when v(clk)=$half rise=5
let one_start = one_start_clk + 0
set one_start = "$&one_start"
meas tran one_rwl when v(xdut.rwl0)=$half rise=1 td=$one_start
meas tran one_q when v(q0)=$half rise=1 td=$one_start
let one_access_ns = (one_q - one_rwl)*1e9
meas tran one_sense when v(xdut.saeg)=$half rise=1 td=$one_start
let one_sense_at = one_sense
set one_sense_at = "$&one_sense_at"
meas tran one_rbl find v(xdut.xcol.rbl) at=$one_sense_at
meas tran one_vref find v(vref) at=$one_sense_at
let one_margin_mv = (one_vref - one_rbl)*1000
meas tran zero_start_clk when v(clk)=$half rise=7
let zero_start = zero_start_clk + 0
set zero_start = "$&zero_start"
meas tran zero_rwl when v(xdut.rwl0)=$half rise=1 td=$zero_start
meas tran zero_q when v(q0)=$half fall=1 td=$zero_start
let zero_access_ns = (zero_q - zero_rwl)*1e9
meas tran zero_sense when v(xdut.saeg)=$half rise=1 td=$zero_start
let zero_sense_at = zero_sense
set zero_sense_at = "$&zero_sense_at"
meas tran zero_rbl find v(xdut.xcol.rbl) at=$zero_sense_at
meas tran zero_vref find v(vref) at=$zero_sense_at
let zero_margin_mv = (zero_rbl - zero_vref)*1000
let access_ns = one_access_ns
if zero_access_ns gt access_ns
  let access_ns = zero_access_ns
end
let window_ns = (one_sense - one_rwl)*1e9
echo "access_ns = $&access_ns"
echo "one_access_ns = $&one_access_ns"
echo "zero_access_ns = $&zero_access_ns"
echo "one_margin_mv = $&one_margin_mv"
echo "zero_margin_mv = $&zero_margin_mv"
echo "window_ns = $&window_ns"
.endc
.end
