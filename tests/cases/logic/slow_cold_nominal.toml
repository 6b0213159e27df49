# Slow and cold corner, whose delay line needs a larger bias trim.
corner = "slow_cold"
trim = 33
line_trim = 13

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 1},
  {at_us = 100.0, level = 0},
]

[conditions]
vbat = 3.6
seed = 2
