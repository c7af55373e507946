# Stage 1 layout

`layout/lm_stage1/draw.py` draws lm_stage1 from the kit's PCells. A KLayout step (`make_cells.py`, run with
`$PYTHON_EXE`) writes each device variant as a static cell, and the gdstk script places them and draws every wire
by coordinates. `make layout` writes `build/gds/lm_stage1.gds`, and `draw.py --picture` also renders
`layout/lm_stage1/lm_stage1.png`. The cell is 0.152 mm² and is signed off in `signoff/lm_stage1.toml`.

## Floorplan

The input pair sits in the middle as 11 rows of npn13G2 Nx=10 at the 22.45 um shared-ring pitch. Each row holds
one side only, and the rows run p n n p, replica, p n n p from the bottom, so both sides have their centroid on
the replica XQr. A dummy sits at each end of every row, and a full dummy row lies above and below the pair. The
centre row is offset by half a pitch so that XQr lands on the array's centre, with four dummies on either side.
The dummies have collector, base and emitter shorted, and LVS drops them.

| Region | Contents |
| --- | --- |
| below the pair | RE, 20 rsil segments of 178.6 um (10 a side) in the order p n n p, both ends of each side at the top |
| between RE and the pair | TopMetal1/TopMetal2 input plates, XDi1 and XDi2 in the gap between them, XDqp and XDqn at the row ends, XMip and XMin in one well |
| beside the pair | the cascodes XMcp and XMcn, each in its own NWell ring over nBuLay |
| above the pair | XDc1 and XDc2, then RL as 12 segments of 178.5 um (6 a side) in the same order |
| right of RL | XMpm, XMcr in its own box, XRx, XRy, XQy, XMyd and XCcg |

Facing rows share their Metal2 buses, so collectors and bases run along the rows to Metal3 trunks at the ends
(q1cp on the left, q1cn on the right, vbase on both sides). Each row's emitters are joined on Metal2 and carried
up to a bus of Metal3 to TopMetal1 over the row. Two TopMetal2 trunks, 28 um wide, join the rows of one side each
to their input plate. RE segments that are neighbours on one side are bridged on Metal1 beside their heads, and
the others are joined by Metal2 jumpers, because one rsil PCell with serial segments cannot be interleaved with
another. The isolation rings of the cascodes are tied to their drains (c1p, c1n), as in the cascode test cell.
XMcr has its body on yx and so needs a box as well.

## Input wiring resistance

`draw.py` prints the resistance from the inp and inn labels on the TopMetal2 plates to the 32 emitters of each
side. The figure is power-equivalent for equal emitter currents: the trunk and every row bus carry the current of
the emitters beyond each point, and each emitter's via stack joins its row bus. Sheet and via resistances are
Magic's typical and high-end values, the latter raised by 0.35 %/K to 85 C.

| Side | Typical | High-end sheet, 85 C | Limit |
| --- | --- | --- | --- |
| inp | 57 mohm | 111 mohm | 300 mohm |
| inn | 58 mohm | 112 mohm | 300 mohm |

Extraction is capacitance only, so these resistances must be added as resistors at inp and inn in the deck above
the drawn cell.

## Results

The block row is the differential input resistance at 1 kHz from `benches/stage1_rin.sp`, with lm_bias and
lm_stage2 around the extracted stage (`signoff run signoff/lm_stage1.toml`).

| Corner | rin_1k (ohm) |
| --- | --- |
| tt | 51.8 |
| slow_cold | 36.8 |
| fast_hot | 62.6 |
| hot_low | 84.3 |
| cold_high | 28.7 |

The whole chain was also run at hot_low with the extracted stage 1 and then with the schematic, through a copy of
`signoff/laumag.toml` with the layout key (`signoff sim build/layout/laumag_layout.toml ac|noise --corner
hot_low`, with and without `--schematic`). The wiring resistors at inp and inn were not in the deck yet.

| Figure | Extracted stage 1 | Schematic |
| --- | --- | --- |
| rin_1k (ohm) | 84.30 | 83.87 |
| zt_1k (mV/nA) | 1.353 | 1.346 |
| f_high (kHz) | 278.1 | 279.2 |
| in_max (pA/rtHz) | 12.75 | 12.76 |
| in_1k (pA/rtHz) | 5.90 | 5.91 |

The extracted RE and RL are 0.5 to 0.7 % higher than in the schematic, because the rsil model adds a head
resistance of rzspec / w (0.45 ohm at 10 um) at both ends of each instance. The layout has 10 segments in RE and
6 in RL where the schematic has one instance, which lowers the pair current and raises rin_1k and zt_1k by about
0.5 %. Writing RE and RL as series segments in the schematic would remove the difference, and LVS would still
match because it merges series resistors.

## Failures met while drawing

All of these come from `signoff run signoff/lm_stage1.toml --only drawn` on the first full layout.

| Check | Cause | Fix |
| --- | --- | --- |
| lvs | The schematic still held its wire estimates (Cw_ capacitors), which are ideal elements. | Removed them from `ip/lm_stage1.spice`; the extracted netlist carries the real capacitance. |
| drc pSD.b, EXTB.b, EXTB.c, Sal.b | The rppd segments of XRx and XRy were 2.5 um apart (pitch), which left 0.1 to 0.14 um gaps in pSD, SalBlock and EXTBlock against 0.31 to 0.42 um rules. | Segment pitch 2.3 um, at which those layers of neighbouring segments merge. |
| drc Slt.c.TM2 | The TopMetal2 emitter trunks were 40 um wide, over the 30 um that is allowed without slits. | Trunks 28 um wide. |
| drc V2.a | The Via2 arrays of the cascode source runs and of a collector bus overlapped on the q1cp trunk with different grids, so merged squares were no longer 0.19 um. | Via arrays on the trunks are placed on one grid of their pitch. |
| drc M2.c1 | The Metal2 runs from the switch drains ended on the centre of their Via1, with no endcap. | The runs end 0.2 um past the via. |

## Open

- Antenna and density rules were not run.
- The rings of the cascode boxes sit on the drains. vcc would give more reverse bias and keep the ring's well
  capacitance off c1p and c1n. Magic extracts no well diode, so no simulation sees either choice.
