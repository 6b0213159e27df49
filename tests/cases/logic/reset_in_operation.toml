# Reset during the charge of an operating pulse; the next search starts from the settle frame and the windows start again at +8.
corner = "fast_hot"
trim = 32
line_trim = 4
resets = [{at_us = 85.003, width_ns = 70}]

requests = [
  {at_us = 84.0, level = 4}, {at_us = 168.0, level = 4}, {at_us = 172.0, level = 4}, {at_us = 176.0, level = 1},
]

[conditions]
vbat = 3.6
seed = 19
