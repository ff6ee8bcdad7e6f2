buffer as a follower in the filter output load and in a capacitor plate load
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../circuits/buffer.sp
.include ../circuits/bias.sp

.param vdd=1.2 vcm=0.6
.param drive=1 tian_v=0 tian_i=0

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Vsup_out vdd vdd_out 0
Vsup_plate vdd vdd_plate 0

* BIAS
* The buffers sit on the bias cell's vbb line, which is wired here as their vbn.
Xbias vbn_tail vbn vdd 0 bias

* INPUT
Vsig src 0 dc {vcm} ac {drive} sin({vcm} 50m 2.3meg 1u)
Rsrc src in 1k

* FILTER OUTPUT LOAD
Xout in out_o sense_o vbn vdd_out 0 buffer
Cload_o out_o 0 1p
Xwire_o out_o 0 cparasitic c=0.2p

* PLATE LOAD
* The top plate sees nothing but its parasitic, and 100 Mohm gives it a DC level.
Xplate in out_p sense_p vbn vdd_plate 0 buffer
Xwire_p out_p 0 cparasitic c=0.2p
Xcap top out_p cap_cmim w=81.6u l=81.6u
Xtop top 0 cparasitic c=0.5p
Rtop top 0 100meg

* TIAN PROBES
Vprobe_o out_o sense_o dc 0 ac {tian_v}
Iprobe_o 0 out_o dc 0 ac {tian_i}
Vprobe_p out_p sense_p dc 0 ac {tian_v}
Iprobe_p 0 out_p dc 0 ac {tian_i}

.control
set num_threads=1

* CLOSED LOOP
ac dec 50 1k 10g
let gain_o = v(out_o)/v(in)
let gain_p = v(out_p)/v(in)
meas ac gain_db find vdb(gain_o) at=10k
let floor = gain_db - 3
meas ac bw_out_hz when vdb(gain_o)=floor fall=1
meas ac bw_plate_hz when vdb(gain_p)=floor fall=1
let bw_out_mhz = bw_out_hz/1e6
let bw_plate_mhz = bw_plate_hz/1e6
print gain_db bw_out_mhz bw_plate_mhz

* TIAN, VOLTAGE INJECTION
alterparam drive=0
alterparam tian_v=1
reset
ac dec 50 1k 10g
let tv_o = -v(out_o)/v(sense_o)
let tv_p = -v(out_p)/v(sense_p)
set tian_run = $curplot

* TIAN, CURRENT INJECTION
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 1k 10g
let ti_o = 1/i(vprobe_o) - 1
let ti_p = 1/i(vprobe_p) - 1
let loop_o = ({$tian_run}.tv_o*ti_o - 1)/({$tian_run}.tv_o + ti_o + 2)
let loop_p = ({$tian_run}.tv_p*ti_p - 1)/({$tian_run}.tv_p + ti_p + 2)

* LOOP GAIN AND MARGIN
let loop_o_db = db(loop_o)
let loop_p_db = db(loop_p)
let margin_o = 180 + cph(loop_o)*180/pi
let margin_p = 180 + cph(loop_p)*180/pi
meas ac loop_db find loop_o_db at=10k
meas ac ugf_out_hz when loop_o_db=0 fall=1
meas ac ugf_plate_hz when loop_p_db=0 fall=1
meas ac pm_out_deg find margin_o at=$&ugf_out_hz
meas ac pm_plate_deg find margin_p at=$&ugf_plate_hz
let ugf_out_mhz = ugf_out_hz/1e6
let ugf_plate_mhz = ugf_plate_hz/1e6
print loop_db ugf_out_mhz ugf_plate_mhz pm_out_deg pm_plate_deg

* PLATE DRIVER OUTPUT IMPEDANCE
* With the voltage probe shorted, the unit current into out_p reads the closed-loop impedance.
let zout_p = mag(v(out_p))
meas ac zout_2p3_ohm find zout_p at=2.3meg
meas ac zout_4p6_ohm find zout_p at=4.6meg

* DISTORTION AND SUPPLY CURRENT
* The window holds exactly four periods at 200 points each, so the sums below are exact DFT bins.
alterparam tian_i=0
reset
let period = 1/2.3e6
let step = period/200
let start = 10u
let stop = start + 4*period
tran $&step $&stop $&start
linearize v(out_p) i(vsup_plate)
let samples = length(time)
let weight = unitvec(samples)
let weight[0] = 0.5
let weight[samples - 1] = 0.5
let wave = (v(out_p) - mean(v(out_p)))*weight
let phase = 2*pi*2.3e6*(time - time[0])
let h1 = sqrt(mean(wave*cos(phase))^2 + mean(wave*sin(phase))^2)
let h2 = sqrt(mean(wave*cos(2*phase))^2 + mean(wave*sin(2*phase))^2)
let h3 = sqrt(mean(wave*cos(3*phase))^2 + mean(wave*sin(3*phase))^2)
let hd2_db = db(h2/h1)
let hd3_db = db(h3/h1)
let idd_ua = 1e6*mean(i(vsup_plate)*weight)*samples/(samples - 1)
print idd_ua hd2_db hd3_db
.endc
.end
