* ----------------------------------------------------------------------------
* kansrd.sp  super-regenerative energy detector, top level
* ----------------------------------------------------------------------------
.subckt kansrd INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD VSS
XBIAS  EN VBN VBP VDD VSS bias
XIN    INP INN VXP VXN VXC VBN VDD VSS input_pair
XCORE  VXP VXN VXC VYP VYN DP DN GP GN VB2 S0P S0N S1P S1N RST EN VBN VBP VDD VSS
+      detector_core
XAMP   DP DN VYP VYN OUT EN RST TRIM3 TRIM2 VBN VBP VDD VSS amplifier
XTRIM  TRIM1 TRIM0 GP GN VB2 S0P S0N S1P S1N VDD VSS trim_dac
XSLICE VYP VYN EN OUT VBN VBP VDD VSS slicer

* ----------------------------------------------------------------------------
* wire loads between blocks
* ----------------------------------------------------------------------------
XCW1   VBN VSS cparasitic c=30f
XCW2   VBP VSS cparasitic c=20f
XCW3   VYP VSS cparasitic c=10f
XCW4   VYN VSS cparasitic c=10f
XCW5   VXP VSS cparasitic c=5f
XCW6   VXN VSS cparasitic c=5f
XCW7   OUT VSS cparasitic c=10f
.ends kansrd
