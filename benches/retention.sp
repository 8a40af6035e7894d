* retention.sp: three holds of hold_us with the clock stopped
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
vclk clk_s 0 pwl(0 0 2n {vdd} {20e-9} {vdd} {20.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9} {vdd} {40.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9} {vdd} {60.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9} {vdd} {80.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9} {vdd} {100.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9+1*hold_us*1e-6} {vdd} {120.1e-9+1*hold_us*1e-6} 0 {130e-9+1*hold_us*1e-6} 0 {130.1e-9+1*hold_us*1e-6} {vdd} {140e-9+1*hold_us*1e-6} {vdd} {140.1e-9+1*hold_us*1e-6} 0 {150e-9+1*hold_us*1e-6} 0 {150.1e-9+1*hold_us*1e-6} {vdd} {160e-9+1*hold_us*1e-6} {vdd} {160.1e-9+1*hold_us*1e-6} 0 {170e-9+1*hold_us*1e-6} 0 {170.1e-9+1*hold_us*1e-6} {vdd} {180e-9+1*hold_us*1e-6} {vdd} {180.1e-9+1*hold_us*1e-6} 0 {190e-9+1*hold_us*1e-6} 0 {190.1e-9+1*hold_us*1e-6} {vdd} {200e-9+1*hold_us*1e-6} {vdd} {200.1e-9+1*hold_us*1e-6} 0 {210e-9+1*hold_us*1e-6} 0 {210.1e-9+1*hold_us*1e-6} {vdd} {220e-9+2*hold_us*1e-6} {vdd} {220.1e-9+2*hold_us*1e-6} 0 {230e-9+2*hold_us*1e-6} 0 {230.1e-9+2*hold_us*1e-6} {vdd} {240e-9+2*hold_us*1e-6} {vdd} {240.1e-9+2*hold_us*1e-6} 0 {250e-9+2*hold_us*1e-6} 0 {250.1e-9+2*hold_us*1e-6} {vdd} {260e-9+2*hold_us*1e-6} {vdd} {260.1e-9+2*hold_us*1e-6} 0 {270e-9+2*hold_us*1e-6} 0 {270.1e-9+2*hold_us*1e-6} {vdd} {280e-9+2*hold_us*1e-6} {vdd} {280.1e-9+2*hold_us*1e-6} 0 {290e-9+2*hold_us*1e-6} 0 {290.1e-9+2*hold_us*1e-6} {vdd} {300e-9+2*hold_us*1e-6} {vdd} {300.1e-9+2*hold_us*1e-6} 0 {310e-9+2*hold_us*1e-6} 0 {310.1e-9+2*hold_us*1e-6} {vdd} {320e-9+3*hold_us*1e-6} {vdd} {320.1e-9+3*hold_us*1e-6} 0 {330e-9+3*hold_us*1e-6} 0 {330.1e-9+3*hold_us*1e-6} {vdd} {340e-9+3*hold_us*1e-6} {vdd} {340.1e-9+3*hold_us*1e-6} 0 {350e-9+3*hold_us*1e-6} 0 {350.1e-9+3*hold_us*1e-6} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 2n {vdd} {92e-9} {vdd} {92.1e-9} 0 {112e-9+1*hold_us*1e-6} 0 {112.1e-9+1*hold_us*1e-6} {vdd} {192e-9+1*hold_us*1e-6} {vdd} {192.1e-9+1*hold_us*1e-6} 0 {212e-9+2*hold_us*1e-6} 0 {212.1e-9+2*hold_us*1e-6} {vdd} {292e-9+2*hold_us*1e-6} {vdd} {292.1e-9+2*hold_us*1e-6} 0 {312e-9+3*hold_us*1e-6} 0 {312.1e-9+3*hold_us*1e-6} {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 2n {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 2n {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 2n {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 2n {vdd} {32e-9} {vdd} {32.1e-9} 0 {52e-9} 0 {52.1e-9} {vdd} {92e-9} {vdd} {92.1e-9} 0 {112e-9+1*hold_us*1e-6} 0 {112.1e-9+1*hold_us*1e-6} {vdd} {172e-9+1*hold_us*1e-6} {vdd} {172.1e-9+1*hold_us*1e-6} 0 {192e-9+1*hold_us*1e-6} 0 {192.1e-9+1*hold_us*1e-6} {vdd} {232e-9+2*hold_us*1e-6} {vdd} {232.1e-9+2*hold_us*1e-6} 0 {252e-9+2*hold_us*1e-6} 0 {252.1e-9+2*hold_us*1e-6} {vdd} {292e-9+2*hold_us*1e-6} {vdd} {292.1e-9+2*hold_us*1e-6} 0 {312e-9+3*hold_us*1e-6} 0 {312.1e-9+3*hold_us*1e-6} {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 2n {vdd} {32e-9} {vdd} {32.1e-9} 0 {52e-9} 0 {52.1e-9} {vdd} {72e-9} {vdd} {72.1e-9} 0 {112e-9+1*hold_us*1e-6} 0 {112.1e-9+1*hold_us*1e-6} {vdd} {132e-9+1*hold_us*1e-6} {vdd} {132.1e-9+1*hold_us*1e-6} 0 {152e-9+1*hold_us*1e-6} 0 {152.1e-9+1*hold_us*1e-6} {vdd} {172e-9+1*hold_us*1e-6} {vdd} {172.1e-9+1*hold_us*1e-6} 0 {212e-9+2*hold_us*1e-6} 0 {212.1e-9+2*hold_us*1e-6} {vdd} {232e-9+2*hold_us*1e-6} {vdd} {232.1e-9+2*hold_us*1e-6} 0 {252e-9+2*hold_us*1e-6} 0 {252.1e-9+2*hold_us*1e-6} {vdd} {272e-9+2*hold_us*1e-6} {vdd} {272.1e-9+2*hold_us*1e-6} 0 {312e-9+3*hold_us*1e-6} 0 {312.1e-9+3*hold_us*1e-6} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 2n {vdd} {52e-9} {vdd} {52.1e-9} 0 {72e-9} 0 {72.1e-9} {vdd} {112e-9+1*hold_us*1e-6} {vdd} {112.1e-9+1*hold_us*1e-6} 0 {132e-9+1*hold_us*1e-6} 0 {132.1e-9+1*hold_us*1e-6} {vdd} {152e-9+1*hold_us*1e-6} {vdd} {152.1e-9+1*hold_us*1e-6} 0 {172e-9+1*hold_us*1e-6} 0 {172.1e-9+1*hold_us*1e-6} {vdd} {212e-9+2*hold_us*1e-6} {vdd} {212.1e-9+2*hold_us*1e-6} 0 {232e-9+2*hold_us*1e-6} 0 {232.1e-9+2*hold_us*1e-6} {vdd} {252e-9+2*hold_us*1e-6} {vdd} {252.1e-9+2*hold_us*1e-6} 0 {272e-9+2*hold_us*1e-6} 0 {272.1e-9+2*hold_us*1e-6} {vdd} {312e-9+3*hold_us*1e-6} {vdd} {312.1e-9+3*hold_us*1e-6} 0 {332e-9+3*hold_us*1e-6} 0 {332.1e-9+3*hold_us*1e-6} {vdd})
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 2n {vdd} {20e-9+tsae} {vdd} {20.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9+tsae} {vdd} {40.1e-9+tsae} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9+tsae} {vdd} {60.1e-9+tsae} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9+tsae} {vdd} {80.1e-9+tsae} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9+tsae} {vdd} {100.1e-9+tsae} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9+1*hold_us*1e-6+tsae} {vdd} {120.1e-9+1*hold_us*1e-6+tsae} 0 {130e-9+1*hold_us*1e-6} 0 {130.1e-9+1*hold_us*1e-6} {vdd} {140e-9+1*hold_us*1e-6+tsae} {vdd} {140.1e-9+1*hold_us*1e-6+tsae} 0 {150e-9+1*hold_us*1e-6} 0 {150.1e-9+1*hold_us*1e-6} {vdd} {160e-9+1*hold_us*1e-6+tsae} {vdd} {160.1e-9+1*hold_us*1e-6+tsae} 0 {170e-9+1*hold_us*1e-6} 0 {170.1e-9+1*hold_us*1e-6} {vdd} {180e-9+1*hold_us*1e-6+tsae} {vdd} {180.1e-9+1*hold_us*1e-6+tsae} 0 {190e-9+1*hold_us*1e-6} 0 {190.1e-9+1*hold_us*1e-6} {vdd} {200e-9+1*hold_us*1e-6+tsae} {vdd} {200.1e-9+1*hold_us*1e-6+tsae} 0 {210e-9+1*hold_us*1e-6} 0 {210.1e-9+1*hold_us*1e-6} {vdd} {220e-9+2*hold_us*1e-6+tsae} {vdd} {220.1e-9+2*hold_us*1e-6+tsae} 0 {230e-9+2*hold_us*1e-6} 0 {230.1e-9+2*hold_us*1e-6} {vdd} {240e-9+2*hold_us*1e-6+tsae} {vdd} {240.1e-9+2*hold_us*1e-6+tsae} 0 {250e-9+2*hold_us*1e-6} 0 {250.1e-9+2*hold_us*1e-6} {vdd} {260e-9+2*hold_us*1e-6+tsae} {vdd} {260.1e-9+2*hold_us*1e-6+tsae} 0 {270e-9+2*hold_us*1e-6} 0 {270.1e-9+2*hold_us*1e-6} {vdd} {280e-9+2*hold_us*1e-6+tsae} {vdd} {280.1e-9+2*hold_us*1e-6+tsae} 0 {290e-9+2*hold_us*1e-6} 0 {290.1e-9+2*hold_us*1e-6} {vdd} {300e-9+2*hold_us*1e-6+tsae} {vdd} {300.1e-9+2*hold_us*1e-6+tsae} 0 {310e-9+2*hold_us*1e-6} 0 {310.1e-9+2*hold_us*1e-6} {vdd} {320e-9+3*hold_us*1e-6+tsae} {vdd} {320.1e-9+3*hold_us*1e-6+tsae} 0 {330e-9+3*hold_us*1e-6} 0 {330.1e-9+3*hold_us*1e-6} {vdd} {340e-9+3*hold_us*1e-6+tsae} {vdd} {340.1e-9+3*hold_us*1e-6+tsae} 0 {350e-9+3*hold_us*1e-6} 0 {350.1e-9+3*hold_us*1e-6} {vdd})

