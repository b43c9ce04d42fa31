* stand-in for the driver's schematic in the sp bench's tests, sized from the architecture's trial budgets
* each half is a series cap_cmim and a coil to the bias node at the M1 gate, M1 under M2 mirrored 1:20 from
* the reference stack, and a load coil from VDD with a series cap_cmim to the output; no feedback network
.subckt cascode_driver INP INN OUTP OUTN IBIAS VDD VSS
* reference stack, IBIAS at the cascode gate node and 1474 ohm down to the bias node
XRBIAS IBIAS BIAS VSS rppd w=2u l=11.1u b=0 m=1
XMREFCAS BIAS IBIAS REFERENCE VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMREF REFERENCE BIAS VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1
* bias node bypass, 1.9 pF
XCBIAS1 BIAS VSS cap_cmim w=17.75u l=17.75u m=1
XCBIAS2 BIAS VSS cap_cmim w=17.75u l=17.75u m=1
XCBIAS3 BIAS VSS cap_cmim w=17.75u l=17.75u m=1
XCBIAS4 BIAS VSS cap_cmim w=17.75u l=17.75u m=1
* positive half
XCINP1 INP GATEP cap_cmim w=9.6u l=9.6u m=1
XCINP2 INP GATEP cap_cmim w=9.6u l=9.6u m=1
XCINP3 INP GATEP cap_cmim w=9.6u l=9.6u m=1
XCINP4 INP GATEP cap_cmim w=9.6u l=9.6u m=1
XLINP GATEP BIAS VSS inductor2 w=10u s=2.1u d=146.66u nr_r=2
XRINP1 GATEP BIAS VSS rppd w=2u l=2.65u b=0 m=1
XRINP2 GATEP BIAS VSS rppd w=2u l=2.65u b=0 m=1
XM1P MIDDLEP GATEP VSS VSS sg13_lv_nmos w=240u l=0.13u ng=60 m=1
XM2P DRAINP CASCODEP MIDDLEP VSS sg13_lv_nmos w=160u l=0.13u ng=40 m=1
XRCASP1 IBIAS FEEDP VSS rppd w=2u l=11.3u b=0 m=1
XRCASP2 FEEDP CASCODEP VSS rppd w=2u l=11.3u b=0 m=1
XCCASP1 CASCODEP VSS cap_cmim w=17.75u l=17.75u m=1
XCCASP2 CASCODEP VSS cap_cmim w=17.75u l=17.75u m=1
XCCASP3 CASCODEP VSS cap_cmim w=17.75u l=17.75u m=1
XCCASP4 CASCODEP VSS cap_cmim w=17.75u l=17.75u m=1
XLOUTP DRAINP VDD VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2
XCOUTP1 DRAINP OUTP cap_cmim w=7.26u l=7.26u m=1
XCOUTP2 DRAINP OUTP cap_cmim w=7.26u l=7.26u m=1
XCOUTP3 DRAINP OUTP cap_cmim w=7.26u l=7.26u m=1
XCOUTP4 DRAINP OUTP cap_cmim w=7.26u l=7.26u m=1
* negative half
XCINN1 INN GATEN cap_cmim w=9.6u l=9.6u m=1
XCINN2 INN GATEN cap_cmim w=9.6u l=9.6u m=1
XCINN3 INN GATEN cap_cmim w=9.6u l=9.6u m=1
XCINN4 INN GATEN cap_cmim w=9.6u l=9.6u m=1
XLINN GATEN BIAS VSS inductor2 w=10u s=2.1u d=146.66u nr_r=2
XRINN1 GATEN BIAS VSS rppd w=2u l=2.65u b=0 m=1
XRINN2 GATEN BIAS VSS rppd w=2u l=2.65u b=0 m=1
XM1N MIDDLEN GATEN VSS VSS sg13_lv_nmos w=240u l=0.13u ng=60 m=1
XM2N DRAINN CASCODEN MIDDLEN VSS sg13_lv_nmos w=160u l=0.13u ng=40 m=1
XRCASN1 IBIAS FEEDN VSS rppd w=2u l=11.3u b=0 m=1
XRCASN2 FEEDN CASCODEN VSS rppd w=2u l=11.3u b=0 m=1
XCCASN1 CASCODEN VSS cap_cmim w=17.75u l=17.75u m=1
XCCASN2 CASCODEN VSS cap_cmim w=17.75u l=17.75u m=1
XCCASN3 CASCODEN VSS cap_cmim w=17.75u l=17.75u m=1
XCCASN4 CASCODEN VSS cap_cmim w=17.75u l=17.75u m=1
XLOUTN DRAINN VDD VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2
XCOUTN1 DRAINN OUTN cap_cmim w=7.26u l=7.26u m=1
XCOUTN2 DRAINN OUTN cap_cmim w=7.26u l=7.26u m=1
XCOUTN3 DRAINN OUTN cap_cmim w=7.26u l=7.26u m=1
XCOUTN4 DRAINN OUTN cap_cmim w=7.26u l=7.26u m=1
.ends cascode_driver
