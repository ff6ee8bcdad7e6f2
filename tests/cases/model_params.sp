* Near-ideal blocks for the model filter deck: poles far above f0, no z conductance, ideal drivers.
.param vdd=1.2 vcm=0.6
.param gm_low=145u gm_high=290u imax_low=24u imax_high=48u fg_low=1e12 fg_high=1e12
.param gz_low=1e-12 gz_high=1e-12 cz_low=0.2p cz_high=0.2p cin_low=0.2p cin_high=0.2p
.param a=0.995 kcm=0
* Trim array of 10 pF at code 32 with ideal switches and keepers, its open groups' bottom nodes at
* 1 fF a unit and 2 fF a group
.param cfix=6.64p cu=0.105p tsw=0 cbu=1f cbg=2f gk=1e-12
.param fb_w1_low=1e12 qb_w1_low=0.5 fb_w1_high=1e12 qb_w1_high=0.5
.param fb_vout_low=1e12 qb_vout_low=0.5 fb_vout_high=1e12 qb_vout_high=0.5
.param drive_gain=1 drive_rout=1m drive_lout=0 drive_zout=1m rlead=1m ron=100
