# ---------------------------------------------------------------------------
# ihp_rules.toml: layouts that keep or break LU.b and wide spacing
# ---------------------------------------------------------------------------
# Each case is drawn as boxes (layer, x1, y1, x2, y2 in um) into one top cell by tests/test_ihp_rules.py.
# expect names the rules that must report a violation; an empty list means the layout must measure clean.

# LU.b

[[case]]
name   = "tie_near"
expect = []
boxes  = [
  ["Activ", 0, 0, 2, 2],
  ["Activ", 18, 0, 19, 1], ["pSD", 17.9, -0.1, 19.1, 1.1], ["Cont", 18.4, 0.4, 18.56, 0.56],
]

[[case]]
name   = "tie_far"
expect = ["LU.b"]
boxes  = [
  ["Activ", 0, 0, 2, 2],
  ["Activ", 24, 0, 25, 1], ["pSD", 23.9, -0.1, 25.1, 1.1], ["Cont", 24.4, 0.4, 24.56, 0.56],
]

[[case]]
name   = "no_tie"
expect = ["LU.b"]
boxes  = [["Activ", 0, 0, 2, 2]]

# One end of a long N+ strip is near the tie, the other end 28 um away: a part-covered area must fail.
[[case]]
name   = "strip_partly_far"
expect = ["LU.b"]
boxes  = [
  ["Activ", 0, 0, 30, 1],
  ["Activ", -3, 0, -2, 1], ["pSD", -3.1, -0.1, -1.9, 1.1], ["Cont", -2.58, 0.42, -2.42, 0.58],
]

[[case]]
name   = "tie_without_contact"
expect = ["LU.b"]
boxes  = [
  ["Activ", 0, 0, 2, 2],
  ["Activ", 5, 0, 6, 1], ["pSD", 4.9, -0.1, 6.1, 1.1],
]

# N+ inside an NWell (an ntap) is not N+ outside a well.
[[case]]
name   = "nplus_in_well"
expect = []
boxes  = [["NWell", -1, -1, 3, 3], ["Activ", 0, 0, 2, 2], ["Metal1", 0, 0, 2, 2]]

# Wide-line spacing, Metal1

[[case]]
name   = "m1_wide_close"
expect = ["M1.e"]
boxes  = [["Metal1", 0, 0, 0.5, 3], ["Metal1", 0.70, 0, 0.90, 3]]

# Both lines wide: each line's own twin in the wide set must not hide the other.
[[case]]
name   = "m1_both_wide_close"
expect = ["M1.e"]
boxes  = [["Metal1", 0, 0, 0.5, 3], ["Metal1", 0.70, 0, 1.20, 3]]

[[case]]
name   = "m1_wide_spaced"
expect = []
boxes  = [["Metal1", 0, 0, 0.5, 3], ["Metal1", 0.73, 0, 0.93, 3]]

[[case]]
name   = "m1_narrow_close"
expect = []
boxes  = [["Metal1", 0, 0, 0.3, 3], ["Metal1", 0.50, 0, 0.80, 3]]

[[case]]
name   = "m1_short_run"
expect = []
boxes  = [["Metal1", 0, 0, 0.5, 3], ["Metal1", 0.70, 2.2, 0.90, 5]]

# A wide plate with a narrow finger: its own outline must not read as a spacing.
[[case]]
name   = "m1_plate_with_finger"
expect = []
boxes  = [["Metal1", 0, 0, 4, 4], ["Metal1", 4, 1, 8, 1.2], ["Metal1", 4, 1.4, 8, 1.6]]

# A wide L: its inner corner is no spacing.
[[case]]
name   = "m1_wide_l_shape"
expect = []
boxes  = [["Metal1", 0, 0, 1, 6], ["Metal1", 0, 0, 6, 1]]

# A wide U whose slot is narrower than the rule: a notch of one line counts.
[[case]]
name   = "m1_wide_u_slot"
expect = ["M1.e"]
boxes  = [["Metal1", 0, 0, 0.5, 4], ["Metal1", 0.7, 0, 1.2, 4], ["Metal1", 0, 0, 1.2, 0.5]]

[[case]]
name   = "m1_very_wide_close"
expect = ["M1.f"]
boxes  = [["Metal1", 0, 0, 12, 12], ["Metal1", 12.4, 0, 12.8, 12]]

# Metal2 to Metal5

[[case]]
name   = "m2_wide_close"
expect = ["M2.e"]
boxes  = [["Metal2", 0, 0, 0.5, 3], ["Metal2", 0.72, 0, 0.92, 3]]

[[case]]
name   = "m2_width_at_limit"
expect = []
boxes  = [["Metal2", 0, 0, 0.39, 3], ["Metal2", 0.60, 0, 0.80, 3]]

[[case]]
name   = "m3_wide_close"
expect = ["M3.e"]
boxes  = [["Metal3", 0, 0, 0.5, 3], ["Metal3", 0.72, 0, 0.92, 3]]

[[case]]
name   = "m4_wide_close"
expect = ["M4.e"]
boxes  = [["Metal4", 0, 0, 0.5, 3], ["Metal4", 0.72, 0, 0.92, 3]]

[[case]]
name   = "m5_wide_close"
expect = ["M5.e"]
boxes  = [["Metal5", 0, 0, 0.5, 3], ["Metal5", 0.72, 0, 0.92, 3]]

[[case]]
name   = "m3_very_wide_close"
expect = ["M3.f"]
boxes  = [["Metal3", 0, 0, 11, 11], ["Metal3", 11.5, 0, 12, 11]]

[[case]]
name   = "m3_very_wide_spaced"
expect = []
boxes  = [["Metal3", 0, 0, 11, 11], ["Metal3", 11.6, 0, 12, 11]]

# TopMetal2

[[case]]
name   = "tm2_wide_close"
expect = ["TM2.bR"]
boxes  = [["TopMetal2", 0, 0, 6, 60], ["TopMetal2", 10, 0, 16, 60]]

[[case]]
name   = "tm2_short_run"
expect = []
boxes  = [["TopMetal2", 0, 0, 6, 40], ["TopMetal2", 10, 0, 16, 40]]
