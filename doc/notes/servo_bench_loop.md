# Servo bench that could not see the top level

The servo bench used to wire the six blocks itself, with its own copies of the input-wiring resistors, and
broke the loop at the servo inputs of that copy. A slip in the IP's top level therefore never reached
`servo_pm`. With the servo outputs crossed in the top level (the planted fault of the startup row), the bench
still read 89.5 deg at tt.

Fix: `laumag_chain` has two more ports at the end of its list, `servop` and `servon`, which are the servo's
attenuator inputs. The `laumag` top level ties them to `outp` and `outn`, and the servo bench instantiates
`laumag_chain` with its antiphase break sources between the outputs and those ports. The margin did not move
(89.497 deg at tt and 89.273 deg at cold_high, before and after, `signoff sim signoff/laumag.toml servo`).

## Margin read past 180 deg

With the loop broken inside the top level, the crossed servo at first read 269.5 deg at tt, which passes the
row. The post took 180 deg plus the unwrapped phase at the unity crossing, and an integrator loop of the wrong
sign starts at +90 deg rather than -90 deg. The post now wraps the margin into (-180, 180], so the crossed
servo reads -90.5 deg and fails `servo_pm`. A pytest case with an integrator loop of each sign covers it.

## Sign in the ac bench

A servo of the wrong sign leaves the transimpedance magnitude as it was, so `f_low` and `zt_1k` cannot see
it. It does move the phase at the lower corner. The right sign gives a first-order high-pass and +45 deg
there, while the crossed servo puts a right-half-plane pole at the corner and gives about -45 deg (-44.9 deg
at tt on a patched copy). A chain that is inverted as a whole would read -135 deg. The project row
`phase_f_low` holds the phase between 30 and 60 deg at every corner, where the clean chain reads 45.0 to
45.2 deg.
