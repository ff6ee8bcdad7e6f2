nosvdba kick into vin and vout from mode and range changes
.include ../circuits/nosvdba.sp

.param vcm=0.6 ramp=10n

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k

* IDLE INPUT FROM A 1 KOHM SOURCE
Vsig sig 0 pwl(0 0 {ramp} {vcm})
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* One change every 5 us after the filter has settled in band-pass:
* low-pass at 10 us, notch at 15 us, high-pass at 20 us, high range at 25 us, en low at 30 us.
Vmode0 m0 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
Vmode1 m1 0 pwl(0 0 15u 0 15.001u {vdd})
Vrange rg 0 pwl(0 0 25u 0 25.001u {vdd})
Ven en_in 0 pwl(0 0 {ramp} {vdd} 30u {vdd} 30.001u 0)
Xbm0 mode0 m0 vdd 0 sg13g2_buf_1
Xbm1 mode1 m1 vdd 0 sg13g2_buf_1
Xbr range rg vdd 0 sg13g2_buf_1
Xben en en_in vdd 0 sg13g2_buf_1

* TRIM WORD, DEFAULT CODE 32
Xbt5 trim5 vdd vdd 0 sg13g2_buf_1
Xbt4 trim4 0 vdd 0 sg13g2_buf_1
Xbt3 trim3 0 vdd 0 sg13g2_buf_1
Xbt2 trim2 0 vdd 0 sg13g2_buf_1
Xbt1 trim1 0 vdd 0 sg13g2_buf_1
Xbt0 trim0 0 vdd 0 sg13g2_buf_1

* FILTER AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba
Cload vout 0 1p

.control
save v(vin) v(vout) v(vcm)
tran 2n 35u 0 5n

* WORST DEVIATION FROM MID-RAIL AFTER EACH CHANGE
let mid = 0.6
let kick_vin = 0
let kick_vcm = 0
let kick_vout = 0
let change = 0
while change < 5
  let t0 = 10u + 5u*change
  let t1 = t0 + 2u
  let tr = t0 - 1u
  meas tran vin_hi max v(vin) from=$&t0 to=$&t1
  meas tran vin_lo min v(vin) from=$&t0 to=$&t1
  meas tran vcm_hi max v(vcm) from=$&t0 to=$&t1
  meas tran vcm_lo min v(vcm) from=$&t0 to=$&t1
  meas tran vout_hi max v(vout) from=$&t0 to=$&t1
  meas tran vout_lo min v(vout) from=$&t0 to=$&t1
  meas tran vout_rest avg v(vout) from=$&tr to=$&t0
  let kick_vin = max(kick_vin, max(vin_hi - mid, mid - vin_lo))
  let kick_vcm = max(kick_vcm, max(vcm_hi - mid, mid - vcm_lo))
  let kick_vout = max(kick_vout, max(vout_hi - vout_rest, vout_rest - vout_lo))
  let change = change + 1
end

* SETTLING TO MID-RAIL AFTER EN FALLS
meas tran vout_muted avg v(vout) from=34u to=35u
meas tran vout_muted_pp pp v(vout) from=34u to=35u
let kick_vin_mv = kick_vin*1000
let kick_vcm_mv = kick_vcm*1000
let kick_vout_mv = kick_vout*1000
let muted_offset_mv = (vout_muted - mid)*1000
print kick_vin_mv kick_vcm_mv kick_vout_mv muted_offset_mv
.endc
.end
