* read.sp: read access in both sense-enable modes and WBL release
* ---------------------------------------------------------------------------
* read.sp           read access in both sense-enable modes and WBL release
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
vclk clk_s 0 pwl(0 0 10n {vdd} {20e-9} {vdd} {20.1e-9} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9} {vdd} {40.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9} {vdd} {60.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9} {vdd} {80.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9} {vdd} {100.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9} {vdd} {120.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9} {vdd} {140.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9} {vdd} {160.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {180e-9} {vdd} {180.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {200e-9} {vdd} {200.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {220e-9} {vdd} {220.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {240e-9} {vdd} {240.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {260e-9} {vdd} {260.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd} {280e-9} {vdd} {280.1e-9} 0 {290e-9} 0 {290.1e-9} {vdd})
xa0 a0 a0_s vdrv 0 sg13g2_inv_1
va0 a0_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd})
xa1 a1 a1_s vdrv 0 sg13g2_inv_1
va1 a1_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd})
xa2 a2 a2_s vdrv 0 sg13g2_inv_1
va2 a2_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd})
xa3 a3 a3_s vdrv 0 sg13g2_inv_1
va3 a3_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {50e-9} 0 {50.1e-9} {vdd})
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 10n {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd1 d1 d1_s vdrv 0 sg13g2_inv_1
vd1 d1_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd2 d2 d2_s vdrv 0 sg13g2_inv_1
vd2 d2_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd3 d3 d3_s vdrv 0 sg13g2_inv_1
vd3 d3_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd4 d4 d4_s vdrv 0 sg13g2_inv_1
vd4 d4_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd5 d5 d5_s vdrv 0 sg13g2_inv_1
vd5 d5_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd6 d6 d6_s vdrv 0 sg13g2_inv_1
vd6 d6_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd7 d7 d7_s vdrv 0 sg13g2_inv_1
vd7 d7_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd8 d8 d8_s vdrv 0 sg13g2_inv_1
vd8 d8_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd9 d9 d9_s vdrv 0 sg13g2_inv_1
vd9 d9_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd10 d10 d10_s vdrv 0 sg13g2_inv_1
vd10 d10_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd11 d11 d11_s vdrv 0 sg13g2_inv_1
vd11 d11_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd12 d12 d12_s vdrv 0 sg13g2_inv_1
vd12 d12_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd13 d13 d13_s vdrv 0 sg13g2_inv_1
vd13 d13_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd14 d14 d14_s vdrv 0 sg13g2_inv_1
vd14 d14_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd})
xwe we we_s vdrv 0 sg13g2_inv_1
vwe we_s 0 pwl(0 0 10n {vdd} {30e-9} {vdd} {30.1e-9} 0 {70e-9} 0 {70.1e-9} {vdd} {90e-9} {vdd} {90.1e-9} 0 {110e-9} 0 {110.1e-9} {vdd} {130e-9} {vdd} {130.1e-9} 0 {150e-9} 0 {150.1e-9} {vdd} {170e-9} {vdd} {170.1e-9} 0 {190e-9} 0 {190.1e-9} {vdd} {210e-9} {vdd} {210.1e-9} 0 {230e-9} 0 {230.1e-9} {vdd} {250e-9} {vdd} {250.1e-9} 0 {270e-9} 0 {270.1e-9} {vdd})
xre re re_s vdrv 0 sg13g2_inv_1
vre re_s 0 pwl(0 0 10n {vdd} {70e-9} {vdd} {70.1e-9} 0 {90e-9} 0 {90.1e-9} {vdd} {110e-9} {vdd} {110.1e-9} 0 {130e-9} 0 {130.1e-9} {vdd} {150e-9} {vdd} {150.1e-9} 0 {170e-9} 0 {170.1e-9} {vdd} {190e-9} {vdd} {190.1e-9} 0 {210e-9} 0 {210.1e-9} {vdd} {230e-9} {vdd} {230.1e-9} 0 {250e-9} 0 {250.1e-9} {vdd} {270e-9} {vdd} {270.1e-9} 0)
xsae sae sae_s vdrv 0 sg13g2_inv_1
vsae sae_s 0 pwl(0 0 10n {vdd} {20e-9+tsae} {vdd} {20.1e-9+tsae} 0 {30e-9} 0 {30.1e-9} {vdd} {40e-9+tsae} {vdd} {40.1e-9+tsae} 0 {50e-9} 0 {50.1e-9} {vdd} {60e-9+tsae} {vdd} {60.1e-9+tsae} 0 {70e-9} 0 {70.1e-9} {vdd} {80e-9+tsae} {vdd} {80.1e-9+tsae} 0 {90e-9} 0 {90.1e-9} {vdd} {100e-9+tsae} {vdd} {100.1e-9+tsae} 0 {110e-9} 0 {110.1e-9} {vdd} {120e-9+tsae} {vdd} {120.1e-9+tsae} 0 {130e-9} 0 {130.1e-9} {vdd} {140e-9+tsae} {vdd} {140.1e-9+tsae} 0 {150e-9} 0 {150.1e-9} {vdd} {160e-9+tsae} {vdd} {160.1e-9+tsae} 0 {170e-9} 0 {170.1e-9} {vdd} {180e-9+tsae} {vdd} {180.1e-9+tsae} 0 {190e-9} 0 {190.1e-9} {vdd} {200e-9+tsae} {vdd} {200.1e-9+tsae} 0 {210e-9} 0 {210.1e-9} {vdd} {220e-9+tsae} {vdd} {220.1e-9+tsae} 0 {230e-9} 0 {230.1e-9} {vdd} {240e-9+tsae} {vdd} {240.1e-9+tsae} 0 {250e-9} 0 {250.1e-9} {vdd} {260e-9+tsae} {vdd} {260.1e-9+tsae} 0 {270e-9} 0 {270.1e-9} {vdd} {280e-9+tsae} {vdd} {280.1e-9+tsae} 0 {290e-9} 0 {290.1e-9} {vdd})

