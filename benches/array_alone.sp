* array_alone.sp: the drawn array writes and reads two words alone
* ---------------------------------------------------------------------------
* array_alone.sp    drawn array, two words written and read
* ---------------------------------------------------------------------------

.param vpp=3.3

* The supplies come up at reltol 1e-4 and the run goes on at 1e-3 once
* they have settled, since the latches can stop ngspice with a time step
* too small on a rising supply. KLU factors the extracted array faster than
* Sparse, with the same reads.
.option reltol=1e-4 klu

* supplies and reference, up in 5 ns from zero; the latches have no unique
* operating point, so the transient starts from zero (uic)
vvdd  vdd   0 pwl(0 0 5n {vdd})
vvpp  vpp   0 pwl(0 0 5n {vpp})
vdrv  vdrv  0 pwl(0 0 5n {vdd})
vrefs vrefs 0 pwl(0 0 5n {vdd-0.15})
rref  vrefs vref 1k

xhi   hi vdd 0 sg13g2_tiehi
xlo   lo vdd 0 sg13g2_tielo

* Word 5 is written with 0x5A5A at 12 ns and word 10 with 0xA5A5 at 22 ns,
* then word 5 is read at 40 ns and word 10 at 60 ns, with SAEG about 1.5 ns
* after RWL as the control block's shortest window. Word 5 is 0101 and word
* 10 is 1010, so both predecoders and every address input switch. Every
* input comes through a kit inverter from a source at its inverse level,
* the column strobes through an inv_4 as in the control block.
xd0 d0 d0_s vdrv 0 sg13g2_inv_1
vd0 d0_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd1 d1 d1_s vdrv 0 sg13g2_inv_1
vd1 d1_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd2 d2 d2_s vdrv 0 sg13g2_inv_1
vd2 d2_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd3 d3 d3_s vdrv 0 sg13g2_inv_1
vd3 d3_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd4 d4 d4_s vdrv 0 sg13g2_inv_1
vd4 d4_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd5 d5 d5_s vdrv 0 sg13g2_inv_1
vd5 d5_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd6 d6 d6_s vdrv 0 sg13g2_inv_1
vd6 d6_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd7 d7 d7_s vdrv 0 sg13g2_inv_1
vd7 d7_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd8 d8 d8_s vdrv 0 sg13g2_inv_1
vd8 d8_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd9 d9 d9_s vdrv 0 sg13g2_inv_1
vd9 d9_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd10 d10 d10_s vdrv 0 sg13g2_inv_1
vd10 d10_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd11 d11 d11_s vdrv 0 sg13g2_inv_1
vd11 d11_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd12 d12 d12_s vdrv 0 sg13g2_inv_1
vd12 d12_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd13 d13 d13_s vdrv 0 sg13g2_inv_1
vd13 d13_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
xd14 d14 d14_s vdrv 0 sg13g2_inv_1
vd14 d14_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd})
xd15 d15 d15_s vdrv 0 sg13g2_inv_1
vd15 d15_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})

* address, word 5 then word 10
xa0 aq0 aq0_s vdrv 0 sg13g2_inv_1
va0 aq0_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd} 38n {vdd} 38.1n 0 52n 0 52.1n {vdd} 58n {vdd} 58.1n {vdd} 72n {vdd} 72.1n {vdd})
xa1 aq1 aq1_s vdrv 0 sg13g2_inv_1
va1 aq1_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 38n {vdd} 38.1n {vdd} 52n {vdd} 52.1n {vdd} 58n {vdd} 58.1n 0 72n 0 72.1n {vdd})
xa2 aq2 aq2_s vdrv 0 sg13g2_inv_1
va2 aq2_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd} 38n {vdd} 38.1n 0 52n 0 52.1n {vdd} 58n {vdd} 58.1n {vdd} 72n {vdd} 72.1n {vdd})
xa3 aq3 aq3_s vdrv 0 sg13g2_inv_1
va3 aq3_s 0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 38n {vdd} 38.1n {vdd} 52n {vdd} 52.1n {vdd} 58n {vdd} 58.1n 0 72n 0 72.1n {vdd})

