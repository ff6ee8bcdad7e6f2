nosvdba4 main function: power-up, band-pass, low range, 2.3 MHz tone
.include ../../circuits/nosvdba4.sp

.param vcm=0.6 ramp=10n fin=2.3meg ain=20m

* SUPPLY AND MID-RAIL
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vmid mid 0 pwl(0 0 {ramp} {vcm})
Rmid mid vcm 1k

* INPUT TONE, 40 MVPP
Vsig sig 0 sin({vcm} {ain} {fin} 1u)
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
* mode 00 band-pass, low range, enabled
Vhigh hi 0 pwl(0 0 {ramp} {vdd})
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range 0 vdd 0 sg13g2_buf_1
Xben en hi vdd 0 sg13g2_buf_1

* TRIM WORD, DEFAULT CODE 32
Xbt5 trim5 vdd vdd 0 sg13g2_buf_1
Xbt4 trim4 0 vdd 0 sg13g2_buf_1
Xbt3 trim3 0 vdd 0 sg13g2_buf_1
Xbt2 trim2 0 vdd 0 sg13g2_buf_1
Xbt1 trim1 0 vdd 0 sg13g2_buf_1
Xbt0 trim0 0 vdd 0 sg13g2_buf_1

* CASCADE AND CONVERTER LOAD
Xdut vin vout vcm mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 nosvdba4
Cload vout 0 1p

.control
save v(vdd) v(vin) v(vout) v(xdut.xcore.xsection1.xvdba1.gn0) v(xdut.xcore.xsection1.xvdba1.gp0) v(xdut.xcore.xsection1.xvdba1.gn1) v(xdut.xcore.xsection1.xvdba1.gp1) v(xdut.xcore.xsection1.xvdba1.gn2) v(xdut.xcore.xsection1.xvdba1.gp2) v(xdut.xcore.xsection1.xvdba1.gn3) v(xdut.xcore.xsection1.xvdba1.gp3) v(xdut.xcore.xsection1.xvdba1.gn4) v(xdut.xcore.xsection1.xvdba1.gp4) v(xdut.xcore.xsection1.xvdba1.gn5) v(xdut.xcore.xsection1.xvdba1.gp5) v(xdut.xcore.xsection1.xvdba2.gn0) v(xdut.xcore.xsection1.xvdba2.gp0) v(xdut.xcore.xsection1.xvdba2.gn1) v(xdut.xcore.xsection1.xvdba2.gp1) v(xdut.xcore.xsection1.xvdba2.gn2) v(xdut.xcore.xsection1.xvdba2.gp2) v(xdut.xcore.xsection1.xvdba2.gn3) v(xdut.xcore.xsection1.xvdba2.gp3) v(xdut.xcore.xsection1.xvdba2.gn4) v(xdut.xcore.xsection1.xvdba2.gp4) v(xdut.xcore.xsection1.xvdba2.gn5) v(xdut.xcore.xsection1.xvdba2.gp5) v(xdut.xcore.xsection2.xvdba1.gn0) v(xdut.xcore.xsection2.xvdba1.gp0) v(xdut.xcore.xsection2.xvdba1.gn1) v(xdut.xcore.xsection2.xvdba1.gp1) v(xdut.xcore.xsection2.xvdba1.gn2) v(xdut.xcore.xsection2.xvdba1.gp2) v(xdut.xcore.xsection2.xvdba1.gn3) v(xdut.xcore.xsection2.xvdba1.gp3) v(xdut.xcore.xsection2.xvdba1.gn4) v(xdut.xcore.xsection2.xvdba1.gp4) v(xdut.xcore.xsection2.xvdba1.gn5) v(xdut.xcore.xsection2.xvdba1.gp5) v(xdut.xcore.xsection2.xvdba2.gn0) v(xdut.xcore.xsection2.xvdba2.gp0) v(xdut.xcore.xsection2.xvdba2.gn1) v(xdut.xcore.xsection2.xvdba2.gp1) v(xdut.xcore.xsection2.xvdba2.gn2) v(xdut.xcore.xsection2.xvdba2.gp2) v(xdut.xcore.xsection2.xvdba2.gn3) v(xdut.xcore.xsection2.xvdba2.gp3) v(xdut.xcore.xsection2.xvdba2.gn4) v(xdut.xcore.xsection2.xvdba2.gp4) v(xdut.xcore.xsection2.xvdba2.gn5) v(xdut.xcore.xsection2.xvdba2.gp5)
tran 2n 12u 0 5n
meas tran vin_pp pp v(vin) from=8u to=12u
meas tran vout_pp pp v(vout) from=8u to=12u
meas tran vout_avg avg v(vout) from=8u to=12u
let gain_db = 20*log10(vout_pp/vin_pp)

* TRIM SWITCHES OF ALL FOUR VDBAS AT CODE 32 IN THE MEASURING WINDOW
* A closed switch has its NMOS gate within 0.1 V of vdd and its PMOS gate within 0.1 V of vss, and
* an open one its gates at least 0.45 V inside the rails.
let supply = v(vdd)[length(v(vdd)) - 1]
let gate_errors = 0
foreach cell xsection1.xvdba1 xsection1.xvdba2 xsection2.xvdba1 xsection2.xvdba2
  foreach bit 0 1 2 3 4 5
    meas tran gn_min min v(xdut.xcore.{$cell}.gn$bit) from=8u to=12u
    meas tran gn_max max v(xdut.xcore.{$cell}.gn$bit) from=8u to=12u
    meas tran gp_min min v(xdut.xcore.{$cell}.gp$bit) from=8u to=12u
    meas tran gp_max max v(xdut.xcore.{$cell}.gp$bit) from=8u to=12u
    if $bit = 5
      let gate_errors = gate_errors + (gn_min lt supply - 0.1) + (gp_max gt 0.1)
    else
      let gate_errors = gate_errors + (gn_max gt supply - 0.45) + (gp_min lt 0.45)
    end
  end
end
print gain_db gate_errors
.endc
.end