xself_timed self_timed self_timed_s vdrv 0 sg13g2_inv_1
vself_timed self_timed_s 0 pwl(0 0 10n {vdd} {170e-9} {vdd} {170.1e-9} 0)

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we re sae self_timed vref q0 vdd vpp 0 andret_slice

* outputs into a kit buffer and 10 fF
xbq0 q0_o q0 vdrv 0 sg13g2_buf_1
cbq0 q0_o 0 10f

.save v(clk) v(vdd) v(vref) v(sae) v(q0) v(xdut.xcol.sn0) v(xdut.xcol.rbl) v(xdut.xcol.vrefl) v(xdut.xcol.xsa_outa) v(xdut.xcol.xsa_outb) v(xdut.saeg) v(xdut.rwl0)
.save v(xdut.xcol.wbl) v(xdut.wren) v(xdut.pa0) v(xdut.pa3) v(xdut.pb0) v(xdut.pb3)
.save v(xdut.xrep.rrwl) v(xdut.xrep.rrbl) v(xdut.done)
.save v(xdut.lrbl1) v(xdut.lq1)
.tran 0.1n 300n 0 0.5n uic

.control
stop when time > 15n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level max v(vdd)
let half = vdd_level/2
set half = "$&half"
meas tran ratio_start_clk when v(clk)=$half rise=3
let ratio_start = ratio_start_clk + 0
set ratio_start = "$&ratio_start"
meas tran ratio_strobe when v(xdut.wren)=$half rise=1 td=$ratio_start
meas tran ratio_pa0 when v(xdut.pa0)=$half rise=1 td=$ratio_start
meas tran ratio_pa3 when v(xdut.pa3)=$half fall=1 td=$ratio_start
meas tran ratio_pb0 when v(xdut.pb0)=$half rise=1 td=$ratio_start
meas tran ratio_pb3 when v(xdut.pb3)=$half fall=1 td=$ratio_start
let ratio_address = ratio_pa0
if ratio_pa3 gt ratio_address
  let ratio_address = ratio_pa3
