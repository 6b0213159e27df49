# A delay line that is late at every trial keeps all four trim bits.
corner = "slow_cold"
trim = 32
line_trim = 16

requests = [{at_us = 84.0, level = 4}, {at_us = 88.0, level = 0}]

[conditions]
vbat = 3.6
seed = 25
