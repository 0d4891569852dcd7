# tt with the rppd, MIM and HBT spreads set apart from the process
[[corner]]
name = "tt_res_wcs"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
res = "wcs"

[[corner]]
name = "tt_res_bcs"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
res = "bcs"
cap = "wcs"
hbt = "bcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
