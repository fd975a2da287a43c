* shapedet : calibration detector on bench currents, e walked through zero
* ==============================================================================
* shapedet.sp : decision error and power-down current of the shape detector
* ==============================================================================
.param tc=0.5u tdec={4*tc} tfirst=4u ndec=33 lsb=168n
.param tstop={tfirst + ndec*tdec + tc} toff={tstop + tc} tend={toff + 8u}
.csparam vdd_c={vdd}
.csparam tdec_c={tdec}
.csparam tc_c={tc}
.csparam tfirst_c={tfirst}
.csparam tstop_c={tstop}
.csparam toff_c={toff}
.csparam tend_c={tend}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
VDDA   vdda  0        PWL(0 0 1u {vdd})
VSUP   vdda  vdda_det 0

IBIAS  pbias 0        PWL(0 0 1u 10u)
XMPB   pbias   pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPO   iup_src pbias_f vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The mirror gate is filtered like a bias line. Without the filter ngspice
* stops with a timestep too small on the diode node at some compare edges.
CPBIAS pbias   vdda 10p
RPBF   pbias   pbias_f 100k
CPBF   pbias_f vdda 10p
VIUP   iup_src iup_det 0
* wiring of the bias line to the detector; without it ngspice stops with a
* timestep too small on this node at a compare edge (16 us at tt)
CIUP   iup_src 0 200f

* ------------------------------------------------------------------------------
* Control waveforms, 0 to 1, edges of 20 ns on the clock edges
* ------------------------------------------------------------------------------
* A decision takes four timer periods: three tap steps and a compare step,
* with the taps 0, M, 1, then 1, M, 0. A tap stays selected through the
* compare step and into the next decision. The detector tracks the selected
* tap in the low half of the timer period.
VWCAL  wcal 0  PWL(0 0 2u 0 2.02u 1 {toff} 1 {toff + 20n} 0)
VWIN   win  0  PWL(0 1 {tstop + 2n} 1 {tstop + 3n} 0)
VWCK   wck  0   PULSE(0 1 {tfirst}          20n 20n {tc/2 - 20n} {tc})
VW0    w0   0   PULSE(0 1 {tfirst - 2*tc}   20n 20n {3*tc - 20n} {8*tc})
VWM    wm   0   PULSE(0 1 {tfirst + 1*tc}   20n 20n {tc - 20n}   {4*tc})
VW1    w1   0   PULSE(0 1 {tfirst + 2*tc}   20n 20n {3*tc - 20n} {8*tc})
VWC    wc   0   PULSE(0 1 {tfirst + 3*tc}   20n 20n {tc - 20n}   {4*tc})

* held tap of the replica, moving 20 ns after the clock edge
VTM    tm   0   PULSE(0 1 {tfirst + 1*tc + 20n} 20n 20n {tc - 20n}   {4*tc})
VT1    t1   0   PULSE(0 1 {tfirst + 2*tc + 20n} 20n 20n {3*tc - 20n} {8*tc})

* ------------------------------------------------------------------------------
* Control pairs at VDDA level, through 1 k
* ------------------------------------------------------------------------------
BCAL   cal_s   0 V = v(vdda) * v(wcal)
BCALB  calb_s  0 V = v(vdda) * (1 - v(wcal))
BS0    s0_s    0 V = v(vdda) * v(w0) * v(win)
BS0B   s0b_s   0 V = v(vdda) * (1 - v(w0) * v(win))
BSM    sm_s    0 V = v(vdda) * v(wm) * v(win)
BSMB   smb_s   0 V = v(vdda) * (1 - v(wm) * v(win))
BS1    s1_s    0 V = v(vdda) * v(w1) * v(win)
BS1B   s1b_s   0 V = v(vdda) * (1 - v(w1) * v(win))
BC     c_s     0 V = v(vdda) * v(wc) * v(win)
BCB    cb_s    0 V = v(vdda) * (1 - v(wc) * v(win))
BCK    ck_s    0 V = v(vdda) * v(wck) * v(wcal)
RCAL   cal_s   calh    1k
RCALB  calb_s  calbh   1k
RS0    s0_s    sel0h   1k
RS0B   s0b_s   sel0bh  1k
RSM    sm_s    selmh   1k
RSMB   smb_s   selmbh  1k
RS1    s1_s    sel1h   1k
RS1B   s1b_s   sel1bh  1k
RC     c_s     cmph    1k
RCB    cb_s    cmpbh   1k
RCK    ck_s    calclkh 1k

