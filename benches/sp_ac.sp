cascode_driver ac cross-check of the sp bench: differential S21 and S11 from balanced sources at 5.25 GHz
* a source of 1 V differential behind 50 ohm a side into INP and INN, 50 ohm a side at OUTP and OUTN, so
* that Sdd21 = 2 (V(OUTP) - V(OUTN)) and Sdd11 = 2 (V(INP) - V(INN)) - 1 at 100 ohm; the coils at each
* Q bound as in benches/sp.sp
.param ibias=0.25m

VVDD VDD 0 {vdd}
VVSS VSS 0 0
IREF VDD IBIAS {ibias}
VSOURCEP SOURCEP 0 dc 0 ac 0.5 0
VSOURCEN SOURCEN 0 dc 0 ac 0.5 180
RSOURCEP SOURCEP INP 50
RSOURCEN SOURCEN INN 50
RLOADP OUTP 0 50
RLOADN OUTN 0 50
XDUT INP INN OUTP OUTN IBIAS VDD VSS cascode_driver
.include $ROOT/build/couplings/cascode_driver.spice

.control
set num_threads=1
set numdgt=10
alterparam inductor2 upper_q=0
alterparam inductor3 upper_q=0
reset
ac lin 1 5.25e9 5.25e9
let sdd21 = 2 * (v(outp) - v(outn))
let sdd11 = 2 * (v(inp) - v(inn)) - 1
let sdd21_lower_real = real(sdd21)
let sdd21_lower_imag = imag(sdd21)
let sdd11_lower_real = real(sdd11)
let sdd11_lower_imag = imag(sdd11)
print sdd21_lower_real sdd21_lower_imag sdd11_lower_real sdd11_lower_imag
alterparam inductor2 upper_q=1
alterparam inductor3 upper_q=1
reset
ac lin 1 5.25e9 5.25e9
let sdd21 = 2 * (v(outp) - v(outn))
let sdd11 = 2 * (v(inp) - v(inn)) - 1
let sdd21_upper_real = real(sdd21)
let sdd21_upper_imag = imag(sdd21)
let sdd11_upper_real = real(sdd11)
let sdd11_upper_imag = imag(sdd11)
print sdd21_upper_real sdd21_upper_imag sdd11_upper_real sdd11_upper_imag
.endc
.end
