* ----------------------------------------------------------------------------
* trim_dac.sp  trim pin buffers, gain and slice switches
* ----------------------------------------------------------------------------
.subckt trim_dac TRIM3 TRIM2 TRIM1 TRIM0 GP GN GR S0P S0N S1P S1N
+ D1P D1N D2P D2N D3P D3N VDD VSS

* ----------------------------------------------------------------------------
* pin buffers
* ----------------------------------------------------------------------------
XI3N  T3B   TRIM3 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XI3P  T3B   TRIM3 VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XJ3N  T3    T3B   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XJ3P  T3    T3B   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XI2N  T2B   TRIM2 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XI2P  T2B   TRIM2 VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XJ2N  T2    T2B   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XJ2P  T2    T2B   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XI1N  T1B   TRIM1 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XI1P  T1B   TRIM1 VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XJ1N  T1    T1B   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XJ1P  T1    T1B   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XI0N  T0B   TRIM0 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XI0P  T0B   TRIM0 VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static
XJ0N  T0    T0B   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, the pins are static
XJ0P  T0    T0B   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, the pins are static

* ----------------------------------------------------------------------------
* MSB decode, thermometer of the gain code 2*T3 + T2
* ----------------------------------------------------------------------------
* code 3: both bits
XA1N  A1B   T3    A1M   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ minimum, decode is static
XA2N  A1M   T2    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ minimum, decode is static
XA1P  A1B   T3    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, decode is static
XA2P  A1B   T2    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, decode is static
XA3N  E1    A1B   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, decode is static
XA3P  E1    A1B   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, decode is static
* codes 1 to 3: either bit
XO1N  O1B   T3    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, decode is static
XO2N  O1B   T2    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, decode is static
XO1P  O1M   T3    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 $ series pair at twice the width
XO2P  O1B   T2    O1M   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 $ series pair at twice the width
XO3N  E3    O1B   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, decode is static
XO3P  E3    O1B   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, decode is static

* ----------------------------------------------------------------------------
* degeneration switches, nested from the centre of the ladder
* ----------------------------------------------------------------------------
* The ladder sits near 0.3 V, so NMOS switches alone have full gate drive.
XSW3  D3P   E3    D3N   VSS  sg13_lv_nmos w=12u  l=0.13u ng=4 $ 121 ohm, 137 at ss_cold, a tenth of its 1.4 kohm segment
XSW2  D2P   T3    D2N   VSS  sg13_lv_nmos w=20u  l=0.13u ng=4 $ 68 ohm, 76 at ss_cold, a tenth of its 0.95 kohm segment
XSW1  D1P   E1    D1N   VSS  sg13_lv_nmos w=24u  l=0.13u ng=8 $ 60 ohm, 68 at ss_cold, a tenth of its 0.72 kohm segment

* ----------------------------------------------------------------------------
* SQ2 slice gates: signal when the bit is set, reference gate when clear
* ----------------------------------------------------------------------------
* A cleared slice keeps its current in the shared load and drops only its
* signal, so the load and the base slices' operating point do not move.
* Complementary gates because GP and GN sit mid-rail at ss_cold.
XA0PN S0P   T0    GP    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XA0PP S0P   T0B   GP    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XB0PN S0P   T0B   GR    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XB0PP S0P   T0    GR    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XA0NN S0N   T0    GN    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XA0NP S0N   T0B   GN    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XB0NN S0N   T0B   GR    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XB0NP S0N   T0    GR    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XA1PN S1P   T1    GP    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XA1PP S1P   T1B   GP    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XB1PN S1P   T1B   GR    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XB1PP S1P   T1    GR    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XA1NN S1N   T1    GN    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XA1NP S1N   T1B   GN    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current
XB1NN S1N   T1B   GR    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, a gate node draws no current
XB1NP S1N   T1    GR    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ minimum, a gate node draws no current

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XCWE1 E1    VSS   cparasitic c=3f
XCWE3 E3    VSS   cparasitic c=3f
XCWT3 T3    VSS   cparasitic c=5f
.ends trim_dac
