# Rows for the limit reading of crossings/run.py, the last three of which it must not take
[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 8

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -7

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 6

[[spec]]
name = "k"
figure = "sp.k_min"
min = 1

[[spec]]
name = "delta"
figure = "sp.delta_max"
max = 1

[[spec]]
name = "psr"
figure = "psr.psr_max_db"
max = -12

[[spec]]
name = "p1db"
figure = "p1db.ip1db_dbm"
min = -20

[[spec]]
name = "function"
figure = "function.gain_db"
min = 8

[[spec]]
name = "m1_headroom"
figure = "headroom.m1_margin_mv"
min = 50

[[spec]]
name = "m2_headroom"
figure = "headroom.m2_margin_mv"
min = 50

[[spec]]
name = "m3_headroom"
figure = "headroom.m3_margin_mv"
min = 50

[[spec]]
name = "m4_headroom"
figure = "headroom.m4_margin_mv"
min = 50

[[spec]]
name = "feed_headroom"
figure = "headroom.feed_margin_mv"
min = 50

[[spec]]
name = "i_m1"
figure = "headroom.i_m1_ma"
min = 2.975
max = 4.025

[[spec]]
name = "power"
figure = "power.power_mw"
max = 20
corners = ["tt"]

# a second bound on sp.s21_min_db, which must not be taken
[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 9
samples = 16
corners = ["ss_hot"]

[[spec]]
name = "nf_6g_stretch"
figure = "noise.nf_6g_db"
max = 4.5
stretch = true
