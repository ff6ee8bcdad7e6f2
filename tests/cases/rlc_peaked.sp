Series RLC band-pass with a Q = 5 resonance added at f0, 8% excess peaking
* FIRST SECTION, Q 1.01
vin in 0 dc 0 ac 1
l1 in mid 4.7u
c1 mid a 1n
r1 a 0 68

* SECOND SECTION, Q 5, FED FROM A COPY OF THE FIRST
ebuf b 0 a 0 1
l2 b tap 4.7u
c2 tap c 1n
r2 c 0 13.71

* SUM
esum sum 0 a 0 1
eadd vout sum c 0 0.08

.control
set num_threads=1
ac dec 200 100k 100meg
wrdata bp_peaked.dat v(vout)
.endc
.end
