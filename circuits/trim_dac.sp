* ----------------------------------------------------------------------------
* trim_dac.sp  loop-gain trim switches and pin buffers
* ----------------------------------------------------------------------------
.subckt trim_dac TRIM3 TRIM2 TRIM1 TRIM0 T3 T2 GP GN VB2 S0P S0N S1P S1N
+ VDD VSS

* ----------------------------------------------------------------------------
* pin buffers
* ----------------------------------------------------------------------------
XI3N  T3B  TRIM3 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P  T3B  TRIM3 VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XO3N  T3   T3B   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XO3P  T3   T3B   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XI2N  T2B  TRIM2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P  T2B  TRIM2 VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XO2N  T2   T2B   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XO2P  T2   T2B   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XI1N  T1B  TRIM1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P  T1B  TRIM1 VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XO1N  T1   T1B   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XO1P  T1   T1B   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XI0N  T0B  TRIM0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P  T0B  TRIM0 VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XO0N  T0   T0B   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XO0P  T0   T0B   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* SQ2 slice gates: signal when the bit is set, replica bias when clear
* ----------------------------------------------------------------------------
* a cleared slice keeps its current in the shared load and drops only its
* signal, so the load and the base slices' operating point do not move
XA0PN S0P  T0   GP   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0PP S0P  T0B  GP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB0PN S0P  T0B  VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB0PP S0P  T0   VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XA0NN S0N  T0   GN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0NP S0N  T0B  GN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB0NN S0N  T0B  VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB0NP S0N  T0   VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XA1PN S1P  T1   GP   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1PP S1P  T1B  GP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB1PN S1P  T1B  VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1PP S1P  T1   VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XA1NN S1N  T1   GN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1NP S1N  T1B  GN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB1NN S1N  T1B  VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1NP S1N  T1   VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
.ends trim_dac
