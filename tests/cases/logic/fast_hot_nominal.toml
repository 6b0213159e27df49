# Fast and hot corner, whose delay line needs a small bias trim.
corner = "fast_hot"
trim = 31
line_trim = 5

requests = [
  {at_us = 84.0, level = 2}, {at_us = 88.0, level = 0}, {at_us = 92.0, level = 4}, {at_us = 96.0, level = 1},
  {at_us = 100.0, level = 3},
]

[conditions]
vbat = 3.6
seed = 3
