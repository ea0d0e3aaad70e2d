[[spec]]
name = "thd_mismatch"
figure = "thd.thd_db"
max = -54
unit = "dB"
