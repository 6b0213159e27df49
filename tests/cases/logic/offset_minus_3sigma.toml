# Comparator offset at -3 sigma of the 2 mV design target.
corner = "tt"
trim = 32
line_trim = 9

requests = [
  {at_us = 84.0, level = 0}, {at_us = 88.0, level = 1}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 3},
  {at_us = 100.0, level = 4},
]

[conditions]
vbat = 3.6
offset_sigmas = -3.0
seed = 11

[parameters]
offset_sigma_mv = 2.0
