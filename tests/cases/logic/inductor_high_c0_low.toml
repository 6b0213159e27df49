# Inductor at +20% and C0 at -20%.
corner = "tt"
trim = 32
line_trim = 8

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 2}, {at_us = 92.0, level = 0}, {at_us = 96.0, level = 3},
  {at_us = 100.0, level = 1},
]

[conditions]
vbat = 3.6
l_scale = 1.2
c0_scale = 0.8
seed = 9
