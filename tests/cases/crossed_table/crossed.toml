# Two crossings and a corner for one bench, with rows of each kind of limit

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "low"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "high"
process = "ff"
vdd = 1.32
temp = 85

[[corner]]
name = "path_only"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "fc"
figure = "filter.f3db_mhz"
min = 93.75
max = 156.25
unit = "MHz"
corners = ["low", "high"]

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -30
unit = "dBc"
corners = ["low", "high"]

[[spec]]
name = "sndr"
figure = "path.sndr_db"
min = 21
unit = "dB"
corners = ["path_only"]