end
if ratio_pb0 gt ratio_address
  let ratio_address = ratio_pb0
end
if ratio_pb3 gt ratio_address
  let ratio_address = ratio_pb3
end
let strobe_ratio = (ratio_strobe - ratio_start)/(ratio_address - ratio_start)

let read_errors = 0
meas tran first_judge_clk when v(clk)=$half rise=4
let first_judge = first_judge_clk + 19n
set first_judge = "$&first_judge"
meas tran first_level find v(q0) at=$first_judge
let read_errors = read_errors + (first_level gt 0.3*vdd_level)
meas tran one_judge_clk when v(clk)=$half rise=6
let one_judge = one_judge_clk + 19n
set one_judge = "$&one_judge"
meas tran one_level find v(q0) at=$one_judge
let read_errors = read_errors + (one_level lt 0.7*vdd_level)
meas tran zero_judge_clk when v(clk)=$half rise=8
let zero_judge = zero_judge_clk + 19n
set zero_judge = "$&zero_judge"
meas tran zero_level find v(q0) at=$zero_judge
let read_errors = read_errors + (zero_level gt 0.3*vdd_level)
meas tran one_start_clk when v(clk)=$half rise=6
let one_start = one_start_clk + 0
set one_start = "$&one_start"
meas tran one_rwl when v(xdut.rwl0)=$half rise=1 td=$one_start
meas tran one_q when v(q0)=$half rise=1 td=$one_start
let one_access_ns = (one_q - one_rwl)*1e9
let one_clk_to_q_ns = (one_q - one_start)*1e9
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
let one_held_at = one_start - 0.2n
set one_held_at = "$&one_held_at"
let one_release_end = one_start + 10n
set one_release_end = "$&one_release_end"
meas tran one_wbl_held find v(xdut.xcol.wbl) at=$one_held_at
meas tran one_wbl_far min v(xdut.xcol.wbl) from=$one_start to=$one_release_end
let one_release_mv = (one_wbl_held - one_wbl_far)*1000
meas tran zero_start_clk when v(clk)=$half rise=8
let zero_start = zero_start_clk + 0
set zero_start = "$&zero_start"
meas tran zero_rwl when v(xdut.rwl0)=$half rise=1 td=$zero_start
meas tran zero_q when v(q0)=$half fall=1 td=$zero_start
let zero_access_ns = (zero_q - zero_rwl)*1e9
let zero_clk_to_q_ns = (zero_q - zero_start)*1e9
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
let zero_held_at = zero_start - 0.2n
set zero_held_at = "$&zero_held_at"
let zero_release_end = zero_start + 10n
set zero_release_end = "$&zero_release_end"
meas tran zero_wbl_held find v(xdut.xcol.wbl) at=$zero_held_at
meas tran zero_wbl_far max v(xdut.xcol.wbl) from=$zero_start to=$zero_release_end
let zero_release_mv = (zero_wbl_far - zero_wbl_held)*1000
meas tran zero_beside_ones_start_clk when v(clk)=$half rise=4
let zero_beside_ones_start = zero_beside_ones_start_clk + 0
set zero_beside_ones_start = "$&zero_beside_ones_start"
meas tran zero_beside_ones_sense when v(xdut.saeg)=$half rise=1 td=$zero_beside_ones_start
let zero_beside_ones_sense_at = zero_beside_ones_sense
set zero_beside_ones_sense_at = "$&zero_beside_ones_sense_at"
meas tran zero_beside_ones_margin_rbl find v(xdut.xcol.rbl) at=$zero_beside_ones_sense_at
meas tran zero_beside_ones_margin_ref find v(vref) at=$zero_beside_ones_sense_at
let zero_beside_ones_margin_mv = (zero_beside_ones_margin_rbl - zero_beside_ones_margin_ref)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran zero_beside_ones_part when latch_split=$tenth rise=1 td=$zero_beside_ones_sense_at
let zero_beside_ones_part_at = zero_beside_ones_part
set zero_beside_ones_part_at = "$&zero_beside_ones_part_at"
meas tran zero_beside_ones_input_rbl find v(xdut.xcol.rbl) at=$zero_beside_ones_part_at
meas tran zero_beside_ones_input_ref find v(xdut.xcol.vrefl) at=$zero_beside_ones_part_at
let zero_beside_ones_input_mv = (zero_beside_ones_input_rbl - zero_beside_ones_input_ref)*1000
let access_ns = one_access_ns
if zero_access_ns gt access_ns
  let access_ns = zero_access_ns
