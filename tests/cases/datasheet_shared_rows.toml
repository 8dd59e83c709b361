[[bench]]
name = "settling"
deck = "benches/settling.sp"

[[spec]]
name = "settle"
about = "settling error"
figure = "settling.error_mv"
max = 0.5

[[spec]]
name = "settle_stretch"
about = "settling error"
figure = "settling.error_mv"
max = 0.25
stretch = true
