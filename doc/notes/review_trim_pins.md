# Review runs with the trim pins undriven

When the static trim drivers moved out of the bench fixture into a file of their own (so that the trim bench
could step its pins), the design-review script kept including only the old fixture. Its noise, DC-map, iref
and servo-range decks then left the trim pins floating, which the simulator settles near code 0, while their
headers claimed code 8. The runs of doc/review/ made that way gave 9.76 instead of 9.95 pA/rtHz at tt and
200 Hz, and slightly different stage-2 and stage-3 levels.

Fix: the script now builds every deck from one list of cells and fixtures, the static trim drivers included,
and the four review runs were made again (make review-noise, review-dcmap, review-iref, review-servo-range,
schematic).
