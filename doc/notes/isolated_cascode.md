# Isolated cascode: does sign-off read body on source?

The test cell described here has been removed from the repository, because the drawn first stage now holds both
cascodes in their boxes and its own sign-off (`signoff/lm_stage1.toml`) checks them. The files named below are in
the project's history.

The stage 1 cascodes (XMcp, XMcn in `ip/lm_stage1.spice`) are sg13_hv NMOS devices whose body is tied to their
source (q1cp, q1cn, about 1.7 V) inside an isolation box. This removes about 0.4 V of body effect. Before drawing
stage 1 we built a one-device test cell to see whether `signoff extract` and the drawn checks read such a device
with its body on the source net and not on the substrate.

## The test cell

The cell is `lm_casc_test` with one `XM1 d g s s sg13_hv_nmos`. We kept the device small (w=10u l=0.5u ng=2, in
place of the cascodes' w=200u ng=20) so that every run takes seconds. The isolation works the same way at any
size.

| Port | Connection |
| --- | --- |
| d | drain, also the NWell ring and nBuLay of the box |
| g | gate, through a poly strap above the two fingers |
| s | both sources and the p-tap in the isolated p-well (the body) |
| sub | a p-tap in the substrate outside the box |

The layout is the kit's nmosHV PCell placed in an isolated p-well. The box is a 1.05 um NWell ring with an N+ tap
and Metal1 all round, and nBuLay under the whole box. The nBuLay edge is 0.4 um inside the ring's outer edge, as in
the kit's isolbox PCell. A p-tap strip below the fingers shares a Metal1 bar with both sources. The test cell has no
supply port, so the ring goes to the drain through Metal2. In stage 1 it will go to vcc.

We drew the box by hand on purpose. The kit's isolbox PCell adds a Recog.diode ring and an `isolbox` text. With
those, the kit's KLayout LVS deck extracts an `isolbox` diode (`D$3 s \$2 sub isolbox a=76.84p p=36.2u`, with the
nBuLay terminal on an unnamed net). Magic extracts no well diode of any kind, so a schematic that contained the
isolbox could never match Magic. Without the marker, both extractors see only the MOS.

Files:

| File | Content |
| --- | --- |
| `ip/test/lm_casc_test.spice` | schematic |
| `layout/casc_test/make_gds.py` | writes `build/gds/lm_casc_test.gds` |
| `layout/casc_test/casc_test.toml` | kind analog, one cell |

## Commands

From the project root:

```
$PYTHON_EXE layout/casc_test/make_gds.py
signoff validate layout/casc_test/casc_test.toml
signoff extract layout/casc_test/casc_test.toml lm_casc_test
signoff run layout/casc_test/casc_test.toml --only drawn -v
```

The first three take about a second each, and the drawn group about 10 s. The GDS and the extracted netlist stay
in `build/`.

## Results

`signoff extract` matched and wrote `build/extracted/lm_casc_test.spice`. Both fingers have their body on s, and
the substrate is a net of its own (sub):

```
X0 s g d s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 d g s s sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
```

netgen reported `Final result: Circuits match uniquely.` The drawn group gave:

```
PASS  lvs          1 of 1 items passed, 0 s
        pass lm_casc_test: 1 devices and 4 ports match
PASS  pex          1 of 1 items passed, 0 s
        pass lm_casc_test: 4.346 fF and 0 resistors of wiring in build/signoff/casc_test/netlists/lm_casc_test.spice
PASS  drc          1 of 1 items passed, 9 s
        pass lm_casc_test: no violation
SIGNOFF PARTIAL casc_test (not signed off): 3 passed; not applicable: lef; not run: lock, spec, rebuilt, goals, faults
```

DRC ran the kit's main deck with its connectivity rules (NBL.b to NBL.f, NW.b1 and LU.b among them) and the
maximal deck, on one thread. Antenna and density rules were not run.

To be sure that the match really looks at the body, we ran two broken copies in a scratch folder. Neither is kept.

| Change | `signoff extract` said |
| --- | --- |
| nBuLay left out | `the ports s and sub are shorted (that net is the substrate's)` |
| schematic body on sub | `in the layout, port s also has 1 sg13_hv_nmos body; in the layout, port sub lacks 1 sg13_hv_nmos body` |

The kit's LVS deck, run by hand on the same GDS, also puts both bodies on s.

## What is not extracted

Magic extracts no junction capacitance for the box. The p-well to nBuLay junction sits on the source node and the
nBuLay to substrate junction on the ring's node, and neither is in the netlist that signoff simulates. The kit's
isolbox model puts the inner junction at about 0.97 fF/um² at zero bias (cj of dincaparea_mod). For this cell's 43 um²
of inner area that is about 40 fF on s. A box around one w=200u ng=20 cascode will be roughly 20 um by 15 um
inside, which puts about 0.3 pF on q1cp (and on q1cn) at zero bias, and less under reverse bias. This must be
accounted for by hand once stage 1 loses its estimated wire loads.

## Conclusion

Sign-off reads an isolated sg13_hv NMOS with its body on the source. Magic extracts the body on the source net,
netgen matches it against a schematic with `XM1 d g s s`, and the layout is DRC clean. A box with its body merged
into the substrate, or a schematic with the body on the substrate, fails the match, so the check is real. Stage 1
can be drawn with the cascodes as in its schematic, with the box drawn by hand (no isolbox PCell) and its junction
capacitance on q1cp estimated outside the extracted netlist.
