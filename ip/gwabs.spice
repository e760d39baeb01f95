* ----------------------------------------------------------------------------
* gwabs.spice - GWABS top level
* ----------------------------------------------------------------------------
.include pump_core.spice
.include clkgen.spice
.include comparator.spice
.include divider.spice
.include level_shifter.spice
.include discharge.spice
.include ../build/rtl/sequencer.spice

.subckt gwabs VDD VSS VOUT CLK VREF EN RST_N READY

* pump
xcore  VDD VOUT PH0 PH1 PH2 PH3 VSS          pump_core
xclk   CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS  clkgen

* regulation
xdiv   VOUT TAP VSS                          divider
xcmp   TAP VREF CLK BELOW ABOVE VDD VSS      comparator

* control
xseq   CLK RST_N EN ABOVE RUN DIS READY VDD VSS  sequencer
xshift DIS G VOUT VDD VSS                    level_shifter
xexit  VOUT G VDD                            discharge

* wire loads
CWPH0  PH0   VSS 10f                         $ wire load, estimate: 50 um of metal2 to the drawn core
CWPH1  PH1   VSS 10f                         $ wire load, estimate: 50 um of metal2 to the drawn core
CWPH2  PH2   VSS 10f                         $ wire load, estimate: 50 um of metal2 to the drawn core
CWPH3  PH3   VSS 10f                         $ wire load, estimate: 50 um of metal2 to the drawn core
CWCLK  CLK   VSS 15f                         $ wire load, estimate: 80 um of metal2 to three blocks
CWTAP  TAP   VSS 5f                          $ wire load, estimate: 25 um of metal2
CWOUT  VOUT  VSS 30f                         $ wire load, estimate: 150 um of wide metal3
CWRUN  RUN   VSS 5f                          $ wire load, estimate: 25 um of metal1
CWBEL  BELOW VSS 5f                          $ wire load, estimate: 25 um of metal1
CWABV  ABOVE VSS 5f                          $ wire load, estimate: 25 um of metal1
CWDIS  DIS   VSS 5f                          $ wire load, estimate: 25 um of metal1
CWG    G     VSS 5f                          $ wire load, estimate: 25 um of metal1 to the discharge gate
.ends gwabs
