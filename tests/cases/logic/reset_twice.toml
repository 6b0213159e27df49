# Reset in the settle frame and again in the 20 V search, each followed by a whole new search.
corner = "slow_cold"
trim = 32
line_trim = 14
resets = [{at_us = 0.933, width_ns = 50}, {at_us = 40.067, width_ns = 300}]

requests = [
  {at_us = 134.0, level = 4}, {at_us = 138.0, level = 2}, {at_us = 142.0, level = 0}, {at_us = 146.0, level = 4},
]

[conditions]
vbat = 3.6
seed = 18
