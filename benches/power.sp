* power.sp: macro power at 50 MHz, alternating write and read
* ---------------------------------------------------------------------------
* power.sp          macro power at 50 MHz, alternating write and read
* ---------------------------------------------------------------------------
* Written by benches/decks.tcl; edit the script, not this file.

.include ../cells/andret_macro.spice

* The run stays on gear with a 0.5 ns step limit. The trapezoidal rule,
* damped or not, and a 2 ns limit, each faster, stopped the pattern bench
* at one corner or another with a time step too small once the column
* and row were extracted. KLU takes the same time points as Sparse on
* the macro's 12,000 equations and factors them in a fifth of the time.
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
vclk clk_s 0 pwl(0 0 10n {vdd} {20e-9} {vdd} {20.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9} {vdd} {40.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9} {vdd} {60.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9} {vdd} {80.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9} {vdd} {100.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9} {vdd} {120.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9} {vdd} {140.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9} {vdd} {160.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {180e-9} {vdd} {180.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {200e-9} {vdd} {200.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {220e-9} {vdd} {220.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {240e-9} {vdd} {240.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {260e-9} {vdd} {260.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {280e-9} {vdd} {280.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {300e-9} {vdd} {300.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {320e-9} {vdd} {320.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {340e-9} {vdd} {340.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {360e-9} {vdd} {360.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {380e-9} {vdd} {380.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {400e-9} {vdd} {400.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {420e-9} {vdd} {420.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd} {440e-9} {vdd} {440.1e-9} 0 {450e-9} 0 {450.1e-9} {vdd} {460e-9} {vdd} {460.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd} {480e-9} {vdd} {480.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd} {500e-9} {vdd} {500.1e-9} 0 {510e-9} 0 {510.1e-9} {vdd} {520e-9} {vdd} {520.1e-9} 0 {530e-9} 0 {530.1e-9} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {310e-9} {vdd} {310.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {350e-9} {vdd} {350.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {430e-9} {vdd} {430.1e-9} 0 {450e-9} 0 {450.1e-9} {vdd} {470e-9} {vdd} {470.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {310e-9} {vdd} {310.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {350e-9} {vdd} {350.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {430e-9} {vdd} {430.1e-9} 0 {450e-9} 0 {450.1e-9} {vdd} {470e-9} {vdd} {470.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {310e-9} {vdd} {310.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {350e-9} {vdd} {350.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {430e-9} {vdd} {430.1e-9} 0 {450e-9} 0 {450.1e-9} {vdd} {470e-9} {vdd} {470.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {310e-9} {vdd} {310.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {350e-9} {vdd} {350.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {430e-9} {vdd} {430.1e-9} 0 {450e-9} 0 {450.1e-9} {vdd} {470e-9} {vdd} {470.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd1 d1 d1_s vdrv 0 sg13g2_inv_1
vd1 d1_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd2 d2 d2_s vdrv 0 sg13g2_inv_1
vd2 d2_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd3 d3 d3_s vdrv 0 sg13g2_inv_1
vd3 d3_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd4 d4 d4_s vdrv 0 sg13g2_inv_1
vd4 d4_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd5 d5 d5_s vdrv 0 sg13g2_inv_1
vd5 d5_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd6 d6 d6_s vdrv 0 sg13g2_inv_1
vd6 d6_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd7 d7 d7_s vdrv 0 sg13g2_inv_1
vd7 d7_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd8 d8 d8_s vdrv 0 sg13g2_inv_1
vd8 d8_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd9 d9 d9_s vdrv 0 sg13g2_inv_1
vd9 d9_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd10 d10 d10_s vdrv 0 sg13g2_inv_1
vd10 d10_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd11 d11 d11_s vdrv 0 sg13g2_inv_1
vd11 d11_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd12 d12 d12_s vdrv 0 sg13g2_inv_1
vd12 d12_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd13 d13 d13_s vdrv 0 sg13g2_inv_1
vd13 d13_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xd14 d14 d14_s vdrv 0 sg13g2_inv_1
vd14 d14_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {290e-9} {vdd} {290.1e-9} 0 {310e-9} 0 {310.1e-9} {vdd} {330e-9} {vdd} {330.1e-9} 0 {350e-9} 0 {350.1e-9} {vdd} {370e-9} {vdd} {370.1e-9} 0 {390e-9} 0 {390.1e-9} {vdd} {410e-9} {vdd} {410.1e-9} 0 {430e-9} 0 {430.1e-9} {vdd} {450e-9} {vdd} {450.1e-9} 0 {470e-9} 0 {470.1e-9} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 10n {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd} {310e-9} {vdd} {310.1e-9} 0 {330e-9} 0 {330.1e-9} {vdd} {350e-9} {vdd} {350.1e-9} 0 {370e-9} 0 {370.1e-9} {vdd} {390e-9} {vdd} {390.1e-9} 0 {410e-9} 0 {410.1e-9} {vdd} {430e-9} {vdd} {430.1e-9} 0 {450e-9} 0 {450.1e-9} {vdd} {470e-9} {vdd} {470.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd})
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 10n {vdd} {20e-9+tsae} {vdd} {20.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9+tsae} {vdd} {40.1e-9+tsae} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9+tsae} {vdd} {60.1e-9+tsae} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9+tsae} {vdd} {80.1e-9+tsae} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9+tsae} {vdd} {100.1e-9+tsae} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9+tsae} {vdd} {120.1e-9+tsae} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9+tsae} {vdd} {140.1e-9+tsae} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9+tsae} {vdd} {160.1e-9+tsae} 0 {170e-9} 0 {170.1e-9} {vdd} {180e-9+tsae} {vdd} {180.1e-9+tsae} 0 {190e-9} 0 {190.1e-9} {vdd} {200e-9+tsae} {vdd} {200.1e-9+tsae} 0 {210e-9} 0 {210.1e-9} {vdd} {220e-9+tsae} {vdd} {220.1e-9+tsae} 0 {230e-9} 0 {230.1e-9} {vdd} {240e-9+tsae} {vdd} {240.1e-9+tsae} 0 {250e-9} 0 {250.1e-9} {vdd} {260e-9+tsae} {vdd} {260.1e-9+tsae} 0 {270e-9} 0 {270.1e-9} {vdd} {280e-9+tsae} {vdd} {280.1e-9+tsae} 0 {290e-9} 0 {290.1e-9} {vdd} {300e-9+tsae} {vdd} {300.1e-9+tsae} 0 {310e-9} 0 {310.1e-9} {vdd} {320e-9+tsae} {vdd} {320.1e-9+tsae} 0 {330e-9} 0 {330.1e-9} {vdd} {340e-9+tsae} {vdd} {340.1e-9+tsae} 0 {350e-9} 0 {350.1e-9} {vdd} {360e-9+tsae} {vdd} {360.1e-9+tsae} 0 {370e-9} 0 {370.1e-9} {vdd} {380e-9+tsae} {vdd} {380.1e-9+tsae} 0 {390e-9} 0 {390.1e-9} {vdd} {400e-9+tsae} {vdd} {400.1e-9+tsae} 0 {410e-9} 0 {410.1e-9} {vdd} {420e-9+tsae} {vdd} {420.1e-9+tsae} 0 {430e-9} 0 {430.1e-9} {vdd} {440e-9+tsae} {vdd} {440.1e-9+tsae} 0 {450e-9} 0 {450.1e-9} {vdd} {460e-9+tsae} {vdd} {460.1e-9+tsae} 0 {470e-9} 0 {470.1e-9} {vdd} {480e-9+tsae} {vdd} {480.1e-9+tsae} 0 {490e-9} 0 {490.1e-9} {vdd} {500e-9+tsae} {vdd} {500.1e-9+tsae} 0 {510e-9} 0 {510.1e-9} {vdd} {520e-9+tsae} {vdd} {520.1e-9+tsae} 0 {530e-9} 0 {530.1e-9} {vdd})

xself_timed self_timed self_timed_s vdrv 0 sg13g2_inv_1
vself_timed self_timed_s 0 pwl(0 0 10n {vdd} {270e-9} {vdd} {270.1e-9} 0 {490e-9} 0 {490.1e-9} {vdd})

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we re sae self_timed vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vpp 0 andret_macro

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f
xbq1 q1_o q1 vdrv 0 sg13g2_buf_1
cbq1 q1_o 0 10f
xbq2 q2_o q2 vdrv 0 sg13g2_buf_1
cbq2 q2_o 0 10f
xbq3 q3_o q3 vdrv 0 sg13g2_buf_1
cbq3 q3_o 0 10f
xbq4 q4_o q4 vdrv 0 sg13g2_buf_1
cbq4 q4_o 0 10f
xbq5 q5_o q5 vdrv 0 sg13g2_buf_1
cbq5 q5_o 0 10f
xbq6 q6_o q6 vdrv 0 sg13g2_buf_1
cbq6 q6_o 0 10f
xbq7 q7_o q7 vdrv 0 sg13g2_buf_1
cbq7 q7_o 0 10f
xbq8 q8_o q8 vdrv 0 sg13g2_buf_1
cbq8 q8_o 0 10f
xbq9 q9_o q9 vdrv 0 sg13g2_buf_1
cbq9 q9_o 0 10f
xbq10 q10_o q10 vdrv 0 sg13g2_buf_1
cbq10 q10_o 0 10f
xbq11 q11_o q11 vdrv 0 sg13g2_buf_1
cbq11 q11_o 0 10f
xbq12 q12_o q12 vdrv 0 sg13g2_buf_1
cbq12 q12_o 0 10f
xbq13 q13_o q13 vdrv 0 sg13g2_buf_1
cbq13 q13_o 0 10f
xbq14 q14_o q14 vdrv 0 sg13g2_buf_1
cbq14 q14_o 0 10f
xbq15 q15_o q15 vdrv 0 sg13g2_buf_1
cbq15 q15_o 0 10f

.save v(clk) v(vdd) v(vpp) v(vrefs) i(vvdd) i(vvpp) i(vref)
.tran 0.1n 540n 0 0.5n uic

.control
stop when time > 15n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level find v(vdd) at=100n
meas tran vpp_level find v(vpp) at=100n
meas tran vref_level find v(vrefs) at=100n

* two whole periods of the pattern after the first four cycles
meas tran vdd_current avg i(vvdd) from=100n to=260n
let vdd_ua = -vdd_current*1e6
let vdd_uw = vdd_ua*vdd_level
meas tran vpp_current avg i(vvpp) from=100n to=260n
let vpp_ua = -vpp_current*1e6
let vpp_uw = vpp_ua*vpp_level
meas tran vref_current avg i(vref) from=100n to=260n
let vref_ua = -vref_current*1e6
let vref_uw = vref_ua*vref_level
let total_uw = vdd_uw + vpp_uw

* the same in the self-timed mode, after its first two cycles
meas tran timed_vdd_current avg i(vvdd) from=320n to=480n
let timed_vdd_ua = -timed_vdd_current*1e6
let timed_vdd_uw = timed_vdd_ua*vdd_level
meas tran timed_vpp_current avg i(vvpp) from=320n to=480n
let timed_vpp_ua = -timed_vpp_current*1e6
let timed_vpp_uw = timed_vpp_ua*vpp_level
meas tran timed_vref_current avg i(vref) from=320n to=480n
let timed_vref_ua = -timed_vref_current*1e6
let timed_vref_uw = timed_vref_ua*vref_level
let timed_total_uw = timed_vdd_uw + timed_vpp_uw

* the second of the two idle cycles, clock running
meas tran idle_vdd_current avg i(vvdd) from=520n to=540n
let idle_vdd_ua = -idle_vdd_current*1e6
let idle_vdd_uw = idle_vdd_ua*vdd_level
meas tran idle_vpp_current avg i(vvpp) from=520n to=540n
let idle_vpp_ua = -idle_vpp_current*1e6
let idle_vpp_uw = idle_vpp_ua*vpp_level
meas tran idle_vref_current avg i(vref) from=520n to=540n
let idle_vref_ua = -idle_vref_current*1e6
let idle_vref_uw = idle_vref_ua*vref_level
let idle_total_uw = idle_vdd_uw + idle_vpp_uw
let idle_uw = idle_total_uw

* Refresh alone: one read and one write-back every 30 cycles, taken as
* two cycles of the alternating pattern, and 28 idle cycles.
let refresh_only_uw = (2*total_uw + 28*idle_uw)/30
echo "vdd_uw = $&vdd_uw"
echo "vpp_uw = $&vpp_uw"
echo "total_uw = $&total_uw"
echo "vdd_ua = $&vdd_ua"
echo "vpp_ua = $&vpp_ua"
echo "vref_ua = $&vref_ua"
echo "vref_uw = $&vref_uw"
echo "idle_uw = $&idle_uw"
echo "idle_vref_ua = $&idle_vref_ua"
echo "refresh_only_uw = $&refresh_only_uw"
echo "vdd_uw_timed = $&timed_vdd_uw"
echo "vpp_uw_timed = $&timed_vpp_uw"
echo "total_uw_timed = $&timed_total_uw"
echo "vref_ua_timed = $&timed_vref_ua"
.endc
.end
