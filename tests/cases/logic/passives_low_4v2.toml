# Inductor and C0 at -20% on the strongest battery, the shortest charge times.
corner = "fast_hot"
trim = 32
line_trim = 6

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 1},
  {at_us = 100.0, level = 0},
]

[conditions]
vbat = 4.2
l_scale = 0.8
c0_scale = 0.8
seed = 6
