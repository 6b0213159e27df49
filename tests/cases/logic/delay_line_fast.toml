# A delay line that is never late keeps no trim bit.
corner = "fast_hot"
trim = 32
line_trim = 0

requests = [{at_us = 84.0, level = 4}, {at_us = 88.0, level = 0}]

[conditions]
vbat = 3.6
seed = 24
