# config/liberty.toml with a 2 by 2 index and one corner, for a short end-to-end run of imsep cells.

[units]
time = "1ps"
capacitance = [1, "ff"]
voltage = "1V"
current = "1mA"
leakage_power = "1pW"
pulling_resistance = "1kohm"

[thresholds]
input = 50
output = 50
slew_lower = 10
slew_upper = 90
slew_derate = 1

[supply]
vdd = 0.7

[index]
slew_ps = [5, 40]
load_ff = [0.72, 5.76]

[[corner]]
name = "tt_25c"
process = "tt"
temperature = 25
