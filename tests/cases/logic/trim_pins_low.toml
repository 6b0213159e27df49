# Pin trim 0 with the top capacitor low; the lowest operating tap is 3.
corner = "tt"
trim = 0
line_trim = 9

requests = [
  {at_us = 84.0, level = 0}, {at_us = 88.0, level = 0}, {at_us = 92.0, level = 4}, {at_us = 96.0, level = 4},
]

[conditions]
vbat = 3.6
ctop_scale = 0.975
seed = 22
