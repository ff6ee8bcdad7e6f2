transmission gate on-resistance at the mid-rail for the Verilog-A model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND CONTROL FROM KIT CELLS
Vdd vdd 0 {vdd}
Xbuf on vdd vdd 0 sg13g2_buf_1
Xinv on_n vdd vdd 0 sg13g2_inv_1

* CLOSED GATE, 10 MV ACROSS IT AROUND THE MID-RAIL
Va a 0 {vcm - 0.005}
Vb b 0 {vcm + 0.005}
Xgate a b on on_n vdd 0 tgate

.control
op
let ron = -0.01/i(vb)
print ron
.endc
.end
