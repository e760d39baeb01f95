* ----------------------------------------------------------------------------
* clkgen.spice - gated four-phase non-overlapping clock generator
* ----------------------------------------------------------------------------
.subckt clkgen CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS

* Built from standard-Vt transistors, because the kit cells' high-Vt PMOS are
* too weak at 1.35 V and -20 C. Each RC node is read by a low-Vt inverter,
* since a standard-Vt one sits near threshold at its trip there and adds
* nanoseconds on a slow edge.

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* sample clock
* Two equal RC stages, the second seeing the opposite edge, so the detector
* offsets cancel and both halves of the cycle stay equal at every corner.
XMCKN   CKS1   CLK    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMCKP   CKS1   CLK    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XRCA    CKS1   NS1    VSS sky130_fd_pr__res_high_po w=0.35 l=8      $ CLKD 2.7 ns after CLK at ss_cold
XCCA    NS1    VSS    sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMCATN  NS1B   NS1    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCATP  NS1B   NS1    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCAIN  NS1C   NS1B   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMCAIP  NS1C   NS1B   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMCBN   CKS2   NS1C   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMCBP   CKS2   NS1C   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XRCB    CKS2   NS2    VSS sky130_fd_pr__res_high_po w=0.35 l=8
XCCB    NS2    VSS    sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMCBTN  NS2B   NS2    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBTP  NS2B   NS2    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCDN   CLKD   NS2B   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCDP   CLKD   NS2B   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN   CLKDN  CLKD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP   CLKDN  CLKD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-cycle clock
* CLKDD follows CLKD through gate delays, which track the G1 flop's at every
* corner. An even number of long-channel stages keeps its rise and fall equal.
XMD1N   NDD1   CLKD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMD1P   NDD1   CLKD   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.5
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMD2N   NDD2   NDD1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMD2P   NDD2   NDD1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.5
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMD3N   NDD3   NDD2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMD3P   NDD3   NDD2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMD4N   CLKDD  NDD3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4P   CLKDD  NDD3   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNN   CLKDDN CLKDD  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNP   CLKDDN CLKDD  VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Gate
* ----------------------------------------------------------------------------
* request
XMQ1    REQN   RUN    NQ     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2    NQ     BELOW  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3    REQN   RUN    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4    REQN   BELOW  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQIN   REQ    REQN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMQIP   REQ    REQN   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18

* G1, master open while CLKD is low
* The kit flops take 1.4 ns from clock to output at ss_cold, this one 0.3 ns.
XMM1    REQ    CLKDN  M      VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMM2    REQ    CLKD   M      VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMMIN   MB     M      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMMIP   MB     M      VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMM5    M      CLKD   NMK    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMM6    NMK    MB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMM7    M      CLKDN  PMK    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMM8    PMK    MB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* G1, slave open while CLKD is high
XMS1    MB     CLKD   S      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2    MB     CLKDN  S      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIN   G1     S      VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIP   G1     S      VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5    S      CLKDN  NSK    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS6    NSK    G1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS7    S      CLKD   PSK    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS8    PSK    G1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* G2 carries the decision into the second half
* It is open only while CLKDD is high, after G1 has settled and while the side
* A request is closed, so its delay is not critical.
XLG2    G1     CLKDD  VSS VSS VDD VDD G2 sky130_fd_sc_hd__dlxtp_1

