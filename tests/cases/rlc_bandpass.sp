Series RLC band-pass, f0 2.32 MHz, Q 1.01, peak gain 1
vin in 0 dc 0 ac 1
l1 in mid 4.7u
c1 mid vout 1n
r1 vout 0 68

.control
set num_threads=1
ac dec 200 100k 100meg
wrdata bp_rlc.dat v(vout)
.endc
.end
