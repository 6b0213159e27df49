# Typical corner, nominal battery and passives, every level fired twice so that both windows are used.
corner = "tt"
trim = 32
line_trim = 9

requests = [
  {at_us = 84.0, level = 0}, {at_us = 88.0, level = 1}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 3},
  {at_us = 100.0, level = 4}, {at_us = 104.0, level = 0}, {at_us = 108.0, level = 1}, {at_us = 112.0, level = 2},
  {at_us = 116.0, level = 3}, {at_us = 120.0, level = 4},
]

[conditions]
vbat = 3.6
seed = 1
