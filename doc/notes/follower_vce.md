# Output follower VCE in overload

The emitter followers first shared one collector rail, 2.5 kohm of rppd from vcc. In the vce bench at tt the
clipped output pulled a follower emitter to about 0.86 V below the rail and its VCE reached 1.675 V against
the 1.5 V limit (run: signoff sim vce at tt, schematic, with a stand-in servo).

Fix: each follower collector is now fed 200 uA from a pve mirror and held one PMOS source-gate drop above its
own output by a PMOS whose gate is that output. The follower VCE is then about 0.8 V through the whole swing
and through clipping (1.245 V worst of all HBTs at tt in the same bench, on the stage-3 pair).
