cascode_driver sp bench: four 50 ohm ports, written for mixed-mode gain, reflection and Rollett K at both Q bounds
* ports 1 to 4 are INP, INN, OUTP and OUTN; benches/sp_post.py pairs them and prints the figures
* the coils take the model's lower Q bound in the first run and the upper in the second; alterparam sets
* upper_q on every instance of inductor2 and inductor3 (manual Driver sp bench)
.param ibias=0.25m

VVDD VDD 0 {vdd}
VVSS VSS 0 0
* the reference current, sunk into IBIAS from the same supply
IREF VDD IBIAS {ibias}
* the pins are DC blocked on chip, so each port holds its pin at 0 V
VINP INP 0 dc 0 ac 1 portnum 1 z0 50
VINN INN 0 dc 0 ac 1 portnum 2 z0 50
VOUTP OUTP 0 dc 0 ac 1 portnum 3 z0 50
VOUTN OUTN 0 dc 0 ac 1 portnum 4 z0 50
XDUT INP INN OUTP OUTN IBIAS VDD VSS cascode_driver
* the coupling lines of make couplings, on the names inside XDUT
.include $ROOT/build/couplings/cascode_driver.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* lower Q bound, for the gain
alterparam inductor2 upper_q=0
alterparam inductor3 upper_q=0
reset
sp lin 21 5.15e9 5.35e9
wrdata sp_lower_band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
* upper Q bound, for the reflection and K
alterparam inductor2 upper_q=1
alterparam inductor3 upper_q=1
reset
sp lin 21 5.15e9 5.35e9
wrdata sp_upper_band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
* 87 points a decade reach 19.90 GHz, so 20 GHz is a run of its own
sp dec 87 100e6 20e9
wrdata sp_upper_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1 20e9 20e9
wrdata sp_upper_end.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
