* retention.sp: three holds of hold_us with the clock stopped
* ---------------------------------------------------------------------------
* retention.sp      three holds of hold_us with the clock stopped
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
vclk clk_s 0 pwl(0 0 10n {vdd} {20e-9} {vdd} {20.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9} {vdd} {40.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9} {vdd} {60.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9} {vdd} {80.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9} {vdd} {100.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9} {vdd} {120.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9} {vdd} {140.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9} {vdd} {160.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {180e-9} {vdd} {180.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {200e-9} {vdd} {200.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {220e-9} {vdd} {220.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {240e-9} {vdd} {240.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {260e-9} {vdd} {260.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {280e-9} {vdd} {280.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {300e-9} {vdd} {300.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {320e-9} {vdd} {320.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {340e-9} {vdd} {340.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {360e-9} {vdd} {360.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {380e-9} {vdd} {380.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {400e-9} {vdd} {400.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {420e-9+1*hold_us*1e-6} {vdd} {420.1e-9+1*hold_us*1e-6} 0 {430e-9+1*hold_us*1e-6} 0 {430.1e-9+1*hold_us*1e-6} {vdd} {440e-9+1*hold_us*1e-6} {vdd} {440.1e-9+1*hold_us*1e-6} 0 {450e-9+1*hold_us*1e-6} 0 {450.1e-9+1*hold_us*1e-6} {vdd} {460e-9+1*hold_us*1e-6} {vdd} {460.1e-9+1*hold_us*1e-6} 0 {470e-9+1*hold_us*1e-6} 0 {470.1e-9+1*hold_us*1e-6} {vdd} {480e-9+1*hold_us*1e-6} {vdd} {480.1e-9+1*hold_us*1e-6} 0 {490e-9+1*hold_us*1e-6} 0 {490.1e-9+1*hold_us*1e-6} {vdd} {500e-9+1*hold_us*1e-6} {vdd} {500.1e-9+1*hold_us*1e-6} 0 {510e-9+1*hold_us*1e-6} 0 {510.1e-9+1*hold_us*1e-6} {vdd} {520e-9+2*hold_us*1e-6} {vdd} {520.1e-9+2*hold_us*1e-6} 0 {530e-9+2*hold_us*1e-6} 0 {530.1e-9+2*hold_us*1e-6} {vdd} {540e-9+2*hold_us*1e-6} {vdd} {540.1e-9+2*hold_us*1e-6} 0 {550e-9+2*hold_us*1e-6} 0 {550.1e-9+2*hold_us*1e-6} {vdd} {560e-9+2*hold_us*1e-6} {vdd} {560.1e-9+2*hold_us*1e-6} 0 {570e-9+2*hold_us*1e-6} 0 {570.1e-9+2*hold_us*1e-6} {vdd} {580e-9+2*hold_us*1e-6} {vdd} {580.1e-9+2*hold_us*1e-6} 0 {590e-9+2*hold_us*1e-6} 0 {590.1e-9+2*hold_us*1e-6} {vdd} {600e-9+2*hold_us*1e-6} {vdd} {600.1e-9+2*hold_us*1e-6} 0 {610e-9+2*hold_us*1e-6} 0 {610.1e-9+2*hold_us*1e-6} {vdd} {620e-9+3*hold_us*1e-6} {vdd} {620.1e-9+3*hold_us*1e-6} 0 {630e-9+3*hold_us*1e-6} 0 {630.1e-9+3*hold_us*1e-6} {vdd} {640e-9+3*hold_us*1e-6} {vdd} {640.1e-9+3*hold_us*1e-6} 0 {650e-9+3*hold_us*1e-6} 0 {650.1e-9+3*hold_us*1e-6} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {310e-9} {vdd} {310.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9+1*hold_us*1e-6} 0 {410.1e-9+1*hold_us*1e-6} {vdd} {490e-9+1*hold_us*1e-6} {vdd} {490.1e-9+1*hold_us*1e-6} 0 {510e-9+2*hold_us*1e-6} 0 {510.1e-9+2*hold_us*1e-6} {vdd} {590e-9+2*hold_us*1e-6} {vdd} {590.1e-9+2*hold_us*1e-6} 0 {610e-9+3*hold_us*1e-6} 0 {610.1e-9+3*hold_us*1e-6} {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {490e-9+1*hold_us*1e-6} {vdd} {490.1e-9+1*hold_us*1e-6} 0 {510e-9+2*hold_us*1e-6} 0 {510.1e-9+2*hold_us*1e-6} {vdd} {590e-9+2*hold_us*1e-6} {vdd} {590.1e-9+2*hold_us*1e-6} 0 {610e-9+3*hold_us*1e-6} 0 {610.1e-9+3*hold_us*1e-6} {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 10n {vdd} {90e-9} {vdd} {90.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {490e-9+1*hold_us*1e-6} {vdd} {490.1e-9+1*hold_us*1e-6} 0 {510e-9+2*hold_us*1e-6} 0 {510.1e-9+2*hold_us*1e-6} {vdd} {590e-9+2*hold_us*1e-6} {vdd} {590.1e-9+2*hold_us*1e-6} 0 {610e-9+3*hold_us*1e-6} 0 {610.1e-9+3*hold_us*1e-6} {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 10n {vdd} {170e-9} {vdd} {170.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {490e-9+1*hold_us*1e-6} {vdd} {490.1e-9+1*hold_us*1e-6} 0 {510e-9+2*hold_us*1e-6} 0 {510.1e-9+2*hold_us*1e-6} {vdd} {590e-9+2*hold_us*1e-6} {vdd} {590.1e-9+2*hold_us*1e-6} 0 {610e-9+3*hold_us*1e-6} 0 {610.1e-9+3*hold_us*1e-6} {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9+1*hold_us*1e-6} 0 {410.1e-9+1*hold_us*1e-6} {vdd} {470e-9+1*hold_us*1e-6} {vdd} {470.1e-9+1*hold_us*1e-6} 0 {490e-9+1*hold_us*1e-6} 0 {490.1e-9+1*hold_us*1e-6} {vdd} {530e-9+2*hold_us*1e-6} {vdd} {530.1e-9+2*hold_us*1e-6} 0 {550e-9+2*hold_us*1e-6} 0 {550.1e-9+2*hold_us*1e-6} {vdd} {590e-9+2*hold_us*1e-6} {vdd} {590.1e-9+2*hold_us*1e-6} 0 {610e-9+3*hold_us*1e-6} 0 {610.1e-9+3*hold_us*1e-6} {vdd})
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
vwe we_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {410e-9+1*hold_us*1e-6} 0 {410.1e-9+1*hold_us*1e-6} {vdd} {430e-9+1*hold_us*1e-6} {vdd} {430.1e-9+1*hold_us*1e-6} 0 {450e-9+1*hold_us*1e-6} 0 {450.1e-9+1*hold_us*1e-6} {vdd} {470e-9+1*hold_us*1e-6} {vdd} {470.1e-9+1*hold_us*1e-6} 0 {510e-9+2*hold_us*1e-6} 0 {510.1e-9+2*hold_us*1e-6} {vdd} {530e-9+2*hold_us*1e-6} {vdd} {530.1e-9+2*hold_us*1e-6} 0 {550e-9+2*hold_us*1e-6} 0 {550.1e-9+2*hold_us*1e-6} {vdd} {570e-9+2*hold_us*1e-6} {vdd} {570.1e-9+2*hold_us*1e-6} 0 {610e-9+3*hold_us*1e-6} 0 {610.1e-9+3*hold_us*1e-6} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 10n {vdd} {350e-9} {vdd} {350.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {410e-9+1*hold_us*1e-6} {vdd} {410.1e-9+1*hold_us*1e-6} 0 {430e-9+1*hold_us*1e-6} 0 {430.1e-9+1*hold_us*1e-6} {vdd} {450e-9+1*hold_us*1e-6} {vdd} {450.1e-9+1*hold_us*1e-6} 0 {470e-9+1*hold_us*1e-6} 0 {470.1e-9+1*hold_us*1e-6} {vdd} {510e-9+2*hold_us*1e-6} {vdd} {510.1e-9+2*hold_us*1e-6} 0 {530e-9+2*hold_us*1e-6} 0 {530.1e-9+2*hold_us*1e-6} {vdd} {550e-9+2*hold_us*1e-6} {vdd} {550.1e-9+2*hold_us*1e-6} 0 {570e-9+2*hold_us*1e-6} 0 {570.1e-9+2*hold_us*1e-6} {vdd} {610e-9+3*hold_us*1e-6} {vdd} {610.1e-9+3*hold_us*1e-6} 0 {630e-9+3*hold_us*1e-6} 0 {630.1e-9+3*hold_us*1e-6} {vdd})
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 10n {vdd} {20e-9+tsae} {vdd} {20.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9+tsae} {vdd} {40.1e-9+tsae} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9+tsae} {vdd} {60.1e-9+tsae} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9+tsae} {vdd} {80.1e-9+tsae} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9+tsae} {vdd} {100.1e-9+tsae} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9+tsae} {vdd} {120.1e-9+tsae} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9+tsae} {vdd} {140.1e-9+tsae} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9+tsae} {vdd} {160.1e-9+tsae} 0 {170e-9} 0 {170.1e-9} {vdd} {180e-9+tsae} {vdd} {180.1e-9+tsae} 0 {190e-9} 0 {190.1e-9} {vdd} {200e-9+tsae} {vdd} {200.1e-9+tsae} 0 {210e-9} 0 {210.1e-9} {vdd} {220e-9+tsae} {vdd} {220.1e-9+tsae} 0 {230e-9} 0 {230.1e-9} {vdd} {240e-9+tsae} {vdd} {240.1e-9+tsae} 0 {250e-9} 0 {250.1e-9} {vdd} {260e-9+tsae} {vdd} {260.1e-9+tsae} 0 {270e-9} 0 {270.1e-9} {vdd} {280e-9+tsae} {vdd} {280.1e-9+tsae} 0 {290e-9} 0 {290.1e-9} {vdd} {300e-9+tsae} {vdd} {300.1e-9+tsae} 0 {310e-9} 0 {310.1e-9} {vdd} {320e-9+tsae} {vdd} {320.1e-9+tsae} 0 {330e-9} 0 {330.1e-9} {vdd} {340e-9+tsae} {vdd} {340.1e-9+tsae} 0 {350e-9} 0 {350.1e-9} {vdd} {360e-9+tsae} {vdd} {360.1e-9+tsae} 0 {370e-9} 0 {370.1e-9} {vdd} {380e-9+tsae} {vdd} {380.1e-9+tsae} 0 {390e-9} 0 {390.1e-9} {vdd} {400e-9+tsae} {vdd} {400.1e-9+tsae} 0 {410e-9} 0 {410.1e-9} {vdd} {420e-9+1*hold_us*1e-6+tsae} {vdd} {420.1e-9+1*hold_us*1e-6+tsae} 0 {430e-9+1*hold_us*1e-6} 0 {430.1e-9+1*hold_us*1e-6} {vdd} {440e-9+1*hold_us*1e-6+tsae} {vdd} {440.1e-9+1*hold_us*1e-6+tsae} 0 {450e-9+1*hold_us*1e-6} 0 {450.1e-9+1*hold_us*1e-6} {vdd} {460e-9+1*hold_us*1e-6+tsae} {vdd} {460.1e-9+1*hold_us*1e-6+tsae} 0 {470e-9+1*hold_us*1e-6} 0 {470.1e-9+1*hold_us*1e-6} {vdd} {480e-9+1*hold_us*1e-6+tsae} {vdd} {480.1e-9+1*hold_us*1e-6+tsae} 0 {490e-9+1*hold_us*1e-6} 0 {490.1e-9+1*hold_us*1e-6} {vdd} {500e-9+1*hold_us*1e-6+tsae} {vdd} {500.1e-9+1*hold_us*1e-6+tsae} 0 {510e-9+1*hold_us*1e-6} 0 {510.1e-9+1*hold_us*1e-6} {vdd} {520e-9+2*hold_us*1e-6+tsae} {vdd} {520.1e-9+2*hold_us*1e-6+tsae} 0 {530e-9+2*hold_us*1e-6} 0 {530.1e-9+2*hold_us*1e-6} {vdd} {540e-9+2*hold_us*1e-6+tsae} {vdd} {540.1e-9+2*hold_us*1e-6+tsae} 0 {550e-9+2*hold_us*1e-6} 0 {550.1e-9+2*hold_us*1e-6} {vdd} {560e-9+2*hold_us*1e-6+tsae} {vdd} {560.1e-9+2*hold_us*1e-6+tsae} 0 {570e-9+2*hold_us*1e-6} 0 {570.1e-9+2*hold_us*1e-6} {vdd} {580e-9+2*hold_us*1e-6+tsae} {vdd} {580.1e-9+2*hold_us*1e-6+tsae} 0 {590e-9+2*hold_us*1e-6} 0 {590.1e-9+2*hold_us*1e-6} {vdd} {600e-9+2*hold_us*1e-6+tsae} {vdd} {600.1e-9+2*hold_us*1e-6+tsae} 0 {610e-9+2*hold_us*1e-6} 0 {610.1e-9+2*hold_us*1e-6} {vdd} {620e-9+3*hold_us*1e-6+tsae} {vdd} {620.1e-9+3*hold_us*1e-6+tsae} 0 {630e-9+3*hold_us*1e-6} 0 {630.1e-9+3*hold_us*1e-6} {vdd} {640e-9+3*hold_us*1e-6+tsae} {vdd} {640.1e-9+3*hold_us*1e-6+tsae} 0 {650e-9+3*hold_us*1e-6} 0 {650.1e-9+3*hold_us*1e-6} {vdd})

.param self_timed=0
xself_timed self_timed self_timed_s vdrv 0 sg13g2_inv_1
vself_timed self_timed_s 0 pwl(0 0 10n {vdd*(1-self_timed)})

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we re sae self_timed vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.param hold_us=10

* copy of MR for its threshold, 100 nA times W/L at VDS = VDD
vmrt  vdd  mrt_d 0
vmrg  mrt_g 0 pwl(0 0 20n 0 220n 1)
xmrt  mrt_d mrt_g 0 0 sg13_lv_nmos w=0.4u l=0.13u

.save v(clk) v(vdd) v(vref) v(q0) v(xdut.xcol.sn0) v(xdut.xcol.rbl) v(xdut.xcol.vrefl) v(xdut.xcol.xsa_outa) v(xdut.xcol.xsa_outb) v(xdut.saeg) v(xdut.rwl0) v(mrt_g) i(vmrt)
.tran 0.1n {660e-9+3*hold_us*1e-6} 0 100n uic

.control
stop when time > 15n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level max v(vdd)
let half = vdd_level/2
set half = "$&half"
let read_errors = 0
meas tran zero_among_ones_park_clk when v(clk)=$half rise=20
let zero_among_ones_park = zero_among_ones_park_clk + 19n
set zero_among_ones_park = "$&zero_among_ones_park"
meas tran zero_among_ones_start_clk when v(clk)=$half rise=21
let zero_among_ones_start = zero_among_ones_start_clk + 0
set zero_among_ones_start = "$&zero_among_ones_start"
let zero_among_ones_end = zero_among_ones_start - 0.5n
set zero_among_ones_end = "$&zero_among_ones_end"
meas tran zero_among_ones_before find v(xdut.xcol.sn0) at=$zero_among_ones_park
meas tran zero_among_ones_after find v(xdut.xcol.sn0) at=$zero_among_ones_end
let zero_among_ones_judge = zero_among_ones_start + 19n
set zero_among_ones_judge = "$&zero_among_ones_judge"
meas tran zero_among_ones_q find v(q0) at=$zero_among_ones_judge
let read_errors = read_errors + (zero_among_ones_q gt 0.3*vdd_level)
meas tran zero_among_ones_peak max v(xdut.xcol.sn0) from=$zero_among_ones_start to=$zero_among_ones_judge
let zero_among_ones_peak_mv = zero_among_ones_peak*1000
meas tran zero_among_ones_sense when v(xdut.saeg)=$half rise=1 td=$zero_among_ones_start
let zero_among_ones_sense_at = zero_among_ones_sense
set zero_among_ones_sense_at = "$&zero_among_ones_sense_at"
meas tran zero_among_ones_margin_rbl find v(xdut.xcol.rbl) at=$zero_among_ones_sense_at
meas tran zero_among_ones_margin_ref find v(vref) at=$zero_among_ones_sense_at
let zero_among_ones_margin_mv = (zero_among_ones_margin_rbl - zero_among_ones_margin_ref)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran zero_among_ones_part when latch_split=$tenth rise=1 td=$zero_among_ones_sense_at
let zero_among_ones_part_at = zero_among_ones_part
set zero_among_ones_part_at = "$&zero_among_ones_part_at"
meas tran zero_among_ones_input_rbl find v(xdut.xcol.rbl) at=$zero_among_ones_part_at
meas tran zero_among_ones_input_ref find v(xdut.xcol.vrefl) at=$zero_among_ones_part_at
let zero_among_ones_input_mv = (zero_among_ones_input_rbl - zero_among_ones_input_ref)*1000
meas tran one_park_clk when v(clk)=$half rise=25
let one_park = one_park_clk + 19n
set one_park = "$&one_park"
meas tran one_start_clk when v(clk)=$half rise=26
let one_start = one_start_clk + 0
set one_start = "$&one_start"
let one_end = one_start - 0.5n
set one_end = "$&one_end"
meas tran one_before find v(xdut.xcol.sn0) at=$one_park
meas tran one_after find v(xdut.xcol.sn0) at=$one_end
let one_judge = one_start + 19n
set one_judge = "$&one_judge"
meas tran one_q find v(q0) at=$one_judge
let read_errors = read_errors + (one_q lt 0.7*vdd_level)
meas tran one_sense when v(xdut.saeg)=$half rise=1 td=$one_start
let one_sense_at = one_sense
set one_sense_at = "$&one_sense_at"
meas tran one_margin_rbl find v(xdut.xcol.rbl) at=$one_sense_at
meas tran one_margin_ref find v(vref) at=$one_sense_at
let one_margin_mv = (one_margin_ref - one_margin_rbl)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran one_part when latch_split=$tenth rise=1 td=$one_sense_at
let one_part_at = one_part
set one_part_at = "$&one_part_at"
meas tran one_input_rbl find v(xdut.xcol.rbl) at=$one_part_at
meas tran one_input_ref find v(xdut.xcol.vrefl) at=$one_part_at
let one_input_mv = (one_input_ref - one_input_rbl)*1000
meas tran zero_park_clk when v(clk)=$half rise=30
let zero_park = zero_park_clk + 19n
set zero_park = "$&zero_park"
meas tran zero_start_clk when v(clk)=$half rise=31
let zero_start = zero_start_clk + 0
set zero_start = "$&zero_start"
let zero_end = zero_start - 0.5n
set zero_end = "$&zero_end"
meas tran zero_before find v(xdut.xcol.sn0) at=$zero_park
meas tran zero_after find v(xdut.xcol.sn0) at=$zero_end
let zero_judge = zero_start + 19n
set zero_judge = "$&zero_judge"
meas tran zero_q find v(q0) at=$zero_judge
let read_errors = read_errors + (zero_q gt 0.3*vdd_level)
meas tran zero_peak max v(xdut.xcol.sn0) from=$zero_start to=$zero_judge
let zero_peak_mv = zero_peak*1000
meas tran zero_sense when v(xdut.saeg)=$half rise=1 td=$zero_start
let zero_sense_at = zero_sense
set zero_sense_at = "$&zero_sense_at"
meas tran zero_margin_rbl find v(xdut.xcol.rbl) at=$zero_sense_at
meas tran zero_margin_ref find v(vref) at=$zero_sense_at
let zero_margin_mv = (zero_margin_rbl - zero_margin_ref)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran zero_part when latch_split=$tenth rise=1 td=$zero_sense_at
let zero_part_at = zero_part
set zero_part_at = "$&zero_part_at"
meas tran zero_input_rbl find v(xdut.xcol.rbl) at=$zero_part_at
meas tran zero_input_ref find v(xdut.xcol.vrefl) at=$zero_part_at
let zero_input_mv = (zero_input_rbl - zero_input_ref)*1000
let one_droop_mv = (one_before - one_after)*1000
let zero_rise_mv = (zero_after - zero_before)*1000
let zero_among_ones_rise_mv = (zero_among_ones_after - zero_among_ones_before)*1000
let input_mv = one_input_mv
if zero_input_mv lt input_mv
  let input_mv = zero_input_mv
end
if zero_among_ones_input_mv lt input_mv
  let input_mv = zero_among_ones_input_mv
end
meas tran mr_on when i(vmrt)=3.076923076923077e-7 rise=1
set mr_on = "$&mr_on"
meas tran mr_threshold find v(mrt_g) at=$mr_on
let mr_threshold_mv = mr_threshold*1000
let zero_peak_worst_mv = zero_peak_mv
if zero_among_ones_peak_mv gt zero_peak_worst_mv
  let zero_peak_worst_mv = zero_among_ones_peak_mv
end
let kick_margin_mv = mr_threshold_mv - 51 - zero_peak_worst_mv
echo "read_errors = $&read_errors"
echo "one_droop_mv = $&one_droop_mv"
echo "zero_rise_mv = $&zero_rise_mv"
echo "zero_among_ones_rise_mv = $&zero_among_ones_rise_mv"
echo "one_after = $&one_after"
echo "zero_after = $&zero_after"
echo "zero_among_ones_after = $&zero_among_ones_after"
echo "zero_peak_mv = $&zero_peak_mv"
echo "zero_among_ones_peak_mv = $&zero_among_ones_peak_mv"
echo "mr_threshold_mv = $&mr_threshold_mv"
echo "kick_margin_mv = $&kick_margin_mv"
echo "one_margin_mv = $&one_margin_mv"
echo "zero_margin_mv = $&zero_margin_mv"
echo "zero_among_ones_margin_mv = $&zero_among_ones_margin_mv"
echo "one_input_mv = $&one_input_mv"
echo "zero_input_mv = $&zero_input_mv"
echo "zero_among_ones_input_mv = $&zero_among_ones_input_mv"
echo "input_mv = $&input_mv"
.endc
.end
