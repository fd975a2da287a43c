Ducova ptat_bias start-up
* ==============================================================================
* startup.sp : ptat_bias start-up from zero
* ==============================================================================

* Every HBT starts from zero current here, where self-heating stalls ngspice.
.param hbt_selft=0
.param ten   = 1u
.param tramp = 2u
.param tstop = 20u

* ------------------------------------------------------------------------------
* Consumer loads
* ------------------------------------------------------------------------------
.subckt consumer_pdiode D VDDA
XM D D VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends

.subckt consumer_ndiode D VSS
XM D D VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends

.subckt bias_tile VDDA VDDD VSS EN ENH READYL
XLU VDDA VDDD VSS EN ENH ENBH lvl_up
XB  VDDA VSS ENH ENBH READYH iun iut ius ize izv izpv izo izpo iud iuti core core vbe vbe ptat_bias
XLD VDDD VSS READYH READYL lvl_down
CRL READYL VSS 20f

Vun   lun  iun  0
Vut   iut  lut  0
Vus   ius  lus  0
Vze   lze  ize  0
Vzv   lzv  izv  0
Vzpv  izpv lzpv 0
Vzo   lzo  izo  0
Vzpo  izpo lzpo 0
Vud   iud  lud  0
Vuti  iuti luti 0
Xun   lun  VDDA consumer_pdiode
Xut   lut  VSS  consumer_ndiode
Xus   lus  VSS  consumer_ndiode
Xze   lze  VDDA consumer_pdiode
Xzv   lzv  VDDA consumer_pdiode
Xzpv  lzpv VSS  consumer_ndiode
Xzo   lzo  VDDA consumer_pdiode
Xzpo  lzpo VSS  consumer_ndiode
Xud   lud  VSS  consumer_ndiode
Xuti  luti VSS  consumer_ndiode
.ends

* ------------------------------------------------------------------------------
* Case A, supplies up and EN rising
* ------------------------------------------------------------------------------
* The supplies come up with EN low before EN rises, because an operating
* point in power-down at -40 C fails on the zero-current HBTs.
VAA   vdda_a    0         PWL(0 0 0.5u {vdd})
VLA   vddd_a    0         PWL(0 0 0.5u {vddd})
VENA  en_src_a  0         PWL(0 0 {ten} 0 {ten+5n} {vddd})
RENA  en_src_a  en_a      1k
CENA  en_a      0         50f
XA    vdda_a vddd_a 0 en_a enh_a rdy_a bias_tile

* ------------------------------------------------------------------------------
* Case B, supplies ramping with EN high
* ------------------------------------------------------------------------------
VAB   vdda_b    0         PWL(0 0 {ten} 0 {ten+tramp} {vdd})
VLB   vddd_b    0         PWL(0 0 {ten} 0 {ten+tramp} {vddd})
RENB  vddd_b    en_b      1k
CENB  en_b      0         50f
XB    vdda_b vddd_b 0 en_b enh_b rdy_b bias_tile

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 5n {tstop}

.control
set num_threads=1
run

* half-supply thresholds from the final supply levels
let half_a  = v(vdda_a)[length(time)-1]/2
let half_b  = v(vdda_b)[length(time)-1]/2
let halfl_a = v(vddd_a)[length(time)-1]/2
let halfl_b = v(vddd_b)[length(time)-1]/2
meas tran t0_a     when v(enh_a)=$&half_a   rise=1
meas tran t0_b     when v(enh_b)=$&half_b   rise=1
meas tran tready_a when v(rdy_a)=$&halfl_a  rise=1
meas tran tready_b when v(rdy_b)=$&halfl_b  rise=1

* last time each load current is outside its 1 % band
let last_a = 0
foreach out vun vut vus vze vzv vzpv vzo vzpo vud vuti
  let cur = i(v.xa.$out)
  let err = abs(cur/cur[length(cur)-1] - 1)
  let last = vecmax((err gt 0.01) * time)
  if last > last_a
    let last_a = last
  end
end
let last_b = 0
foreach out vun vut vus vze vzv vzpv vzo vzpo vud vuti
  let cur = i(v.xb.$out)
  let err = abs(cur/cur[length(cur)-1] - 1)
  let last = vecmax((err gt 0.01) * time)
  if last > last_b
    let last_b = last
  end
end

let settle_en_us     = (last_a - t0_a)*1e6
let settle_supply_us = (last_b - t0_b)*1e6
let ready_en_us      = (tready_a - t0_a)*1e6
let ready_supply_us  = (tready_b - t0_b)*1e6
let vce_max_v        = vecmax(v(xa.xb.ca))
foreach node xa.xb.cb xa.xb.c4 xb.xb.ca xb.xb.cb xb.xb.c4
  let vce = vecmax(v($node))
  if vce > vce_max_v
    let vce_max_v = vce
  end
end

let settle_us        = settle_en_us
if settle_supply_us > settle_us
  let settle_us = settle_supply_us
end
print settle_en_us settle_supply_us ready_en_us ready_supply_us vce_max_v
print settle_us
.endc
.end
