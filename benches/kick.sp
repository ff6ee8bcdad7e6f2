nosvdba kick into vin and vout from mode, range, enable and trim code changes
.include ../circuits/nosvdba.sp

.param vcm=0.6 ramp=10n trimrun=0 tone=0

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k

* INPUT FROM A 1 KOHM SOURCE
* Idle for the mode, range and enable changes, and a 2.3 MHz tone of 40 mVpp for the code changes.
Vsig sig tone pwl(0 0 {ramp} {vcm})
Vtone tone 0 sin(0 {tone} 2.3meg 1u)
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* First run, code 32: one change every 5 us after the filter has settled in band-pass, low-pass at
* 10 us, notch at 15 us, high-pass at 20 us, high range at 25 us and en low at 30 us.
* Second run (trimrun=1), band-pass with the tone: code 0 from power-up, 63 at 10 us, 0 at 20 us.
.param step={vdd*(1-trimrun)} code={vdd*trimrun}
Vmode0 m0 0 pwl(0 0 10u 0 10.001u {step} 20u {step} 20.001u 0)
Vmode1 m1 0 pwl(0 0 15u 0 15.001u {step})
Vrange rg 0 pwl(0 0 25u 0 25.001u {step})
Ven en_in 0 pwl(0 0 {ramp} {vdd} 30u {vdd} 30.001u {vdd*trimrun})
Vcode5 c5 0 pwl(0 0 {ramp} {step} 10u {step} 10.001u {vdd} 20u {vdd} 20.001u {step})
Vcode c 0 pwl(0 0 10u 0 10.001u {code} 20u {code} 20.001u 0)
Xbm0 mode0 m0 vdd 0 sg13g2_buf_1
Xbm1 mode1 m1 vdd 0 sg13g2_buf_1
Xbr range rg vdd 0 sg13g2_buf_1
Xben en en_in vdd 0 sg13g2_buf_1
Xbt5 trim5 c5 vdd 0 sg13g2_buf_1
Xbt4 trim4 c vdd 0 sg13g2_buf_1
Xbt3 trim3 c vdd 0 sg13g2_buf_1
Xbt2 trim2 c vdd 0 sg13g2_buf_1
Xbt1 trim1 c vdd 0 sg13g2_buf_1
Xbt0 trim0 c vdd 0 sg13g2_buf_1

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

* CODE CHANGES WHILE THE TONE RUNS
alterparam trimrun=1
alterparam tone=20m
reset
save v(vdd) v(vout) v(xdut.xcore.xsection.xvdba1.gn0) v(xdut.xcore.xsection.xvdba1.gp0) v(xdut.xcore.xsection.xvdba1.gn1) v(xdut.xcore.xsection.xvdba1.gp1) v(xdut.xcore.xsection.xvdba1.gn2) v(xdut.xcore.xsection.xvdba1.gp2) v(xdut.xcore.xsection.xvdba1.gn3) v(xdut.xcore.xsection.xvdba1.gp3) v(xdut.xcore.xsection.xvdba1.gn4) v(xdut.xcore.xsection.xvdba1.gp4) v(xdut.xcore.xsection.xvdba1.gn5) v(xdut.xcore.xsection.xvdba1.gp5) v(xdut.xcore.xsection.xvdba2.gn0) v(xdut.xcore.xsection.xvdba2.gp0) v(xdut.xcore.xsection.xvdba2.gn1) v(xdut.xcore.xsection.xvdba2.gp1) v(xdut.xcore.xsection.xvdba2.gn2) v(xdut.xcore.xsection.xvdba2.gp2) v(xdut.xcore.xsection.xvdba2.gn3) v(xdut.xcore.xsection.xvdba2.gp3) v(xdut.xcore.xsection.xvdba2.gn4) v(xdut.xcore.xsection.xvdba2.gp4) v(xdut.xcore.xsection.xvdba2.gn5) v(xdut.xcore.xsection.xvdba2.gp5)
tran 2n 30u 0 5n

* The excursion counts the tone itself, about 15 mV at either code.
let kick_trim = 0
let change = 0
while change < 2
  let t0 = 10u + 10u*change
  let t1 = t0 + 2u
  let tr = t0 - 1u
  meas tran vout_hi max v(vout) from=$&t0 to=$&t1
  meas tran vout_lo min v(vout) from=$&t0 to=$&t1
  meas tran vout_rest avg v(vout) from=$&tr to=$&t0
  let kick_trim = max(kick_trim, max(vout_hi - vout_rest, vout_rest - vout_lo))
  let change = change + 1
end
let kick_trim_vout_mv = kick_trim*1000

* SWITCH GATES IN THE LAST 2 US OF EACH CODE
* A closed switch has its NMOS gate within 0.1 V of vdd and its PMOS gate within 0.1 V of vss, and
* an open one its gates at least 0.45 V inside the rails.
let supply = v(vdd)[length(v(vdd)) - 1]
let trim_gate_errors = 0
let window = 0
while window < 3
  let t1 = 10u + 10u*window
  let t0 = t1 - 2u
  foreach bit 0 1 2 3 4 5
    meas tran gn1_min min v(xdut.xcore.xsection.xvdba1.gn$bit) from=$&t0 to=$&t1
    meas tran gn1_max max v(xdut.xcore.xsection.xvdba1.gn$bit) from=$&t0 to=$&t1
    meas tran gp1_min min v(xdut.xcore.xsection.xvdba1.gp$bit) from=$&t0 to=$&t1
    meas tran gp1_max max v(xdut.xcore.xsection.xvdba1.gp$bit) from=$&t0 to=$&t1
    meas tran gn2_min min v(xdut.xcore.xsection.xvdba2.gn$bit) from=$&t0 to=$&t1
    meas tran gn2_max max v(xdut.xcore.xsection.xvdba2.gn$bit) from=$&t0 to=$&t1
    meas tran gp2_min min v(xdut.xcore.xsection.xvdba2.gp$bit) from=$&t0 to=$&t1
    meas tran gp2_max max v(xdut.xcore.xsection.xvdba2.gp$bit) from=$&t0 to=$&t1
    if window eq 1
      let trim_gate_errors = trim_gate_errors + (gn1_min lt supply - 0.1) + (gp1_max gt 0.1) + (gn2_min lt supply - 0.1) + (gp2_max gt 0.1)
    else
      let trim_gate_errors = trim_gate_errors + (gn1_max gt supply - 0.45) + (gp1_min lt 0.45) + (gn2_max gt supply - 0.45) + (gp2_min lt 0.45)
    end
  end
  let window = window + 1
end
print kick_trim_vout_mv trim_gate_errors
.endc
.end
