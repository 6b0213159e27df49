# Requests of levels 5 to 7 fire nothing and set range_err, which then holds through valid pulses.
corner = "tt"
trim = 32
line_trim = 9

requests = [
  {at_us = 84.0, level = 2}, {at_us = 88.0, level = 5}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 6},
  {at_us = 100.0, level = 7}, {at_us = 104.0, level = 4},
]

[conditions]
vbat = 3.6
seed = 16
