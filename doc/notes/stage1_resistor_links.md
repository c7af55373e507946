# Stage 1: unequal resistor links and supply feeds

The drawn RE and RL were interleaved as `pnnp` groups, with each side's segments joined in series by Metal1
bridges and Metal2 jumpers. With 10 segments a side (RE) and 6 (RL) the chain has an odd number of links, and
the p side got one jumper more than the n side. Because extraction is capacitance only, no simulation showed it.

| Item | p side | n side | Difference |
| --- | --- | --- | --- |
| RE jumpers (5.5 ohm each) | 5 | 4 | 4.9 ohm, 0.39 % |
| RL jumpers | 3 | 2 | about 0.65 % |
| RE ground end to the gnd label (1 um Metal2) | 168 um, 14.8 ohm | 15 um, 1.3 ohm | 13.5 ohm |
| RL vcc end to the vcc label (1 um Metal3) | 205 um, 18.1 ohm | 103 um, 9.1 ohm | 9.0 ohm |

The last two rows only apply if the supplies reach the cell at the labels, but they show that the ends had no
symmetry either.

## Fix

The last group of each resistor is mirrored (`pnnp ... nppn`). Both sides then have the same links (RE: four
jumpers over three pitches, one over two, four bridges; RL: two, one and two), the ends of the two sides sit at
mirrored places, and both centroids stay in the middle. The two jumpers over two pitches overlap, so one runs on a
second Metal2 track, which leaves about 20 mohm between the sides. The gnd and vcc labels sit at the centre
between the mirrored ends, and the ground strap and the vcc line are 3 um wide. `draw.py` stops if the sides'
links ever differ. Details are in the stage 1 layout note.

## A trap in the simulated netlist

Moving the resistor bodies' capacitance onto the resistor ends counts the substrate capacitance twice, because the
kit's rsil and rppd models carry it as well (171 fF for a 178.6 um rsil segment, 159 fF in Magic's body node).
Dropping that share would leave the simulated netlist with 2.4 of Magic's 7.9 pF, which signoff refuses (it asks
for at least half), so it is kept. The chain's ac bench moves by 0.2 kHz in f_high and not at all in rin_1k or
zt_1k.
