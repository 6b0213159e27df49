# The battery falls from 4.2 to 3.0 V after the search, so the -m pulses are judged below; back at 4.2 V the flag clears.
corner = "tt"
trim = 32
line_trim = 9
changes = [{at_us = 83.0, vbat = 3.0}, {at_us = 99.0, vbat = 4.2}]

requests = [
  {at_us = 84.0, level = 3}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 0}, {at_us = 96.0, level = 0},
  {at_us = 100.0, level = 3}, {at_us = 104.0, level = 3},
]

[conditions]
vbat = 4.2
seed = 21
