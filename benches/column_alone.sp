* column_alone.sp: the drawn column writes and reads a one and a zero
* ---------------------------------------------------------------------------
* column_alone.sp   drawn column, write and read alone
* ---------------------------------------------------------------------------

.param vpp=3.3

* The supplies come up at reltol 1e-4 and the run goes on at 1e-3 once
* they have settled, since the latches can stop ngspice with a time step
* too small on a rising supply. KLU factors the extracted column faster than
* Sparse, with the same reads.
.option reltol=1e-4 klu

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
* shortest sense window the slice gives. Precharge is off from just before
* each read until RWL has fallen. Every input comes through a kit inverter
* from a source at its inverse level, PCHB and WDEN through an inv_4 as in
* the control block, since they reach all 16 columns.
xd     d     d_s     vdrv 0 sg13g2_inv_1
vd     d_s     0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
xwden  wden  wden_s  vdrv 0 sg13g2_inv_4
vwden  wden_s  0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
xwren0 wren0 wren0_s vdrv 0 sg13g2_inv_1
vwren0 wren0_s 0 pwl(0 0 5n {vdd} 12n {vdd} 12.1n 0 17n 0 17.1n {vdd})
xwren1 wren1 wren1_s vdrv 0 sg13g2_inv_1
vwren1 wren1_s 0 pwl(0 0 5n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd})
xrden0 rden0 rden0_s vdrv 0 sg13g2_inv_1
vrden0 rden0_s 0 pwl(0 0 5n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
xrden1 rden1 rden1_s vdrv 0 sg13g2_inv_1
vrden1 rden1_s 0 pwl(0 0 5n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
xpchb  pchb  pchb_s  vdrv 0 sg13g2_inv_4
vpchb  pchb_s  0 pwl(0 0 5n {vdd} 39.8n {vdd} 39.9n 0 51.2n 0 51.3n {vdd} 59.8n {vdd} 59.9n 0 71.2n 0 71.3n {vdd})
xsae   sae   sae_s   vdrv 0 sg13g2_inv_1
vsae   sae_s   0 pwl(0 0 5n {vdd} 41.45n {vdd} 41.55n 0 50n 0 50.1n {vdd} 61.45n {vdd} 61.55n 0 70n 0 70.1n {vdd})

* rows 0 and 1 drive their wordlines, the other wordlines are held low
xrow0 hi hi rden0 wren0 rwl0 wwl0 vdd vpp 0 andret_row
xrow1 hi hi rden1 wren1 rwl1 wwl1 vdd vpp 0 andret_row
xdut wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg d vref q vdd 0 andret_column

* SAEG through two stages ending in an inv_8, as the control block's sense
* gate drives it, with its wire
xsaen  saen  sae  vdd 0 sg13g2_inv_2
xsaeg  saeg  saen vdd 0 sg13g2_inv_8
csaeg  saeg  0 23f

* The other 15 columns, drawn like the column under test, with their
* amplifiers on VREF and SAEG. Their cells 0 and 1 are written with the
* same data from a driver of their own, so the one is read beside ones and
* the zero beside zeros.
xdl    dl    d_s     vdrv 0 sg13g2_inv_1
xload1 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq1 vdd 0 andret_column
xload2 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq2 vdd 0 andret_column
xload3 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq3 vdd 0 andret_column
xload4 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq4 vdd 0 andret_column
xload5 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq5 vdd 0 andret_column
xload6 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq6 vdd 0 andret_column
xload7 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq7 vdd 0 andret_column
xload8 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq8 vdd 0 andret_column
xload9 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq9 vdd 0 andret_column
xload10 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq10 vdd 0 andret_column
xload11 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq11 vdd 0 andret_column
xload12 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq12 vdd 0 andret_column
xload13 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq13 vdd 0 andret_column
xload14 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq14 vdd 0 andret_column
xload15 wwl0 wwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    rwl0 rwl1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+    pchb wden saeg dl vref lq15 vdd 0 andret_column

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