* ------------------------------------------------------------------------------
* Replica current: f(0) = 50 uA, f(0.5) = 35 uA, f(1) = 20 uA + e
* ------------------------------------------------------------------------------
* e steps by lsb/8 with the trial code at the start of each compare period.
BE     e    0 V = {lsb} * (-2 + min(ndec - 1, max(0, floor(max(0, (time - tfirst - 20n)/tdec)) - 1
+             + min(1, (max(0, (time - tfirst - 20n)/tdec) - floor(max(0, (time - tfirst - 20n)/tdec)))*tdec/20n))) / 8)
BREP   0 irep I = v(wcal) * (35u*v(tm) + (20u + v(e))*v(t1) + 50u*(1 - v(tm) - v(t1)))
RSRC   irep 0 1meg

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XDUT   vdda_det 0 calh calbh sel0h sel0bh selmh selmbh sel1h sel1bh cmph cmpbh
+      iup_det irep dech calclkh shapedet

* lvl_down input
CDECH  dech 0 5f

.control
save v(dech) v(irep) v(e) i(vsup) i(viup) v(cmph) v(xdut.q3p) v(xdut.q3n)
tran 1n $&tend_c 0 5n
let q3v = v(xdut.q3p) - v(xdut.q3n)

* ------------------------------------------------------------------------------
* Decisions, read just before CMPH falls
* ------------------------------------------------------------------------------
let ndec = 33
let decision = vector(ndec)
let elsb = vector(ndec)
let q3 = vector(ndec)
let unstable = 0
let k = 0
while k < ndec
  let tread = tfirst_c + (k + 1)*tdec_c - 10n
  let tearly = tread - 100n
  meas tran vlate find v(dech) at=$&tread
  meas tran vearly find v(dech) at=$&tearly
  meas tran q3diff find q3v at=$&tread
  let q3[k] = q3diff
  let elsb[k] = -2 + k/8
  let decision[k] = 0
  let early = 0
  if vlate > vdd_c/2
    let decision[k] = 1
  end
  if vearly > vdd_c/2
    let early = 1
  end
  if early ne decision[k]
    let unstable = unstable + 1
  end
  let dk = decision[k]
  let ek = elsb[k]
  echo "decision $&k e_lsb $&ek dech $&dk"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Flip point, or the worst misjudged e when the decisions are not monotonic
* ------------------------------------------------------------------------------
* DECH must be high for e < 0.
let worst = 0
let flips = 0
let last_high = -3
let first_low = 3
let k = 0
while k < ndec
  if decision[k] > 0.5
    if elsb[k] > 0
      if abs(elsb[k]) > abs(worst)
        let worst = elsb[k]
      end
    end
    let last_high = elsb[k]
  else
    if elsb[k] < 0
      if abs(elsb[k]) > abs(worst)
        let worst = elsb[k]
      end
    end
    if first_low > 2.5
      let first_low = elsb[k]
    end
  end
  if k > 0
    if decision[k] ne decision[k - 1]
      let flips = flips + 1
    end
  end
  let k = k + 1
end
if flips = 1
  let det_error_lsb = (last_high + first_low)/2
else
  let det_error_lsb = worst
end

* Between the two decisions around the flip the comparator input is still
* linear, so its zero is interpolated for a figure finer than the step.
let det_offset_lsb = det_error_lsb
let k = 1
while k < ndec
  if flips = 1
    if decision[k] ne decision[k - 1]
      let qa = q3[k - 1]
      let qb = q3[k]
      let det_offset_lsb = elsb[k - 1] - qa*(elsb[k] - elsb[k - 1])/(qb - qa)
    end
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Supply with CALH high and low, replica compliance
* ------------------------------------------------------------------------------
let toffread = toff_c + 6u
meas tran ion avg i(vsup) from=$&tfirst_c to=$&tstop_c
meas tran ioff avg i(vsup) from=$&toffread to=$&tend_c
meas tran ibiasoff avg i(viup) from=$&toffread to=$&tend_c
meas tran irepmax max v(irep) from=$&tfirst_c to=$&tstop_c
let det_supply_ua = 1e6*ion
let det_supply_off_na = 1e9*ioff
let det_bias_off_na = 1e9*ibiasoff
let det_irep_headroom_v = vdd_c - irepmax
echo "det_error_lsb = $&det_error_lsb"
echo "det_offset_lsb = $&det_offset_lsb"
echo "det_flips = $&flips"
echo "det_unstable = $&unstable"
echo "det_supply_ua = $&det_supply_ua"
echo "det_supply_off_na = $&det_supply_off_na"
echo "det_bias_off_na = $&det_bias_off_na"
echo "det_irep_headroom_v = $&det_irep_headroom_v"
.endc
.end
