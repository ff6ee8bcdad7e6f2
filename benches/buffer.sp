buffer as a follower in the filter output load and in a capacitor plate load
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../circuits/buffer.sp

.param vdd=1.2 vcm=0.6
.param drive=1 tian_v=0 tian_i=0
.param fsig=2.3meg

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Vsup_out vdd vdd_out 0
Vsup_plate vdd vdd_plate 0

* BIAS STAND-IN
* A 10 uA source into one tail unit takes the place of the bias block.
Ibias vdd vbn 10u
XMbias vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1

* INPUT
Vsig src 0 dc {vcm} ac {drive} sin({vcm} 50m {fsig} 1u)
Rsrc src in 1k

* FILTER OUTPUT LOAD
Xout in out_o sense_o vbn vdd_out 0 buffer
Vprobe_o out_o sense_o dc 0 ac {tian_v}
Iprobe_o 0 out_o dc 0 ac {tian_i}
Cload_o out_o 0 1p
Xwire_o out_o 0 cparasitic c=0.2p

* PLATE LOAD
Xplate in out_p sense_p vbn vdd_plate 0 buffer
Vprobe_p out_p sense_p dc 0 ac {tian_v}
Iprobe_p 0 out_p dc 0 ac {tian_i}
Xwire_p out_p 0 cparasitic c=0.2p
Xcap top out_p cap_cmim w=81.6u l=81.6u
Xtop top 0 cparasitic c=0.5p
Rtop top 0 100meg

.control
set num_threads=1

* CLOSED LOOP
ac dec 50 1k 10g
let gain_o = v(out_o)/v(in)
let gain_p = v(out_p)/v(in)
meas ac gain_db find vdb(gain_o) at=10k
let floor_o = gain_db - 3
let floor_p = gain_db - 3
meas ac bw_out when vdb(gain_o)=floor_o fall=1
meas ac bw_plate when vdb(gain_p)=floor_p fall=1
let bw_out_mhz = bw_out/1e6
let bw_plate_mhz = bw_plate/1e6
print gain_db bw_out_mhz bw_plate_mhz

* TIAN PROBE, VOLTAGE INJECTION
alterparam drive=0
alterparam tian_v=1
reset
ac dec 50 1k 10g
let tv_o = -v(out_o)/v(sense_o)
let tv_p = -v(out_p)/v(sense_p)

* TIAN PROBE, CURRENT INJECTION
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 1k 10g
let ti_o = 1/i(vprobe_o) - 1
let ti_p = 1/i(vprobe_p) - 1
let t_o = ({ac2.tv_o}*ti_o - 1)/({ac2.tv_o} + ti_o + 2)
let t_p = ({ac2.tv_p}*ti_p - 1)/({ac2.tv_p} + ti_p + 2)
let tdb_o = db(t_o)
let tdb_p = db(t_p)
let tph_o = 180 + cph(t_o)*180/pi
let tph_p = 180 + cph(t_p)*180/pi
meas ac loop_db find tdb_o at=10k
meas ac ugf_out when tdb_o=0 fall=1
meas ac ugf_plate when tdb_p=0 fall=1
meas ac pm_out_deg find tph_o at=$&ugf_out
meas ac pm_plate_deg find tph_p at=$&ugf_plate
let zmag_p = mag(v(out_p))
meas ac zout_2p3_ohm find zmag_p at=2.3meg
meas ac zout_4p6_ohm find zmag_p at=4.6meg
let ugf_out_mhz = ugf_out/1e6
let ugf_plate_mhz = ugf_plate/1e6
print loop_db ugf_out_mhz ugf_plate_mhz pm_out_deg pm_plate_deg zout_2p3_ohm zout_4p6_ohm

* DISTORTION AND SUPPLY CURRENT
alterparam tian_i=0
reset
let period = 1/2.3e6
let step = period/200
let start = 2u
let stop = start + 4*period
tran $&step $&stop $&start
linearize v(out_p) i(vsup_plate)
let samples = length(time)
let weight = unitvec(samples)
let weight[0] = 0.5
let weight[samples - 1] = 0.5
let wave = (v(out_p) - mean(v(out_p)))*weight
let arg = 2*pi*2.3e6*(time - time[0])
let h1 = sqrt(mean(wave*cos(arg))^2 + mean(wave*sin(arg))^2)
let h2 = sqrt(mean(wave*cos(2*arg))^2 + mean(wave*sin(2*arg))^2)
let h3 = sqrt(mean(wave*cos(3*arg))^2 + mean(wave*sin(3*arg))^2)
let hd2_db = db(h2/h1)
let hd3_db = db(h3/h1)
let idd_ua = 1e6*mean(i(vsup_plate)*weight)*samples/(samples - 1)

print idd_ua hd2_db hd3_db
.endc
.end
