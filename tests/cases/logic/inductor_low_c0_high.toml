# Inductor at -20% and C0 at +20%, with the top capacitor low.
corner = "tt"
trim = 28
line_trim = 10

requests = [
  {at_us = 84.0, level = 1}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 0}, {at_us = 96.0, level = 2},
  {at_us = 100.0, level = 4},
]

[conditions]
vbat = 3.6
l_scale = 0.8
c0_scale = 1.2
ctop_scale = 0.975
seed = 8
