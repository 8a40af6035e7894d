* powerup.sp: power-up in either supply order
* ---------------------------------------------------------------------------
* powerup.sp        power-up in either supply order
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
vvdd  vdd  0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
vvpp  vpp  0 pwl(0 0 {tvpp} 0 {tvpp+20n} {vpp})
vdrv  vdrv 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})

* reference through its source resistance, up with the supply
vref  vrefs 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd-0.15})
rref  vrefs vref 1k

* inputs through kit inverters
xclk clk clk_s vdrv 0 sg13g2_inv_4
vclk clk_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd} {20e-9+1*hold_us*1e-6} {vdd} {20.1e-9+1*hold_us*1e-6} 0 {30e-9+1*hold_us*1e-6} 0 {30.1e-9+1*hold_us*1e-6} {vdd} {40e-9+1*hold_us*1e-6} {vdd} {40.1e-9+1*hold_us*1e-6} 0 {50e-9+1*hold_us*1e-6} 0 {50.1e-9+1*hold_us*1e-6} {vdd} {60e-9+1*hold_us*1e-6} {vdd} {60.1e-9+1*hold_us*1e-6} 0 {70e-9+1*hold_us*1e-6} 0 {70.1e-9+1*hold_us*1e-6} {vdd} {80e-9+1*hold_us*1e-6} {vdd} {80.1e-9+1*hold_us*1e-6} 0 {90e-9+1*hold_us*1e-6} 0 {90.1e-9+1*hold_us*1e-6} {vdd} {100e-9+1*hold_us*1e-6} {vdd} {100.1e-9+1*hold_us*1e-6} 0 {110e-9+1*hold_us*1e-6} 0 {110.1e-9+1*hold_us*1e-6} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd} {30e-9+1*hold_us*1e-6} {vdd} {30.1e-9+1*hold_us*1e-6} 0 {50e-9+1*hold_us*1e-6} 0 {50.1e-9+1*hold_us*1e-6} {vdd})
xd1 d1 d1_s vdrv 0 sg13g2_inv_1
vd1 d1_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd2 d2 d2_s vdrv 0 sg13g2_inv_1
vd2 d2_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd3 d3 d3_s vdrv 0 sg13g2_inv_1
vd3 d3_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd4 d4 d4_s vdrv 0 sg13g2_inv_1
vd4 d4_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd5 d5 d5_s vdrv 0 sg13g2_inv_1
vd5 d5_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd6 d6 d6_s vdrv 0 sg13g2_inv_1
vd6 d6_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd7 d7 d7_s vdrv 0 sg13g2_inv_1
vd7 d7_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd8 d8 d8_s vdrv 0 sg13g2_inv_1
vd8 d8_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd9 d9 d9_s vdrv 0 sg13g2_inv_1
vd9 d9_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd10 d10 d10_s vdrv 0 sg13g2_inv_1
vd10 d10_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd11 d11 d11_s vdrv 0 sg13g2_inv_1
vd11 d11_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd12 d12 d12_s vdrv 0 sg13g2_inv_1
vd12 d12_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd13 d13 d13_s vdrv 0 sg13g2_inv_1
vd13 d13_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd14 d14 d14_s vdrv 0 sg13g2_inv_1
vd14 d14_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd} {30e-9+1*hold_us*1e-6} {vdd} {30.1e-9+1*hold_us*1e-6} 0 {50e-9+1*hold_us*1e-6} 0 {50.1e-9+1*hold_us*1e-6} {vdd} {70e-9+1*hold_us*1e-6} {vdd} {70.1e-9+1*hold_us*1e-6} 0 {90e-9+1*hold_us*1e-6} 0 {90.1e-9+1*hold_us*1e-6} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd} {50e-9+1*hold_us*1e-6} {vdd} {50.1e-9+1*hold_us*1e-6} 0 {70e-9+1*hold_us*1e-6} 0 {70.1e-9+1*hold_us*1e-6} {vdd} {90e-9+1*hold_us*1e-6} {vdd} {90.1e-9+1*hold_us*1e-6} 0)
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd} {20e-9+1*hold_us*1e-6+tsae} {vdd} {20.1e-9+1*hold_us*1e-6+tsae} 0 {30e-9+1*hold_us*1e-6} 0 {30.1e-9+1*hold_us*1e-6} {vdd} {40e-9+1*hold_us*1e-6+tsae} {vdd} {40.1e-9+1*hold_us*1e-6+tsae} 0 {50e-9+1*hold_us*1e-6} 0 {50.1e-9+1*hold_us*1e-6} {vdd} {60e-9+1*hold_us*1e-6+tsae} {vdd} {60.1e-9+1*hold_us*1e-6+tsae} 0 {70e-9+1*hold_us*1e-6} 0 {70.1e-9+1*hold_us*1e-6} {vdd} {80e-9+1*hold_us*1e-6+tsae} {vdd} {80.1e-9+1*hold_us*1e-6+tsae} 0 {90e-9+1*hold_us*1e-6} 0 {90.1e-9+1*hold_us*1e-6} {vdd} {100e-9+1*hold_us*1e-6+tsae} {vdd} {100.1e-9+1*hold_us*1e-6+tsae} 0 {110e-9+1*hold_us*1e-6} 0 {110.1e-9+1*hold_us*1e-6} {vdd})

