# Pump stage and pump core: operating point (schematic)

## 1. Design

The stage (`ip/pump_stage.spice`) is the cross-coupled stage with boosted
precharge of "Design of a Low-Area DC-DC Converter for 1.5 V 256 kb eFlash
Memory IPs" (translated title), section 2 and Fig. 4. Pump nodes A and B sit on
the top plates of two MIM caps whose bottom plates are switched 0 to VDD by
local three-inverter drivers from PH1 (side A) and PH2 (side B). Each pump node
is precharged from VIN by a 5 V NMOS whose gate (GA, GB) is lifted to VIN + VDD
by a boost cap driven from PH0 or PH3. A cross-coupled NMOS pair holds the idle
gate at VIN. Cross-coupled 5 V PMOS transfer the boosted node to VOUT. The NMOS
sit in an isolated p-well tied to VIN inside a deep n-well tied to VOUT, and the
PMOS n-well is tied to VOUT.

The core (`ip/pump_core.spice`) is four stages in series on the same phases,
`xstage1` to `xstage4`, with VIN of stage 1 on VDD and inner nodes V1, V2, V3.

The ports of both cells are listed below.

| Cell | Port order |
|---|---|
| pump_stage | VIN VOUT PH0 PH1 PH2 PH3 VDD VSS |
| pump_core | VDD VOUT PH0 PH1 PH2 PH3 VSS |

## 2. Sizes

The stage holds the following devices (per side). L is 0.5 um for every 5 V
device and 0.15 um for every 1.8 V device.

| Device | Type | Size | Role |
|---|---|---|---|
| XCA, XCB | cap_mim_m3_1 | 31.5 x 31.5 um (2.0 pF, 1.79 pF at cap low) | pump cap |
| XCGA, XCGB | cap_mim_m3_1 | 17 x 17 um (0.58 pF) | precharge gate boost |
| XMPA, XMPB | pfet_g5v0d10v5 | W 50 um, nf 5 | transfer |
| XMNA, XMNB | nfet_g5v0d10v5 | W 5 um | precharge |
| XMRA, XMRB | nfet_g5v0d10v5 | W 1 um | gate restore |
| pump driver | 01v8 inverters | n/p 0.84/1.68, 4/8, 20/48 um | bottom plate, PH1 or PH2 high pulls it low |
| boost driver | 01v8 inverters | n/p 0.84/1.68, 4/10 um | boost cap, PH0 or PH3 high lifts the gate |

Every phase input is the gate of one 0.84/1.68 um inverter, 3 fF measured by
charge at tt, so clkgen sees about 12 fF of gates per phase for four stages
plus its wire. The boost cap is about 50 times the precharge gate and lifts GA
to 5.39 V (1.30 V of boost at 1.35 V) in the stage bench at ss_cold.

Wire loads are carried as estimates: 80 fF on each top plate (4% of C), 40 fF
on each bottom plate (2%), 10 fF on each precharge gate, 12 fF on each boost
cap bottom plate and 10 fF on each of V1 to V3. Device loads on the pump node
come on top of the 4% wire estimate. The pump node rises by 1.22 V of 1.35 V at
ss_cold.

## 3. Stage current

`benches/stage.sp` holds VIN at 4.09 V and VOUT at 5.0 V, runs 40 cycles at
33 MHz and averages the last 20. The stage delivers the following currents
(schematic, one run per corner). ivdd_ua is the stage's own driver current, the
phase buffers being on a separate supply.

| Corner | VDD (V) | istage_ua | ivin_ua | ivdd_ua |
|---|---|---|---|---|
| tt | 1.50 | 64.0 | 64.0 | 100.1 |
| ss_cold | 1.35 | 31.0 | 31.0 | 64.5 |
| ss_hot | 1.35 | 36.7 | 36.7 | 70.9 |
| ff_cold | 1.65 | 96.3 | 96.3 | 134.0 |

The ss_cold row meets the 30 uA budget with 1.0 uA to spare. The transfer
happens mostly in the 3 ns after the other cap goes down and before its
precharge starts, while the PMOS gate sits near 3.84 V. Once the gate is back
at VIN the PMOS has about 0.97 V of gate drive against a |Vtp| near 1.1 V, so
the pump node stops at 5.06 V, about 60 mV above VOUT. The margin depends on
that window and on the precharge strength (see
`pump_stage_ss_cold_current.md`).

## 4. Core current

`benches/core.sp` runs the core from VDD into VOUT held at 5.0 V for 60
cycles from inner nodes set near their operating points, and averages the last
20. The same run is repeated with VOUT at 4.0 V and 5.5 V through alterparam.
The core gives the following figures (schematic).

| Corner | iout_ua (5.0 V) | ivdd_ua (5.0 V) | iout_4v0_ua | iout_5v5_ua | V1, V2, V3 (V) |
|---|---|---|---|---|---|
| tt | 62.3 | 448.0 | 74.6 | 50.8 | 2.49, 3.34, 4.19 |
| ss_cold | 23.9 | 249.5 | 33.3 | 18.2 | 2.34, 3.22, 4.10 |

A 100-cycle run at ss_cold gave 23.89, 23.88 and 23.88 uA over cycles 20 to
40, 40 to 60 and 80 to 100, so 60 cycles are settled. One core run at 5.0 V takes
52 s of CPU at tt. The bench with its three points took 137 s of CPU at
ss_cold.

## Later changes

This note records the first cut. The stage has since grown pump caps of two
24.3 um units a side (2.39 pF), lost its wire-load estimates when the core was
drawn, gained reservoirs on V1 to V3 (`pump_ss_cold_rise.md`) and a delayed
cap-up edge in its plate drivers (`pump_junctions.md`). The stage bench now
gives istage_ua = 45.3 at ss_cold (`signoff sim signoff/gwabs.toml stage
--corner ss_cold`, before the driver change).
