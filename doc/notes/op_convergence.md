# Operating points lost with the servo closed

With the servo in the chain, about one fresh operating point in twenty failed: direct iteration, both gmin
steppings, source stepping and the transient operating point all gave up, and ngspice blamed a bias HBT (Qa). It
happened in mismatch samples of the trim and injector benches and at some offsets of the servo-range sweep. With
the servo loop opened (vgm held by a source) or the servo removed, the same decks converged every time, so the
cause is the integrator node and the OTA's output stacks, which carry about 57 pA. Their conductance is below
ngspice's gmin, so a Newton step can leave those nodes nearly floating. Smaller gmin, more iterations, KLU, other
pivot tolerances, nodesets and clamp diodes on the integrator did not help.

Fix: the sign-off options carry rshunt=1e14, 10 fS from every node to ground. All 20 samples of trim and inj then
converge at tt. On a failing injector sample the shunt moved one output by 0.8 mV (1e15 moved it by 0.1 mV but
did not cure every sample; 1e13 moved it by 7 mV). It has no visible effect on the noise, gain and VCE figures.
The servo's sensitivity to femtoamp leakage is a property of the design, and it is kept in mind for the drawn
servo.