.param self_timed=0
xself_timed self_timed self_timed_s vdrv 0 sg13g2_inv_1
vself_timed self_timed_s 0 pwl(0 0 {tvdd} 0 {tvdd+20n} {vdd*(1-self_timed)})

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

.param vdd_first=1 hold_us=0.3
.param tvdd={(1-vdd_first)*200n} tvpp={vdd_first*200n}
.save v(clk) v(vdd) v(vpp) v(q0) v(xdut.xarr.wwl0) v(xdut.xarr.wwl1) v(xdut.xarr.wwl2) v(xdut.xarr.wwl3) v(xdut.xarr.wwl4) v(xdut.xarr.wwl5) v(xdut.xarr.wwl6) v(xdut.xarr.wwl7) v(xdut.xarr.wwl8) v(xdut.xarr.wwl9) v(xdut.xarr.wwl10) v(xdut.xarr.wwl11) v(xdut.xarr.wwl12) v(xdut.xarr.wwl13) v(xdut.xarr.wwl14) v(xdut.xarr.wwl15)
.tran 0.1n {120e-9+1*hold_us*1e-6} 0 2n uic

.control
stop when time > 250n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level max v(vdd)
let half = vdd_level/2
set half = "$&half"
meas tran settled_clk when v(clk)=$half rise=1
let settled = settled_clk + 10n
set settled = "$&settled"
meas tran write_one_clk when v(clk)=$half rise=2
let write_one = write_one_clk + 0
set write_one = "$&write_one"
meas tran finish_clk when v(clk)=$half rise=5
let finish = finish_clk + 19n
set finish = "$&finish"
meas tran row0_peak max v(xdut.xarr.wwl0) from=$settled to=$write_one
let wwl_peak_mv = row0_peak*1000
meas tran row1_peak max v(xdut.xarr.wwl1) from=$settled to=$finish
meas tran row2_peak max v(xdut.xarr.wwl2) from=$settled to=$finish
meas tran row3_peak max v(xdut.xarr.wwl3) from=$settled to=$finish
meas tran row4_peak max v(xdut.xarr.wwl4) from=$settled to=$finish
meas tran row5_peak max v(xdut.xarr.wwl5) from=$settled to=$finish
meas tran row6_peak max v(xdut.xarr.wwl6) from=$settled to=$finish
meas tran row7_peak max v(xdut.xarr.wwl7) from=$settled to=$finish
meas tran row8_peak max v(xdut.xarr.wwl8) from=$settled to=$finish
meas tran row9_peak max v(xdut.xarr.wwl9) from=$settled to=$finish
meas tran row10_peak max v(xdut.xarr.wwl10) from=$settled to=$finish
meas tran row11_peak max v(xdut.xarr.wwl11) from=$settled to=$finish
meas tran row12_peak max v(xdut.xarr.wwl12) from=$settled to=$finish
meas tran row13_peak max v(xdut.xarr.wwl13) from=$settled to=$finish
meas tran row14_peak max v(xdut.xarr.wwl14) from=$settled to=$finish
meas tran row15_peak max v(xdut.xarr.wwl15) from=$settled to=$finish
let wwl_others = row1_peak
if row2_peak gt wwl_others
  let wwl_others = row2_peak
end
if row3_peak gt wwl_others
  let wwl_others = row3_peak
end
if row4_peak gt wwl_others
  let wwl_others = row4_peak
end
if row5_peak gt wwl_others
  let wwl_others = row5_peak
end
if row6_peak gt wwl_others
  let wwl_others = row6_peak
end
if row7_peak gt wwl_others
  let wwl_others = row7_peak
end
if row8_peak gt wwl_others
  let wwl_others = row8_peak
end
if row9_peak gt wwl_others
  let wwl_others = row9_peak
end
if row10_peak gt wwl_others
  let wwl_others = row10_peak
end
if row11_peak gt wwl_others
  let wwl_others = row11_peak
end
if row12_peak gt wwl_others
  let wwl_others = row12_peak
end
if row13_peak gt wwl_others
  let wwl_others = row13_peak
end
if row14_peak gt wwl_others
  let wwl_others = row14_peak
end
if row15_peak gt wwl_others
  let wwl_others = row15_peak
end
if wwl_others*1000 gt wwl_peak_mv
  let wwl_peak_mv = wwl_others*1000
end
let read_errors = 0
meas tran one_judge_clk when v(clk)=$half rise=3
let one_judge = one_judge_clk + 19n
set one_judge = "$&one_judge"
meas tran one_q find v(q0) at=$one_judge
let read_errors = read_errors + (one_q lt 0.7*vdd_level)
meas tran zero_judge_clk when v(clk)=$half rise=5
let zero_judge = zero_judge_clk + 19n
set zero_judge = "$&zero_judge"
meas tran zero_q find v(q0) at=$zero_judge
let read_errors = read_errors + (zero_q gt 0.3*vdd_level)
echo "wwl_peak_mv = $&wwl_peak_mv"
echo "read_errors = $&read_errors"
.endc
.end
