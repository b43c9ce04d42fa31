second review case S1: coil with a closed shield ring as a shorted turn
* coil of 1.3 nH with Q 10 at 5.25 GHz, ring of 0.6 nH and 8 ohm, mutual 0.3 nH
.param f0=5.25g lcoil=1.3n lring=0.6n m=0.3n
.param rcoil={2*3.14159265*f0*lcoil/10}
VIN IN 0 AC 1
RCOIL IN A {rcoil}
LCOIL A 0 {lcoil}
RRING B 0 8
LRING B 0 {lring}
KRING LCOIL LRING {m/sqrt(lcoil*lring)}
* the same coil without the ring
VBARE BARE 0 AC 1
RBARE BARE C {rcoil}
LBARE C 0 {lcoil}
.control
set num_threads=1
ac lin 1 5.25g 5.25g
let z = -1/i(vin)
let zbare = -1/i(vbare)
let inductance_nh = imag(z)/(2*pi*5.25e9)*1e9
let bare_nh = imag(zbare)/(2*pi*5.25e9)*1e9
let q = imag(z)/real(z)
let q_bare = imag(zbare)/real(zbare)
let reflected_real = real(z) - real(zbare)
let reflected_imag = imag(z) - imag(zbare)
print inductance_nh bare_nh q q_bare reflected_real reflected_imag
.endc
.end
