# Noise maximum read off a grid that skipped 200 Hz

The first noise bench swept from 100 Hz at 20 points a decade, so its points near the band edge were 199.5 Hz and
223.9 Hz. The band maximum from 200 Hz to 30 kHz then started at 223.9 Hz and read 12.33 pA/rtHz at hot_low,
while the spectrum at 199.5 Hz was 13.44 pA/rtHz (signoff run of the schematic). The input noise falls with
frequency here, so the band's lower edge is its worst point.

Fix: the sweep now starts at exactly 200 Hz and runs past 30 kHz, and the post script refuses a sweep that does
not start at 200 Hz or ends below 30 kHz. The row reads 13.41 pA/rtHz at hot_low on the schematic. A pytest case
with a 100 Hz grid must fail.
