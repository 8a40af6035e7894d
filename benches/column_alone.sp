* column_alone.sp: the drawn column writes and reads a one and a zero
* ---------------------------------------------------------------------------
* column_alone.sp   drawn column, write and read alone
* ---------------------------------------------------------------------------

.param vpp=3.3

* The supplies come up at reltol 1e-4 and the run goes on at 1e-3 once
* they have settled, since the latches can stop ngspice with a time step
* too small on a rising supply.
.option reltol=1e-4

* supplies and reference, up in 5 ns from zero; the column's latches have no
* unique operating point, so the transient starts from zero (uic)
vvdd  vdd   0 pwl(0 0 5n {vdd})
vvpp  vpp   0 pwl(0 0 5n {vpp})
vdrv  vdrv  0 pwl(0 0 5n {vdd})
vrefs vrefs 0 pwl(0 0 5n {vdd-0.15})
rref  vrefs vref 1k

xhi   hi vdd 0 sg13g2_tiehi
xlo   lo vdd 0 sg13g2_tielo

* A one is written into cell 0 at 12 ns and a zero into cell 1 at 22 ns.
* Cell 0 is read at 40 ns and cell 1 at 60 ns, with the SAE pin 1.45 ns
* after the row's enable, so SAEG comes about 1.5 ns after RWL: the
* shortest sense window the slice gives. Precharge is off from just before each read until RWL has
* fallen. Every input comes through a kit inverter from a source at its
* inverse level.
xd     d     d_s     vdrv 0 sg13g2_inv_1
vd     d_s     0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
xwden  wden  wden_s  vdrv 0 sg13g2_inv_1
vwden  wden_s  0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
xwren0 wren0 wren0_s vdrv 0 sg13g2_inv_1
vwren0 wren0_s 0 pwl(0 0 5n {vdd} 12n {vdd} 12.1n 0 17n 0 17.1n {vdd})
xwren1 wren1 wren1_s vdrv 0 sg13g2_inv_1
vwren1 wren1_s 0 pwl(0 0 5n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd})
xrden0 rden0 rden0_s vdrv 0 sg13g2_inv_1
vrden0 rden0_s 0 pwl(0 0 5n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
xrden1 rden1 rden1_s vdrv 0 sg13g2_inv_1
vrden1 rden1_s 0 pwl(0 0 5n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
xpchb  pchb  pchb_s  vdrv 0 sg13g2_inv_1
vpchb  pchb_s  0 pwl(0 0 5n {vdd} 39.8n {vdd} 39.9n 0 51.2n 0 51.3n {vdd} 59.8n {vdd} 59.9n 0 71.2n 0 71.3n {vdd})
xsae   sae   sae_s   vdrv 0 sg13g2_inv_1
vsae   sae_s   0 pwl(0 0 5n {vdd} 41.45n {vdd} 41.55n 0 50n 0 50.1n {vdd} 61.45n {vdd} 61.55n 0 70n 0 70.1n {vdd})

* rows 0 and 1 drive their wordlines, the other wordlines are held low
xrow0 hi hi rden0 wren0 rwl0 wwl0 vdd vpp 0 andret_row
xrow1 hi hi rden1 wren1 rwl1 wwl1 vdd vpp 0 andret_row
xdut wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg d vref q vdd 0 andret_column

* the control block's sense gate in the SAE-pin mode, with its wire
xsense sae hi lo lo saeg vdd 0 andret_sense_gate
csaeg  saeg 0 23f

* The other 15 columns, each on its own bitline with its wire, a cell on
* each of the two wordlines and its amplifier on VREF and SAEG. Their row-0
* cells are written with ones and their row-1 cells with zeros, so the one
* is read beside ones and the zero beside zeros.
vlone lone 0 pwl(0 0 5n {vdd})
xl1a  wwl0 rwl0 lone lrbl1 lsna1 0 andret_bitcell
xl1b  wwl1 rwl1 0 lrbl1 lsnb1 0 andret_bitcell
xl1p  pchb lrbl1 vdd andret_precharge
xl1s  saeg lrbl1 vref lvrefl1 lq1 vdd 0 andret_sense_amp
cl1   lrbl1 0 12f
xl2a  wwl0 rwl0 lone lrbl2 lsna2 0 andret_bitcell
xl2b  wwl1 rwl1 0 lrbl2 lsnb2 0 andret_bitcell
xl2p  pchb lrbl2 vdd andret_precharge
xl2s  saeg lrbl2 vref lvrefl2 lq2 vdd 0 andret_sense_amp
cl2   lrbl2 0 12f
xl3a  wwl0 rwl0 lone lrbl3 lsna3 0 andret_bitcell
xl3b  wwl1 rwl1 0 lrbl3 lsnb3 0 andret_bitcell
xl3p  pchb lrbl3 vdd andret_precharge
xl3s  saeg lrbl3 vref lvrefl3 lq3 vdd 0 andret_sense_amp
cl3   lrbl3 0 12f
xl4a  wwl0 rwl0 lone lrbl4 lsna4 0 andret_bitcell
xl4b  wwl1 rwl1 0 lrbl4 lsnb4 0 andret_bitcell
xl4p  pchb lrbl4 vdd andret_precharge
xl4s  saeg lrbl4 vref lvrefl4 lq4 vdd 0 andret_sense_amp
cl4   lrbl4 0 12f
xl5a  wwl0 rwl0 lone lrbl5 lsna5 0 andret_bitcell
xl5b  wwl1 rwl1 0 lrbl5 lsnb5 0 andret_bitcell
xl5p  pchb lrbl5 vdd andret_precharge
xl5s  saeg lrbl5 vref lvrefl5 lq5 vdd 0 andret_sense_amp
cl5   lrbl5 0 12f
xl6a  wwl0 rwl0 lone lrbl6 lsna6 0 andret_bitcell
xl6b  wwl1 rwl1 0 lrbl6 lsnb6 0 andret_bitcell
xl6p  pchb lrbl6 vdd andret_precharge
xl6s  saeg lrbl6 vref lvrefl6 lq6 vdd 0 andret_sense_amp
cl6   lrbl6 0 12f
xl7a  wwl0 rwl0 lone lrbl7 lsna7 0 andret_bitcell
xl7b  wwl1 rwl1 0 lrbl7 lsnb7 0 andret_bitcell
xl7p  pchb lrbl7 vdd andret_precharge
xl7s  saeg lrbl7 vref lvrefl7 lq7 vdd 0 andret_sense_amp
cl7   lrbl7 0 12f
xl8a  wwl0 rwl0 lone lrbl8 lsna8 0 andret_bitcell
xl8b  wwl1 rwl1 0 lrbl8 lsnb8 0 andret_bitcell
xl8p  pchb lrbl8 vdd andret_precharge
xl8s  saeg lrbl8 vref lvrefl8 lq8 vdd 0 andret_sense_amp
cl8   lrbl8 0 12f
xl9a  wwl0 rwl0 lone lrbl9 lsna9 0 andret_bitcell
xl9b  wwl1 rwl1 0 lrbl9 lsnb9 0 andret_bitcell
xl9p  pchb lrbl9 vdd andret_precharge
xl9s  saeg lrbl9 vref lvrefl9 lq9 vdd 0 andret_sense_amp
cl9   lrbl9 0 12f
xl10a  wwl0 rwl0 lone lrbl10 lsna10 0 andret_bitcell
xl10b  wwl1 rwl1 0 lrbl10 lsnb10 0 andret_bitcell
xl10p  pchb lrbl10 vdd andret_precharge
xl10s  saeg lrbl10 vref lvrefl10 lq10 vdd 0 andret_sense_amp
cl10   lrbl10 0 12f
xl11a  wwl0 rwl0 lone lrbl11 lsna11 0 andret_bitcell
xl11b  wwl1 rwl1 0 lrbl11 lsnb11 0 andret_bitcell
xl11p  pchb lrbl11 vdd andret_precharge
xl11s  saeg lrbl11 vref lvrefl11 lq11 vdd 0 andret_sense_amp
cl11   lrbl11 0 12f
xl12a  wwl0 rwl0 lone lrbl12 lsna12 0 andret_bitcell
xl12b  wwl1 rwl1 0 lrbl12 lsnb12 0 andret_bitcell
xl12p  pchb lrbl12 vdd andret_precharge
xl12s  saeg lrbl12 vref lvrefl12 lq12 vdd 0 andret_sense_amp
cl12   lrbl12 0 12f
xl13a  wwl0 rwl0 lone lrbl13 lsna13 0 andret_bitcell
xl13b  wwl1 rwl1 0 lrbl13 lsnb13 0 andret_bitcell
xl13p  pchb lrbl13 vdd andret_precharge
xl13s  saeg lrbl13 vref lvrefl13 lq13 vdd 0 andret_sense_amp
cl13   lrbl13 0 12f
xl14a  wwl0 rwl0 lone lrbl14 lsna14 0 andret_bitcell
xl14b  wwl1 rwl1 0 lrbl14 lsnb14 0 andret_bitcell
xl14p  pchb lrbl14 vdd andret_precharge
xl14s  saeg lrbl14 vref lvrefl14 lq14 vdd 0 andret_sense_amp
cl14   lrbl14 0 12f
xl15a  wwl0 rwl0 lone lrbl15 lsna15 0 andret_bitcell
xl15b  wwl1 rwl1 0 lrbl15 lsnb15 0 andret_bitcell
xl15p  pchb lrbl15 vdd andret_precharge
xl15s  saeg lrbl15 vref lvrefl15 lq15 vdd 0 andret_sense_amp
cl15   lrbl15 0 12f

* output into a kit buffer and 10 fF
xbq qo q vdrv 0 sg13g2_buf_1
cbq qo 0 10f

.save v(vdd) v(q) v(sae) v(saeg) v(vref) v(rwl0) v(rwl1) v(xdut.rbl) v(xdut.vrefl) v(xdut.xsa_outa) v(xdut.xsa_outb)
.tran 0.1n 80n 0 0.5n uic

.control
stop when time > 10n
run
option reltol=1e-3
delete all
resume
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
let tenth = vdd_level/10
let latch_split = abs(v(xdut.xsa_outa) - v(xdut.xsa_outb))
set half = "$&half"
set tenth = "$&tenth"
let read_errors = 0
let input_mv = 1000
let window_ns = 1000

* the one in cell 0, then the zero in cell 1
foreach cell 0 1
  let start = 40n + $cell*20n
  set start = "$&start"
  let judge = start + 19n
  set judge = "$&judge"
  meas tran q_end find v(q) at=$judge
  meas tran rise when v(rwl$cell)=$half rise=1 td=$start
  meas tran sense when v(saeg)=$half rise=1 td=$start
  set sense = "$&sense"
  meas tran part when latch_split=$tenth rise=1 td=$sense
  set part = "$&part"
  meas tran input_rbl find v(xdut.rbl) at=$part
  meas tran input_ref find v(xdut.vrefl) at=$part
  if $cell eq 0
    let read_errors = read_errors + (q_end lt 0.7*vdd_level)
    let margin = (input_ref - input_rbl)*1000
  else
    let read_errors = read_errors + (q_end gt 0.3*vdd_level)
    let margin = (input_rbl - input_ref)*1000
  end
  if margin lt input_mv
    let input_mv = margin
  end
  if (sense - rise)*1e9 lt window_ns
    let window_ns = (sense - rise)*1e9
  end
end
echo "read_errors = $&read_errors"
echo "input_mv = $&input_mv"
echo "window_ns = $&window_ns"
.endc
.end