* half-cycle requests, active low
* G1 and G2 change only while CLKDD holds their NAND closed, so neither
* request can carry a runt.
XMRB1   REQBN  G1     NRB    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB2   NRB    CLKDD  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB3   REQBN  G1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB4   REQBN  CLKDD  VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA1   REQAN  G2     NRA    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA2   NRA    CLKDDN VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA3   REQAN  G2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA4   REQAN  CLKDDN VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Side B (PH2, PH3)
* ----------------------------------------------------------------------------
* enable, held off until PH1 has been low for one RC
* The RC nodes are read on their falling edge by detectors with a strong
* NMOS. Their trip falls at ss_cold, which offsets the slower gates there.
XRIB    PH1    NIB    VSS sky130_fd_pr__res_high_po w=0.35 l=17     $ 1.6 ns at ss_cold, 1.05 ns at ff_cold
XCIB    NIB    VSS    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMITBN  NIBB   NIB    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMITBP  NIBB   NIB    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMIDBN  NIBD   NIBB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMIDBP  NIBD   NIBB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMEB1   ENB    REQBN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEB2   ENB    NIBD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEB3   NEB    REQBN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEB4   ENB    NIBD   NEB    VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* cap phase, held until PH3 has fallen
XMCB1   PH2N   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCB2   PH2N   PH3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCB3   NCB    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCB4   PH2N   PH3    NCB    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDBN   PH2    PH2N   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                        $ 60 fF of phase load
XMDBP   PH2    PH2N   VDD    VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge delay
* NPB is set as soon as PH2 falls, so every delay starts from VDD.
* The delay sets the strong transfer of the other side against the pulse
* left for this precharge.
XRPB    PH2N   NPB    VSS sky130_fd_pr__res_high_po w=0.35 l=70     $ PH3 5.5 ns after PH2 at ss_cold
XCPB    NPB    VSS    sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMXB    NPB    PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPTBN  NPBB   NPB    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTBP  NPBB   NPB    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMPNBN  NPBN   NPBB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPNBP  NPBN   NPBB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78

* precharge phase
XMPB1   PH3    REQBN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB2   PH3    NPBN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB3   NQB    REQBN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB4   PH3    NPBN   NQB    VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Side A (PH0, PH1)
* ----------------------------------------------------------------------------
* enable, held off until PH2 has been low for one RC
XRIA    PH2    NIA    VSS sky130_fd_pr__res_high_po w=0.35 l=17     $ 1.6 ns at ss_cold, 1.05 ns at ff_cold
XCIA    NIA    VSS    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMITAN  NIAB   NIA    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMITAP  NIAB   NIA    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMIDAN  NIAD   NIAB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMIDAP  NIAD   NIAB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMEA1   ENA    REQAN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEA2   ENA    NIAD   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEA3   NEA    REQAN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEA4   ENA    NIAD   NEA    VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* cap phase, held until PH0 has fallen
XMCA1   PH1N   ENA    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCA2   PH1N   PH0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCA3   NCA    ENA    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCA4   PH1N   PH0    NCA    VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDAN   PH1    PH1N   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                        $ 60 fF of phase load
XMDAP   PH1    PH1N   VDD    VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge delay
* NPA is set as soon as PH1 falls, so every delay starts from VDD.
XRPA    PH1N   NPA    VSS sky130_fd_pr__res_high_po w=0.35 l=70     $ PH0 5.5 ns after PH1 at ss_cold
XCPA    NPA    VSS    sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMXA    NPA    PH1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPTAN  NPAB   NPA    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTAP  NPAB   NPA    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMPNAN  NPAN   NPAB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPNAP  NPAN   NPAB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78

* precharge phase
XMPA1   PH0    REQAN  VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA2   PH0    NPAN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA3   NQA    REQAN  VDD    VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPA4   PH0    NPAN   NQA    VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clkd    CLKD   VSS 3f        $ wire load, estimate: 30 um of metal1
Cw_clkdn   CLKDN  VSS 3f        $ wire load, estimate: 30 um of metal1
Cw_ns1     NS1    VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_ns2     NS2    VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_clkdd   CLKDD  VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_clkddn  CLKDDN VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_g1      G1     VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_reqbn   REQBN  VSS 3f        $ wire load, estimate: 30 um of metal1
Cw_reqan   REQAN  VSS 3f        $ wire load, estimate: 30 um of metal1
Cw_nib     NIB    VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_nia     NIA    VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_npb     NPB    VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_npa     NPA    VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_ph2n    PH2N   VSS 2f        $ wire load, estimate: 20 um of metal1
Cw_ph1n    PH1N   VSS 2f        $ wire load, estimate: 20 um of metal1
.ends clkgen
