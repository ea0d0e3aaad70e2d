[[bench]]
name = "idd_amplitude"
deck = "benches/idd_signal.sp"

[[spec]]
name = "idd_amplitude"
figure = "idd_amplitude.idd_signal_ua"
max = 40
unit = "uA"
at = {lp_mvpp = [0, 100, 200, 300, 400], vdd = 1.3}
stretch = true
