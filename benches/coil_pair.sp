coil_pair_test mutual inductance from LA1 to LA2, with and without the coupling lines
* 1 A into LA1 with LB1 and LB2 at ground, so V(LA2) / I1 is V(LA2)
* at 100 MHz the coils' oxide and substrate branches move V(LA2) by 4.5e-5 of it, and
* at 5.25 GHz by 6.4 percent, so the figure stands beside the segment sums, which are DC values
I1 0 LA1 dc 0 ac 1
VVSS VSS 0 0
XDUT LA1 0 LA2 0 VSS coil_pair_test
* the coupling lines of make couplings, on the names inside XDUT
.include $ROOT/build/couplings/coil_pair_test.spice
* the same cell, which no line couples
I2 0 BARE_LA1 dc 0 ac 1
XBARE BARE_LA1 0 BARE_LA2 0 VSS coil_pair_test

.control
set num_threads=1
ac lin 1 100e6 100e6
let mutual_ph = imag(v(la2)) / (2 * pi * real(frequency)) * 1e12
let uncoupled_ph = imag(v(bare_la2)) / (2 * pi * real(frequency)) * 1e12
print mutual_ph
print uncoupled_ph
.endc
.end
