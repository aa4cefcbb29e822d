[[spec]]
name = "duty_window"
figure = "loop.duty_pct"
min = 47
max = 53
unit = "%"
about = "duty cycle | both edges (schematic)"
