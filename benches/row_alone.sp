* row_alone.sp: the drawn row drives its wordlines into 16 drawn columns
* ---------------------------------------------------------------------------
* row_alone.sp      drawn row driving 16 drawn columns
* ---------------------------------------------------------------------------

.param vpp=3.3

* The supplies come up at reltol 1e-4 and the run goes on at 1e-3 once
* they have settled, since the latches can stop ngspice with a time step
* too small on a rising supply.
.option reltol=1e-4

* supplies, up in 5 ns from zero; the latches of the columns' sense
* amplifiers and of the level shifter have no unique operating point, so the
* transient starts from zero (uic)
vvdd  vdd  0 pwl(0 0 5n {vdd})
vvpp  vpp  0 pwl(0 0 5n {vpp})
vdrv  vdrv 0 pwl(0 0 5n {vdd})
vrefs vrefs 0 pwl(0 0 5n {vdd-0.15})
rref  vrefs vref 1k

* row selected, a write at 20 ns and a read at 40 ns
xhi   hi vdd 0 sg13g2_tiehi
xlo   lo vdd 0 sg13g2_tielo
xwren wren wren_s vdrv 0 sg13g2_inv_4
vwren wren_s 0 pwl(0 0 5n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xrden rden rden_s vdrv 0 sg13g2_inv_4
vrden rden_s 0 pwl(0 0 5n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})

xdut hi hi rden wren rwl wwl vdd vpp 0 andret_row

* the macro's 16 columns on the row's wordlines, write drivers and sense
* amplifiers idle
.subckt load WWL RWL VREF VDD LO
xcol WWL LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+    RWL LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+    LO LO LO LO VREF q VDD 0 andret_column
.ends load
xc0  wwl rwl vref vdd lo load
xc1  wwl rwl vref vdd lo load
xc2  wwl rwl vref vdd lo load
xc3  wwl rwl vref vdd lo load
xc4  wwl rwl vref vdd lo load
xc5  wwl rwl vref vdd lo load
xc6  wwl rwl vref vdd lo load
xc7  wwl rwl vref vdd lo load
xc8  wwl rwl vref vdd lo load
xc9  wwl rwl vref vdd lo load
xc10 wwl rwl vref vdd lo load
xc11 wwl rwl vref vdd lo load
xc12 wwl rwl vref vdd lo load
xc13 wwl rwl vref vdd lo load
xc14 wwl rwl vref vdd lo load
xc15 wwl rwl vref vdd lo load

.save v(vdd) v(vpp) v(wwl) v(rwl)
.tran 0.1n 60n 0 0.5n uic

.control
stop when time > 10n
run
option reltol=1e-3
delete all
resume
meas tran vpp_level find v(vpp) at=10n
meas tran vdd_level find v(vdd) at=10n
let wwl_half = vpp_level/2
let wwl_high = 0.9*vpp_level
let rwl_half = vdd_level/2
let rwl_high = 0.9*vdd_level
set wwl_half = "$&wwl_half"
set wwl_high = "$&wwl_high"
set rwl_half = "$&rwl_half"
set rwl_high = "$&rwl_high"
meas tran wwl_mid when v(wwl)=$wwl_half rise=1 td=15n
meas tran wwl_top when v(wwl)=$wwl_high rise=1 td=15n
meas tran rwl_mid when v(rwl)=$rwl_half rise=1 td=35n
meas tran rwl_top when v(rwl)=$rwl_high rise=1 td=35n
let wwl_rise_ns = (wwl_top - wwl_mid)*1e9
let rwl_rise_ns = (rwl_top - rwl_mid)*1e9
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
.endc
.end
