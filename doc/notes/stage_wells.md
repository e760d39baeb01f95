# Pump nodes over the transfer PMOS n-well

## 1. Bench

`benches/stagewell.sp` runs one pump stage (schematic) through the phases of
operation and records how far its pump nodes and its output stand above the
n-well of the transfer PMOS pair XMPA and XMPB. The four phases come from
pulse sources gated by a bench waveform, each through a buf_8 with 10 fF of
wire. VIN and VOUT are bench nodes on 2 pF of MIM each, fed from a bench
source through about 250 Ohm of res_high_po, so they move with the charge the
stage draws and delivers. The first run carries the first five phases in the
order of the following table. A second run, switched by alterparam, is the
power-up from 0 V.

| Phase      | Stimulus                                                        | Window                          |
|------------|-----------------------------------------------------------------|---------------------------------|
| rise       | pumping, sources at VIN 1.55 V and VOUT 1.7 V                   | cycles 2 to 6                   |
| regulation | pumping, sources at VIN 4.09 V and VOUT 5.0 V                   | cycles 11 to 16                 |
| rest       | PH0 to PH3 at 0, both caps up and both precharges off           | cycles 17 to 20                 |
| skip       | two cycles pumping, two at rest, two pumping                    | cycles 21 to 26                 |
| exit       | at rest, from cycle 28 VIN and VOUT ramped to VDD over 1 us     | cycle 27 to 0.1 us after ramp   |
| powerup    | second run, VDD, VIN and VOUT from 0 to VDD over 1 us, phases 0 | whole run                       |

The first cycle of the rise and the three-cycle ramp from the rise point to
the regulation point, with one cycle to settle, lie outside every window.
nodefwd_P_v is the largest max(V(A), V(B)) - V(well) in the window of phase
P, and outfwd_P_v the largest V(VOUT) - V(well). The well is named on one
line of the deck. The stage ties it to its VOUT port, which ngspice knows only
by the bench net, so the line reads v(vout). The deck stops with an error if
a window is empty or lies past the end of the run, because ngspice prints 0
for a measure over an empty window. The bench also prints the mean VIN and
VOUT over the rise and regulation windows.

## 2. Results

The figures come from `signoff sim signoff/gwabs.toml stagewell --corner C`,
on the schematic stage, about 40 s a run. The rise windows held VIN at 1.50
to 1.52 V and VOUT at 1.73 to 1.75 V, and the regulation windows held VIN at
4.06 to 4.08 V and VOUT at 5.01 to 5.03 V.

| Figure (V)              | ss_cold | ss_hot | ff_cold | tt     |
|-------------------------|---------|--------|---------|--------|
| nodefwd_rise_v          | 1.015   | 0.908  | 1.157   | 1.053  |
| nodefwd_regulation_v    | 0.352   | 0.337  | 0.658   | 0.499  |
| nodefwd_rest_v          | 0.364   | 0.348  | 0.664   | 0.508  |
| nodefwd_skip_v          | 0.365   | 0.348  | 0.664   | 0.508  |
| nodefwd_exit_v          | 0.919   | 0.695  | 0.923   | 0.826  |
| nodefwd_powerup_v       | 0.0002  | 0.0003 | 0.0004  | 0.0004 |
| outfwd_P_v, every phase | 0       | 0      | 0       | 0      |

## 3. Reading

In each pumping half-cycle the side whose cap goes up is lifted to about
VIN + VDD while its transfer PMOS still has its gate on the other pump node,
which is high. Until the other cap goes down, about 1 ns later in this bench,
the p+ source stands above the well by the lift less the stage's VOUT - VIN.
At the rise point this is 0.91 to 1.16 V. In the waveforms of the same deck
at tt, written from a plain ngspice run, the node stays above the well by more
than 0.8 V for about 0.9 ns and by more than 0.3 V for about 8 ns of each
half-cycle while the PMOS transfers. At the regulation point the same peak
is 0.34 to 0.66 V and grows with VDD.

At rest the side lifted last keeps that level, because its transfer PMOS
stays off, so the junction is forward by the same amount for as long as the
rest lasts. The bench holds VOUT at its source, while in the supply VOUT
droops under the load during a skip and the bias grows by that droop. At
exit the discharge pulls VOUT down beneath both pump nodes with both PMOS and
both precharges off, so each node bleeds down through its p+ junction, which
clamps at 0.70 V (ss_hot) to 0.92 V (ss_cold, ff_cold) about 0.2 us into the
ramp. At power-up the phases stay at 0, the bottom plates rise with VDD
together with VIN and VOUT, and no pump node comes above the well.

The p+ junction is therefore forward by more than 0.5 V at every corner
during the rise and during the exit. In regulation, at rest and in skips it
reaches 0.66 V at ff_cold and 0.50 V at tt. outfwd is 0 at every phase by
construction, since the well is the output. It becomes a live figure once the
well is moved to a net of its own on the deck's well line.

## 4. With the cap-up edge delayed

The stage was then changed to delay the cap-up edge in its plate drivers
(`pump_junctions.md`, attempt 3). The same bench on the changed schematic
stage (`signoff sim signoff/gwabs.toml stagewell --corner
ss_cold,ss_hot,ff_cold,tt`) gave the figures below.

| Figure (V)           | ss_cold | ss_hot | ff_cold | tt    |
|----------------------|---------|--------|---------|-------|
| nodefwd_rise_v       | 0.940   | 0.880  | 1.133   | 1.017 |
| nodefwd_regulation_v | 0.278   | 0.293  | 0.652   | 0.487 |
| nodefwd_rest_v       | 0.364   | 0.348  | 0.664   | 0.508 |
| nodefwd_skip_v       | 0.365   | 0.348  | 0.664   | 0.508 |
| nodefwd_exit_v       | 0.919   | 0.695  | 0.923   | 0.826 |
| nodefwd_powerup_v    | 0.0002  | 0.0004 | 0.0004  | 0.0004 |

The peak of the rise falls by 0.02 to 0.08 V and the regulation peak by up to
0.07 V at the slow corners. The bench's ideal phases keep a 1 ns gap, so the
delay shortens the time over the well more than its height. Rest, skip and
exit are unchanged, and the junction still stands more than 0.4 V forward in
the rise and on exit at every corner.
