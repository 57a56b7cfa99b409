# Codes for the transistor lane until the logic trains them on the model.
# term is the code nearest 100 ohm at each corner in the term_code bench (R_diff against code).
# trim is 0 because the lane runs without mismatch.
# ctle_trim is the degeneration capacitor code that the block benches use at the corner: 0 at ss
# and 3 at ff undo the resistor and capacitor spread, and 1 is the typical code.
# The presets are the selects at which a 24-bit lane run at tt (presets 0 and 0, offset 0)
# ended. With them and offset 0, one lane run per corner put the sampling instant at
# -0.34 UI (tt), +0.22 UI (ss_hot), +0.19 UI (ss_cold) and +0.42 UI (ff_cold) from the eye
# centre, with no errors. No offset was swept, so the sampling is not yet centred.

[tt]
term = 18
trim = 0
offset = 0
ctle_trim = 1
preset_rising = 5
preset_falling = 5

[ss_hot]
term = 5
trim = 0
offset = 0
ctle_trim = 0
preset_rising = 5
preset_falling = 5

[ss_cold]
term = 6
trim = 0
offset = 0
ctle_trim = 0
preset_rising = 5
preset_falling = 5

[ff_cold]
term = 29
trim = 0
offset = 0
ctle_trim = 3
preset_rising = 5
preset_falling = 5
