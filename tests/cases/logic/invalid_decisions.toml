# Decisions that never turn valid, in search frames of every level and in operating pulses of both windows.
corner = "tt"
trim = 32
line_trim = 9
invalid_frames = [0, 3, 9, 14, 20, 27, 31, 38]

requests = [
  {at_us = 84.0, level = 4, valid = false}, {at_us = 88.0, level = 4, valid = false}, {at_us = 92.0, level = 2},
  {at_us = 96.0, level = 2, valid = false}, {at_us = 100.0, level = 0}, {at_us = 104.0, level = 1},
  {at_us = 108.0, level = 3},
]

[conditions]
vbat = 3.6
seed = 14
