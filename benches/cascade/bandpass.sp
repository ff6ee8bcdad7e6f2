nosvdba4 band-pass response in both ranges, at the output and between the sections
.include ../../circuits/nosvdba4.sp

.param vcm=0.6 high=0

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid_rail 0 {vcm}
Rmid mid_rail vcm 1k

* INPUT
Vsig sig 0 dc {vcm} ac 1
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Vrange rsel 0 {high*vdd}
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range rsel vdd 0 sg13g2_buf_1
Xben en vdd vdd 0 sg13g2_buf_1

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
save v(vout) v(vcm) v(xdut.mid)

* OUTPUT OFFSET FROM MID-RAIL, LOW RANGE
op
let offset_mv = (v(vout) - v(vcm))*1000
print offset_mv

* RESPONSE IN BOTH RANGES
* f0 is the geometric mean of the -3 dB edges, the bandwidth their distance over f0, and the
* attenuation at f0/4 and 4 f0 is read against the peak. The first section's peak is read at its
* own output, loaded by the second section, and the sections' tracking is the second section's f0,
* from vout over mid, against the first's.
* After the low range, the range is switched by its source and not by alterparam, because a reset re-reads the
* netlist and costs as much as the operating point.
let supply = @vdd[dc]
set supply = "$&supply"
foreach range low high
  ac dec 200 100k 100meg
  wrdata cascade_{$range}.dat v(vout)
  meas ac peak max vm(vout)
  meas ac first_peak max vm(xdut.mid)
  let edge = peak/sqrt(2)
  let first_edge = first_peak/sqrt(2)
  meas ac f_lower when vm(vout)=edge rise=1
  meas ac f_upper when vm(vout)=edge fall=1
  let f0 = sqrt(f_lower*f_upper)
  let f_quarter = f0/4
  let f_four = 4*f0
  meas ac first_lower when vm(xdut.mid)=first_edge rise=1
  meas ac first_upper when vm(xdut.mid)=first_edge fall=1
  let second = vm(vout)/vm(xdut.mid)
  meas ac second_peak max second
  let second_edge = second_peak/sqrt(2)
  meas ac second_lower when second=second_edge rise=1
  meas ac second_upper when second=second_edge fall=1
  let value = 100*(sqrt(second_lower*second_upper)/sqrt(first_lower*first_upper) - 1)
  set tracking_$range = "$&value"
  meas ac g_quarter find vm(vout) at=$&f_quarter
  meas ac g_four find vm(vout) at=$&f_four
  set f0_$range = "$&f0"
  let value = (f_upper - f_lower)/f0*100
  set bw_$range = "$&value"
  let value = 20*log10(peak)
  set gain_$range = "$&value"
  let value = 20*log10(first_peak)
  set first_gain_$range = "$&value"
  let value = 20*log10(peak/g_quarter)
  set att_quarter_$range = "$&value"
  let value = 20*log10(peak/g_four)
  set att_four_$range = "$&value"
  alter vrange dc = $supply
end

let f0_low_mhz = $f0_low/1e6
let f0_high_mhz = $f0_high/1e6
let f0_ratio = $f0_high/$f0_low
let gain_low_db = $gain_low
let gain_high_db = $gain_high
let first_gain_low_db = $first_gain_low
let first_gain_high_db = $first_gain_high
let bw_low_pct = $bw_low
let bw_high_pct = $bw_high
let tracking_low_pct = $tracking_low
let tracking_high_pct = $tracking_high
let att_quarter_low_db = $att_quarter_low
let att_four_low_db = $att_four_low
print f0_low_mhz f0_high_mhz f0_ratio gain_low_db gain_high_db first_gain_low_db first_gain_high_db
print bw_low_pct bw_high_pct tracking_low_pct tracking_high_pct att_quarter_low_db att_four_low_db
.endc
.end
