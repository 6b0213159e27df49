# Inductor and C0 at +20% on the weakest battery, the longest charge times, with the top capacitor high.
corner = "slow_cold"
trim = 36
line_trim = 12

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 1},
  {at_us = 100.0, level = 0},
]

[conditions]
vbat = 3.0
l_scale = 1.2
c0_scale = 1.2
ctop_scale = 1.025
seed = 7
