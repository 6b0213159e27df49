# Pin trim 63 with the top capacitor high; the highest operating tap is 91.
corner = "tt"
trim = 63
line_trim = 9

requests = [
  {at_us = 84.0, level = 0}, {at_us = 88.0, level = 0}, {at_us = 92.0, level = 4}, {at_us = 96.0, level = 4},
]

[conditions]
vbat = 3.6
ctop_scale = 1.025
seed = 23
