* window.sp: RWL delay and sense window of the slice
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
vclk clk_s 0 pwl(0 0 10n {vdd} {12e-9} {vdd} {12.1e-9} 0 {18e-9} 0 {18.1e-9} {vdd} {24e-9} {vdd} {24.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 10n {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 10n {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 10n {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 10n {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 10n {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 10n {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 10n {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 10n {vdd} {18e-9} {vdd} {18.1e-9} 0)
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 10n {vdd} {12e-9+tsae} {vdd} {12.1e-9+tsae} 0 {18e-9} 0 {18.1e-9} {vdd} {24e-9+tsae} {vdd} {24.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd})

* DN, the data of the 15 load columns, takes bit 15 of each word
xdut clk a0 a1 a2 a3 d0 d15 we re sae vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.option method=trap klu
.save v(clk) v(vdd) v(sae) v(xdut.saeg) v(xdut.rwl0)
.tran 0.1n 30n 0 0.5n uic

.control
stop when time > 15n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level max v(vdd)
let half = vdd_level/2
set half = "$&half"
meas tran read_start_clk when v(clk)=$half rise=2
let read_start = read_start_clk + 0
set read_start = "$&read_start"
meas tran read_rwl when v(xdut.rwl0)=$half rise=1 td=$read_start
meas tran read_sense when v(xdut.saeg)=$half rise=1 td=$read_start
meas tran read_pin when v(sae)=$half rise=1 td=$read_start
let rwl_delay_ns = (read_rwl - read_start)*1e9
let window_ns = (read_sense - read_rwl)*1e9
let sae_gate_ns = (read_sense - read_pin)*1e9
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "window_ns = $&window_ns"
echo "sae_gate_ns = $&sae_gate_ns"
.endc
.end
