Series RLC band-pass, capacitor at 1000 ppm/K, f0 2.32 MHz at 27 C, swept at 0, 27 and 85 C
vin in 0 dc 0 ac 1
l1 in mid 4.7u
c1 mid vout 1n tc1=1e-3
r1 vout 0 68

.control
set num_threads=1
option temp=0
ac dec 200 100k 100meg
wrdata bp_t0.dat v(vout)

option temp=27
ac dec 200 100k 100meg
wrdata bp_t27.dat v(vout)

option temp=85
ac dec 200 100k 100meg
wrdata bp_t85.dat v(vout)
.endc
.end
