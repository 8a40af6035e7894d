* sa_offset.sp: untrimmed input offset of the sense amplifier
* ---------------------------------------------------------------------------
* sa_offset.sp    sense amplifier input offset by bisection
* ---------------------------------------------------------------------------

.param delta=0 tsae=20n

* At 1e-3, near-balanced decisions stopped some samples with a time step
* too small on VREF. The whole search costs a few seconds at 1e-4.
.option reltol=1e-4

* supplies and reference, up in 10 ns from zero
vvdd  vdd   0 pwl(0 0 10n {vdd})
vdrv  vdrv  0 pwl(0 0 10n {vdd})
vrefs vrefs 0 pwl(0 0 10n {vdd-0.15})
rref  vrefs vref 1k

* RBL is fed through a copy of the amplifier's own reference network (1 kohm,
* always-on PMOS, 9 um^2 MIM), so both inputs see the same source impedance
* and the same kickback, and the offset found is the amplifier's own.
vrbls rbls  0 pwl(0 0 10n {vdd-0.15+delta})
rrbl  rbls  rbl_s 1k
xmrb  rbl   0 rbl_s vdd sg13_lv_pmos w=0.3u l=0.5u
xcrb  rbl   0 cap_cmim w=3.0u l=3.0u

* SAE through a kit inverter, high at tsae
xsae  sae   sae_s vdrv 0 sg13g2_inv_1
vsae  sae_s 0 pwl(0 0 10n {vdd} {tsae} {vdd} {tsae+0.1n} 0)

xsa   sae rbl vref vrefl q vdd 0 andret_sense_amp

* output into a kit buffer and 10 fF
xbq   qo q vdrv 0 sg13g2_buf_1
cbq   qo 0 10f

.save v(q) v(rbl) v(vrefl) v(vdd)

* Q is 1 when RBL is below VREF. The offset is the input differential,
* taken at the amplifier's own pins just before SAE rises, at which the
* decision turns. It is found by bisection on delta, in 12 steps from
* +-100 mV, after both ends are shown to decide opposite ways.
.control
set low = -0.1
set high = 0.1

* both ends of the search
alterparam delta = $low
reset
tran 0.05n 25n 0 0.1n uic
meas tran vdd_level find v(vdd) at=19n
meas tran q_low find v(q) at=25n
let low_decides = q_low gt 0.7*vdd_level
set low_decides = "$&low_decides"

alterparam delta = $high
reset
tran 0.05n 25n 0 0.1n uic
meas tran vdd_level find v(vdd) at=19n
meas tran q_high find v(q) at=25n
let high_decides = q_high lt 0.3*vdd_level
set high_decides = "$&high_decides"

* Loop variables are shell variables, since each tran opens a new plot and
* hides the vectors made in the one before.
if $low_decides and $high_decides
  repeat 12
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam delta = $middle
    reset
    tran 0.05n 25n 0 0.1n uic
    meas tran vdd_level find v(vdd) at=19n
    meas tran q_end find v(q) at=25n
    if q_end gt vdd_level/2
      set low = $middle
    else
      set high = $middle
    end
  end

  * pins at the turning point
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam delta = $middle
  reset
  tran 0.05n 25n 0 0.1n uic
  meas tran pin_rbl find v(rbl) at=19.9n
  meas tran pin_ref find v(vrefl) at=19.9n
  let offset_mv = (pin_rbl - pin_ref)*1000
  let source_mv = $middle*1000
  echo "offset_mv = $&offset_mv"
  echo "source_mv = $&source_mv"
else
  echo "sa_offset: both ends of +-100 mV decide alike, no offset found"
end
.endc
.end
