* two coil_load coils in series, INP to OUTP and INN to OUTN, their oxide and substrate branches off, for
* the sp bench's tests of the Q bound and the coupling lines; IBIAS returns to VSS through 1 kohm
.subckt cascode_driver INP INN OUTP OUTN IBIAS VDD VSS
XLP INP OUTP VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2 shunt=0
XLN INN OUTN VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2 shunt=0
RBIAS IBIAS VSS 1k
.ends cascode_driver
