* hold.sp: storage levels after hold_us on the column alone
* ---------------------------------------------------------------------------
* hold.sp           storage levels after hold_us on the column alone
* ---------------------------------------------------------------------------
* Written by benches/decks.tcl; edit the script, not this file.

* supplies, brought up at reltol 1e-4 (see the run below)
.option reltol=1e-4
.param vpp=3.3 tsae=3n
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvpp  vpp  0 pwl(0 0 10n {vpp})
vdrv  vdrv 0 pwl(0 0 10n {vdd})

* reference through its source resistance, up with the supply
vref  vrefs 0 pwl(0 0 10n {vdd-0.15})
rref  vrefs vref 1k

.param hold_us=10
xhi  hi vdd 0 sg13g2_tiehi
xlo  lo vdd 0 sg13g2_tielo

* inputs through kit inverters
xd d d_s vdrv 0 sg13g2_inv_1
vd d_s 0 pwl(0 0 10n {vdd} {40e-9} {vdd} {40e-9+0.1e-9} 0 {70e-9} 0 {70e-9+0.1e-9} {vdd} {70e-9+hold_us*1e-6} {vdd} {70e-9+hold_us*1e-6+0.1e-9} 0)
xwden wden wden_s vdrv 0 sg13g2_inv_1
vwden wden_s 0 pwl(0 0 10n {vdd} {10e-9} {vdd} {10e-9+0.1e-9} 0)
xwren1 wren1 wren1_s vdrv 0 sg13g2_inv_1
vwren1 wren1_s 0 pwl(0 0 10n {vdd} {20e-9} {vdd} {20e-9+0.1e-9} 0 {30e-9} 0 {30e-9+0.1e-9} {vdd})
xwren0 wren0 wren0_s vdrv 0 sg13g2_inv_1
vwren0 wren0_s 0 pwl(0 0 10n {vdd} {50e-9} {vdd} {50e-9+0.1e-9} 0 {60e-9} 0 {60e-9+0.1e-9} {vdd})

* rows 0 and 1 drive their wordlines, the rest are held low
xrow0 hi hi lo wren0 rwl0 wwl0 vdd vpp 0 andret_row
xrow1 hi hi lo wren1 rwl1 wwl1 vdd vpp 0 andret_row
xcol wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wden lo d vref q vdd 0 andret_column

.save v(vdd) v(d) v(xcol.sn0) v(xcol.sn1)
.tran 0.1n {70e-9+2*hold_us*1e-6} 0 100n uic

* the first hold ends as D rises, the second with the run
.control
stop when time > 15n
run
option reltol=1e-3 
delete all
resume
meas tran vdd_level max v(vdd)
let half = vdd_level/2
set half = "$&half"
meas tran first_end when v(d)=$half rise=2
let one_at = first_end - 0.5n
set one_at = "$&one_at"
meas tran one_after find v(xcol.sn0) at=$one_at
let zero_at = length(time) - 1
let zero_after = v(xcol.sn1)[zero_at]
echo "zero_after = $&zero_after"
.endc
.end