end
let clk_to_q_ns = one_clk_to_q_ns
if zero_clk_to_q_ns gt clk_to_q_ns
  let clk_to_q_ns = zero_clk_to_q_ns
end
let input_mv = one_input_mv
if zero_input_mv lt input_mv
  let input_mv = zero_input_mv
end
if zero_beside_ones_input_mv lt input_mv
  let input_mv = zero_beside_ones_input_mv
end
let wbl_excursion_mv = one_release_mv
if zero_release_mv gt wbl_excursion_mv
  let wbl_excursion_mv = zero_release_mv
end
let window_ns = (one_sense - one_rwl)*1e9

let read_errors_timed = 0
meas tran first_timed_judge_clk when v(clk)=$half rise=10
let first_timed_judge = first_timed_judge_clk + 19n
set first_timed_judge = "$&first_timed_judge"
meas tran first_timed_level find v(q0) at=$first_timed_judge
let read_errors_timed = read_errors_timed + (first_timed_level gt 0.3*vdd_level)
meas tran one_timed_judge_clk when v(clk)=$half rise=12
let one_timed_judge = one_timed_judge_clk + 19n
set one_timed_judge = "$&one_timed_judge"
meas tran one_timed_level find v(q0) at=$one_timed_judge
let read_errors_timed = read_errors_timed + (one_timed_level lt 0.7*vdd_level)
meas tran zero_timed_judge_clk when v(clk)=$half rise=14
let zero_timed_judge = zero_timed_judge_clk + 19n
set zero_timed_judge = "$&zero_timed_judge"
meas tran zero_timed_level find v(q0) at=$zero_timed_judge
let read_errors_timed = read_errors_timed + (zero_timed_level gt 0.3*vdd_level)
meas tran one_timed_start_clk when v(clk)=$half rise=12
let one_timed_start = one_timed_start_clk + 0
set one_timed_start = "$&one_timed_start"
meas tran one_timed_rwl when v(xdut.rwl0)=$half rise=1 td=$one_timed_start
meas tran one_timed_q when v(q0)=$half rise=1 td=$one_timed_start
let one_timed_access_ns = (one_timed_q - one_timed_rwl)*1e9
let one_timed_clk_to_q_ns = (one_timed_q - one_timed_start)*1e9
meas tran one_timed_sense when v(xdut.saeg)=$half rise=1 td=$one_timed_start
let one_timed_sense_at = one_timed_sense
set one_timed_sense_at = "$&one_timed_sense_at"
meas tran one_timed_margin_rbl find v(xdut.xcol.rbl) at=$one_timed_sense_at
meas tran one_timed_margin_ref find v(vref) at=$one_timed_sense_at
let one_timed_margin_mv = (one_timed_margin_ref - one_timed_margin_rbl)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran one_timed_part when latch_split=$tenth rise=1 td=$one_timed_sense_at
let one_timed_part_at = one_timed_part
set one_timed_part_at = "$&one_timed_part_at"
meas tran one_timed_input_rbl find v(xdut.xcol.rbl) at=$one_timed_part_at
meas tran one_timed_input_ref find v(xdut.xcol.vrefl) at=$one_timed_part_at
let one_timed_input_mv = (one_timed_input_ref - one_timed_input_rbl)*1000
let one_timed_held_at = one_timed_start - 0.2n
set one_timed_held_at = "$&one_timed_held_at"
let one_timed_release_end = one_timed_start + 10n
set one_timed_release_end = "$&one_timed_release_end"
meas tran one_timed_wbl_held find v(xdut.xcol.wbl) at=$one_timed_held_at
meas tran one_timed_wbl_far min v(xdut.xcol.wbl) from=$one_timed_start to=$one_timed_release_end
let one_timed_release_mv = (one_timed_wbl_held - one_timed_wbl_far)*1000
meas tran zero_timed_start_clk when v(clk)=$half rise=14
let zero_timed_start = zero_timed_start_clk + 0
set zero_timed_start = "$&zero_timed_start"
meas tran zero_timed_rwl when v(xdut.rwl0)=$half rise=1 td=$zero_timed_start
meas tran zero_timed_q when v(q0)=$half fall=1 td=$zero_timed_start
let zero_timed_access_ns = (zero_timed_q - zero_timed_rwl)*1e9
let zero_timed_clk_to_q_ns = (zero_timed_q - zero_timed_start)*1e9
meas tran zero_timed_sense when v(xdut.saeg)=$half rise=1 td=$zero_timed_start
let zero_timed_sense_at = zero_timed_sense
set zero_timed_sense_at = "$&zero_timed_sense_at"
meas tran zero_timed_margin_rbl find v(xdut.xcol.rbl) at=$zero_timed_sense_at
meas tran zero_timed_margin_ref find v(vref) at=$zero_timed_sense_at
let zero_timed_margin_mv = (zero_timed_margin_rbl - zero_timed_margin_ref)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran zero_timed_part when latch_split=$tenth rise=1 td=$zero_timed_sense_at
let zero_timed_part_at = zero_timed_part
set zero_timed_part_at = "$&zero_timed_part_at"
meas tran zero_timed_input_rbl find v(xdut.xcol.rbl) at=$zero_timed_part_at
meas tran zero_timed_input_ref find v(xdut.xcol.vrefl) at=$zero_timed_part_at
let zero_timed_input_mv = (zero_timed_input_rbl - zero_timed_input_ref)*1000
let zero_timed_held_at = zero_timed_start - 0.2n
set zero_timed_held_at = "$&zero_timed_held_at"
let zero_timed_release_end = zero_timed_start + 10n
set zero_timed_release_end = "$&zero_timed_release_end"
meas tran zero_timed_wbl_held find v(xdut.xcol.wbl) at=$zero_timed_held_at
meas tran zero_timed_wbl_far max v(xdut.xcol.wbl) from=$zero_timed_start to=$zero_timed_release_end
let zero_timed_release_mv = (zero_timed_wbl_far - zero_timed_wbl_held)*1000
meas tran zero_beside_ones_timed_start_clk when v(clk)=$half rise=10
let zero_beside_ones_timed_start = zero_beside_ones_timed_start_clk + 0
set zero_beside_ones_timed_start = "$&zero_beside_ones_timed_start"
meas tran zero_beside_ones_timed_sense when v(xdut.saeg)=$half rise=1 td=$zero_beside_ones_timed_start
let zero_beside_ones_timed_sense_at = zero_beside_ones_timed_sense
set zero_beside_ones_timed_sense_at = "$&zero_beside_ones_timed_sense_at"
meas tran zero_beside_ones_timed_margin_rbl find v(xdut.xcol.rbl) at=$zero_beside_ones_timed_sense_at
meas tran zero_beside_ones_timed_margin_ref find v(vref) at=$zero_beside_ones_timed_sense_at
let zero_beside_ones_timed_margin_mv = (zero_beside_ones_timed_margin_rbl - zero_beside_ones_timed_margin_ref)*1000
let latch_split = abs(v(xdut.xcol.xsa_outa) - v(xdut.xcol.xsa_outb))
let tenth = vdd_level/10
set tenth = "$&tenth"
meas tran zero_beside_ones_timed_part when latch_split=$tenth rise=1 td=$zero_beside_ones_timed_sense_at
let zero_beside_ones_timed_part_at = zero_beside_ones_timed_part
set zero_beside_ones_timed_part_at = "$&zero_beside_ones_timed_part_at"
meas tran zero_beside_ones_timed_input_rbl find v(xdut.xcol.rbl) at=$zero_beside_ones_timed_part_at
meas tran zero_beside_ones_timed_input_ref find v(xdut.xcol.vrefl) at=$zero_beside_ones_timed_part_at
let zero_beside_ones_timed_input_mv = (zero_beside_ones_timed_input_rbl - zero_beside_ones_timed_input_ref)*1000
let access_ns_timed = one_timed_access_ns
if zero_timed_access_ns gt access_ns_timed
  let access_ns_timed = zero_timed_access_ns
