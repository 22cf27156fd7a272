* ----------------------------------------------------------------------------
* kansrd.sp  super-regenerative energy detector, top level
* ----------------------------------------------------------------------------
.subckt kansrd INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD VSS
XBIAS  EN VBN VBP VDD VSS bias
XIN    INP INN VXP VXN VXC WK VBN VDD VSS input_pair
XCORE  VXP VXN VXC VYP VYN VYC OUT RSTC EN DP DN GP GN GR VB2 S0P S0N S1P S1N
+      VBN VBP VDD VSS detector_core
XAMP   DP DN VYP VYN VYC OUT EN RST RSTC WK D1P D1N D2P D2N D3P D3N VBN VBP
+      VDD VSS amplifier
XTRIM  TRIM3 TRIM2 TRIM1 TRIM0 GP GN GR S0P S0N S1P S1N D1P D1N D2P D2N D3P D3N
+      VDD VSS trim_dac
XSLICE VYP VYN EN OUT VBN VBP VDD VSS slicer

* ----------------------------------------------------------------------------
* wire loads between blocks
* ----------------------------------------------------------------------------
* bias and RF
XCW1   VBN   VSS cparasitic c=30f
XCW2   VBP   VSS cparasitic c=20f
XCW5   VXP   VSS cparasitic c=5f
XCW6   VXN   VSS cparasitic c=5f
XCW8   VXC   VSS cparasitic c=5f

* loop nodes
XCW9   DP    VSS cparasitic c=5f
XCW10  DN    VSS cparasitic c=5f
XCW3   VYP   VSS cparasitic c=10f
XCW4   VYN   VSS cparasitic c=10f
XCW11  VYC   VSS cparasitic c=5f
XCW12  GP    VSS cparasitic c=5f
XCW13  GN    VSS cparasitic c=5f
XCW14  GR    VSS cparasitic c=5f

* trim lines, core to trim switches and amplifier ladder to its switches
XCW15  S0P   VSS cparasitic c=5f
XCW16  S0N   VSS cparasitic c=5f
XCW17  S1P   VSS cparasitic c=5f
XCW18  S1N   VSS cparasitic c=5f
XCW19  D1P   VSS cparasitic c=3f
XCW20  D1N   VSS cparasitic c=3f
XCW21  D2P   VSS cparasitic c=3f
XCW22  D2N   VSS cparasitic c=3f
XCW23  D3P   VSS cparasitic c=3f
XCW24  D3N   VSS cparasitic c=3f

* slicer output, also the clamp and offset-rate control
XCW7   OUT   VSS cparasitic c=15f

* clamp control, amplifier to core, and wake, amplifier to input pair
XCW25  RSTC  VSS cparasitic c=5f
XCW26  WK    VSS cparasitic c=10f
.ends kansrd
