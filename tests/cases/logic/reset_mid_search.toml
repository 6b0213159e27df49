# Reset during a 30 V charge; the search starts again with its settle frame.
corner = "tt"
trim = 32
line_trim = 9
resets = [{at_us = 10.113, width_ns = 90}]

requests = [
  {at_us = 94.0, level = 0}, {at_us = 98.0, level = 1}, {at_us = 102.0, level = 2}, {at_us = 106.0, level = 3},
  {at_us = 110.0, level = 4},
]

[conditions]
vbat = 3.6
seed = 17