end
let clk_to_q_ns_timed = one_timed_clk_to_q_ns
if zero_timed_clk_to_q_ns gt clk_to_q_ns_timed
  let clk_to_q_ns_timed = zero_timed_clk_to_q_ns
end
let input_mv_timed = one_timed_input_mv
if zero_timed_input_mv lt input_mv_timed
  let input_mv_timed = zero_timed_input_mv
end
if zero_beside_ones_timed_input_mv lt input_mv_timed
  let input_mv_timed = zero_beside_ones_timed_input_mv
end
let wbl_excursion_mv_timed = one_timed_release_mv
if zero_timed_release_mv gt wbl_excursion_mv_timed
  let wbl_excursion_mv_timed = zero_timed_release_mv
end
let window_ns_timed = (one_timed_sense - one_timed_rwl)*1e9
let one_end = one_start + 10n
set one_end = "$&one_end"
meas tran replica_peak max v(xdut.xrep.rrwl) from=$one_start to=$one_end
let replica_rwl_mv = replica_peak*1000
meas tran replica_rise when v(xdut.xrep.rrwl)=$half rise=1 td=$one_timed_start
meas tran replica_done when v(xdut.done)=$half rise=1 td=$one_timed_start
let replica_skew_ns_timed = (replica_rise - one_timed_rwl)*1e9
let replica_delay_ns_timed = (replica_done - one_timed_rwl)*1e9