xdut clk a0 a1 a2 a3 d0 we re sae vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.param hold_us=10

* cells 1 to 15 of the column start as freshly written ones
.ic v(xdut.xcol.xcell1.sn)={vdd}
.ic v(xdut.xcol.xcell2.sn)={vdd}
.ic v(xdut.xcol.xcell3.sn)={vdd}
.ic v(xdut.xcol.xcell4.sn)={vdd}
.ic v(xdut.xcol.xcell5.sn)={vdd}
.ic v(xdut.xcol.xcell6.sn)={vdd}
.ic v(xdut.xcol.xcell7.sn)={vdd}
.ic v(xdut.xcol.xcell8.sn)={vdd}
.ic v(xdut.xcol.xcell9.sn)={vdd}
.ic v(xdut.xcol.xcell10.sn)={vdd}
.ic v(xdut.xcol.xcell11.sn)={vdd}
.ic v(xdut.xcol.xcell12.sn)={vdd}
.ic v(xdut.xcol.xcell13.sn)={vdd}
.ic v(xdut.xcol.xcell14.sn)={vdd}
.ic v(xdut.xcol.xcell15.sn)={vdd}

.save v(clk) v(vdd) v(vref) v(q0) v(xdut.xcol.xcell0.sn) v(xdut.xcol.rbl) v(xdut.saeg) v(xdut.rwl0)
.tran 0.1n {360e-9+3*hold_us*1e-6} 0 20n uic

