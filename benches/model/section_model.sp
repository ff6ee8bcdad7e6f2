* A model section and the model cards that both filter decks use, core.sp with one section and
* cascade.sp with two.
* MODELS
* The range pin is not modelled. Each range takes the parameters that the block decks found in it.
* The trim array is the same in both ranges, and both cells take the same code.
.model ota1 vdba gm={high ? gm_high : gm_low} imax={high ? imax_high : imax_low} fg={high ? fg_high : fg_low}
+ gz={high ? gz_high : gz_low} cz={high ? cz_high : cz_low} cin_p={high ? cin_high : cin_low} cin_n={high ? cin_high : cin_low}
+ kcm={kcm} a={a} fb={high ? fb_w1_high : fb_w1_low} qb={high ? qb_w1_high : qb_w1_low} vref={vcm}
+ code={code} cfix={cfix} cu={cu} tsw={tsw} cbu={cbu} cbg={cbg} gk={gk}
.model ota2 vdba gm={high ? gm_high : gm_low} imax={high ? imax_high : imax_low} fg={high ? fg_high : fg_low}
+ gz={high ? gz_high : gz_low} cz={high ? cz_high : cz_low} cin_p={high ? cin_high : cin_low} cin_n={high ? cin_high : cin_low}
+ kcm={kcm} a={a} fb={high ? fb_vout_high : fb_vout_low} qb={high ? qb_vout_high : qb_vout_low} vref={vcm}
+ code={code} cfix={cfix} cu={cu} tsw={tsw} cbu={cbu} cbg={cbg} gk={gk}
.model plate driver gain={drive_gain} rout={drive_rout} lout={drive_lout}
.model gate tgate ron={ron} vth={vdd/2}

.subckt model_section vin vout vcm s1 s1n s2 s2n s3 s3n
* INPUT STEERING
Nsw1i vin x1 s1 gate
Nsw1c vcm x1 s1n gate
Nsw2i vin x2 s2 gate
Nsw2c vcm x2 s2n gate
Nsw3i vin x3 s3 gate
Nsw3c vcm x3 s3n gate

* PLATE DRIVERS, C1'S PLATE LEAD AND INTEGRATORS
Ndrive2 x2 v2 plate
Ndrive3 x3 v3 plate
Rlead v2 cb1 {rlead}
Nvdba1 x1 z2 z1 w1 cb1 ota1
Nvdba2 w1 vout z2 vout v3 ota2

* WIRE LOADS
Cw_x1 x1 0 20f
Cw_x2 x2 0 20f
Cw_x3 x3 0 20f
Cw_z2 z2 0 50f
Cw_w1 w1 0 50f
Cw_vout vout 0 60f
Cw_v2 v2 0 20f
Cw_v3 v3 0 20f
Cw_vin vin 0 30f
Cw_vcm vcm 0 30f
.ends model_section
