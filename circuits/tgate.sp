.subckt tgate a b on on_n vdd vss
* L = 1 um for the lower long-channel threshold, 8 um fingers to stay clear of the narrow-width rise
XMN a on b vss sg13_lv_nmos w=32u l=1u ng=4 $ sets the 0.76 kohm worst case at ss_cold
XMP a on_n b vdd sg13_lv_pmos w=32u l=1u ng=4 $ equal width, carries the 0.65 V end where the NMOS fades
.ends
