* ----------------------------------------------------------------------------
* trim_dac.sp  SQ2 slice switches for the two trim LSBs
* ----------------------------------------------------------------------------
.subckt trim_dac TRIM1 TRIM0 GP GN VB2 S0P S0N S1P S1N VDD VSS

* ----------------------------------------------------------------------------
* complements
* ----------------------------------------------------------------------------
XI1N  T1B  TRIM1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P  T1B  TRIM1 VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XI0N  T0B  TRIM0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P  T0B  TRIM0 VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* SQ2 slice gates: signal when the bit is set, replica bias when clear
* ----------------------------------------------------------------------------
* A cleared slice keeps its current in the shared load and drops only its
* signal, so the load and the base slices' operating point do not move.
* Complementary gates because GP and GN sit mid-rail at ss_cold.
XA0PN S0P  TRIM0 GP   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0PP S0P  T0B   GP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB0PN S0P  T0B   VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB0PP S0P  TRIM0 VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XA0NN S0N  TRIM0 GN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0NP S0N  T0B   GN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB0NN S0N  T0B   VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB0NP S0N  TRIM0 VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XA1PN S1P  TRIM1 GP   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1PP S1P  T1B   GP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB1PN S1P  T1B   VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1PP S1P  TRIM1 VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XA1NN S1N  TRIM1 GN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1NP S1N  T1B   GN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XB1NN S1N  T1B   VB2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1NP S1N  TRIM1 VB2  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
.ends trim_dac
