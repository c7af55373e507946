# vce bench stopped on a time step at fast_hot

At fast_hot the vce bench stopped with "Timestep too small" at the 1 us edge of the 2 mA impulse, blaming a
bias HBT. method=gear alone moved the stop to the clipped sine. A maximum step of 0.5 us in the transient
lets it finish; the edges of the impulse were left at 1 us because that is the event the bench must cover.
