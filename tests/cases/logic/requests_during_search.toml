# Requests in the settle frame and during the search are ignored, including one of a level above 4.
corner = "tt"
trim = 32
line_trim = 9

requests = [
  {at_us = 1.013, level = 4}, {at_us = 17.337, level = 2}, {at_us = 41.074, level = 6, width_ns = 200},
  {at_us = 63.5, level = 0}, {at_us = 79.9, level = 3, width_ns = 60}, {at_us = 84.0, level = 0},
  {at_us = 88.0, level = 1}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 3}, {at_us = 100.0, level = 4},
]

[conditions]
vbat = 3.6
seed = 15
