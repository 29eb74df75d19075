* analog top of the converter, read by the benches
.subckt esker_adc AINP AINN CLK CMP_EN SMP SMPT CAL_DONE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ CMP VREF AVDD AVSS

* dac sides; the p dummy rests on ground and the n dummy on vref, so 1024 units sit on vref at any code
xdacp AINP TOPP DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 AVSS SMP VREF AVDD AVSS esker_cdac
xdacn AINN TOPN DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 AVDD SMP VREF AVDD AVSS esker_cdac

* top plates to vcm
xswp VCM TOPP SMPT AVDD AVSS esker_tgsw
xswn VCM TOPN SMPT AVDD AVSS esker_tgsw
xvcm VREF VCM FAST AVDD AVSS esker_vcm

* buffer's start-up leg on until the trim search ends
xfastn FAST CAL_DONE AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u
xfastp FAST CAL_DONE AVDD AVDD sg13_lv_pmos w=1u l=0.13u

xcomp TOPP TOPN CLK CMP_EN
+ TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0
+ CMP VREF AVDD AVSS esker_comp
.ends esker_adc