.control
run
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level/2
set half = "$&half"
let read_errors = 0
meas tran zero_among_ones_park_clk when v(clk)=$half rise=5
let zero_among_ones_park = zero_among_ones_park_clk + 19n
set zero_among_ones_park = "$&zero_among_ones_park"
meas tran zero_among_ones_start_clk when v(clk)=$half rise=6
let zero_among_ones_start = zero_among_ones_start_clk + 0
set zero_among_ones_start = "$&zero_among_ones_start"
let zero_among_ones_end = zero_among_ones_start - 0.5n
set zero_among_ones_end = "$&zero_among_ones_end"
meas tran zero_among_ones_before find v(xdut.xcol.xcell0.sn) at=$zero_among_ones_park
meas tran zero_among_ones_after find v(xdut.xcol.xcell0.sn) at=$zero_among_ones_end
let zero_among_ones_judge = zero_among_ones_start + 19n
set zero_among_ones_judge = "$&zero_among_ones_judge"
meas tran zero_among_ones_q find v(q0) at=$zero_among_ones_judge
let read_errors = read_errors + (zero_among_ones_q gt 0.3*vdd_level)
meas tran zero_among_ones_peak max v(xdut.xcol.xcell0.sn) from=$zero_among_ones_start to=$zero_among_ones_judge
let zero_among_ones_peak_mv = zero_among_ones_peak*1000
meas tran zero_among_ones_sense when v(xdut.saeg)=$half rise=1 td=$zero_among_ones_start
let zero_among_ones_sense_at = zero_among_ones_sense
set zero_among_ones_sense_at = "$&zero_among_ones_sense_at"
meas tran zero_among_ones_rbl find v(xdut.xcol.rbl) at=$zero_among_ones_sense_at
meas tran zero_among_ones_vref find v(vref) at=$zero_among_ones_sense_at
let zero_among_ones_margin_mv = (zero_among_ones_rbl - zero_among_ones_vref)*1000
meas tran one_park_clk when v(clk)=$half rise=10
let one_park = one_park_clk + 19n
set one_park = "$&one_park"
meas tran one_start_clk when v(clk)=$half rise=11
let one_start = one_start_clk + 0
set one_start = "$&one_start"
let one_end = one_start - 0.5n
set one_end = "$&one_end"
meas tran one_before find v(xdut.xcol.xcell0.sn) at=$one_park
meas tran one_after find v(xdut.xcol.xcell0.sn) at=$one_end
let one_judge = one_start + 19n
set one_judge = "$&one_judge"
meas tran one_q find v(q0) at=$one_judge
let read_errors = read_errors + (one_q lt 0.7*vdd_level)
meas tran one_sense when v(xdut.saeg)=$half rise=1 td=$one_start
let one_sense_at = one_sense
set one_sense_at = "$&one_sense_at"
meas tran one_rbl find v(xdut.xcol.rbl) at=$one_sense_at
meas tran one_vref find v(vref) at=$one_sense_at
let one_margin_mv = (one_vref - one_rbl)*1000
meas tran zero_park_clk when v(clk)=$half rise=15
let zero_park = zero_park_clk + 19n
set zero_park = "$&zero_park"
meas tran zero_start_clk when v(clk)=$half rise=16
let zero_start = zero_start_clk + 0
set zero_start = "$&zero_start"
let zero_end = zero_start - 0.5n
set zero_end = "$&zero_end"
meas tran zero_before find v(xdut.xcol.xcell0.sn) at=$zero_park
meas tran zero_after find v(xdut.xcol.xcell0.sn) at=$zero_end
let zero_judge = zero_start + 19n
set zero_judge = "$&zero_judge"
meas tran zero_q find v(q0) at=$zero_judge
let read_errors = read_errors + (zero_q gt 0.3*vdd_level)
meas tran zero_peak max v(xdut.xcol.xcell0.sn) from=$zero_start to=$zero_judge
let zero_peak_mv = zero_peak*1000
meas tran zero_sense when v(xdut.saeg)=$half rise=1 td=$zero_start
let zero_sense_at = zero_sense
set zero_sense_at = "$&zero_sense_at"
meas tran zero_rbl find v(xdut.xcol.rbl) at=$zero_sense_at
meas tran zero_vref find v(vref) at=$zero_sense_at
let zero_margin_mv = (zero_rbl - zero_vref)*1000
let one_droop_mv = (one_before - one_after)*1000
let zero_rise_mv = (zero_after - zero_before)*1000
let zero_among_ones_rise_mv = (zero_among_ones_after - zero_among_ones_before)*1000
echo "read_errors = $&read_errors"
echo "one_droop_mv = $&one_droop_mv"
echo "zero_rise_mv = $&zero_rise_mv"
echo "zero_among_ones_rise_mv = $&zero_among_ones_rise_mv"
echo "one_after = $&one_after"
echo "zero_after = $&zero_after"
echo "zero_among_ones_after = $&zero_among_ones_after"
echo "zero_peak_mv = $&zero_peak_mv"
echo "zero_among_ones_peak_mv = $&zero_among_ones_peak_mv"
echo "one_margin_mv = $&one_margin_mv"
echo "zero_margin_mv = $&zero_margin_mv"
echo "zero_among_ones_margin_mv = $&zero_among_ones_margin_mv"
.endc
.end
