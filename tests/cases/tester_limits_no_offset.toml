[levels]
low_na = 125.0
high_na = 375.0

[nominal]
gain_counts_per_na = 0.5
offset_counts = 150.0

[limits]
gain_error_pct = 10.0
