[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_high"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "current"
figure = "divider.full_current_ua"
max = 100
at = {temp = [-40, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "half_current"
figure = "divider.half_current_ua"
max = 100
corners = ["ss_low"]
samples = 3

[[spec]]
name = "current_fine"
figure = "divider.full_current_ua"
max = 100
at = {temp = [-40, -20, 0, 20, 40, 60, 80, 100, 125], vdd = [1.62, 1.8, 1.98]}
