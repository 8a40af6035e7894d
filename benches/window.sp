* window.sp: RWL delay and sense window of the slice
* ---------------------------------------------------------------------------
* window.sp         RWL delay and sense window of the slice
* ---------------------------------------------------------------------------
* Written by benches/decks.tcl; edit the script, not this file.

.include ../cells/andret_slice.spice

* KLU factors the extracted slice faster than Sparse, with the same
* printed values (design runs of read and retention).
.option klu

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
xd1 d1 d1_s vdrv 0 sg13g2_inv_1
vd1 d1_s 0 pwl(0 0 10n {vdd})
xd2 d2 d2_s vdrv 0 sg13g2_inv_1
vd2 d2_s 0 pwl(0 0 10n {vdd})
xd3 d3 d3_s vdrv 0 sg13g2_inv_1
vd3 d3_s 0 pwl(0 0 10n {vdd})
xd4 d4 d4_s vdrv 0 sg13g2_inv_1
vd4 d4_s 0 pwl(0 0 10n {vdd})
xd5 d5 d5_s vdrv 0 sg13g2_inv_1
vd5 d5_s 0 pwl(0 0 10n {vdd})
xd6 d6 d6_s vdrv 0 sg13g2_inv_1
vd6 d6_s 0 pwl(0 0 10n {vdd})
xd7 d7 d7_s vdrv 0 sg13g2_inv_1
vd7 d7_s 0 pwl(0 0 10n {vdd})
xd8 d8 d8_s vdrv 0 sg13g2_inv_1
vd8 d8_s 0 pwl(0 0 10n {vdd})
xd9 d9 d9_s vdrv 0 sg13g2_inv_1
vd9 d9_s 0 pwl(0 0 10n {vdd})
xd10 d10 d10_s vdrv 0 sg13g2_inv_1
vd10 d10_s 0 pwl(0 0 10n {vdd})
xd11 d11 d11_s vdrv 0 sg13g2_inv_1
vd11 d11_s 0 pwl(0 0 10n {vdd})
xd12 d12 d12_s vdrv 0 sg13g2_inv_1
vd12 d12_s 0 pwl(0 0 10n {vdd})
xd13 d13 d13_s vdrv 0 sg13g2_inv_1
vd13 d13_s 0 pwl(0 0 10n {vdd})
xd14 d14 d14_s vdrv 0 sg13g2_inv_1
vd14 d14_s 0 pwl(0 0 10n {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 10n {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 10n {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 10n {vdd} {18e-9} {vdd} {18.1e-9} 0)
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 10n {vdd} {12e-9+tsae} {vdd} {12.1e-9+tsae} 0 {18e-9} 0 {18.1e-9} {vdd} {24e-9+tsae} {vdd} {24.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd})

.param self_timed=0
xself_timed self_timed self_timed_s vdrv 0 sg13g2_inv_1
vself_timed self_timed_s 0 pwl(0 0 10n {vdd*(1-self_timed)})

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we re sae self_timed vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.option method=trap
.save v(clk) v(vdd) v(sae) v(xdut.saeg) v(xdut.rwl0)
.tran 0.1n 30n 0 0.5n uic

.control
stop when time > 11n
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