echo "read_errors = $&read_errors"
echo "access_ns = $&access_ns"
echo "one_access_ns = $&one_access_ns"
echo "zero_access_ns = $&zero_access_ns"
echo "clk_to_q_ns = $&clk_to_q_ns"
echo "one_margin_mv = $&one_margin_mv"
echo "zero_margin_mv = $&zero_margin_mv"
echo "zero_beside_ones_margin_mv = $&zero_beside_ones_margin_mv"
echo "one_input_mv = $&one_input_mv"
echo "zero_input_mv = $&zero_input_mv"
echo "zero_beside_ones_input_mv = $&zero_beside_ones_input_mv"
echo "input_mv = $&input_mv"
echo "window_ns = $&window_ns"
echo "strobe_ratio = $&strobe_ratio"
echo "wbl_excursion_mv = $&wbl_excursion_mv"
echo "replica_rwl_mv = $&replica_rwl_mv"
echo "read_errors_timed = $&read_errors_timed"
echo "access_ns_timed = $&access_ns_timed"
echo "clk_to_q_ns_timed = $&clk_to_q_ns_timed"
echo "one_input_mv_timed = $&one_timed_input_mv"
echo "zero_input_mv_timed = $&zero_timed_input_mv"
echo "zero_beside_ones_input_mv_timed = $&zero_beside_ones_timed_input_mv"
echo "input_mv_timed = $&input_mv_timed"
echo "window_ns_timed = $&window_ns_timed"
echo "wbl_excursion_mv_timed = $&wbl_excursion_mv_timed"
echo "replica_skew_ns_timed = $&replica_skew_ns_timed"
echo "replica_delay_ns_timed = $&replica_delay_ns_timed"
.endc
.end
