nosvdba4 echo pulse: a 2.3 MHz Gaussian burst of 60% fractional bandwidth, band-pass, low range
.include ../../circuits/nosvdba4.sp

* The burst's spectrum falls 6 dB at 2.3 MHz +-30%, which sets its envelope's time sigma to
* sqrt(2 ln 2)/(2 pi 0.3 f) = 0.272 us, and its peak is 50 mV (100 mVpp) at 3 us.
.param vcm=0.6 fc=2.3meg fbw=0.6 apeak=50m tc=3u
.param sigma={sqrt(2*ln(2))/(3.14159265*fbw*fc)}
.param spread={2*sigma*sigma} wc={2*3.14159265*fc}

* SUPPLY AND MID-RAIL
Vdd vdd 0 {vdd}
Vmid mid_rail 0 {vcm}
Rmid mid_rail vcm 1k

* ECHO FROM A 1 KOHM SOURCE
Bsig sig 0 v=vcm + apeak*exp(-(time - tc)*(time - tc)/spread)*cos(wc*(time - tc))
Rsig sig vin 1k

* CONTROL PINS THROUGH KIT BUFFERS
Xbm0 mode0 0 vdd 0 sg13g2_buf_1
Xbm1 mode1 0 vdd 0 sg13g2_buf_1
Xbr range 0 vdd 0 sg13g2_buf_1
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
* The waveforms go out on a uniform 2 ns grid, and tools/biquad_fit.py takes their envelopes.
save v(vin) v(vout) v(vcm)
tran 2n 8u 0 2n
linearize v(vin) v(vout) v(vcm)
set wr_singlescale
wrdata pulse.dat v(vin) v(vout) v(vcm)
.endc
.end
