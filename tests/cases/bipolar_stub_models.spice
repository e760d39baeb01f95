* stand-in devices for the bipolar bench: resistors with known currents
.param vdd=1.35
.param fclk=33e6

* drain diode as 1 MOhm per um2 of ad to the body, gone when ad is 0
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b ad=0 as=0 pd=0 ps=0 w=1 l=1
R1 d s 1e12
R2 d b {1e6/max(ad, 1e-6)}
.ends

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b ad=0 as=0 pd=0 ps=0 w=1 l=1
R1 d s 1e12
R2 d b {1e6/max(ad, 1e-6)}
.ends

* 0.5 uA at 2.0 V, 1.25 uA at 5.0 V from each emitter
.subckt sky130_fd_pr__npn_05v5_W1p00L1p00 c b e s
R1 e s 4meg
.ends

.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
R1 e c 4meg
.ends
