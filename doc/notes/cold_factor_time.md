# Slow runs at -40 C: the solver refused small pivots

With the symmetric servo in the chain, every bench ran five to ten times slower at cold_high and slow_cold
than at tt with the same number of time points. The psrr bench took 147 s at cold_high against 25 s at tt, and
the clipped-sine run of the vce bench 5.5 min against 35 s (signoff sim, schematic).

`rusage all` after the psrr bench's operating point showed the same number of Newton iterations at both corners
(3417 at tt, 3681 at cold_high), but 57.7 s of matrix factorisation at cold_high against 2.9 s at tt. At -40 C
the servo's weak-inversion devices and its start-up aid carry picoamps or less, so many diagonal entries are
only the 10 fS that rshunt puts on every node. ngspice's default pivtol of 1e-13 rejected those as pivots, and
the sparse solver then reordered and filled the matrix on every iteration.

Fix: the sign-off options carry pivtol=1e-15, just under the rshunt conductance. The cold_high operating point
then factorised in 1.7 s, and the psrr run took 9.4 s in all. The operating point did not change
(loop current within 1e-8 uA, 3847 iterations against 3681).
