# Level shifter and discharge switch layout

## 1. Level shifter floorplan

The level shifter is drawn by `layout/level_shifter.py` (gdstk 1.0.2), which writes
`build/gds/level_shifter.gds` with top cell `level_shifter`. Every device is a
rectangle-drawn `Device` of `layout/shapes.py`. The OUT side (XMPO over XMNO) is one
cell, `shifter_half`, placed twice: once as drawn left of the axis and once mirrored
about it for the OUTB side (XMPX over XMNX). The two halves therefore match in every
device, strap and tap. The OUT and OUTB drain lines run on met1 1.6 um either side of
the axis, from the pull-down's drain strip straight up to the load's. Each load's gate
crosses to the other side's drain line on met2, 8.1 um across, one wire above the
other.

The bands of the block are listed below, from the bottom up.

| Band | Height (um) | Contents |
|---|---|---|
| Input inverter | -9.6 to -3.6 | VDD rail over an n+ strip in a VDD n-well, XMIP, XMIN, VSS rail over a p+ strip |
| Pull-downs | -1.5 to 6.3 | XMNO and XMNX inside a p+ ring on VSS |
| Loads | 7.5 to 11.5 | XMPO and XMPX in an n-well on VOUT inside its n+ ring |

One hvi region (17.4 by 14.2 um) covers the loads' n-well and the p+ ring with
0.6 um to spare. The p+ ring stands 1.2 um from the n-well, and the inverter's p+
strip 1.7 um below the hvi edge. The VSS bar lies on the ring's lower side and drops
on met1 to the inverter's VSS rail, and the VOUT bar lies on the n+ ring's upper side
and takes both loads' sources. IN and INB reach the pull-down gates on met2.

The ports are labelled in the top cell as listed below.

| Port | Layer | Place |
|---|---|---|
| IN | met2 | line from the inverter's gate to XMNO's gate |
| OUT | met1 | left drain line, between the two wells |
| VOUT | met1 | bar on the n+ ring's upper side |
| VDD | met1 | inverter rail, bottom |
| VSS | met1 | inverter rail, above the inverter |

## 2. Discharge switch floorplan

The discharge switch is drawn by `layout/discharge.py`, which writes
`build/gds/discharge.gds` with top cell `discharge`. XMP is drawn as three 10 um
fingers of 0.5 um, sources and drains alternating. Its n-well on VOUT is ringed by n+,
which carries the VOUT bar on its lower side and the two source strips. The drains
are strapped above the gate bar and leave on met2 to the right edge (VDD), and the gate
leaves on met2 to the left edge (G). No VDD shape touches a well, since VDD is only the
drain.

A p+ ring lies 2.0 um outside the n+ ring (1.2 um from the n-well), under the same hvi
region. It has no metal and no label, because the block has no VSS port. The ring is
tied to ground through the substrate at the level above. Magic extracts it as a net
of its own, and signoff's extraction returns it as `untied_substrate`, held to node 0
through 1 mOhm, so LVS matches the three-port schematic and the substrate capacitance
reaches ground in simulation.

| Port | Layer | Place |
|---|---|---|
| VOUT | met1 | bar on the n+ ring's lower side |
| G | met2 | left edge |
| VDD | met2 | right edge |

## 3. Extracted figures

The figures below come from `signoff run signoff/level_shifter.toml -j 2` and
`signoff run signoff/discharge.toml -j 2` (Magic, capacitance only). The per-net sums
are read from the netlists that the pex check writes
(`build/signoff/BLOCK/netlists/BLOCK.spice`).

| Figure | Level shifter | Discharge |
|---|---|---|
| Area | 377.6 um2 (17.4 by 21.7 um) | 190.8 um2 (10.6 by 18.0 um) |
| Wiring capacitance, whole block | 27.2 fF | 18.7 fF |
| OUT (level shifter), G (discharge) | 4.4 fF | 3.5 fF |
| OUTB | 4.3 fF | |
| VOUT | 12.5 fF | 16.6 fF |

The former estimates were 5 fF on OUT, 2 fF on OUTB and 3 fF on G. The OUT estimate
stood for the 25 um of metal1 to the discharge gate, which lies between the two blocks
and is in neither extraction.

## 4. Row figures

Both rows run at ss_cold only. The testbenches load each block with the other's
schematic through a plain `.include` in the deck. signoff inlines a file that holds no
listed cell and simulates it as it stands, so the neighbour is simulated and not
judged. The figures before come from `signoff sim ... --corner ss_cold --schematic`
with the wire loads still in the schematics, and the figures after from the signoff
runs above on the extracted block.

| Row or figure | Limit | Schematic with wire loads | Extracted |
|---|---|---|---|
| flip_rails (`flip.rail_error_v`) | at most 0.1 V | 1.06 uV | 1.12 uV |
| OUT within 0.1 V of 0 V after IN rises (`flip.low_ns`) | | 1.95 ns | 2.14 ns |
| OUT within 0.1 V of 5.4 V after IN falls (`flip.high_ns`) | | 50.2 ns | 45.1 ns |
| OUTB undershoot (`flip.outb_min_v`) | | -0.168 V | -0.153 V |
| hold_drop (`hold.hold_drop_v`) | at most 0.1 V | 12.79 mV | 12.83 mV |
| VOUT within 0.1 V of VDD after dis (`hold.return_ns`) | | 52.8 ns | 52.9 ns |

The layout moved the rise most. OUT rises with VOUT through the 10 kOhm source, and
the extracted 1.6 fF from OUT to VOUT helps it, so the extracted rise is 5 ns faster
than with the 5 fF estimate to VSS. The schematic without any wire load gives 40.0 ns.
The flip_rails read, 95 ns after each edge, is 41 ns after the slowest extracted rise
at any corner (53.9 ns at ss_hot).

The whole-supply benches were run on the schematics without wire loads
(`signoff sim signoff/gwabs.toml BENCH --corner C`), with the results below.

| Bench, corner | Figures |
|---|---|
| shifter, ss_cold | hold_drop_v 13.3 mV, fall 1.67 ns, rise 36.3 ns, OUTB minimum -0.19 V |
| shifter, tt | hold_drop_v 7.6 mV |
| powerup, ss_cold | vout_dv_v 12.9 mV, gate_max_v 0.056 mV |
| powerup, tt | vout_dv_v 7.4 mV, gate_max_v 0.095 mV |

Without its 2 fF wire load, OUTB dips to -0.19 V at ss_cold in the `shifter` bench,
against -0.17 V before. The extracted block gives -0.15 V.

## 5. Failures met while drawing

The first LVS of the level shifter found INB split in two. The inverter's NMOS and
PMOS drains were each strapped to the row line, but the two straps were never joined.
A met1 bar across both drain strips now joins them. Both layouts were clean in both
DRC decks as first drawn.
