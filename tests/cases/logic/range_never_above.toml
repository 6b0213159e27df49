# A 2.0 V battery with the passives at +20% never reaches 20 V or more, so the top three levels end at 255.
corner = "tt"
trim = 32
line_trim = 9

requests = [
  {at_us = 84.0, level = 4}, {at_us = 88.0, level = 3}, {at_us = 92.0, level = 2}, {at_us = 96.0, level = 1},
  {at_us = 100.0, level = 0},
]

[conditions]
vbat = 2.0
l_scale = 1.2
c0_scale = 1.2
seed = 12
