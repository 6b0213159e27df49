# A comparator offset of -1 V judges every trial above, so every level ends at 0 and the coarse bound skips most trials.
corner = "tt"
trim = 32
line_trim = 9

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 1},
  {at_us = 100.0, level = 0}, {at_us = 104.0, level = 4},
]

[conditions]
vbat = 3.6
seed = 13

[parameters]
offset_mv = -1000.0