xwden  wden  wden_s  vdrv 0 sg13g2_inv_4
vwden  wden_s  0 pwl(0 0 5n {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
xwren  wren  wren_s  vdrv 0 sg13g2_inv_4
vwren  wren_s  0 pwl(0 0 5n {vdd} 12n {vdd} 12.1n 0 17n 0 17.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd})
xrden  rden  rden_s  vdrv 0 sg13g2_inv_4
vrden  rden_s  0 pwl(0 0 5n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
xpchb  pchb  pchb_s  vdrv 0 sg13g2_inv_4
vpchb  pchb_s  0 pwl(0 0 5n {vdd} 39.8n {vdd} 39.9n 0 51.2n 0 51.3n {vdd} 59.8n {vdd} 59.9n 0 71.2n 0 71.3n {vdd})
xsae   sae   sae_s   vdrv 0 sg13g2_inv_1
vsae   sae_s   0 pwl(0 0 5n {vdd} 41.45n {vdd} 41.55n 0 50n 0 50.1n {vdd} 61.45n {vdd} 61.55n 0 70n 0 70.1n {vdd})

* SAEG through two stages ending in an inv_8, as the control block's sense
* gate drives it
xsaen  saen  sae  vdd 0 sg13g2_inv_2
xsaeg  saeg  saen vdd 0 sg13g2_inv_8

* the replica idle, as in the SAE-pin mode
xdut aq0 aq1 aq2 aq3 rden wren pchb wden saeg lo done d0 d1 d2 d3 d4 d5 d6
+    d7 d8 d9 d10 d11 d12 d13 d14 d15 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+    q11 q12 q13 q14 q15 vdd vpp 0 andret_array

* outputs into kit buffers and 10 fF
xbq0 qo0 q0 vdrv 0 sg13g2_buf_1
cbq0 qo0 0 10f
xbq1 qo1 q1 vdrv 0 sg13g2_buf_1
cbq1 qo1 0 10f
xbq2 qo2 q2 vdrv 0 sg13g2_buf_1
cbq2 qo2 0 10f
xbq3 qo3 q3 vdrv 0 sg13g2_buf_1
cbq3 qo3 0 10f
xbq4 qo4 q4 vdrv 0 sg13g2_buf_1
cbq4 qo4 0 10f
xbq5 qo5 q5 vdrv 0 sg13g2_buf_1
cbq5 qo5 0 10f
xbq6 qo6 q6 vdrv 0 sg13g2_buf_1
cbq6 qo6 0 10f
xbq7 qo7 q7 vdrv 0 sg13g2_buf_1
cbq7 qo7 0 10f
xbq8 qo8 q8 vdrv 0 sg13g2_buf_1
cbq8 qo8 0 10f
xbq9 qo9 q9 vdrv 0 sg13g2_buf_1
cbq9 qo9 0 10f
xbq10 qo10 q10 vdrv 0 sg13g2_buf_1
cbq10 qo10 0 10f
xbq11 qo11 q11 vdrv 0 sg13g2_buf_1
cbq11 qo11 0 10f
xbq12 qo12 q12 vdrv 0 sg13g2_buf_1
cbq12 qo12 0 10f
xbq13 qo13 q13 vdrv 0 sg13g2_buf_1
cbq13 qo13 0 10f
xbq14 qo14 q14 vdrv 0 sg13g2_buf_1
cbq14 qo14 0 10f
xbq15 qo15 q15 vdrv 0 sg13g2_buf_1
cbq15 qo15 0 10f

.save v(vdd) v(vpp) v(saeg) v(xdut.wwl5) v(xdut.wwl10) v(xdut.rwl5) v(xdut.rwl10) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 0.1n 80n 0 0.5n uic

.control
stop when time > 10n
run
option reltol=1e-3
delete all
resume
meas tran vdd_level find v(vdd) at=10n
meas tran vpp_level find v(vpp) at=10n
let half = vdd_level/2
set half = "$&half"
let wwl_half = vpp_level/2
let wwl_high = 0.9*vpp_level
set wwl_half = "$&wwl_half"
set wwl_high = "$&wwl_high"
let read_errors = 0
let window_ns = 1000

* every bit of word 5 at 59 ns and of word 10 at 79 ns
foreach word 5 10
  if $word eq 5
    let start = 40n
    let data = 23130
  else
    let start = 60n
    let data = 42405
  end
  set start = "$&start"
  let judge = start + 19n
  set judge = "$&judge"
  meas tran rise when v(xdut.rwl$word)=$half rise=1 td=$start
  meas tran sense when v(saeg)=$half rise=1 td=$start
  if (sense - rise)*1e9 lt window_ns
    let window_ns = (sense - rise)*1e9
  end
  let rest = data
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let one = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    meas tran q_end find v(q$bit) at=$judge
    let wrong = one*(q_end lt 0.7*vdd_level) + (1 - one)*(q_end gt 0.3*vdd_level)
    let read_errors = read_errors + wrong
  end
end

* WWL of word 10 from 50% to 90% of VPP
meas tran wwl_mid when v(xdut.wwl10)=$wwl_half rise=1 td=21n
meas tran wwl_top when v(xdut.wwl10)=$wwl_high rise=1 td=21n
let wwl_rise_ns = (wwl_top - wwl_mid)*1e9
echo "read_errors = $&read_errors"
echo "window_ns = $&window_ns"
echo "wwl_rise_ns = $&wwl_rise_ns"
.endc
.end
