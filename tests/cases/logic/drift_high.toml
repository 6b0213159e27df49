# The battery rises from 3.6 to 4.2 V after the search, so the +8 pulses are judged above; back at 3.6 V the flag clears.
corner = "tt"
trim = 32
line_trim = 9
changes = [{at_us = 83.0, vbat = 4.2}, {at_us = 103.0, vbat = 3.6}]

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 4}, {at_us = 92.0, level = 1}, {at_us = 96.0, level = 1},
  {at_us = 104.0, level = 4}, {at_us = 108.0, level = 1},
]

[conditions]
vbat = 3.6
seed = 20
