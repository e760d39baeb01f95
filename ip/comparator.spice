* ----------------------------------------------------------------------------
* comparator.spice - StrongARM comparator with resolved outputs
* ----------------------------------------------------------------------------
.subckt comparator INP INN CLK BELOW ABOVE VDD VSS

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* XP falls when INP > INN, XN falls when INP < INN. Both are precharged to VDD
* while CLK is low.

* tail, drawn as two halves of two w=1.5 fingers either side of the mirror axis
XMT   TAIL CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the integration current, w=6 with the input pair for the decision time

* input pair, each device drawn as two w=5 halves in a cross-quad with
* shorted dummies at the row ends
XM1   DP   INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10 um^2 and 1.5 mV Vth sigma for the pair, w=6 took 2.44 ns to decide at ss_cold with the drawn wiring
XM2   DN   INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10 um^2, 1.5 mV Vth sigma for the pair

* cross-coupled latch
XM3   XP   XN   DP   VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ minimum length, regeneration tau 0.3 ns at ss_cold
XM4   XN   XP   DN   VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5   XP   XN   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ l=0.3 gave 1.2 ns tau and 3 ns decisions
XM6   XN   XP   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* DP and DN are precharged as well, so no charge is carried from one decision
* to the next.
XM7   XP   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, precharge has the whole CLK-low half
XM8   XN   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9   DP   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10  DN   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* XP and XN carry identical loads (one inverter, one NAND input), to avoid a
* systematic offset. BELOW needs XP high and XN low together, so it stays low
* while the latch is undecided and both nodes sag together.
XIP   XP    VSS VSS VDD VDD XPB sky130_fd_sc_hd__inv_1
XIN   XN    VSS VSS VDD VDD XNB sky130_fd_sc_hd__inv_1
XBL   XPB   XNB VSS VSS VDD VDD BELOW sky130_fd_sc_hd__and2b_1

* set-reset latch, set by XP low and cleared by XN low
* The latch hangs behind a second inverter on each side. A NAND input
* straight on XP or XN loads it by an amount that depends on the latch state,
* which showed up as 3 mV of hysteresis.
XIPS  XPB   VSS VSS VDD VDD XPS sky130_fd_sc_hd__inv_1
XINS  XNB   VSS VSS VDD VDD XNS sky130_fd_sc_hd__inv_1
XSA   XPS   QB    VSS VSS VDD VDD ABOVE sky130_fd_sc_hd__nand2_1
XSB   XNS   ABOVE VSS VSS VDD VDD QB    sky130_fd_sc_hd__nand2_1

.ends comparator
